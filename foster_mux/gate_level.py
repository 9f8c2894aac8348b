"""Gate-level sequencer: Yosys synthesis to the kit's cells, its SPICE subcircuit and its Liberty leakage."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from foster_mux.kit import KIT
from foster_mux.logic import MODES, RTL

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gate_level"
WRAPPER = ROOT / "cells" / "sequencer.spice"
WRAPPERS = {"single": WRAPPER, "differential": ROOT / "cells" / "fd_sequencer.spice"}
CELLS = KIT / "libs.ref" / "sg13g2_stdcell"
CELL_SPICE = CELLS / "spice" / "sg13g2_stdcell.spice"
TYPICAL = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SLOW = CELLS / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"

DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")
SUPPLY = {"VDD": "VDDL", "VSS": "VSS"}

# PORT AND CLOCK BUFFERS
# The flow puts a buffer on every port and builds the clock tree from sg13g2_buf_4.
# Its tree spread the 29 flops of the first RTL over eight leaves, about four a leaf.
PORT_BUFFER = "sg13g2_buf_1"
CLOCK_BUFFER = "sg13g2_buf_4"
CLOCK_LEAF_SINKS = 4

# WIRE LOADS
# The routed block of seq_flow averaged 2.8 fF of wire a net.
NET_LOAD = "3f"
OUTPUT_LOAD = "5f"


class GateLevelError(RuntimeError):
    pass


# SYNTHESIS

def synthesise(rtl=RTL, out=OUT, liberty=TYPICAL, top="sequencer"):
    """Map the RTL to the kit's cells; returns the Verilog and JSON netlists."""
    sources = [Path(rtl)] if isinstance(rtl, (str, Path)) else [Path(source) for source in rtl]
    out, liberty = Path(out), Path(liberty)
    for source in (*sources, liberty):
        if not source.is_file():
            raise GateLevelError(f"missing {source}")
    out.mkdir(parents=True, exist_ok=True)
    verilog, netlist = out / f"{top}.v", out / f"{top}.json"
    # The single-ended build keeps the names it had before the differential mode.
    stat, log = (out / "stat.txt", out / "yosys.log") if top == "sequencer" else \
        (out / f"{top}_stat.txt", out / f"{top}_yosys.log")
    for target in (verilog, netlist):
        target.unlink(missing_ok=True)

    avoid = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {' '.join(map(str, sources))} --top {top}",
        f"hierarchy -check -top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty} {avoid}",
        f"abc -liberty {liberty} {avoid}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "rename -enumerate",
        "check -assert",
        f"tee -q -o {stat} stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {verilog}",
        f"write_json {netlist}",
    ])
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not verilog.is_file() or not netlist.is_file():
        raise GateLevelError(f"yosys failed on {', '.join(map(str, sources))}; see {log}")
    return verilog, netlist


# SPICE

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuit_pins(path, names=None):
    """Pin lists of the .subckt lines in a SPICE file, by subcircuit name."""
    path = Path(path)
    if not path.is_file():
        raise GateLevelError(f"missing {path}")
    pins = {}
    for line in _logical_lines(path.read_text()):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if names is not None:
        missing = sorted(set(names) - set(pins))
        if missing:
            raise GateLevelError(f"{path} has no subcircuit {', '.join(missing)}")
    return pins


def _port_pin(name, index, width):
    return name.upper() + (str(index) if width > 1 else "")


