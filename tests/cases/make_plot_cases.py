import math
import sys
from pathlib import Path

import numpy as np

# LOOP: TWO POLES
LOOP_GAIN = 1e4
LOOP_POLES = (1e3, 20e6)

# NOISE: WHITE FLOOR WITH A FLICKER CORNER
NOISE_FLOOR = 10e-9
NOISE_CORNER = 10e3

# SCAN: SOURCES AND EVENTS OF THE SCAN DECK
SOURCES = [1.0, 0.5, 1.7, 1.3]
HIGH = 1.2
WAKE = 525e-9
WAKE_DELAY = 0.3e-6
SLEEP = 7525e-9
WRITES = [(775e-9, 0), (3525e-9, 1), (4525e-9, 2), (5525e-9, 1), (6525e-9, 3)]
TAU = 20e-9

# OFFSET: SAMPLE LOGS
OFFSETS = [-2.0, 0.0, 2.0, 4.0, 1.0]


def loop_response(frequency):
    response = LOOP_GAIN / ((1 + 1j * frequency / LOOP_POLES[0]) * (1 + 1j * frequency / LOOP_POLES[1]))
    return 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def noise_density(frequency):
    return NOISE_FLOOR * np.sqrt(1 + NOISE_CORNER / frequency)


def write_pairs(path, scale, columns):
    lines = []
    for index, x in enumerate(scale):
        lines.append(" ".join(f"{x:.10e} {column[index]:.10e}" for column in columns))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "cells.spice").write_text("* ota_core, extracted by Magic\n")


def scan_waves(step=2e-9):
    """OUT, READY, EN, CLK, CH and sources as the scan deck writes them, with exponential settling."""
    time = np.arange(200e-9, 8.1e-6, step)
    # 1 ns edges centred on the clock instants, as the real record has them
    knots = [(at + shift, level) for at in np.arange(0, 8.2e-6, 50e-9)
             for shift, level in ((-0.5e-9, 0.0), (0.5e-9, HIGH), (24.5e-9, HIGH), (25.5e-9, 0.0))]
    clk = np.interp(time, [knot[0] for knot in knots], [knot[1] for knot in knots])
    en = np.where((time > WAKE) & (time < SLEEP), HIGH, 0.0)
    code = np.full(time.size, 1)
    for at, new in WRITES:
        code[time >= at] = new
    out = np.zeros(time.size)
    ready = np.zeros(time.size)
    start = WAKE + WAKE_DELAY
    part = (time >= start) & (time < WRITES[1][0])
    out[part] = SOURCES[0] * (1 - np.exp(-(time[part] - start) / TAU))
    ready[(time > WAKE + 1.8e-6) & (time < WRITES[1][0])] = HIGH
    previous = SOURCES[0]
    ends = [at for at, _ in WRITES[2:]] + [SLEEP]
    for (at, new), end in zip(WRITES[1:], ends):
        registered = (math.floor(at / 50e-9) + 1) * 50e-9
        part = (time >= at) & (time < end)
        moving = part & (time >= registered)
        out[part & (time < registered)] = previous
        out[moving] = SOURCES[new] + (previous - SOURCES[new]) * np.exp(-(time[moving] - registered) / TAU)
        ready[moving & (time > registered + 300e-9)] = HIGH
        previous = SOURCES[new]
    out[time >= SLEEP] = previous
    return {"time": time, "out": out, "ready": ready, "en": en, "clk": clk,
            "ch0": np.where(code % 2 == 1, HIGH, 0.0), "ch1": np.where(code >= 2, HIGH, 0.0),
            **{f"src{index}": np.full(time.size, value) for index, value in enumerate(SOURCES)}}


def main(folder):
    """Write a signoff sim folder tree of synthetic runs under folder."""
    folder = Path(folder)
    spec = folder / "foster_mux.sim.case" / "spec"

    frequency = np.logspace(3, 9, 241)
    magnitude, phase = loop_response(frequency)
    write_pairs(spec / "loop" / "tt" / "loop.dat", frequency, [magnitude, phase])

    frequency = np.logspace(3, 7, 41)
    write_pairs(spec / "noise" / "tt" / "noise.dat", frequency, [noise_density(frequency), noise_density(frequency)])

    names = ["out", "ready", "en", "clk", "ch0", "ch1", "src0", "src1", "src2", "src3"]
    for corner in ("tt", "ss_cold"):
        waves = scan_waves()
        write_pairs(spec / "scan" / corner / "scan.dat", waves["time"], [waves[name] for name in names])
    for index, value in enumerate(OFFSETS, start=1):
        log = spec / "offset" / f"tt_sample_{index}" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"Circuit: * run at tt\noffset_mv = {value}\n")
        (log.parent / "cells.spice").write_text("* ota_core, extracted by Magic\n")
    return spec


if __name__ == "__main__":
    print(main(sys.argv[1] if len(sys.argv) > 1 else "."))
