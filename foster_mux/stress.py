"""Gate-oxide and junction stress of every HV device over a transient (raw file and netlist)."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
RATED_V = 3.3
SUPPLY_NODE = "vdd33"
LOGIC_SUPPLY_NODE = "vddl"
HELD_S = 10e-9       # an excess that lasts this long counts as static
GRID_S = 0.1e-9      # resampling step of the held excess


class StressError(ValueError):
    pass


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


# NETLIST

def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(deck: Path, search: list[Path]) -> tuple[list[str], dict[str, tuple[list[str], list[str]]]]:
    """Top-level instance lines and subcircuits (ports, body lines) of a deck and its includes."""
    top: list[str] = []
    subcircuits: dict[str, tuple[list[str], list[str]]] = {}
    seen: set[Path] = set()

    def visit(path: Path) -> None:
        path = path.resolve()
        if path in seen:
            return
        seen.add(path)
        current = None
        for line in _logical_lines(path.read_text(errors="replace")):
            lower = line.lower()
            if lower.startswith(".include"):
                name = line.split(None, 1)[1].strip().strip("'\"")
                visit(_find(name, path.parent, search))
            elif lower.startswith(".subckt"):
                fields = lower.split()
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
                current = fields[1]
                subcircuits[current] = (ports, [])
            elif lower.startswith(".ends"):
                current = None
            elif lower.startswith(".control"):
                current = "__control__"
            elif lower.startswith(".endc"):
                current = None
            elif current == "__control__" or lower.startswith("."):
                continue
            elif current is not None:
                subcircuits[current][1].append(lower)
            else:
                top.append(lower)

    visit(deck)
    return top, subcircuits


def _find(name: str, here: Path, search: list[Path]) -> Path:
    candidate = Path(name)
    if candidate.is_absolute():
        if candidate.is_file():
            return candidate
    else:
        for folder in [here, *search]:
            if (folder / candidate).is_file():
                return folder / candidate
    raise StressError(f"included file {name} not found")


def _instance(line: str) -> tuple[str, list[str], str]:
    fields = [field for field in line.split() if "=" not in field]
    return fields[0], fields[1:-1], fields[-1]


def hv_devices(top: list[str], subcircuits: dict) -> list[Device]:
    found: list[Device] = []

    def expand(lines: list[str], prefix: str, mapping: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise StressError("subcircuits nest too deep")
        for line in lines:
            if not line.startswith("x"):
                continue
            name, nodes, model = _instance(line)
            nodes = [mapping.get(node, node if node == "0" or not prefix else f"{prefix}.{node}")
                     for node in nodes]
            path = f"{prefix}.{name}" if prefix else name
            if model in HV_DEVICES:
                if len(nodes) != 4:
                    raise StressError(f"{path}: {len(nodes)} terminals")
                found.append(Device(path, model, *nodes))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise StressError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                inner = dict(zip(ports, nodes))
                expand(body, path, inner, depth + 1)

    expand(top, "", {}, 0)
    return found


# RAW FILE

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """ngspice binary raw file of one real plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    except (StopIteration, ValueError):
        raise StressError(f"{path}: header without sizes") from None
    flags = next((line for line in header if line.startswith("Flags:")), "")
    if "complex" in flags:
        raise StressError(f"{path}: complex data")
    start = header.index("Variables:") + 1
    names = []
    for line in header[start:start + count]:
        fields = line.split()
        names.append(fields[1].lower())
    body = data[marker + len(b"Binary:\n"):]
    values = np.frombuffer(body[:len(body) - len(body) % 8], dtype="<f8")
    if values.size < count * points:
        raise StressError(f"{path}: {values.size} values, expected {count * points}")
    table = values[:count * points].reshape(points, count)
    waves = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        waves[match.group(1) if match else name] = table[:, index]
    return waves


# STRESS

def stress(devices: list[Device], waves: dict[str, np.ndarray]) -> tuple[int, float, str]:
    if not devices:
        raise StressError("no HV device in the netlist")
    length = len(waves["time"]) if "time" in waves else len(next(iter(waves.values())))

    def node(name: str) -> np.ndarray:
        if name in ("0", "gnd"):
            return np.zeros(length)
        if name not in waves:
            raise StressError(f"node {name} was not saved")
        return waves[name]

    over = 0
    worst_v = 0.0
    worst_device = ""
    for device in devices:
        gate = node(device.gate)
        terminals = [node(device.drain), node(device.source), node(device.body)]
        peak = max(float(np.max(np.abs(gate - terminal))) for terminal in terminals)
        peak = max(peak, float(np.max(np.abs(terminals[0] - terminals[1]))))
        if peak > RATED_V:
            over += 1
        if peak > worst_v:
            worst_v, worst_device = peak, device.path
    return over, worst_v, worst_device


def _terminal_pairs(devices: list[Device], waves: dict[str, np.ndarray], rail: np.ndarray):
    """Every pair of terminals of every device, as (device path, |difference| - rail)."""
    def node(name: str) -> np.ndarray:
        if name in ("0", "gnd"):
            return np.zeros(len(rail))
        if name not in waves:
            raise StressError(f"node {name} was not saved")
        return waves[name]

    for device in devices:
        terminals = [node(name) for name in (device.drain, device.gate, device.source, device.body)]
        for first in range(4):
            for second in range(first + 1, 4):
                yield device.path, np.abs(terminals[first] - terminals[second]) - rail


