"""The model bench: block decks at one corner, the model's parameters from them, and one transistor wake-up to compare."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from foster_mux.model import (TOLERANCE, WAKE_INPUT_V, CLOCK_NS, EN_PHASE_NS, RECYCLING, SYNC_STAGES, ParameterError,
                              Parameters,
                              final_value, load_parameters, noise, output_network, network_settle,
                              parameters_from, save_parameters, wakeup)
from foster_mux.settling import WaveformError, edges, read_wrdata, settle

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
MODEL_DECKS = ROOT / "benches" / "model"
WAKE_END_S = 1.6e-6


class BenchError(RuntimeError):
    """A simulation of the model bench failed or left a figure out."""


# MEASUREMENTS

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(log: str, names) -> dict:
    """The named 'name = value' lines of an ngspice log; each must appear, finite, with one value."""
    found: dict[str, list[float]] = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} printed as {match[2]!r}") from None
        found.setdefault(match[1], []).append(value)
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times")
        if not math.isfinite(values[0]):
            raise BenchError(f"{name} is {values[0]}")
        result[name] = values[0]
    return result


def slew_rate(time, value, start: float, end: float) -> float:
    """Mean slope between 20% and 80% of the step that begins at start, settled by end (V/s, signed)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.size != time.size:
        raise WaveformError("waveform is empty or its columns differ in length")
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, window {start:.4g} to {end:.4g} s")
    before = float(np.interp(start, time, value))
    after = float(np.interp(end, time, value))
    step = after - before
    if abs(step) < 10 * TOLERANCE:
        raise WaveformError(f"no step between {start:.4g} and {end:.4g} s")
    rising = step > 0
    low = edges(time, value, before + 0.2 * step, rising=rising, after=start)
    high = edges(time, value, before + 0.8 * step, rising=rising, after=start)
    low = [t for t in low if t < end]
    high = [t for t in high if t < end]
    if not low or not high or high[0] <= low[0]:
        raise WaveformError(f"the step at {start:.4g} s does not pass 20% and 80% in order")
    return 0.6 * step / (high[0] - low[0])


def sequencer_counts(path=RTL, names=("OTA_CYCLE", "CONNECT_CYCLE")) -> dict:
    """The named counts of the sequencer's RTL, by lower-case name."""
    text = Path(path).read_text()
    counts = {}
    for name in names:
        match = re.search(rf"localparam\s+logic\s*\[[^]]*\]\s*{name}\s*=\s*\d*'d(\d+)\s*;", text)
        if not match:
            raise BenchError(f"{path}: no localparam {name}")
        counts[name.lower()] = int(match[1])
    return counts


# BENCH

BLOCKS = {
    # deck: figures it must print
    "gain": (ROOT / "benches" / "gain.sp", ["dc_gain_db", "out_v_100"]),
    "loop": (ROOT / "benches" / "loop.sp", ["unity_mhz", "phase_margin_deg"]),
    "startup": (ROOT / "benches" / "startup.sp", ["rise_long_ns"]),
    "noise": (ROOT / "benches" / "noise.sp", ["input_nv"]),
    "load": (MODEL_DECKS / "load.sp", ["ota_cap_pf", "sample_cap_pf", "open_g_100_us", "open_c_100_pf",
                                       "switch_r_100_ohm"]),
    "slew": (MODEL_DECKS / "slew.sp", []),
    "shift": (MODEL_DECKS / "shift.sp", []),
}
WAKE_DECK = MODEL_DECKS / "wake.sp"
FIXED = ("corner", "temp_c", "clock_ns", "sync_stages", "ota_cycle", "connect_cycle")   # not printed
SLEW_STEPS = (200e-9, 1200e-9, 2200e-9)     # rising step, falling step, end of the record
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


@dataclass
class Environment:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temp_c: float


def environment() -> Environment:
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run through signoff: {', '.join(missing)} not set")
    env = Environment(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                      float(os.environ["SIGNOFF_TEMP"]))
    for path in (env.header, env.netlist):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    return env


INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)


