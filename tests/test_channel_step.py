import math

import numpy as np
import pytest

from foster_mux import channel_step
from foster_mux.settling import WaveformError

WAKE, UP, DOWN, END = 0.5e-6, 1.5e-6, 2.0e-6, 2.6e-6
LOGIC = 1.2


def waveform(rise_tau=20e-9, fall_tau=30e-9, lag=5e-9, up=UP, down=DOWN):
    """OUT steps from 0.5 to 1.7 V and back, each an exponential starting lag after its select edge."""
    time = np.arange(0.0, END, 0.2e-9)
    out = np.full_like(time, 0.5)
    rising = (time >= up + lag) & (time < down + lag)
    out[rising] = 1.7 - 1.2 * np.exp(-(time[rising] - up - lag) / rise_tau)
    falling = time >= down + lag
    top = 1.7 - 1.2 * math.exp(-(down - up) / rise_tau)
    out[falling] = 0.5 + (top - 0.5) * np.exp(-(time[falling] - down - lag) / fall_tau)
    select1 = np.where(((time > WAKE) & (time < up)) | (time > down), LOGIC, 0.0)
    select2 = np.where((time > up) & (time < down), LOGIC, 0.0)
    return {"time": time, "out": out, "select1": select1, "select2": select2, "vddl": np.full_like(time, LOGIC)}


def expected_ns(tau, lag=5e-9):
    return (lag + tau * math.log(1.2 / 1e-3)) * 1e9


def test_known_time_constants():
    results = channel_step.measure(waveform())
    assert results["rise_ns"] == pytest.approx(expected_ns(20e-9), abs=0.5)
    assert results["fall_ns"] == pytest.approx(expected_ns(30e-9), abs=0.5)
    assert results["settle_ns"] == pytest.approx(results["fall_ns"])


def test_worst_direction_in_either_order():
    results = channel_step.measure(waveform(rise_tau=30e-9, fall_tau=20e-9))
    assert results["rise_ns"] > results["fall_ns"]
    assert results["settle_ns"] == pytest.approx(results["rise_ns"])


def test_timed_from_the_select_edge():
    late = channel_step.measure(waveform(lag=25e-9))
    assert late["rise_ns"] == pytest.approx(expected_ns(20e-9, lag=25e-9), abs=0.5)


def test_swapped_steps_fail():
    waves = waveform()
    waves["out"] = 2.2 - waves["out"]
    with pytest.raises(WaveformError):
        channel_step.measure(waves)


def test_missing_swap_fails():
    waves = waveform()
    waves["select2"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        channel_step.measure(waves)


def test_unsettled_record_fails():
    waves = waveform(fall_tau=200e-9)
    with pytest.raises(WaveformError):
        channel_step.measure(waves)


def write_record(path, waves, rows=None):
    names = channel_step.SIGNALS
    lines = []
    for index in range(len(waves["time"]) if rows is None else rows):
        fields = []
        for name in names:
            fields += [f"{waves['time'][index]:.6e}", f"{waves[name][index]:.6e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def test_command_reads_the_record(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "channel_step.dat", waveform())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel_step.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(expected_ns(30e-9), abs=0.5)


def test_command_fails_on_truncated_or_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel_step.main() == 1
    waves = waveform()
    write_record(tmp_path / "channel_step.dat", waves, rows=int(len(waves["time"]) * 0.9))
    assert channel_step.main() == 1
    (tmp_path / "channel_step.dat").write_text("1 2 3\n")
    assert channel_step.main() == 1
