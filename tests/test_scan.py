import math
import sys
from pathlib import Path

import numpy as np
import pytest

from foster_mux import scan
from foster_mux.scan import SIGNALS, measure
from foster_mux.settling import WaveformError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from make_scan_cases import synthetic  # noqa: E402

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


def test_synthetic_record_has_the_scan_signals():
    assert set(synthetic()) == set(SIGNALS) | {"time"}


def test_excursion_after_ready_shows_in_ready_error(tmp_path, monkeypatch, capsys):
    import make_scan_cases
    make_scan_cases.main(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert scan.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ready_error_mv"]) == pytest.approx(3.0, rel=0.02)
    # the same record is within 1 mV at the READY edge itself
    quiet = measure(synthetic())
    assert quiet["ready_error_mv"] < 0.1


def test_late_excursion_in_either_sign():
    for kick in (2e-3, -2e-3):
        assert measure(synthetic(late_kick=kick))["ready_error_mv"] == pytest.approx(2.0, rel=0.02)
