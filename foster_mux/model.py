"""Model of the channel: offset and finite gain, slew then linear settling, wake-up and noise."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from foster_mux.settling import WaveformError, edges, read_wrdata, settle

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
MODEL_DECKS = ROOT / "benches" / "model"

BOLTZMANN = 1.380649e-23
TOLERANCE = 1e-3            # V, settling band
SYNC_STAGES = 2             # en_meta, en_sync

# WAKE BENCH CONDITIONS
# These match benches/model/wake.sp, and the bench checks them against its waveform.
CLOCK_NS = 50.0
EN_PHASE_NS = 25.0          # EN pin after the rising clock edge
WAKE_INPUT_V = 1.0
WAKE_OUT_START_V = 0.0      # ADC capacitor before connect
WAKE_END_S = 2.5e-6

BENCH_TAPS = (1.0, 0.5, 1.7, 1.3)
SPREAD_TAPS = (0.5, 0.9, 1.3, 1.7)


class ParameterError(ValueError):
    """The parameter file is missing, unreadable or holds a value the model cannot use."""


class BenchError(RuntimeError):
    """A simulation of the model bench failed or left a figure out."""


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    dc_gain_db: float          # open loop at 1.0 V output
    offset_mv: float           # unity gain, at 1.0 V input
    unity_mhz: float           # loop gain crossing, 2 pF on OUT
    phase_margin_deg: float
    slew_up_vus: float         # 20 to 80% of 0.5 to 1.7 V, 2 pF on OUT
    slew_down_vus: float
    ota_cap_pf: float          # at ota_out, output switch open
    sample_cap_pf: float       # added at ota_out by closing the switch
    bias_start_ns: float       # BIAS_EN to reference current within 1%
    shift_delay_ns: float      # level shifter, VDDL input to 3.3 V output
    noise_nv: float            # input referred at 100 kHz, source and rppd included
    clock_ns: float
    sync_stages: int
    ota_cycle: int
    connect_cycle: int


POSITIVE = ("dc_gain_db", "unity_mhz", "phase_margin_deg", "slew_up_vus", "slew_down_vus", "ota_cap_pf",
            "sample_cap_pf", "noise_nv", "clock_ns", "sync_stages", "ota_cycle", "connect_cycle")


def load_parameters(path) -> Parameters:
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected one object of named parameters")
    return parameters_from(data, str(path))


def parameters_from(data: dict, where: str = "parameters") -> Parameters:
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in data]
    unknown = [name for name in data if name not in names]
    if missing or unknown:
        raise ParameterError(f"{where}: missing {missing}, unknown {unknown}")
    values = {}
    for field in fields(Parameters):
        value = data[field.name]
        if field.type is str:
            if not isinstance(value, str) or not value:
                raise ParameterError(f"{where}: {field.name} must be a name")
        elif field.type is int:
            if not isinstance(value, int) or isinstance(value, bool):
                raise ParameterError(f"{where}: {field.name} must be a whole number")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{where}: {field.name} must be a finite number, not {value!r}")
            value = float(value)
        values[field.name] = value
    for name in POSITIVE:
        if values[name] <= 0:
            raise ParameterError(f"{where}: {name} must be positive, not {values[name]}")
    if values["bias_start_ns"] < 0 or values["shift_delay_ns"] < 0:
        raise ParameterError(f"{where}: a delay is negative")
    if values["phase_margin_deg"] >= 90:
        raise ParameterError(f"{where}: a phase margin of {values['phase_margin_deg']} deg has no second pole")
    if values["connect_cycle"] < values["ota_cycle"]:
        raise ParameterError(f"{where}: the output switch closes before the OTA is on")
    return Parameters(**values)


def save_parameters(parameters: Parameters, path) -> None:
    Path(path).write_text(json.dumps(asdict(parameters), indent=2) + "\n")


# DC

def gain(parameters: Parameters) -> float:
    return 10 ** (parameters.dc_gain_db / 20)


def final_value(parameters: Parameters, vin: float) -> float:
    a0 = gain(parameters)
    return (vin + parameters.offset_mv * 1e-3) * a0 / (1 + a0)


# LINEAR LOOP

@dataclass(frozen=True)
class Loop:
    """Two-pole unity-gain loop with a current-limited output stage.

    omega_0 is Gm/C, so L(s) = omega_0 omega_2 / (s (s + omega_2)); slew rates are in V/s.
    """
    omega_0: float
    omega_2: float
    slew_up: float
    slew_down: float

    @property
    def natural(self) -> float:
        return math.sqrt(self.omega_0 * self.omega_2)

    @property
    def damping(self) -> float:
        return self.omega_2 / (2 * self.natural)


def loaded_loop(parameters: Parameters) -> Loop:
    """The buffer driving the sampling capacitor, from f_u and phase margin."""
    omega_c = 2 * math.pi * parameters.unity_mhz * 1e6
    omega_2 = omega_c * math.tan(math.radians(parameters.phase_margin_deg))
    omega_0 = omega_c * math.hypot(omega_c, omega_2) / omega_2
    return Loop(omega_0, omega_2, parameters.slew_up_vus * 1e6, parameters.slew_down_vus * 1e6)


def open_switch_loop(parameters: Parameters) -> Loop:
    """The buffer before connect: Gm, slew current and second pole stay, the load loses the sampling capacitor."""
    loop = loaded_loop(parameters)
    scale = (parameters.ota_cap_pf + parameters.sample_cap_pf) / parameters.ota_cap_pf
    return Loop(loop.omega_0 * scale, loop.omega_2, loop.slew_up * scale, loop.slew_down * scale)


def charge_share(parameters: Parameters) -> float:
    return parameters.sample_cap_pf / (parameters.ota_cap_pf + parameters.sample_cap_pf)


# SETTLING

def _bisect(function, low: float, high: float, steps: int = 200) -> float:
    f_low = function(low)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def slew_phase(loop: Loop, error: float) -> tuple[float, float, float]:
    """Time, error and output slope at the end of slewing, for a step error > 0 and the output at rest.

    The output current rises towards its limit through the second pole:
    i(t) = SR (1 - exp(-omega_2 t)) and e(t) = e0 - SR t + SR (1 - exp(-omega_2 t)) / omega_2.
    Slewing ends when the input pair would ask for less than the limit, omega_0 e = SR.
    """
    rate = loop.slew_up
    linear = rate / loop.omega_0
    if error <= linear:
        return 0.0, error, 0.0

    def left(t):
        return error - rate * t + rate * (1 - math.exp(-loop.omega_2 * t)) / loop.omega_2 - linear

    high = (error + rate / loop.omega_2) / rate
    end = _bisect(left, 0.0, high)
    slope = rate * (1 - math.exp(-loop.omega_2 * end))
    return end, linear, slope


def _modes(loop: Loop, error: float, rate: float):
    """Coefficients of e'' + 2 zeta omega_n e' + omega_n^2 e = 0 from e(0) = error and e'(0) = -rate."""
    omega_n = loop.natural
    zeta = loop.damping
    sigma = zeta * omega_n
    if zeta < 1 - 1e-6:
        omega_d = omega_n * math.sqrt(1 - zeta ** 2)
        return "ringing", sigma, omega_d, error, (-rate + sigma * error) / omega_d
    if zeta > 1 + 1e-6:
        root = omega_n * math.sqrt(zeta ** 2 - 1)
        fast, slow = sigma + root, sigma - root
        c_fast = (-rate + slow * error) / (slow - fast)
        return "real", slow, fast, error - c_fast, c_fast
    return "critical", sigma, 0.0, error, -rate + sigma * error


def linear_error(loop: Loop, error: float, rate: float, time: np.ndarray) -> np.ndarray:
    """Error after slewing, from e(0) = error and e'(0) = -rate."""
    kind, decay, other, a, b = _modes(loop, error, rate)
    if kind == "ringing":
        return np.exp(-decay * time) * (a * np.cos(other * time) + b * np.sin(other * time))
    if kind == "real":
        return a * np.exp(-decay * time) + b * np.exp(-other * time)
    return (a + b * time) * np.exp(-decay * time)


