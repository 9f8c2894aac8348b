"""Icarus builds of the sequencer: the d_cosim image, and the self-checking testbench on the RTL and the gate-level netlist."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from foster_mux.kit import KIT

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
FD_RTL = ROOT / "rtl" / "fd_sequencer.sv"
BENCH = ROOT / "rtl" / "seq_bench.sv"
FD_BENCH = ROOT / "rtl" / "fd_seq_bench.sv"
OUT = ROOT / "build" / "rtl"
NETLIST = ROOT / "build" / "gate_level" / "sequencer.v"
FD_NETLIST = ROOT / "build" / "gate_level" / "fd_sequencer.v"
CELL_MODELS = tuple(KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / name
                    for name in ("sg13g2_udp.v", "sg13g2_stdcell.v"))

FIGURE = re.compile(r"^\s*(failures|checks|unknown_outputs)\s*=\s*(\d+)\s*$")


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mode:
    top: str          # design module, as d_cosim and the flow see it
    sources: tuple    # RTL files, the shared core first
    bench: Path
    bench_top: str
    netlist: Path     # gate-level Verilog from foster_mux.gate_level
    prefix: str       # of the bench's image and log names


MODES = {
    "single": Mode("sequencer", (RTL,), BENCH, "seq_bench", NETLIST, "seq"),
    "differential": Mode("fd_sequencer", (RTL, FD_RTL), FD_BENCH, "fd_seq_bench", FD_NETLIST, "fd_seq"),
}


def _sources(rtl):
    return [rtl] if isinstance(rtl, (str, Path)) else list(rtl)


def _compile(sources, target, top=None):
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(target)]
    if top:
        command += ["-s", top]
    done = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise LogicError(f"iverilog failed on {', '.join(map(str, sources))}:\n{done.stdout}{done.stderr}")
    return target


def build(rtl=RTL, out=OUT, top="sequencer"):
    """Compile the sequencer alone, as the single top module that d_cosim expects."""
    return _compile(_sources(rtl), Path(out) / f"{top}.vvp", top=top)


def run_bench(design=(RTL,), bench=BENCH, out=OUT, plusargs=(), name="seq_bench", top="seq_bench"):
    """Run the testbench on the design's sources and return its figures and log.
    Raises LogicError when it cannot run."""
    out = Path(out)
    image = _compile([bench, *design], out / f"{name}.vvp", top=top)
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=out)
    log = done.stdout + done.stderr
    (out / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise LogicError(f"vvp exited with {done.returncode}; see {out / (name + '.log')}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = int(match[2])
    return figures, log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.logic")
    parser.add_argument("action", choices=["build", "bench", "reset"])
    parser.add_argument("--mode", choices=sorted(MODES), default="single")
    parser.add_argument("--rtl", type=Path, nargs="+", help="RTL sources, the shared core first")
    parser.add_argument("--bench", type=Path)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    mode = MODES[options.mode]
    rtl = options.rtl or list(mode.sources)
    bench = options.bench or mode.bench
    netlist = options.netlist or mode.netlist

    if options.action == "build":
        try:
            print(f"built {build(rtl, options.out, mode.top)}")
        except LogicError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    if options.action == "bench":
        wanted, plusargs, name = ("failures", "checks"), (), f"{mode.prefix}_bench"
    else:
        wanted, plusargs, name = ("unknown_outputs",), ("+reset_only",), f"{mode.prefix}_reset"

    # RTL, THEN GATE LEVEL
    designs = [("", tuple(rtl)), ("_gl", (netlist, *CELL_MODELS))]
    found = {}
    for suffix, design in designs:
        try:
            figures, log = run_bench(design, bench, options.out, plusargs, name + suffix, mode.bench_top)
        except LogicError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"{suffix.strip('_') or 'rtl'}: {line}", file=sys.stderr)
        missing = [figure for figure in wanted if figure not in figures]
        if missing:
            print(f"error: the testbench printed no {', '.join(missing)} for {design[0]}", file=sys.stderr)
            return 1
        if options.action == "bench" and figures["checks"] == 0:
            print(f"error: the testbench made no checks on {design[0]}", file=sys.stderr)
            return 1
        found.update({figure + suffix: figures[figure] for figure in wanted})

    for figure, value in found.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
