"""Electrical characteristics and area tables of doc/datasheet.md, from signoff's spec/values.csv."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from foster_mux import area

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "foster_mux.toml"
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc" / "datasheet.md"
PENDING = ROOT / "signoff" / "pending"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NOT_ELECTRICAL = {"seq_bench", "seq_reset", "seq_flow", "rules"}   # logic and drawn-geometry benches
EXTRACTED_MARK = "extracted by Magic"                              # first lines of an extracted cell in cells.spice
KIT_CELL_PREFIX = "sg13g2_"                                        # the kit's standard cells
MODEL_FIGURES = {"model.error_pct", "model.settle_error_pct"}       # the model against transistors

NAMES = {
    "wakeup": "Wake-up time, EN to OUT within 1 mV",
    "channel_switch": "Channel switch settling, 0.5 to 1.7 V step to 1 mV",
    "dc_gain": "OTA open-loop DC gain at 1.0 V output",
    "phase_margin": "Unity-gain phase margin, output switch and 2 pF",
    "offset_sigma": "Channel offset, sigma over fixed-seed mismatch",
    "powerdown_current": "VDD33 current asleep",
    "active_current": "VDD33 current awake",
    "function_typical": "Channel error at READY, typical",
    "function": "Channel error at READY",
    "ready_settled": "OUT against its final value at READY",
    "bias_startup": "Bias start-up to 1% of final current",
    "model_wakeup": "Model wake-up against transistors",
    "channel_switch_fast": "Channel switch settling (stretch)",
    "input_noise": "Input-referred noise at 100 kHz (stretch)",
    "sample_hold": "Held sample 0.5 us after EN falls, 1.3 V input",
    "sequence_ready": "READY after wake-up, in clock cycles",
    "headroom_margin": "Least OTA vds - vdsat",
    "dc_gain_swing": "OTA DC gain at 0.5 and 1.7 V output",
    "mux_on_resistance": "Mux on-resistance",
    "outsw_on_resistance": "Output switch on-resistance",
    "level_shift_delay": "Level shifter delay",
    "level_shift_leakage": "Level shifter leakage",
    "break_before_make": "Break before make between channels",
    "stress_excess_scan": "Device voltage above VDD33, awake",
    "stress_excess_pd": "Device voltage above VDD33, asleep",
    "supply_order_channels": "Channels on with VDDL absent",
    "supply_order_current": "VDD33 current with VDDL absent",
    "wake_overshoot": "OUT overshoot at wake-up",
    "switch_dip": "OUT outside the tap interval at a switch",
    "model_slew_up": "Buffer slew rate, rising, from the model's block decks",
    "supply_ramp_chain": "Start-up chain outside the rails, 100 ns supply ramp",
    "noise_operating_point": "Noise bench operating point by transient fallback",
    "mux_off_leakage": "Leakage into mux_out, off channels and dummies",
    "stress_static_scan": "Device voltage above VDD33 held 10 ns, awake",
    "stress_static_pd": "Device voltage above VDD33 held 10 ns, asleep",
    "stress_static_powerseq": "Device voltage above VDD33 held 10 ns, supplies in either order",
    "stress_excess_powerseq": "Device voltage above VDD33, supplies in either order",
    "stress_excess_ramp": "Device voltage above VDD33, 100 ns supply ramp",
    "node_beyond_rail_powerseq": "Node outside the rails, supplies in either order",
    "node_beyond_rail_ramp": "Node outside the rails, 100 ns supply ramp",
    "active_function": "OUT against IN0 while the active current is taken",
    "model_settle_error": "Model settling after connect against transistors",
}


class DatasheetError(RuntimeError):
    """A run's table, the configuration or the datasheet itself is missing or garbled."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    specified: bool = True     # a row of the specification, not of the project
    statistic: str = ""
    corners: list = field(default_factory=list)   # the row's own corners, all when empty

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]


@dataclass
class Run:
    label: str
    folder: Path
    command: str
    values: dict = field(default_factory=dict)     # (row, corner) -> (value, unit, netlist)
    status: dict = field(default_factory=dict)     # about text -> status text
    views: dict = field(default_factory=dict)      # bench -> view