def start_deck(env: Environment, name: str, deck: Path, sequencer: str = "") -> tuple[subprocess.Popen, Path]:
    """Write the deck with the header and the cell netlist after its title line, and start ngspice.

    An include that names a file of the project by its path from the root is given its full path,
    since ngspice runs in the deck's own folder. With sequencer, the named cells/ file is copied
    beside the deck with $ROOT filled in.
    """
    if not deck.is_file():
        raise BenchError(f"{deck}: missing")
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.read_text().partition("\n")
    lines = []
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match[2]).is_absolute() and (ROOT / match[2]).is_file():
            line = f'{match[1]}"{ROOT / match[2]}"'
        lines.append(line)
    text = "\n".join([title, f'.include "{env.header}"', f'.include "{env.netlist}"', *lines]) + "\n"
    (folder / "run.sp").write_text(text)
    if sequencer:
        copy = (ROOT / "cells" / sequencer).read_text().replace("$ROOT", str(ROOT))
        (folder / sequencer).write_text(copy)
    log = (folder / "run.log").open("w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process, folder


def finish_deck(process: subprocess.Popen, folder: Path) -> str:
    code = process.wait()
    log = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in log.splitlines() if FAILED.search(line)]
    if code != 0 or failed:
        reason = failed[0].strip() if failed else f"exit {code}"
        raise BenchError(f"ngspice failed in {folder}: {reason}")
    return log


def folding_nodes(time, x3, x4, inp, ota_out, rising: float, falling: float, end: float,
                  current_up: float, recycling: float = RECYCLING) -> dict:
    """Capacitance, resting level and reach of the folding nodes, from the slew steps on transistors.

    On the rising step M6 turns off and x4 takes half the tail current, current_up / K, so its
    slope between 20% and 50% of its rise gives C_x. The reach is the highest either node rises
    above the lower of INP and ota_out, x4 on the rising step and x3 on the falling one.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(values, dtype=float) for values in (x3, x4, inp, ota_out)]
    if time.size < 2 or any(values.size != time.size for values in arrays):
        raise WaveformError("folding node waveforms are empty or differ in length")
    x3, x4, inp, ota_out = arrays
    if not (time[0] < rising - 10e-9 and falling < end <= time[-1]):
        raise WaveformError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, steps at {rising:.4g} s and after")
    before = (time >= rising - 10e-9) & (time < rising)
    rest = float(np.mean((x3[before] + x4[before]) / 2))
    up = (time >= rising) & (time <= falling)
    rise = float(np.max(x4[up])) - rest
    if rise < 0.2:
        raise BenchError(f"x4 rose {rise * 1e3:.0f} mV on the rising step, so no cascode turned off")
    low = edges(time, x4, rest + 0.2 * rise, rising=True, after=rising)
    middle = edges(time, x4, rest + 0.5 * rise, rising=True, after=rising)
    if not low or not middle or middle[0] <= low[0]:
        raise WaveformError("x4 does not pass 20% and 50% of its rise in order")
    slope = 0.3 * rise / (middle[0] - low[0])
    down = (time >= falling) & (time <= end)
    lower = np.minimum(inp, ota_out)
    reach = max(float(np.max(x4[up] - lower[up])), float(np.max(x3[down] - lower[down])))
    return {"fold_cap_pf": current_up / recycling / slope * 1e12, "fold_rest_v": rest, "fold_reach_v": reach}


def compensation_branch(low_pf: float, g_us: float, c_pf: float, frequency: float = 100e6) -> dict:
    """Cc, and Cz behind Rz, from the capacitance at 1 MHz and the admittance G + j w C at a high frequency.

    With a = w Rz Cz: G = w Cz a / (1 + a^2) and C = Cc + Cz / (1 + a^2), so C_low - C = a G / w.
    """
    omega = 2 * math.pi * frequency
    g = g_us * 1e-6
    if g <= 0 or not low_pf > c_pf > 0:
        raise BenchError(f"ota_out shows no branch behind a resistor: {low_pf} pF at 1 MHz, "
                         f"{c_pf} pF and {g_us} uS at {frequency / 1e6:.0f} MHz")
    a = (low_pf - c_pf) * 1e-12 * omega / g
    cz = g / omega * (1 + a * a) / a
    cc = low_pf * 1e-12 - cz
    if cc <= 0:
        raise BenchError(f"the branch fit leaves Cc = {cc * 1e12:.3g} pF")
    return {"cc_pf": cc * 1e12, "cz_pf": cz * 1e12, "rz_kohm": a / (omega * cz) / 1e3}


def shift_delay(folder: Path) -> float:
    """Level shifter delay in ns, VDDL input to 3.3 V output, from the shift deck's record."""
    shift = read_wrdata(folder / "shift.dat", ["ls_in", "en33", "vdd", "vddl"])
    vdd = float(np.max(shift["vdd"]))
    vddl = float(np.max(shift["vddl"]))
    inputs = edges(shift["time"], shift["ls_in"], vddl / 2, rising=True, after=100e-9)
    outputs = edges(shift["time"], shift["en33"], vdd / 2, rising=True, after=100e-9)
    if len(inputs) != 1 or len(outputs) != 1 or outputs[0] < inputs[0]:
        raise BenchError(f"level shifter edges: {len(inputs)} in, {len(outputs)} out")
    return (outputs[0] - inputs[0]) * 1e9