def _supply(waves: dict[str, np.ndarray], supply: str) -> np.ndarray:
    if supply not in waves:
        raise StressError(f"supply node {supply} was not saved")
    return waves[supply]


def excess(devices: list[Device], waves: dict[str, np.ndarray], supply: str = SUPPLY_NODE) -> tuple[float, str]:
    """Worst voltage between any two terminals of any device, less the supply at that instant."""
    if not devices:
        raise StressError("no HV device in the netlist")
    worst_v = -np.inf
    worst_device = ""
    for path, over in _terminal_pairs(devices, waves, _supply(waves, supply)):
        peak = float(np.max(over))
        if peak > worst_v:
            worst_v, worst_device = peak, path
    return worst_v, worst_device


def held_minimum(time: np.ndarray, values: np.ndarray, span: float = HELD_S, grid: float = GRID_S) -> float:
    """Largest level that the waveform stays at or above for a whole span."""
    if len(time) < 2 or time[-1] - time[0] < span:
        raise StressError(f"the record is shorter than {span * 1e9:.3g} ns")
    uniform = np.arange(time[0], time[-1] + grid / 2, grid)
    sampled = np.interp(uniform, time, values)
    width = int(round(span / grid)) + 1
    # least of every window of width samples (van Herk and Gil-Werman)
    padded = np.concatenate([sampled, np.full((-len(sampled)) % width, np.inf)])
    blocks = padded.reshape(-1, width)
    ahead = np.minimum.accumulate(blocks, axis=1).ravel()
    behind = np.minimum.accumulate(blocks[:, ::-1], axis=1)[:, ::-1].ravel()
    count = len(sampled) - width + 1
    return float(np.max(np.minimum(behind[:count], ahead[width - 1:width - 1 + count])))


def static_excess(devices: list[Device], waves: dict[str, np.ndarray], supply: str = SUPPLY_NODE,
                  span: float = HELD_S) -> tuple[float, str]:
    """Worst excess of a terminal pair over the supply that lasts at least span."""
    if not devices:
        raise StressError("no HV device in the netlist")
    if "time" not in waves:
        raise StressError("the record has no time axis")
    time = waves["time"]
    worst_v = -np.inf
    worst_device = ""
    for path, over in _terminal_pairs(devices, waves, _supply(waves, supply)):
        # a pair whose peak is below the worst so far cannot hold above it
        if float(np.max(over)) <= worst_v:
            continue
        held = held_minimum(time, over, span)
        if held > worst_v:
            worst_v, worst_device = held, path
    return worst_v, worst_device


def beyond_rail(waves: dict[str, np.ndarray], supply: str = SUPPLY_NODE,
                logic: str = LOGIC_SUPPLY_NODE) -> tuple[float, str]:
    """Worst voltage of a node inside a block below VSS or above the higher supply at that instant."""
    top = _supply(waves, supply)
    if logic in waves:
        top = np.maximum(top, waves[logic])
    worst_v = -np.inf
    worst_node = ""
    for name, values in waves.items():
        # Nodes of the blocks only: the bench drives its own nets and the ports, and device-internal
        # nodes and branch currents are not circuit nodes.
        if "." not in name or "#" in name or "(" in name or name.startswith("@"):
            continue
        peak = float(np.max(np.maximum(values - top, -values)))
        if peak > worst_v:
            worst_v, worst_node = peak, name
    if worst_node == "":
        raise StressError("the record holds no node voltage")
    return worst_v, worst_node


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.stress")
    parser.add_argument("raw", nargs="?", default="stress.raw")
    parser.add_argument("--supply", default=SUPPLY_NODE, help="the 3.3 V supply node of the deck")
    parser.add_argument("--keep", action="store_true", help="leave the raw file in place")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = folder / args.raw
    try:
        top, subcircuits = read_netlist(folder / "run.sp", [folder, Path.cwd()])
        devices = hv_devices(top, subcircuits)
        waves = read_raw(raw)
        over, worst_v, worst_device = stress(devices, waves)
        excess_v, excess_device = excess(devices, waves, args.supply)
        static_v, static_device = static_excess(devices, waves, args.supply)
        rail_v, rail_node = beyond_rail(waves, args.supply)
    except (StressError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    # every node of a whole-circuit transient runs to hundreds of MB, so the file goes once read
    if not args.keep:
        raw.unlink()
    print(f"overstress_devices = {over}")
    print(f"overstress_v = {worst_v:.4g}")
    print(f"stress_checked_devices = {len(devices)}")
    print(f"worst stressed device: {worst_device}")
    print(f"overstress_excess_mv = {excess_v * 1e3:.4g}")
    print(f"worst device above the supply: {excess_device}")
    print(f"overstress_static_mv = {static_v * 1e3:.4g}")
    print(f"worst device held above the supply: {static_device}")
    print(f"node_beyond_rail_mv = {rail_v * 1e3:.4g}")
    print(f"worst node beyond the rails: {rail_node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
