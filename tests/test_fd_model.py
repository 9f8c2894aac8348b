"""The differential model's equations, its parameter checks and the agreement of its decks with the bench."""

import math
import re
from dataclasses import asdict, replace
from pathlib import Path

import pytest

from foster_mux import fd_model, fd_model_bench
from foster_mux.model import ParameterError, TOLERANCE

ROOT = Path(__file__).resolve().parents[1]

TYPICAL = fd_model.FdParameters(
    corner="tt", temp_c=27.0, unity_mhz=15.0, phase_margin_deg=70.0, slew_vus=60.0, track_cm_ns=150.0,
    bias_start_ns=150.0, shift_delay_ns=1.5, flip_delay_ns=3.0, clock_ns=50.0, sync_stages=2, ota_cycle=6,
    track_wake=10)


def test_wakeup_follows_the_counts():
    wake = fd_model.wakeup(TYPICAL)
    clock = 50e-9
    assert wake.bias_edge == pytest.approx(clock - 25e-9 + 2 * clock)
    assert wake.ota_on == pytest.approx(wake.bias_edge + 6 * clock + 1.5e-9)
    assert wake.flip == pytest.approx(wake.bias_edge + 16 * clock + 3e-9)
    assert wake.settled == pytest.approx(wake.flip + fd_model.hold_settle(TYPICAL))


def test_hold_settling_is_slew_then_linear():
    fast = fd_model.hold_settle(replace(TYPICAL, slew_vus=1000.0))
    slow = fd_model.hold_settle(TYPICAL)
    # 60 V/us takes at least 0.6 of the 1 V difference at the slew rate
    assert slow > 0.6 / 60e6
    assert slow > fast
    assert fd_model.hold_settle(TYPICAL, difference=TOLERANCE / 2) == 0.0


def test_a_late_track_delays_the_hold():
    late = replace(TYPICAL, track_cm_ns=900.0)
    wake = fd_model.wakeup(late)
    assert wake.tracked > wake.flip
    assert wake.settled == pytest.approx(wake.tracked + fd_model.hold_settle(late))


def test_a_slower_bias_delays_the_track():
    slow = fd_model.wakeup(replace(TYPICAL, bias_start_ns=500.0))
    assert slow.tracked == pytest.approx(slow.bias_ready + 150e-9)


@pytest.mark.parametrize("name, value", [("slew_vus", 0.0), ("unity_mhz", -1.0), ("phase_margin_deg", 90.0),
                                         ("shift_delay_ns", -0.1), ("flip_delay_ns", 0.0), ("track_wake", 0),
                                         ("unity_mhz", math.nan), ("ota_cycle", 6.0)])
def test_bad_parameters_are_refused(name, value):
    data = asdict(TYPICAL)
    data[name] = value
    with pytest.raises(ParameterError):
        fd_model.parameters_from(data)


def test_missing_and_unknown_parameters_are_refused():
    data = asdict(TYPICAL)
    del data["slew_vus"]
    data["slew_up_vus"] = 60.0
    with pytest.raises(ParameterError, match="missing .*slew_vus.*unknown .*slew_up_vus"):
        fd_model.parameters_from(data)


def test_parameters_round_trip(tmp_path):
    fd_model.save_parameters(TYPICAL, tmp_path / "p.json")
    assert fd_model.load_parameters(tmp_path / "p.json") == TYPICAL


def test_en_phase_outside_the_cycle_is_refused():
    with pytest.raises(ParameterError):
        fd_model.wakeup(TYPICAL, en_phase_ns=60.0)


def pwl_edges(text: str, source: str) -> list[float]:
    """Times in seconds of the PWL points of one source line."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    values = re.findall(r"(\d+(?:\.\d+)?)n", line)
    return [float(value) * 1e-9 for value in values]


def test_hold_deck_events_match_the_bench():
    signal = (ROOT / "benches" / "fd_signal.inc").read_text()
    ota = pwl_edges(signal, "Vota")
    flip = pwl_edges(signal, "Vflip")
    assert ota[-2] == pytest.approx(fd_model_bench.HOLD_OTA_S)
    # the bench's edge is the half-supply crossing of a 1 ns ramp
    assert flip[-2] + 0.5e-9 == pytest.approx(fd_model_bench.HOLD_FLIP_S, abs=1e-9)
    hold = (ROOT / "benches" / "fd_model" / "hold.sp").read_text()
    assert re.search(r"^tran \S+ 1\.25u", hold, re.MULTILINE)
    assert fd_model_bench.HOLD_END_S == pytest.approx(1.25e-6)


def test_wake_deck_en_phase_matches_the_model():
    wake = (ROOT / "benches" / "fd_model" / "wake.sp").read_text()
    en = pwl_edges(wake, "Ven")
    assert (en[0] % 50e-9) == pytest.approx(fd_model.EN_PHASE_NS * 1e-9)
    end = re.search(r"^tran \S+ (\d+(?:\.\d+)?)u", wake, re.MULTILINE)
    assert float(end[1]) * 1e-6 == pytest.approx(fd_model_bench.WAKE_END_S)


def test_sequencer_counts_come_from_the_rtl():
    counts = fd_model_bench.sequencer_counts()
    assert counts == {"ota_cycle": 6, "track_wake": 10}


def test_sequencer_counts_refuse_an_rtl_without_them(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("module sequencer; localparam logic [3:0] OTA_CYCLE = 4'd6; endmodule\n")
    with pytest.raises(fd_model_bench.BenchError, match="TRACK_WAKE"):
        fd_model_bench.sequencer_counts(rtl)
