"""Icarus builds of the sequencer: the d_cosim image, and the self-checking testbench on the RTL and the gate-level netlist."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from foster_mux.kit import KIT

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "rtl" / "seq_bench.sv"
OUT = ROOT / "build" / "rtl"
NETLIST = ROOT / "build" / "gate_level" / "sequencer.v"
CELL_MODELS = tuple(KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / name
                    for name in ("sg13g2_udp.v", "sg13g2_stdcell.v"))

FIGURE = re.compile(r"^\s*(failures|checks|unknown_outputs)\s*=\s*(\d+)\s*$")


class LogicError(RuntimeError):
    pass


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


def build(rtl=RTL, out=OUT):
    """Compile the sequencer alone, as the single top module that d_cosim expects."""
    return _compile([rtl], Path(out) / "sequencer.vvp")


def run_bench(design=(RTL,), bench=BENCH, out=OUT, plusargs=(), name="seq_bench"):
    """Run the testbench on the design's sources and return its figures and log.
    Raises LogicError when it cannot run."""
    out = Path(out)
    image = _compile([bench, *design], out / f"{name}.vvp", top="seq_bench")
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
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)

    if options.action == "build":
        try:
            print(f"built {build(options.rtl, options.out)}")
        except LogicError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    if options.action == "bench":
        wanted, plusargs, name = ("failures", "checks"), (), "seq_bench"
    else:
        wanted, plusargs, name = ("unknown_outputs",), ("+reset_only",), "seq_reset"

    # RTL, THEN GATE LEVEL
    designs = [("", (options.rtl,)), ("_gl", (options.netlist, *CELL_MODELS))]
    found = {}
    for suffix, design in designs:
        try:
            figures, log = run_bench(design, options.bench, options.out, plusargs, name + suffix)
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
