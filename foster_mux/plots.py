"""Datasheet plots from the waveforms and tables that signoff runs leave under build/signoff."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from foster_mux.datasheet import cell_views, view_text  # noqa: E402
from foster_mux.scan import SIGNALS, channel_at  # noqa: E402
from foster_mux.settling import WaveformError, edges, read_wrdata, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
WHOLE_RUN = "foster_mux"          # folder of signoff run signoff/foster_mux.toml
SIM_RUNS = "foster_mux.sim*"      # folders of signoff sim, one a bench or corner

SIZE = (6.0, 4.0)                 # inches at 100 dpi, 600 x 400 px
DPI = 100
CORNERS = ["tt", "ss_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red"}
SWITCH_WINDOW = 350e-9           # s after the registering edge, past READY at five cycles
OFFSET_LINE = re.compile(r"^offset_mv = (\S+)\s*$", re.M)


class PlotError(RuntimeError):
    """A run's file is missing or garbled, so its plot cannot be made."""


# RUN FILES
def find(bench: str, corner: str, name: str, runs: Path = RUNS) -> Path:
    """A run's file, from the whole run when it holds one, else from the newest signoff sim folder."""
    whole = runs / WHOLE_RUN / "spec" / bench / corner / name
    if whole.is_file():
        return whole
    found = sorted(runs.glob(f"{SIM_RUNS}/spec/{bench}/{corner}/{name}"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise PlotError(f"{whole}: missing, and no signoff sim folder under {runs} holds {bench}/{corner}/{name}")
    return found[-1]


def offset_bench(runs: Path) -> Path:
    """spec/offset of the whole run, else of the newest signoff sim folder that holds samples at tt."""
    whole = runs / WHOLE_RUN / "spec" / "offset"
    if any(whole.glob("tt_sample_*/run.log")):
        return whole
    found = sorted((path for path in runs.glob(f"{SIM_RUNS}/spec/offset") if any(path.glob("tt_sample_*/run.log"))),
                   key=lambda path: path.stat().st_mtime)
    if not found:
        raise PlotError(f"{whole}: no samples at tt, and no signoff sim folder under {runs} holds any")
    return found[-1]


def run_name(path: Path) -> str:
    """The run a file came from, as its folder under build/signoff."""
    return path.relative_to(path.parents[4]).parts[0] if len(path.parents) > 4 else str(path.parent)


def read_pairs(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """An ngspice wrdata file, one (scale, value) pair of columns a vector, scale in 'x'."""
    try:
        waves = read_wrdata(path, names)
    except WaveformError as error:
        raise PlotError(str(error)) from None
    waves["x"] = waves.pop("time")
    return waves


def read_offsets(bench: Path) -> tuple[np.ndarray, list[Path]]:
    """offset_mv of every mismatch sample at tt, from the samples' logs in a run's spec/offset folder."""
    logs = sorted(bench.glob("tt_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise PlotError(f"{bench}: {len(logs)} sample logs at tt, need at least two")
    values = []
    for log in logs:
        found = OFFSET_LINE.findall(log.read_text())
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} lines 'offset_mv = value', expected one")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise PlotError(f"{log}: offset_mv {found[0]!r} is not a number") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{bench}: an offset sample is not finite")
    return data, logs


# SCAN EVENTS
def wake_edge(waves: dict) -> float:
    threshold = float(np.max(waves["clk"])) / 2
    rises = edges(waves["time"], waves["en"], threshold, rising=True)
    if len(rises) != 1:
        raise PlotError(f"expected one EN rise, found {len(rises)}")
    return rises[0]


def switch_edges(waves: dict) -> dict[tuple[int, int], float]:
    """Registering clock edge of every channel change after wake-up, keyed by (old, new) channel."""
    time = waves["time"]
    threshold = float(np.max(waves["clk"])) / 2
    clock = edges(time, waves["clk"], threshold)
    wake = wake_edge(waves)
    writes = sorted(t for name in ("ch0", "ch1") for rising in (True, False)
                    for t in edges(time, waves[name], threshold, rising=rising) if t > wake)
    writes = [t for index, t in enumerate(writes) if index == 0 or t - writes[index - 1] > 5e-9]
    found = {}
    for write in writes[1:]:
        registered = next((t for t in clock if t > write), None)
        if registered is None:
            raise PlotError("no clock edge after a channel write")
        old = channel_at(waves, write - 2e-9, threshold)
        new = channel_at(waves, registered, threshold)
        found[(old, new)] = registered
    return found


def read_scan(path: Path) -> dict:
    try:
        return read_wrdata(path, SIGNALS)
    except WaveformError as error:
        raise PlotError(str(error)) from None


def window(waves: dict, start: float, stop: float) -> np.ndarray:
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise PlotError(f"the record holds too few samples from {start:.3g} to {stop:.3g} s")
    return inside


# FIGURES
def save(figure, path: Path, sources: list[Path]) -> None:
    description = "Generated by python3 -m foster_mux.plots from " + ", ".join(
        str(source.relative_to(ROOT)) if source.is_relative_to(ROOT) else str(source) for source in sources)
    figure.savefig(path, dpi=DPI, metadata={"Software": "foster_mux/plots.py", "Description": description})
    plt.close(figure)
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: "
          f"{path.stat().st_size // 1024} kB, generated from {', '.join(run_name(source) for source in sources)}")


def plot_wakeup(scans: dict[str, Path], path: Path) -> dict:
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2, 1])
    shown = {}
    levels = []
    for index, (corner, source) in enumerate(scans.items()):
        waves = read_scan(source)
        wake = wake_edge(waves)
        inside = window(waves, wake - 0.2e-6, wake + 2.2e-6)
        time_us = (waves["time"][inside] - wake) * 1e6
        high = float(np.max(waves["clk"]))
        colour = COLOURS.get(corner)
        top.plot(time_us, waves["out"][inside], color=colour, label=f"OUT, {corner}")
        # logic traces stacked one above the other, scaled to their own VDDL
        bottom.plot(time_us, waves["ready"][inside] / high + 1.5 * index, color=colour)
        levels.append((1.5 * index + 0.5, f"READY {corner}"))
        shown[corner] = (time_us, waves["out"][inside])
    bottom.plot(time_us, waves["en"][inside] / high + 1.5 * len(scans), color="grey", linestyle="--")
    levels.append((1.5 * len(scans) + 0.5, "EN"))
    top.axhline(1.0, color="grey", linewidth=0.6)
    top.set_ylabel("OUT (V)")
    top.set_title(f"Wake-up on the 1.0 V channel\nscan at {', '.join(scans)}, {view(*scans.values())}", fontsize=9)
    top.legend(fontsize=7, loc="lower right")
    bottom.set_yticks([level for level, _ in levels], [label for _, label in levels], fontsize=7)
    bottom.set_ylim(-0.3, 1.5 * len(scans) + 1.3)
    bottom.set_xlabel("time from the EN pin (us)")
    figure.tight_layout()
    save(figure, path, list(scans.values()))
    return shown