def linear_bound(loop: Loop, error: float, rate: float, time: np.ndarray) -> np.ndarray:
    """A bound on |linear_error| that falls for good after 2 / decay."""
    kind, decay, _, a, b = _modes(loop, error, rate)
    if kind == "ringing":
        return math.hypot(a, b) * np.exp(-decay * time)
    if kind == "real":
        return (abs(a) + abs(b)) * np.exp(-decay * time)
    return (abs(a) + abs(b) * time) * np.exp(-decay * time)


def settle_time(loop: Loop, step: float, tolerance: float = TOLERANCE) -> float:
    """Time for the output to come within tolerance of its final value after an input step (V, signed)."""
    # A falling step is a rising one with the two slew rates exchanged.
    if step < 0:
        loop = Loop(loop.omega_0, loop.omega_2, loop.slew_down, loop.slew_up)
    error = abs(step)
    if error <= tolerance:
        return 0.0
    slewing, error, rate = slew_phase(loop, error)

    # window beyond which the error stays in the band
    decay = _modes(loop, error, rate)[1]
    end = 2 / decay
    for _ in range(60):
        if linear_bound(loop, error, rate, np.array([end]))[0] < tolerance:
            break
        end *= 2
    else:
        raise ParameterError("the linear settling never reaches the band")

    points = max(4000, int(end * loop.natural / 0.005))
    time = np.linspace(0.0, end, points)
    outside = np.abs(linear_error(loop, error, rate, time)) > tolerance
    if not outside.any():
        return slewing
    last = int(np.nonzero(outside)[0][-1])
    e0, e1 = np.abs(linear_error(loop, error, rate, time[last:last + 2])) - tolerance
    crossing = time[last] + (time[last + 1] - time[last]) * e0 / (e0 - e1)
    return slewing + crossing