# CONFIGURATION
def read_config(path: Path = CONFIG) -> tuple[list[Row], dict]:
    """Spec rows of a configuration and of the files that it includes, limits first."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    include = config.get("include")
    rows = []
    if include:
        limits, _ = read_config(ROOT / include)
        rows.extend(limits)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    for spec in config.get("spec", []):
        try:
            rows.append(Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), spec.get("stretch", False),
                            specified=include is None, statistic=spec.get("statistic", ""),
                            corners=spec.get("corners", [])))
        except KeyError as error:
            raise DatasheetError(f"{path}: a spec row lacks {error}") from None
    return rows, benches


# RUNS
def describe(folder: Path) -> str:
    """The signoff command that leaves this folder, told from its name and contents."""
    name = folder.name
    spec = folder / "spec"
    if ".sim" not in name:
        return f"signoff run signoff/{name}.toml"
    config = name.split(".sim")[0]
    words = [f"signoff sim signoff/{config}.toml"]
    corners = set()
    samples = 0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        words.append(bench.name)
        for run in bench.iterdir():
            if run.is_dir():
                corner, _, sample = run.name.partition("_sample_")
                corners.add(corner)
                samples += bool(sample)
    words.append("--corner " + ",".join(corner for corner in CORNERS if corner in corners))
    if samples:
        words.append(f"--samples {samples}")
    return " ".join(words)


def read_values(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns {', '.join(sorted(needed))}")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is not finite")
            key = (record["row"], record["where"])
            if key in values:
                raise DatasheetError(f"{path}:{number}: {key[0]} at {key[1]} appears twice")
            values[key] = (value, record["unit"], record["netlist"])
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_status(path: Path) -> dict:
    """Status column of spec/table.md, keyed by the row's about text."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    status = {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: no Row and Status columns")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells, expected {len(header)}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def cell_views(text: str) -> tuple[set, set]:
    """The project's cells in a run's cells.spice, split into extracted and schematic by their header lines.

    signoff heads each cell with "* NAME" or "* NAME, extracted by Magic", and the cell's own .subckt
    follows, perhaps after subcircuits of its own."""
    extracted, schematic = set(), set()
    name = mark = None
    for line in text.splitlines():
        if line.startswith("* "):
            name, _, mark = (part.strip() for part in line[2:].partition(","))
            continue
        words = line.split()
        if name and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            if not name.startswith(KIT_CELL_PREFIX):
                (extracted if EXTRACTED_MARK in mark else schematic).add(name)
            name = None
    return extracted, schematic


def read_views(spec: Path) -> dict:
    """Each bench's view, from the cells its runs simulated: those extracted and those taken from their netlist."""
    views = {}
    for bench in (path for path in spec.iterdir() if path.is_dir()):
        cells = sorted(bench.glob("*/cells.spice"))
        if not cells:
            continue
        extracted, schematic = set(), set()
        for path in cells:
            found = cell_views(path.read_text())
            extracted |= found[0]
            schematic |= found[1]
        mixed = extracted & schematic
        if mixed:
            raise DatasheetError(f"{bench}: {', '.join(sorted(mixed))} extracted in some runs and not in others")
        if extracted or schematic:
            views[bench.name] = view_text(extracted, schematic)
    return views


def view_text(extracted: set, schematic: set) -> str:
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(sorted(extracted)))
    if schematic:
        parts.append("schematic " + ", ".join(sorted(schematic)))
    return "; ".join(parts)
def read_run(label: str, folder: Path) -> Run:
    spec = folder / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{spec}: missing, so {folder} holds no spec table")
    run = Run(label, folder, describe(folder))
    run.values = read_values(spec / "values.csv")
    run.status = read_status(spec / "table.md")
    run.views = read_views(spec)
    return run