def plot_switch(scans: dict[str, Path], path: Path) -> dict:
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    shown = {}
    for corner, source in scans.items():
        waves = read_scan(source)
        switches = switch_edges(waves)
        colour = COLOURS.get(corner)
        for (old, new), style in (((1, 2), "-"), ((2, 1), "--")):
            if (old, new) not in switches:
                raise PlotError(f"{source}: no switch from channel {old} to {new}")
            start = switches[(old, new)]
            inside = window(waves, start - 20e-9, start + SWITCH_WINDOW)
            time_ns = (waves["time"][inside] - start) * 1e9
            out = waves["out"][inside]
            final = value_at(waves["time"], waves["out"], start + SWITCH_WINDOW)
            label = f"{corner}, {'0.5 to 1.7 V' if new == 2 else '1.7 to 0.5 V'}"
            top.plot(time_ns, out, color=colour, linestyle=style, label=label)
            bottom.plot(time_ns, (out - final) * 1e3, color=colour, linestyle=style)
            ready = [t for t in edges(waves["time"], waves["ready"], float(np.max(waves["clk"])) / 2)
                     if start < t < start + SWITCH_WINDOW]
            for t in ready:
                bottom.axvline((t - start) * 1e9, color=colour, linestyle=style, linewidth=0.6)
            shown[(corner, old, new)] = (time_ns, out)
    for level in (-1, 1):
        bottom.axhline(level, color="grey", linewidth=0.6)
    bottom.set_ylim(-5, 5)
    top.set_ylabel("OUT (V)")
    top.set_title(f"Channel switch from the registering clock edge\n"
                  f"scan at {', '.join(scans)}, {view(*scans.values())}", fontsize=9)
    top.legend(fontsize=7, loc="center right")
    bottom.set_ylabel("OUT - final (mV)")
    bottom.set_xlabel("time (ns); thin lines mark READY")
    figure.tight_layout()
    save(figure, path, list(scans.values()))
    return shown


