import math

import numpy as np
import pytest

from foster_mux import fd_scan
from foster_mux.settling import WaveformError

VDDL = 1.2
VCM = 1.08
TAU = 15e-9
TRACK = 100e-9
SETTLE = 250e-9
SOURCES = {0: (1.5, 0.5), 1: (0.5, 1.7), 2: (1.7, 0.5), 3: (1.7, 1.6)}
WRITES = [(1525e-9, 1), (2025e-9, 2), (2525e-9, 1), (3025e-9, 3)]


def record(late_kick=0.0, common_offset=0.002):
    """A scan as the sequencer and an ideal track-and-hold with one pole would leave it."""
    time = np.arange(0.0, 8.4e-6, 0.5e-9)
    clk = np.where((time % 50e-9) < 25e-9, VDDL, 0.0)
    en = np.where((time > 525e-9) & (time < 8025e-9), VDDL, 0.0)
    code = np.zeros_like(time, dtype=int)
    for moment, channel in WRITES:
        code[time > moment] = channel
    sample = np.where((time > 3525e-9) & (time < 3575e-9), VDDL, 0.0)

    # holds: (start of track, channel), the wake's track at cycle 6
    starts = [(850e-9, 0)] + [(moment + 25e-9, channel) for moment, channel in WRITES]
    starts += [(3550e-9, 3), (3650e-9 + 80 * 50e-9, 3)]
    ends = [start for start, _ in starts[1:]] + [8050e-9]
    difference = np.zeros_like(time)
    ready = np.zeros_like(time)
    for index, ((start, channel), end) in enumerate(zip(starts, ends)):
        target = SOURCES[channel][0] - SOURCES[channel][1]
        hold = start + TRACK
        inside = (time >= hold) & (time < end)
        difference[inside] = target * (1 - np.exp(-(time[inside] - hold) / TAU))
        ready_at = 1325e-9 if index == 0 else start + SETTLE
        ready[(time >= ready_at) & (time < end)] = VDDL
        if index == 5:
            # after the SAMPLE: a kick after READY
            kicked = inside & (time > ready_at + 50e-9)
            difference[kicked] += late_kick
    difference[time >= 8050e-9] = difference[np.searchsorted(time, 8049e-9)]

    common = VCM + common_offset
    waves = {"time": time, "outp": common + difference / 2, "outn": common - difference / 2,
             "ready": ready, "en": en, "clk": clk, "ch0": VDDL * (code % 2), "ch1": VDDL * (code // 2),
             "sample": sample, "vcm": np.full_like(time, VCM)}
    for channel, (positive, negative) in SOURCES.items():
        waves[f"srcp{channel}"] = np.full_like(time, positive)
        waves[f"srcn{channel}"] = np.full_like(time, negative)
    return waves


def test_ideal_scan_figures():
    results = fd_scan.measure(record())
    expected = (TRACK + TAU * math.log(1.2 / 1e-3)) * 1e9
    assert results["settle_ns"] == pytest.approx(expected, abs=2.0)
    assert results["wakeup_us"] == pytest.approx((850e-9 + TRACK + TAU * math.log(1.0 / 1e-3) - 525e-9) * 1e6, abs=0.003)
    assert results["error_mv"] < 0.1
    assert results["cm_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert "droop_mv" not in results


def test_kick_after_ready_counts_in_the_ready_window():
    # within 1 mV at READY, out of the band 50 ns later
    results = fd_scan.measure(record(late_kick=1.5e-3))
    assert results["error_mv"] < 1.0
    assert results["ready_error_mv"] > 1.0


def test_missing_channel_is_refused():
    waves = record()
    waves["ch1"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        fd_scan.measure(waves)
