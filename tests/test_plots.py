import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from foster_mux import plots

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_plot_cases as cases  # noqa: E402


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    cases.main(folder)
    return folder


@pytest.fixture
def figures(monkeypatch):
    """Keep every figure open, so a test can read what was drawn."""
    monkeypatch.setattr(plots.plt, "close", lambda figure: None)
    yield
    plots.plt.close("all")


def drawn(axes):
    return [(line.get_xdata(), line.get_ydata()) for line in axes.lines]


def test_missing_run_names_the_file(tmp_path):
    with pytest.raises(plots.PlotError, match="foster_mux/spec/loop/tt/loop.dat"):
        plots.find("loop", "tt", "loop.dat", tmp_path)


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "scan.dat" in capsys.readouterr().err


def test_garbled_file_fails(runs, tmp_path):
    garbled = tmp_path / "loop.dat"
    garbled.write_text((runs / "foster_mux.sim.case/spec/loop/tt/loop.dat").read_text().replace("e+", "x", 1))
    with pytest.raises(plots.PlotError, match="loop.dat"):
        plots.plot_loop(garbled, tmp_path / "loop.png")


def test_loop_axes_and_margin(runs, tmp_path, figures):
    source = plots.find("loop", "tt", "loop.dat", runs)
    result = plots.plot_loop(source, tmp_path / "loop.png")

    # exact unity crossing of the two-pole loop
    gain, (p1, p2) = cases.LOOP_GAIN, cases.LOOP_POLES
    unity = math.sqrt((-(p1**2 + p2**2) + math.sqrt((p1**2 + p2**2) ** 2 + 4 * (gain**2 - 1) * p1**2 * p2**2)) / 2)
    margin = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))
    assert result["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert result["margin_deg"] == pytest.approx(margin, abs=0.5)

    figure = plots.plt.figure(plots.plt.get_fignums()[-1])
    magnitude, phase = figure.axes[0], figure.axes[1]
    x, y = drawn(magnitude)[0]
    assert x[0] == pytest.approx(1e3) and x[-1] == pytest.approx(1e9)
    assert y[0] == pytest.approx(20 * math.log10(gain / math.sqrt(2)), abs=0.01)
    last = -math.degrees(math.atan(1e9 / p1) + math.atan(1e9 / p2))
    assert drawn(phase)[0][1][-1] == pytest.approx(last, abs=0.01)
    assert magnitude.get_xscale() == "log"
    assert (tmp_path / "loop.png").stat().st_size < 60_000


def test_noise_in_nanovolts(runs, tmp_path, figures):
    result = plots.plot_noise(plots.find("noise", "tt", "noise.dat", runs), tmp_path / "noise.png")
    assert result["at_100k"] == pytest.approx(10 * math.sqrt(1.1), rel=0.01)
    axes = plots.plt.figure(plots.plt.get_fignums()[-1]).axes[0]
    x, y = drawn(axes)[0]
    assert y[0] == pytest.approx(10 * math.sqrt(11), rel=1e-3)
    assert y[-1] < y[0]


def test_switch_starts_at_the_registering_edge(runs, tmp_path, figures):
    scans = {corner: plots.find("scan", corner, "scan.dat", runs) for corner in plots.CORNERS}
    shown = plots.plot_switch(scans, tmp_path / "switch.png")
    time, out = shown[("tt", 1, 2)]
    before = out[time < 0]
    assert np.allclose(before, 0.5, atol=1e-6)
    # one time constant after the edge the step has gone 63% of the way up
    assert np.interp(cases.TAU * 1e9, time, out) == pytest.approx(0.5 + 1.2 * (1 - math.exp(-1)), abs=0.01)
    time, out = shown[("tt", 2, 1)]
    assert np.interp(cases.TAU * 1e9, time, out) == pytest.approx(1.7 - 1.2 * (1 - math.exp(-1)), abs=0.01)


def test_wakeup_from_the_en_pin(runs, tmp_path, figures):
    scans = {corner: plots.find("scan", corner, "scan.dat", runs) for corner in plots.CORNERS}
    shown = plots.plot_wakeup(scans, tmp_path / "wakeup.png")
    time, out = shown["tt"]
    assert time[0] == pytest.approx(-0.2, abs=0.01)
    rise = time[np.argmax(out > 0.5)]
    assert rise == pytest.approx((cases.WAKE_DELAY + cases.TAU * math.log(2)) * 1e6, abs=0.01)


def test_offsets_from_sample_logs(runs, tmp_path, figures):
    bench = plots.offset_bench(runs)
    result = plots.plot_offsets(bench, tmp_path / "offset.png")
    assert list(result["offsets"]) == cases.OFFSETS
    assert result["sigma"] == pytest.approx(np.std(cases.OFFSETS, ddof=1))
    axes = plots.plt.figure(plots.plt.get_fignums()[-1]).axes[0]
    assert sum(patch.get_height() for patch in axes.patches) == len(cases.OFFSETS)


def test_offset_log_without_figure_fails(runs, tmp_path):
    copy = tmp_path / "offset"
    shutil.copytree(plots.offset_bench(runs), copy)
    (copy / "tt_sample_3" / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(plots.PlotError, match="tt_sample_3"):
        plots.read_offsets(copy)


PAIRS = """# test table
corner,taps,from_channel,to_channel,from_v,to_v,settle_ns
tt,spread,0,1,0.5,0.9,50.0
tt,spread,0,3,0.5,1.7,100.0
tt,spread,3,0,1.7,0.5,80.0
tt,bench,1,2,0.5,1.7,999.0
"""


def test_pairs_split_rising_and_falling(tmp_path, figures):
    table = tmp_path / "pairs.csv"
    table.write_text(PAIRS)
    curves = plots.plot_pairs(table, tmp_path / "pairs.png")
    steps, times = curves[("tt", "rising")]
    assert list(steps) == pytest.approx([0.4, 1.2])
    assert list(times) == [50.0, 100.0]
    steps, times = curves[("tt", "falling")]
    assert list(steps) == pytest.approx([1.2]) and list(times) == [80.0]


def test_pairs_missing_or_garbled_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no channel-pair table"):
        plots.plot_pairs(tmp_path / "none.csv", tmp_path / "pairs.png")
    table = tmp_path / "pairs.csv"
    table.write_text(PAIRS.replace("80.0", "eighty"))
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.plot_pairs(table, tmp_path / "pairs.png")