def plot_loop(source: Path, path: Path) -> dict:
    data = read_pairs(source, ["loop_db", "loop_deg"])
    frequency = data["x"]
    if np.any(frequency <= 0):
        raise PlotError(f"{source}: a frequency is not positive")
    crossing = np.nonzero((data["loop_db"][:-1] > 0) & (data["loop_db"][1:] <= 0))[0]
    if crossing.size == 0:
        raise PlotError(f"{source}: the loop gain never crosses 0 dB")
    index = crossing[0]
    fraction = data["loop_db"][index] / (data["loop_db"][index] - data["loop_db"][index + 1])
    unity = 10 ** (math.log10(frequency[index]) + fraction * math.log10(frequency[index + 1] / frequency[index]))
    margin = 180 + float(np.interp(math.log10(unity), np.log10(frequency), data["loop_deg"]))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.semilogx(frequency, data["loop_db"], color="tab:blue")
    top.axhline(0, color="grey", linewidth=0.6)
    top.axvline(unity, color="grey", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"Unity-gain loop with the output switch and 2 pF\n"
                  f"loop at {run_corner(source)}, {view(source)}", fontsize=9)
    bottom.semilogx(frequency, data["loop_deg"], color="tab:red")
    bottom.axhline(-180, color="grey", linewidth=0.6)
    bottom.axvline(unity, color="grey", linewidth=0.6)
    bottom.annotate(f"{unity / 1e6:.1f} MHz, margin {margin:.1f} deg", (unity, -180),
                    xytext=(-8, 10), textcoords="offset points", fontsize=8, ha="right")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    save(figure, path, [source])
    return {"frequency": frequency, "loop_db": data["loop_db"], "unity_hz": unity, "margin_deg": margin}


def plot_noise(source: Path, path: Path) -> dict:
    data = read_pairs(source, ["inoise_spectrum", "onoise_spectrum"])
    frequency = data["x"]
    if np.any(frequency <= 0) or np.any(data["inoise_spectrum"] <= 0):
        raise PlotError(f"{source}: a frequency or a noise density is not positive")
    density = data["inoise_spectrum"] * 1e9
    at_100k = float(10 ** np.interp(5.0, np.log10(frequency), np.log10(density)))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, density, color="tab:blue")
    axes.axhline(40, color="grey", linewidth=0.6, linestyle="--")
    axes.text(frequency[0], 42, "stretch row, 40 nV/rtHz at 100 kHz", fontsize=7, color="grey")
    axes.plot([1e5], [at_100k], "o", color="tab:red")
    axes.annotate(f"{at_100k:.1f} nV/rtHz at 100 kHz", (1e5, at_100k), xytext=(8, 8),
                  textcoords="offset points", fontsize=8)
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_yticks([10, 20, 40, 100, 200])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title(f"Input-referred noise with the 10 kohm source and rppd, a .noise estimate\n"
                   f"noise at {run_corner(source)}, {view(source)}", fontsize=9)
    figure.tight_layout()
    save(figure, path, [source])
    return {"frequency": frequency, "density": density, "at_100k": at_100k}