# SEQUENCE

@dataclass(frozen=True)
class Wakeup:
    bias_edge: float           # s after the EN pin, clock edge that raises BIAS_EN
    bias_ready: float
    ota_on: float
    ota_ready: float
    connect: float
    settled: float             # within tolerance of the final value


def wakeup(parameters: Parameters, vin: float = WAKE_INPUT_V, en_phase_ns: float = EN_PHASE_NS,
           out_start: float = WAKE_OUT_START_V, ota_start: float = 0.0) -> Wakeup:
    """Wake-up from the EN pin, which rises en_phase_ns after a clock edge.

    The first flop takes EN at the next edge, the second one cycle later, and the state
    machine raises BIAS_EN on the edge after that. OTA_EN and SEL follow at ota_cycle and
    OUT_EN at connect_cycle, each through a level shifter.
    """
    clock = parameters.clock_ns * 1e-9
    phase = en_phase_ns * 1e-9
    if not 0 < phase < clock:
        raise ParameterError(f"EN phase {en_phase_ns} ns lies outside the clock cycle")
    shift = parameters.shift_delay_ns * 1e-9
    final = final_value(parameters, vin)

    bias_edge = clock - phase + parameters.sync_stages * clock
    bias_ready = bias_edge + shift + parameters.bias_start_ns * 1e-9
    ota_on = bias_edge + parameters.ota_cycle * clock + shift
    connect = bias_edge + parameters.connect_cycle * clock + shift

    # Before connect the buffer drives Cc alone, and it can only start once the bias is up.
    start = max(ota_on, bias_ready)
    ota_ready = start + settle_time(open_switch_loop(parameters), final - ota_start)

    # At connect the sampling capacitor shares charge with ota_out, and the buffer makes up the rest.
    begin = max(connect, ota_ready)
    step = charge_share(parameters) * (final - out_start)
    settled = begin + settle_time(loaded_loop(parameters), step)
    return Wakeup(bias_edge, bias_ready, ota_on, ota_ready, connect, settled)


def channel_switch(parameters: Parameters, old: float, new: float) -> float:
    """From the clock edge that registers a new code to OUT within tolerance, input taps old to new."""
    step = final_value(parameters, new) - final_value(parameters, old)
    return parameters.shift_delay_ns * 1e-9 + settle_time(loaded_loop(parameters), step)


# NOISE