# TABLE
def view_of(row: Row, runs: list[Run]) -> str:
    views = sorted({run.views[row.bench] for run in runs if row.bench in run.views
                    and any(name == row.name for name, _ in run.values)})
    if not views:
        netlists = {value[2] for run in runs for (name, _), value in run.values.items() if name == row.name}
        views = sorted(netlists)
    view = " / ".join(views)
    if row.figure in MODEL_FIGURES:
        return f"model against transistors ({view})" if view else "model against transistors"
    return view


def number(value: float) -> str:
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}".rstrip("0").rstrip(".") if digits else f"{value:.0f}"


def limit_text(row: Row) -> str:
    parts = []
    if row.low is not None:
        parts.append(f"at least {number(row.low)}")
    if row.high is not None:
        parts.append(f"at most {number(row.high)}")
    return " and ".join(parts)


def characteristics(rows: list[Row], runs: list[Run], pending: dict) -> list[str]:
    lines = ["| Parameter | Row | Limit | Min | Typ | Max | Unit | Corners | View | Run | Status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.bench in NOT_ELECTRICAL:
            continue
        found = {}
        for run in runs:
            for (name, where), (value, unit, _) in run.values.items():
                # a sampled row is at "tt, sigma of 40 samples"
                corner, _, note = (part.strip() for part in where.partition(","))
                if name != row.name or (row.corners and corner not in row.corners):
                    continue
                if corner in found:
                    raise DatasheetError(f"{row.name} at {corner} comes from two runs "
                                         f"({found[corner][1]} and {run.label})")
                found[corner] = (value, run.label, unit, note)
        unknown = set(found) - set(CORNERS)
        if unknown:
            raise DatasheetError(f"{row.name}: values at {', '.join(sorted(unknown))}, which is no corner")
        name = NAMES.get(row.name, row.about)
        if row.stretch and "stretch" not in name:
            name += " (stretch)"
        if not found:
            reason = "pending" if row.name in pending else "not in these runs"
            lines.append(f"| {name} | `{row.name}` | {limit_text(row)} | | | | {row.unit} | | | | {reason} |")
            continue
        values = [found[corner][0] for corner in CORNERS if corner in found]
        corners = [corner for corner in CORNERS if corner in found]
        typical = number(found["tt"][0]) if "tt" in found else ""
        labels = sorted({found[corner][1] for corner in corners})
        statuses = {run.label: run.status[row.about] for run in runs
                    if run.label in labels and row.about in run.status}
        if len(set(statuses.values())) > 1:
            status = "; ".join(f"{label}: {text}" for label, text in statuses.items())
        else:
            status = "".join(set(statuses.values()))
        if row.name in pending:
            status = (status + "; " if status else "") + "on the pending list"
        unit = found[corners[0]][2] or row.unit
        if row.statistic:
            unit = f"{unit}, {row.statistic}"
        corner_text = "all five" if len(corners) == len(CORNERS) else ", ".join(corners)
        notes = sorted({found[corner][3] for corner in corners if found[corner][3]})
        if notes:
            corner_text += ", " + ", ".join(notes)
        lines.append(f"| {name} | `{row.name}` | {limit_text(row)} | {number(min(values))} | {typical} | "
                     f"{number(max(values))} | {unit} | {corner_text} | {view_of(row, runs)} | "
                     f"{', '.join(labels)} | {status} |")
    return lines


def run_lines(runs: list[Run], source: str) -> list[str]:
    lines = [f"Generated by `python3 -m foster_mux.datasheet` (`make datasheet`) from these runs, made on {source}.",
             "", "| Run | Command | Folder |", "|---|---|---|"]
    for run in runs:
        lines.append(f"| {run.label} | `{run.command}` | `{checkout_path(run.folder)}` |")
    return lines


def checkout_path(folder: Path) -> Path:
    """The folder relative to the checkout that holds it (this one or a clean clone), else as given."""
    folder = folder.resolve()
    for parent in folder.parents:
        if (parent / ".git").exists():
            return folder.relative_to(parent)
    return folder


# AREA
DRAWN = ["ota_core", "mux4", "outsw", "bias", "lvlshift", "seldrv", "vddl_det"]


def drawn_area(folder: Path, block: str) -> tuple[float, str, str]:
    """A drawn block's area, the command of its run and the run's verdict, from its report.json."""
    report = folder / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: missing")
    try:
        data = json.loads(report.read_text())
        area_um2 = float(data["figures"][f"{block}.area_um2"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{report}: no {block}.area_um2 figure ({error})") from None
    command = f"signoff run signoff/{folder.name}.toml"
    if data.get("not_run"):
        ran = sorted(set(data.get("checks", {})))
        command += " --only " + ",".join(ran)
    return area_um2, command, data.get("verdict", "unknown")


def area_lines(drawn: dict, estimate: dict) -> list[str]:
    lines = ["| Block | Copies | Area (um2) | Source |", "|---|---|---|---|"]
    total = 0.0
    for name, (area_um2, command, verdict) in drawn.items():
        copies = estimate["blocks"].get(name, {}).get("copies", 1)
        each = f"{copies} times " if copies > 1 else ""
        lines.append(f"| {name} | {copies} | {area_um2 * copies:.0f} | drawn, {each}`{name}.area_um2` of `{command}` "
                     f"(verdict {verdict}) |")
        total += area_um2 * copies
    for name, block in estimate["blocks"].items():
        if name in drawn:
            continue
        source = ("estimated, Yosys cell area on the typical library plus the kit buffers"
                  if name == "sequencer" else f"estimated, PCell footprints times {estimate['factor']:.2f}")
        lines.append(f"| {name} | {block['copies']} | {block['area_um2']:.0f} | {source} |")
        total += block["area_um2"]
    lines.append(f"| all blocks | | {total:.0f} | drawn blocks plus estimates, before top-level wiring |")
    return lines


# DOCUMENT
def replace_region(text: str, name: str, body: list[str]) -> str:
    begin = f"<!-- BEGIN GENERATED {name} -->"
    end = f"<!-- END GENERATED {name} -->"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"the datasheet needs exactly one pair of markers '{begin}' and '{end}'")
    return pattern.sub(lambda _: "\n".join([begin, *body, end]), text)


def read_pending(path: Path = PENDING) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    pending = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if not words:
            continue
        key = words[0].split(":")
        row = key[2] if len(key) == 3 and key[1] == "spec" else key[0]
        pending[row] = words[1] if len(words) > 1 else ""
    return pending


def source_tree() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("git cannot name the commit; give --source") from None
    return f"commit {commit} (HEAD when the tables were generated)"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.datasheet")
    parser.add_argument("--run", type=Path, action="append",
                        help="signoff run or sim folder with spec/values.csv; repeat for several")
    parser.add_argument("--drawn-runs", type=Path, default=RUNS,
                        help="folder that holds the drawn blocks' signoff run folders")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--source", help="the tree that the runs were made on (default: HEAD)")
    options = parser.parse_args(argv)

    try:
        rows, _ = read_config(options.config)
        folders = options.run or [RUNS / "foster_mux"]
        runs = [read_run(f"R{index}", folder) for index, folder in enumerate(folders, start=1)]
        pending = read_pending()
        drawn = {block: drawn_area(options.drawn_runs / block, block) for block in DRAWN}
        estimate = area.estimate(drawn["ota_core"][0])
        if not options.doc.is_file():
            raise DatasheetError(f"{options.doc}: missing")
        text = options.doc.read_text()
        body = run_lines(runs, options.source or source_tree())
        for specified, title in ((True, "Rows of the specification"), (False, "Rows of the project")):
            chosen = [row for row in rows if row.specified == specified]
            body += ["", f"**{title}**", ""] + characteristics(chosen, runs, pending)
        text = replace_region(text, "characteristics", body)
        heading = "Drawn blocks from their own sign-off runs, estimates from `python3 -m foster_mux.area`."
        text = replace_region(text, "area", [heading, ""] + area_lines(drawn, estimate))
    except (DatasheetError, area.AreaError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.doc.write_text(text)
    print(f"{options.doc}: {len(runs)} runs, {sum(value[0] for value in drawn.values()):.0f} um2 drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