def plot_offsets(bench: Path, path: Path) -> dict:
    offsets, logs = read_offsets(bench)
    sigma = float(np.std(offsets, ddof=1))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(offsets, bins=12, color="tab:blue", edgecolor="white")
    axes.set_xlabel("channel offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Channel offset, {offsets.size} fixed-seed mismatch samples, sigma {sigma:.2f} mV\n"
                   f"offset at tt, {view(*logs)}", fontsize=9)
    figure.tight_layout()
    save(figure, path, [bench / "tt_sample_*" / "run.log"])
    return {"offsets": offsets, "sigma": sigma}


def read_model_pairs(path: Path) -> list[dict]:
    """Rows of the model's channel-pair table (make pairs)."""
    if not path.is_file():
        raise PlotError(f"{path}: no channel-pair table")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != ["corner", "taps", "from_channel", "to_channel", "from_v", "to_v", "settle_ns"]:
        raise PlotError(f"{path}: not a channel-pair table")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        try:
            rows.append({"corner": fields[0], "taps": fields[1], "from_v": float(fields[4]),
                         "to_v": float(fields[5]), "settle_ns": float(fields[6])})
        except (IndexError, ValueError):
            raise PlotError(f"{path}: garbled row {line!r}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def plot_pairs(source: Path, path: Path) -> dict:
    rows = [row for row in read_model_pairs(source) if row["taps"] == "spread"]
    corners = sorted({row["corner"] for row in rows}, key=lambda name: (name != "tt", name))
    if not corners:
        raise PlotError(f"{source}: no rows for the spread taps")
    figure, axes = plt.subplots(figsize=SIZE)
    curves = {}
    palette = ["tab:blue", "tab:red", "tab:orange", "tab:green", "tab:purple"]
    for number, corner in enumerate(corners):
        for direction, marker in (("rising", "^"), ("falling", "v")):
            chosen = sorted((abs(row["to_v"] - row["from_v"]), row["settle_ns"]) for row in rows
                            if row["corner"] == corner and (row["to_v"] > row["from_v"]) == (direction == "rising"))
            if not chosen:
                continue
            steps, times = zip(*chosen)
            curves[(corner, direction)] = (np.array(steps), np.array(times))
            axes.plot(steps, times, marker=marker, linestyle="-" if direction == "rising" else "--",
                      color=palette[number % len(palette)], label=f"{corner} {direction}")
    axes.axhline(150, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("step between taps (V)")
    axes.set_ylabel("settling to 1 mV (ns)")
    axes.set_title("Channel-switch settling of the twelve tap pairs (0.5, 0.9, 1.3, 1.7 V)\n"
                   "model, parameters from the model bench at each corner", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save(figure, path, [source])
    return curves


def run_corner(path: Path) -> str:
    return path.parent.name


def view(*sources: Path) -> str:
    """What the runs simulated: the cells extracted and those taken from their netlists."""
    extracted, schematic = set(), set()
    for source in sources:
        cells = source.parent / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: missing, so the run's view is unknown")
        found = cell_views(cells.read_text())
        extracted |= found[0]
        schematic |= found[1]
    return view_text(extracted, schematic) or "schematic"


# MAIN
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.plots")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of signoff's run folders")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--offsets", type=Path, help="spec/offset folder of the run with 40 samples at tt")
    parser.add_argument("--pairs", type=Path, default=DOC / "model_pairs.csv", help="table written by make pairs")
    options = parser.parse_args(argv)

    try:
        scans = {corner: find("scan", corner, "scan.dat", options.runs) for corner in CORNERS}
        plot_wakeup(scans, options.out / "wakeup.png")
        plot_switch(scans, options.out / "channel_switch.png")
        plot_loop(find("loop", "tt", "loop.dat", options.runs), options.out / "loop.png")
        plot_noise(find("noise", "tt", "noise.dat", options.runs), options.out / "noise.png")
        plot_offsets(options.offsets or offset_bench(options.runs), options.out / "offset.png")
        plot_pairs(options.pairs, options.out / "model_pairs.png")
    except (PlotError, WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