def noise(parameters: Parameters) -> dict:
    """Noise sampled on the ADC capacitor: kT/C plus the buffer's density over its noise bandwidth.

    The density at 100 kHz is taken as white, and the closed loop as second order,
    whose noise bandwidth is omega_n / (8 zeta) in Hz.
    """
    loop = loaded_loop(parameters)
    kelvin = parameters.temp_c + 273.15
    ktc = math.sqrt(BOLTZMANN * kelvin / (parameters.sample_cap_pf * 1e-12))
    bandwidth = loop.natural / (8 * loop.damping)
    buffer = parameters.noise_nv * 1e-9 * math.sqrt(bandwidth)
    return {"ktc_uv": ktc * 1e6, "noise_bandwidth_mhz": bandwidth / 1e6, "buffer_noise_uv": buffer * 1e6,
            "sampled_noise_uv": math.hypot(ktc, buffer) * 1e6}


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


def sequencer_counts(path=RTL) -> dict:
    text = Path(path).read_text()
    counts = {}
    for name in ("OTA_CYCLE", "CONNECT_CYCLE"):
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
    "startup": (ROOT / "benches" / "startup.sp", ["settle_long_ns"]),
    "noise": (MODEL_DECKS / "noise.sp", ["input_nv"]),
    "load": (MODEL_DECKS / "load.sp", ["ota_cap_pf", "sample_cap_pf"]),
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


def start_deck(env: Environment, name: str, deck: Path) -> tuple[subprocess.Popen, Path]:
    """Write the deck with the header and the cell netlist after its title line, and start ngspice."""
    if not deck.is_file():
        raise BenchError(f"{deck}: missing")
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.read_text().partition("\n")
    text = "\n".join([title, f'.include "{env.header}"', f'.include "{env.netlist}"', body])
    (folder / "run.sp").write_text(text)
    if name == "wake":
        sequencer = (ROOT / "cells" / "sequencer.spice").read_text().replace("$ROOT", str(ROOT))
        (folder / "sequencer.spice").write_text(sequencer)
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


def block_parameters(env: Environment, logs: dict) -> tuple[Parameters, dict]:
    """Parameters from the block decks, and the settling of the slew steps on transistors."""
    gain_figures = figures(logs["gain"], BLOCKS["gain"][1])
    a0 = 10 ** (gain_figures["dc_gain_db"] / 20)
    offset = gain_figures["out_v_100"] * (1 + a0) / a0 - 1.0
    loop_figures = figures(logs["loop"], BLOCKS["loop"][1])
    load = figures(logs["load"], BLOCKS["load"][1])

    slew = read_wrdata(env.folder / "slew" / "slew.dat", ["ota_out", "out", "src"])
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

    shift = read_wrdata(env.folder / "shift" / "shift.dat", ["ls_in", "en33", "vdd", "vddl"])
    vdd = float(np.max(shift["vdd"]))
    vddl = float(np.max(shift["vddl"]))
    inputs = edges(shift["time"], shift["ls_in"], vddl / 2, rising=True, after=100e-9)
    outputs = edges(shift["time"], shift["en33"], vdd / 2, rising=True, after=100e-9)
    if len(inputs) != 1 or len(outputs) != 1 or outputs[0] < inputs[0]:
        raise BenchError(f"level shifter edges: {len(inputs)} in, {len(outputs)} out")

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
        "bias_start_ns": figures(logs["startup"], BLOCKS["startup"][1])["settle_long_ns"],
        "shift_delay_ns": (outputs[0] - inputs[0]) * 1e9,
        "noise_nv": figures(logs["noise"], BLOCKS["noise"][1])["input_nv"],
        "clock_ns": CLOCK_NS,
        "sync_stages": SYNC_STAGES,
        "ota_cycle": counts["ota_cycle"],
        "connect_cycle": counts["connect_cycle"],
    }, "block benches")
    return parameters, steps


def transistor_wakeup(folder: Path) -> float:
    waves = read_wrdata(folder / "wake.dat", ["out", "en", "clk", "ready"])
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
    try:
        return settle(time, waves["out"], en[0], WAKE_END_S, TOLERANCE).settle_time
    except WaveformError as error:
        raise WaveformError(f"wake deck: {error}") from None