def block_parameters(env: Environment, logs: dict) -> tuple[Parameters, dict]:
    """Parameters from the block decks, and the settling of the slew steps on transistors."""
    gain_figures = figures(logs["gain"], BLOCKS["gain"][1])
    a0 = 10 ** (gain_figures["dc_gain_db"] / 20)
    offset = gain_figures["out_v_100"] * (1 + a0) / a0 - 1.0
    loop_figures = figures(logs["loop"], BLOCKS["loop"][1])
    load = figures(logs["load"], BLOCKS["load"][1])
    compensation = compensation_branch(load["ota_cap_pf"], load["open_g_100_us"], load["open_c_100_pf"])

    slew = read_wrdata(env.folder / "slew" / "slew.dat", ["ota_out", "out", "src", "inp", "x3", "x4"])
    rising, falling, end = SLEW_STEPS
    slew_up = slew_rate(slew["time"], slew["ota_out"], rising, falling)
    slew_down = slew_rate(slew["time"], slew["ota_out"], falling, end)
    if slew_up <= 0 or slew_down >= 0:
        raise BenchError("the slew steps moved the wrong way")
    steps = {}
    for name, start, stop in (("step_rise_ns", rising, falling), ("step_fall_ns", falling, end)):
        try:
            steps[name] = settle(slew["time"], slew["out"], start, stop, TOLERANCE).settle_time * 1e9
        except WaveformError as error:
            raise WaveformError(f"slew deck, step at {start * 1e9:.0f} ns: {error}") from None

    total = (load["ota_cap_pf"] + load["sample_cap_pf"]) * 1e-12
    folding = folding_nodes(slew["time"], slew["x3"], slew["x4"], slew["inp"], slew["ota_out"], rising, falling, end,
                            slew_up * total)

    counts = sequencer_counts()
    parameters = parameters_from({
        "corner": env.corner,
        "temp_c": env.temp_c,
        "dc_gain_db": gain_figures["dc_gain_db"],
        "offset_mv": offset * 1e3,
        "unity_mhz": loop_figures["unity_mhz"],
        "phase_margin_deg": loop_figures["phase_margin_deg"],
        "slew_up_vus": slew_up / 1e6,
        "slew_down_vus": -slew_down / 1e6,
        "ota_cap_pf": load["ota_cap_pf"],
        "sample_cap_pf": load["sample_cap_pf"],
        "cc_pf": compensation["cc_pf"],
        "cz_pf": compensation["cz_pf"],
        "rz_kohm": compensation["rz_kohm"],
        "switch_ohm": load["switch_r_100_ohm"],
        **folding,
        "bias_start_ns": figures(logs["startup"], BLOCKS["startup"][1])["rise_long_ns"],
        "shift_delay_ns": shift_delay(env.folder / "shift"),
        "noise_nv": figures(logs["noise"], BLOCKS["noise"][1])["input_nv"],
        "clock_ns": CLOCK_NS,
        "sync_stages": SYNC_STAGES,
        "ota_cycle": counts["ota_cycle"],
        "connect_cycle": counts["connect_cycle"],
    }, "block benches")
    return parameters, steps


