import math

import numpy as np
import pytest

from foster_mux.scan import SIGNALS, measure
from foster_mux.settling import WaveformError

SOURCES = [1.0, 0.5, 1.7, 1.3]
HIGH = 1.2
WAKE = 525e-9
SLEEP = 7525e-9
# channel writes: (time, new code); the first lands during wake-up
WRITES = [(775e-9, 0), (3525e-9, 1), (4525e-9, 2), (5525e-9, 1), (6525e-9, 3)]


def synthetic(tau_rise=15e-9, tau_fall=15e-9, wake_delay=1.2e-6, ready_after=300e-9, offset=0.0, droop=0.0,
              overshoot=0.0, dip_rise=0.0, dip_fall=0.0):
    step = 0.5e-9
    time = np.arange(0.0, 8.1e-6, step)
    clk = np.where((time % 50e-9) < 25e-9, HIGH, 0.0)
    en = np.where((time > WAKE) & (time < SLEEP), HIGH, 0.0)
    code = np.full(time.size, 1)
    for at, new in WRITES:
        code[time >= at] = new
    ch0 = np.where(code % 2 == 1, HIGH, 0.0)
    ch1 = np.where(code >= 2, HIGH, 0.0)

    out = np.zeros(time.size)
    ready = np.zeros(time.size)
    # wake-up settles on channel 0 after a delay
    start = WAKE + wake_delay
    target = SOURCES[0] + offset
    wake_part = (time >= start) & (time < WRITES[1][0])
    out[wake_part] = target * (1 - np.exp(-(time[wake_part] - start) / 40e-9))
    out[wake_part] += overshoot * np.exp(-(((time[wake_part] - start - 200e-9) / 30e-9) ** 2))
    ready[(time > WAKE + 1.8e-6) & (time < WRITES[1][0])] = HIGH
    previous = target
    bounds = WRITES[1:] + [(SLEEP, None)]
    for (at, new), (end, _) in zip(WRITES[1:], bounds[1:]):
        registered = (math.floor(at / 50e-9) + 1) * 50e-9
        target = SOURCES[new] + offset
        tau = tau_rise if target > previous else tau_fall
        part = (time >= at) & (time < end)
        held = part & (time < registered)
        moving = part & (time >= registered)
        out[held] = previous
        out[moving] = target + (previous - target) * np.exp(-(time[moving] - registered) / tau)
        # a dip out of the range just after the edge, below the lower tap or above the upper one
        kick = moving & (time < registered + 3e-9)
        if target > previous:
            out[kick] = previous - dip_rise
        else:
            out[kick] = previous + dip_fall
        ready[moving & (time > registered + ready_after)] = HIGH
        previous = target
    after = time >= SLEEP
    out[after] = previous + droop * (time[after] - SLEEP) / 0.5e-6

    waves = {"time": time, "out": out, "ready": ready, "en": en, "clk": clk, "ch0": ch0, "ch1": ch1}
    for index, value in enumerate(SOURCES):
        waves[f"src{index}"] = np.full(time.size, value)
    assert set(waves) == set(SIGNALS) | {"time"}
    return waves


def test_settling_of_both_directions():
    results = measure(synthetic(tau_rise=15e-9, tau_fall=30e-9))
    assert results["rise_ns"] == pytest.approx(15 * math.log(1200), rel=0.03)
    assert results["fall_ns"] == pytest.approx(30 * math.log(1200), rel=0.03)
    assert results["settle_ns"] == pytest.approx(results["fall_ns"])


def test_worse_direction_in_the_other_order():
    results = measure(synthetic(tau_rise=30e-9, tau_fall=15e-9))
    assert results["settle_ns"] == pytest.approx(results["rise_ns"])
    assert results["rise_ns"] > 1.8 * results["fall_ns"]


def test_wakeup_from_en_pin():
    results = measure(synthetic(wake_delay=1.2e-6))
    expected = 1.2e-6 + 40e-9 * math.log(1.0 / 1e-3)
    assert results["wakeup_us"] == pytest.approx(expected * 1e6, rel=0.02)


def test_offset_shows_in_function_error_only():
    results = measure(synthetic(offset=3e-3))
    assert results["error_mv"] == pytest.approx(3.0, abs=0.05)
    assert results["ready_error_mv"] < 0.1


def test_early_ready_shows_in_ready_error():
    results = measure(synthetic(tau_rise=60e-9, ready_after=100e-9))
    assert results["ready_error_mv"] > 1.0


def test_held_sample_droop():
    results = measure(synthetic(droop=2e-3))
    assert results["hold_error_mv"] == pytest.approx(2.0, rel=0.05)


def test_missing_ready_fails():
    waves = synthetic()
    waves["ready"] = np.zeros(waves["time"].size)
    with pytest.raises(WaveformError):
        measure(waves)


def test_truncated_record_fails():
    waves = synthetic()
    keep = waves["time"] < 6.0e-6
    with pytest.raises(WaveformError):
        measure({name: value[keep] for name, value in waves.items()})


def test_clean_switches_have_no_dip():
    results = measure(synthetic())
    assert results["switch_dip_mv"] < 0.01
    assert results["wake_overshoot_mv"] < 0.01


@pytest.mark.parametrize("rise, fall", [(0.2, 0.05), (0.05, 0.2)])
def test_switch_dip_is_the_worse_excursion(rise, fall):
    results = measure(synthetic(dip_rise=rise, dip_fall=fall))
    assert results["switch_dip_mv"] == pytest.approx(200.0, rel=0.01)


def test_wake_overshoot():
    results = measure(synthetic(overshoot=0.48))
    assert results["wake_overshoot_mv"] == pytest.approx(480.0, rel=0.02)
