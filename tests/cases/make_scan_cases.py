import math
import sys
from pathlib import Path

import numpy as np

# SCAN DECK EVENTS
# The code written during wake-up is registered at cycle 7, after the buffer starts and before connect.
SOURCES = [1.0, 0.5, 1.7, 1.3]
HIGH = 1.2
WAKE = 525e-9
SLEEP = 7525e-9
# channel writes: (time, new code); the first lands during wake-up
WRITES = [(975e-9, 0), (3525e-9, 1), (4525e-9, 2), (5525e-9, 1), (6525e-9, 3)]


def synthetic(tau_rise=15e-9, tau_fall=15e-9, wake_delay=1.2e-6, ready_after=300e-9, offset=0.0, droop=0.0,
              overshoot=0.0, dip_rise=0.0, dip_fall=0.0, late_kick=0.0):
    """A scan record of the deck's events; late_kick (V) lifts OUT for 100 ns, 200 ns into the
    READY stretch of the 0.5 to 1.7 V step, well after READY has risen within 1 mV."""
    step = 0.5e-9
    time = np.arange(0.0, 8.1e-6, step)
    clk = np.where((time % 50e-9) < 25e-9, HIGH, 0.0)
    en = np.where((time > WAKE) & (time < SLEEP), HIGH, 0.0)
    code = np.full(time.size, 1)
    for at, new in WRITES:
        code[time >= at] = new
    ch0 = np.where(code % 2 == 1, HIGH, 0.0)
    ch1 = np.where(code >= 2, HIGH, 0.0)

    out = np.zeros(time.size)
    ready = np.zeros(time.size)
    # wake-up settles on channel 0 after a delay
    start = WAKE + wake_delay
    target = SOURCES[0] + offset
    wake_part = (time >= start) & (time < WRITES[1][0])
    out[wake_part] = target * (1 - np.exp(-(time[wake_part] - start) / 40e-9))
    out[wake_part] += overshoot * np.exp(-(((time[wake_part] - start - 200e-9) / 30e-9) ** 2))
    ready[(time > WAKE + 1.8e-6) & (time < WRITES[1][0])] = HIGH
    previous = target
    bounds = WRITES[1:] + [(SLEEP, None)]
    for (at, new), (end, _) in zip(WRITES[1:], bounds[1:]):
        registered = (math.floor(at / 50e-9) + 1) * 50e-9
        target = SOURCES[new] + offset
        tau = tau_rise if target > previous else tau_fall
        part = (time >= at) & (time < end)
        held = part & (time < registered)
        moving = part & (time >= registered)
        out[held] = previous
        out[moving] = target + (previous - target) * np.exp(-(time[moving] - registered) / tau)
        # a dip out of the range just after the edge, below the lower tap or above the upper one
        kick = moving & (time < registered + 3e-9)
        if target > previous:
            out[kick] = previous - dip_rise
        else:
            out[kick] = previous + dip_fall
        ready[moving & (time > registered + ready_after)] = HIGH
        if new == 2:
            kicked = moving & (time > registered + ready_after + 200e-9) & (time < registered + ready_after + 300e-9)
            out[kicked] += late_kick
        previous = target
    after = time >= SLEEP
    out[after] = previous + droop * (time[after] - SLEEP) / 0.5e-6

    waves = {"time": time, "out": out, "ready": ready, "en": en, "clk": clk, "ch0": ch0, "ch1": ch1}
    for index, value in enumerate(SOURCES):
        waves[f"src{index}"] = np.full(time.size, value)
    return waves


def write_wrdata(path, waves, names):
    """The record as ngspice's wrdata writes it, a time column before each vector."""
    columns = []
    for name in names:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = ["out", "ready", "en", "clk", "ch0", "ch1", "src0", "src1", "src2", "src3"]
    write_wrdata(folder / "scan.dat", synthetic(late_kick=3e-3), names)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")