def spice_netlist(netlist, wrapper_pins, cell_pins, name="sequencer_gl", top="sequencer"):
    """The text of a subcircuit with the wrapper's pins, from a Yosys JSON netlist."""
    try:
        modules = json.loads(Path(netlist).read_text())["modules"]
        module = modules[top]
        ports, cells = module["ports"], module["cells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GateLevelError(f"{netlist}: not a Yosys netlist of {top} ({error})") from None

    # PORTS
    signal_pins = [pin for pin in wrapper_pins if pin not in SUPPLY.values()]
    net = {}
    inputs, outputs = [], []
    for port, entry in ports.items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            pin = _port_pin(port, index, len(bits))
            if pin not in signal_pins:
                raise GateLevelError(f"port {port}[{index}] has no pin {pin} in the wrapper")
            if not isinstance(bit, int):
                raise GateLevelError(f"port {pin} is tied to {bit!r}")
            net[bit] = pin.lower() + "_core"
            if entry["direction"] == "input":
                inputs.append((pin, bit))
            elif entry["direction"] == "output":
                outputs.append((pin, bit))
            else:
                raise GateLevelError(f"port {pin} is {entry['direction']}")
    missing = sorted(set(signal_pins) - {pin for pin, _ in inputs + outputs})
    if missing:
        raise GateLevelError(f"the netlist has no port for {', '.join(missing)}")

    def node(bit):
        if not isinstance(bit, int):
            raise GateLevelError(f"constant {bit!r} left in the netlist")
        return net.setdefault(bit, f"n{bit}")

    # CELLS
    clock_sinks = []
    lines = []
    for instance, cell in cells.items():
        kind = cell["type"]
        if kind not in cell_pins:
            raise GateLevelError(f"{instance}: {kind} is not a kit cell")
        connections = cell["connections"]
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif connections.get(pin):
                bits = connections[pin]
                if len(bits) != 1:
                    raise GateLevelError(f"{instance}.{pin} has {len(bits)} bits")
                nodes.append(node(bits[0]))
                if pin == "CLK":
                    clock_sinks.append((len(lines), len(nodes) - 1))
            elif cell["port_directions"].get(pin) == "output":
                nodes.append(f"{instance}_{pin}_open".lower())
            else:
                raise GateLevelError(f"{instance}.{pin} is not connected")
        lines.append([f"X{instance}", *nodes, kind])

    # CLOCK TREE
    clock = next(bit for pin, bit in inputs if pin == "CLK")
    clock_sinks = [(line, field) for line, field in clock_sinks if lines[line][field + 1] == net[clock]]
    tree = []
    if clock_sinks:
        leaves = math.ceil(len(clock_sinks) / CLOCK_LEAF_SINKS)
        tree.append(["XTclk_root", "clk_root", net[clock], "VDDL", "VSS", CLOCK_BUFFER])
        for leaf in range(leaves):
            tree.append([f"XTclk_leaf{leaf}", f"clk_leaf{leaf}", "clk_root", "VDDL", "VSS", CLOCK_BUFFER])
        for number, (line, field) in enumerate(clock_sinks):
            lines[line][field + 1] = f"clk_leaf{number % leaves}"

    text = [
        "* Written by python3 -m foster_mux.gate_level build from the Yosys netlist of the RTL.",
        f".subckt {name} {' '.join(wrapper_pins)}",
        "",
        "* PORT BUFFERS",
    ]
    for pin, bit in inputs:
        text.append(f"XBin_{pin.lower()} {net[bit]} {pin} VDDL VSS {PORT_BUFFER}")
    for pin, bit in outputs:
        text.append(f"XBout_{pin.lower()} {pin} {net[bit]} VDDL VSS {PORT_BUFFER}")
    text += ["", "* CLOCK TREE"] + [" ".join(fields) for fields in tree]
    text += ["", "* CELLS"] + [" ".join(fields) for fields in lines]

    wired = sorted({*net.values(), *(fields[1] for fields in tree)})
    text += ["", "* WIRE LOADS"]
    text += [f"XCw_{wire} {wire} VSS cparasitic c={NET_LOAD}" for wire in wired]
    text += [f"XCout_{pin.lower()} {pin} VSS cparasitic c={OUTPUT_LOAD}" for pin, _ in outputs]
    text += [f".ends {name}", ""]
    return "\n".join(text)


def build(rtl=RTL, out=OUT, mode="single"):
    top = MODES[mode].top
    verilog, netlist = synthesise(rtl, out, top=top)
    wrapper_pins = subcircuit_pins(WRAPPERS[mode], [top])[top]
    cell_pins = subcircuit_pins(CELL_SPICE)
    target = Path(out) / f"{top}_gl.spice"
    target.write_text(spice_netlist(netlist, wrapper_pins, cell_pins, f"{top}_gl", top))
    return verilog, target


# LEAKAGE

UNITS = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}


def liberty_leakage(path):
    """Leakage power of each cell in watts, and the library's nominal voltage."""
    path = Path(path)
    if not path.is_file():
        raise GateLevelError(f"missing {path}")
    text = path.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"?\s*([\d.]+)\s*([a-zA-Z]+)\s*"?\s*;', text)
    voltage = re.search(r"\bnom_voltage\s*:\s*([-\d.eE+]+)\s*;", text)
    if not unit or not voltage or unit[2].lower() not in UNITS:
        raise GateLevelError(f"{path}: no leakage unit or nominal voltage")
    scale = float(unit[1]) * UNITS[unit[2].lower()]

    power = {}
    headers = list(re.finditer(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', text, re.MULTILINE))
    for number, header in enumerate(headers):
        end = headers[number + 1].start() if number + 1 < len(headers) else len(text)
        found = re.search(r"\bcell_leakage_power\s*:\s*([-\d.eE+]+)\s*;", text[header.end():end])
        if found:
            power[header[1]] = float(found[1]) * scale
    if not power:
        raise GateLevelError(f"{path}: no cell leakage")
    return power, float(voltage[1])


def instance_cells(spice):
    """Kit cell of every instance in a gate-level subcircuit; the wire loads are left out."""
    spice = Path(spice)
    if not spice.is_file():
        raise GateLevelError(f"missing {spice}")
    cells = []
    for line in _logical_lines(spice.read_text()):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if not fields[0].upper().startswith("X"):
            raise GateLevelError(f"{spice}: unexpected line {line!r}")
        model = [field for field in fields if "=" not in field][-1]
        if model == "cparasitic":
            continue
        cells.append(model)
    if not cells:
        raise GateLevelError(f"{spice}: no cell instances")
    return cells


def leakage(spice, liberty=SLOW):
    """Liberty leakage of the subcircuit: total in watts, supply current in amperes, cell count."""
    power, voltage = liberty_leakage(liberty)
    cells = instance_cells(spice)
    unknown = sorted(set(cells) - set(power))
    if unknown:
        raise GateLevelError(f"{liberty} gives no leakage for {', '.join(unknown)}")
    total = sum(power[cell] for cell in cells)
    return total, total / voltage, len(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.gate_level")
    parser.add_argument("action", choices=["build", "leakage"])
    parser.add_argument("--mode", choices=sorted(MODES), default="single")
    parser.add_argument("--rtl", type=Path, nargs="+", help="RTL sources, the shared core first")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--liberty", type=Path, default=SLOW)
    options = parser.parse_args(argv)
    mode = MODES[options.mode]

    try:
        if options.action == "build":
            verilog, spice = build(options.rtl or mode.sources, options.out, options.mode)
            print(f"built {verilog} and {spice}")
            return 0
        total, current, count = leakage(options.out / f"{mode.top}_gl.spice", options.liberty)
    except GateLevelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cells = {count}")
    print(f"leakage_nw = {total * 1e9:.4g}")
    print(f"leakage_na = {current * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