def bench(params_only: bool = False) -> int:
    env = environment()
    env.folder.mkdir(parents=True, exist_ok=True)

    # The whole-channel wake-up runs beside the block decks, which follow one another.
    wake = None if params_only else start_deck(env, "wake", WAKE_DECK)
    logs = {}
    try:
        for name, (deck, _) in BLOCKS.items():
            logs[name] = finish_deck(*start_deck(env, name, deck))
        parameters, steps = block_parameters(env, logs)
        save_parameters(parameters, env.folder / "model_parameters.json")
        if wake is not None:
            finish_deck(*wake)
            measured = transistor_wakeup(env.folder / "wake")
    finally:
        if wake is not None and wake[0].poll() is None:
            wake[0].kill()
            wake[0].wait()

    parameters = load_parameters(env.folder / "model_parameters.json")
    report = {name: value for name, value in asdict(parameters).items() if name not in FIXED}
    report["output_error_mv"] = (final_value(parameters, WAKE_INPUT_V) - WAKE_INPUT_V) * 1e3
    report.update(noise(parameters))

    # The slew steps drive INP straight from the source, so the loop model alone should match them.
    loop = loaded_loop(parameters)
    step = final_value(parameters, 1.7) - final_value(parameters, 0.5)
    report["model_step_rise_ns"] = settle_time(loop, step) * 1e9
    report["model_step_fall_ns"] = settle_time(loop, -step) * 1e9
    report.update(steps)
    if not params_only:
        predicted = wakeup(parameters).settled
        report["model_wakeup_us"] = predicted * 1e6
        report["transistor_wakeup_us"] = measured * 1e6
        report["error_pct"] = abs(predicted - measured) / measured * 100
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


# PAIRS

def pairs(parameters: Parameters) -> list[dict]:
    rows = []
    for taps_name, taps in (("spread", SPREAD_TAPS), ("bench", BENCH_TAPS)):
        for old in range(len(taps)):
            for new in range(len(taps)):
                if old == new:
                    continue
                rows.append({"corner": parameters.corner, "taps": taps_name, "from_channel": old,
                             "to_channel": new, "from_v": taps[old], "to_v": taps[new],
                             "settle_ns": channel_switch(parameters, taps[old], taps[new]) * 1e9})
    return rows


def write_pairs(paths, csv_path) -> list[dict]:
    rows = []
    for path in paths:
        rows += pairs(load_parameters(path))
    columns = list(rows[0])
    lines = ["# written by python3 -m foster_mux.model pairs (make pairs), model figures from the model bench's"
             " block simulations at each corner", ",".join(columns)]
    for row in rows:
        lines.append(",".join(f"{row[c]:.4g}" if isinstance(row[c], float) else str(row[c]) for c in columns))
    Path(csv_path).write_text("\n".join(lines) + "\n")
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.model")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="block benches, model and one transistor wake-up, under signoff")
    run.add_argument("--params-only", action="store_true", help="block benches and parameters only")
    predict = commands.add_parser("predict", help="wake-up and noise from a parameter file")
    predict.add_argument("parameters", type=Path)
    sweep = commands.add_parser("pairs", help="channel-switch settling of every ordered pair of taps")
    sweep.add_argument("parameters", type=Path, nargs="+")
    sweep.add_argument("--csv", type=Path, required=True)
    options = parser.parse_args(argv)

    try:
        if options.command == "bench":
            return bench(options.params_only)
        if options.command == "predict":
            parameters = load_parameters(options.parameters)
            result = wakeup(parameters)
            for name, value in asdict(result).items():
                print(f"{name}_ns = {value * 1e9:.6g}")
            for name, value in noise(parameters).items():
                print(f"{name} = {value:.6g}")
            return 0
        rows = write_pairs(options.parameters, options.csv)
        for row in rows:
            print(f"{row['corner']:8s} {row['taps']:6s} {row['from_v']:.1f} V to {row['to_v']:.1f} V  "
                  f"{row['settle_ns']:7.1f} ns")
        return 0
    except (ParameterError, BenchError, WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