def wake_start(waves: dict) -> float:
    """The EN pin's one rising edge, after checking the deck's clock period and EN phase against the model's."""
    time = waves["time"]
    high = float(np.max(waves["clk"]))
    en = edges(time, waves["en"], high / 2, rising=True)
    if len(en) != 1:
        raise BenchError(f"EN rose {len(en)} times")
    clock = [t for t in edges(time, waves["clk"], high / 2, rising=True) if t < en[0]]
    if len(clock) < 2:
        raise BenchError("no clock before EN")
    period = clock[-1] - clock[-2]
    phase = en[0] - clock[-1]
    if abs(period - CLOCK_NS * 1e-9) > 0.5e-9 or abs(phase - EN_PHASE_NS * 1e-9) > 1e-9:
        raise BenchError(f"wake deck clock {period * 1e9:.2f} ns, EN {phase * 1e9:.2f} ns after its edge, "
                         f"model takes {CLOCK_NS} and {EN_PHASE_NS} ns")
    return en[0]


def transistor_wakeup(folder: Path) -> tuple[float, float]:
    """EN to OUT settled, and the output switch's gate crossing half of VDD33 (connect), both from the EN pin."""
    waves = read_wrdata(folder / "wake.dat", ["out", "en", "clk", "ready", "out_en33", "vdd33"])
    time = waves["time"]
    en = wake_start(waves)
    connect = edges(time, waves["out_en33"], float(np.max(waves["vdd33"])) / 2, rising=True, after=en)
    if len(connect) != 1:
        raise BenchError(f"the output switch closed {len(connect)} times")
    try:
        settled = settle(time, waves["out"], en, WAKE_END_S, TOLERANCE).settle_time
    except WaveformError as error:
        raise WaveformError(f"wake deck: {error}") from None
    if en + settled <= connect[0]:
        raise BenchError("OUT settled before the output switch closed")
    return settled, connect[0] - en


def bench(params_only: bool = False) -> int:
    env = environment()
    env.folder.mkdir(parents=True, exist_ok=True)

    # The whole-channel wake-up runs beside the block decks, which follow one another.
    wake = None if params_only else start_deck(env, "wake", WAKE_DECK, "sequencer.spice")
    logs = {}
    try:
        for name, (deck, _) in BLOCKS.items():
            logs[name] = finish_deck(*start_deck(env, name, deck))
        parameters, steps = block_parameters(env, logs)
        save_parameters(parameters, env.folder / "model_parameters.json")
        if wake is not None:
            finish_deck(*wake)
            measured, measured_connect = transistor_wakeup(env.folder / "wake")
    finally:
        if wake is not None and wake[0].poll() is None:
            wake[0].kill()
            wake[0].wait()

    parameters = load_parameters(env.folder / "model_parameters.json")
    report = {name: value for name, value in asdict(parameters).items() if name not in FIXED}
    report["output_error_mv"] = (final_value(parameters, WAKE_INPUT_V) - WAKE_INPUT_V) * 1e3
    report.update(noise(parameters))
    network = output_network(parameters)
    report["gm_us"] = network.gm * 1e6
    report["second_pole_ns"] = network.tau2 * 1e9

    # The slew steps drive INP straight from the source, so the output network alone should match them.
    low, high = final_value(parameters, 0.5), final_value(parameters, 1.7)
    report["model_step_rise_ns"] = network_settle(network, high, (low, low, low)) * 1e9
    report["model_step_fall_ns"] = network_settle(network, low, (high, high, high)) * 1e9
    report.update(steps)
    if not params_only:
        predicted = wakeup(parameters)
        report["model_wakeup_us"] = predicted.settled * 1e6
        report["transistor_wakeup_us"] = measured * 1e6
        report["error_pct"] = abs(predicted.settled - measured) / measured * 100

        # The part that the model really predicts is the settling after the switch closes.
        model_after = predicted.settled - predicted.connect
        transistor_after = measured - measured_connect
        report["model_connect_ns"] = predicted.connect * 1e9
        report["transistor_connect_ns"] = measured_connect * 1e9
        report["model_after_connect_ns"] = model_after * 1e9
        report["transistor_after_connect_ns"] = transistor_after * 1e9
        report["settle_error_signed_pct"] = (model_after - transistor_after) / transistor_after * 100
        report["settle_error_pct"] = abs(model_after - transistor_after) / transistor_after * 100
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0




def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.model_bench")
    parser.add_argument("--params-only", action="store_true", help="block benches and parameters only")
    options = parser.parse_args(argv)
    try:
        return bench(options.params_only)
    except (ParameterError, BenchError, WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
