"""Model of the channel: offset and finite gain, slew then linear settling, wake-up and noise."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
TOLERANCE = 1e-3            # V, settling band
SYNC_STAGES = 2             # en_meta, en_sync

# WAKE BENCH CONDITIONS
# These match benches/model/wake.sp, and the bench checks them against its waveform.
CLOCK_NS = 50.0
EN_PHASE_NS = 25.0          # EN pin after the rising clock edge
WAKE_INPUT_V = 1.0
WAKE_OUT_START_V = 0.0      # ADC capacitor before connect

BENCH_TAPS = (1.0, 0.5, 1.7, 1.3)
SPREAD_TAPS = (0.5, 0.9, 1.3, 1.7)


class ParameterError(ValueError):
    """The parameter file is missing, unreadable or holds a value the model cannot use."""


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
    cc_pf: float               # of ota_cap_pf, on ota_out itself
    cz_pf: float               # of ota_cap_pf, behind rz
    rz_kohm: float
    switch_ohm: float          # output switch on-resistance
    fold_cap_pf: float         # folding node x3 or x4
    fold_rest_v: float         # folding nodes while settled
    fold_reach_v: float        # how far a folding node can rise above the lower input
    bias_start_ns: float       # BIAS_EN to the reference current's first rise to 90%
    shift_delay_ns: float      # level shifter, VDDL input to 3.3 V output
    noise_nv: float            # input referred at 100 kHz, source and rppd included
    clock_ns: float
    sync_stages: int
    ota_cycle: int
    connect_cycle: int


POSITIVE = ("dc_gain_db", "unity_mhz", "phase_margin_deg", "slew_up_vus", "slew_down_vus", "ota_cap_pf",
            "sample_cap_pf", "cc_pf", "cz_pf", "rz_kohm", "switch_ohm", "fold_cap_pf", "fold_reach_v", "noise_nv",
            "clock_ns", "sync_stages", "ota_cycle", "connect_cycle")


def read_object(path) -> dict:
    """The one JSON object of named parameters in a file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected one object of named parameters")
    return data


def load_parameters(path) -> Parameters:
    return parameters_from(read_object(path), str(path))


def typed_values(kind, data: dict, where: str, positive) -> dict:
    """The fields of the dataclass kind from data, each of its type, and the named ones positive."""
    names = [field.name for field in fields(kind)]
    missing = [name for name in names if name not in data]
    unknown = [name for name in data if name not in names]
    if missing or unknown:
        raise ParameterError(f"{where}: missing {missing}, unknown {unknown}")
    values = {}
    for field in fields(kind):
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
    for name in positive:
        if values[name] <= 0:
            raise ParameterError(f"{where}: {name} must be positive, not {values[name]}")
    return values


def parameters_from(data: dict, where: str = "parameters") -> Parameters:
    values = typed_values(Parameters, data, where, POSITIVE)
    if values["bias_start_ns"] < 0 or values["shift_delay_ns"] < 0:
        raise ParameterError(f"{where}: a delay is negative")
    if values["fold_rest_v"] < 0:
        raise ParameterError(f"{where}: the folding nodes rest below VSS")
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


def two_pole_loop(unity_mhz: float, phase_margin_deg: float, slew_up_vus: float, slew_down_vus: float) -> Loop:
    """The two-pole loop with a measured crossing and phase margin."""
    omega_c = 2 * math.pi * unity_mhz * 1e6
    omega_2 = omega_c * math.tan(math.radians(phase_margin_deg))
    omega_0 = omega_c * math.hypot(omega_c, omega_2) / omega_2
    return Loop(omega_0, omega_2, slew_up_vus * 1e6, slew_down_vus * 1e6)


def loaded_loop(parameters: Parameters) -> Loop:
    """The buffer driving the sampling capacitor, from f_u and phase margin."""
    return two_pole_loop(parameters.unity_mhz, parameters.phase_margin_deg, parameters.slew_up_vus,
                         parameters.slew_down_vus)


def open_switch_loop(parameters: Parameters) -> Loop:
    """The buffer before connect: Gm, slew current and second pole stay, the load loses the sampling capacitor."""
    loop = loaded_loop(parameters)
    scale = (parameters.ota_cap_pf + parameters.sample_cap_pf) / parameters.ota_cap_pf
    return Loop(loop.omega_0 * scale, loop.omega_2, loop.slew_up * scale, loop.slew_down * scale)


def charge_share(parameters: Parameters) -> float:
    return parameters.sample_cap_pf / (parameters.ota_cap_pf + parameters.sample_cap_pf)


# OUTPUT NODE AND SAMPLING CAPACITOR

RECYCLING = 3.0             # K, the 3:1 cross-coupled mirrors


@dataclass(frozen=True)
class Network:
    """The recycling folded cascode on its real output node.

    ota_out carries Cc, Cz behind Rz, and the sampling capacitor Cs behind the switch (Ron).
    The tail current I_T splits between the input halves as x = (1 + tanh(e / V_T)) / 2, and the
    split reaches the folding branches through the second pole, tau2 x_d' = x - x_d. The branch
    that sources OUT (M5, mirrored by M7 to M10) asks for I_T (K x_d - (1 - x_d)) / 2 and the one
    that sinks it (M6) for I_T (K (1 - x_d) - x_d) / 2. A cascode cannot carry a negative current:
    its folding node charges instead, and the cascode stays off until that charge is returned.
    This holds the slewing current after the error has gone and gives the overshoot of slew
    recovery. A folding node rises no further than the reach above the lower of the two inputs,
    where the input device feeding it leaves saturation, so the charge it holds is at most
    C_x (min(V_inp, V_ota_out) + reach - V_rest). I_T follows from the slew current of the
    direction, K I_T / 2, and V_T from Gm.
    """
    gm: float
    tau2: float
    current_up: float          # K I_T / 2, rising output
    current_down: float
    cc: float
    cz: float
    rz: float
    ron: float
    cs: float
    fold_cap: float
    fold_rest: float
    fold_reach: float
    recycling: float = RECYCLING


def admittance(network: Network, omega: float, closed: bool = True) -> complex:
    s = 1j * omega
    y = s * network.cc + s * network.cz / (1 + s * network.rz * network.cz)
    if closed:
        y += s * network.cs / (1 + s * network.ron * network.cs)
    return y


def output_network(parameters: Parameters) -> Network:
    """Gm and the second pole from the loop's crossing and phase margin on this load, slew currents from the slew rates."""
    shape = Network(1.0, 0.0, 1.0, 1.0, parameters.cc_pf * 1e-12, parameters.cz_pf * 1e-12,
                    parameters.rz_kohm * 1e3, parameters.switch_ohm, parameters.sample_cap_pf * 1e-12,
                    parameters.fold_cap_pf * 1e-12, parameters.fold_rest_v, parameters.fold_reach_v)
    omega_c = 2 * math.pi * parameters.unity_mhz * 1e6
    load = 1 / admittance(shape, omega_c)
    lag = math.degrees(math.atan2(load.imag, load.real)) + 180 - parameters.phase_margin_deg
    if lag >= 90:
        raise ParameterError(f"a phase margin of {parameters.phase_margin_deg} deg is below what this load gives"
                             " with any second pole")
    tau2 = math.tan(math.radians(lag)) / omega_c
    gm = math.hypot(1, omega_c * tau2) / abs(load)
    total = shape.cc + shape.cz + shape.cs
    return Network(gm, tau2, parameters.slew_up_vus * 1e6 * total, parameters.slew_down_vus * 1e6 * total,
                   shape.cc, shape.cz, shape.rz, shape.ron, shape.cs, shape.fold_cap, shape.fold_rest, shape.fold_reach)


def _expm(matrix: np.ndarray) -> np.ndarray:
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _stepper(network: Network, closed: bool, dt: float):
    """Exact discrete step of the output node, states (v_ota_out, v_cz, v_out), OTA current held over dt."""
    ron = network.ron if closed else 1e18
    a = np.zeros((4, 4))
    a[0, 0] = -(1 / network.rz + 1 / ron) / network.cc
    a[0, 1] = 1 / (network.rz * network.cc)
    a[0, 2] = 1 / (ron * network.cc)
    a[0, 3] = 1 / network.cc
    a[1, 0] = 1 / (network.rz * network.cz)
    a[1, 1] = -1 / (network.rz * network.cz)
    a[2, 0] = 1 / (ron * network.cs)
    a[2, 2] = -1 / (ron * network.cs)
    step = _expm(a * dt)
    return step[:3, :3], step[:3, 3]


def _branch(demand: float, held: float, limit: float, dt: float) -> tuple[float, float]:
    """Current of a cascode asked for demand, and the charge left on its folding node (at most limit)."""
    if held > 0 or demand < 0:
        held = min(limit, max(0.0, held - demand * dt))
        return (0.0 if held > 0 else max(demand, 0.0)), held
    return demand, held


def network_response(network: Network, target: float, start, duration: float, closed: bool = True):
    """Time and (v_ota_out, v_cz, v_out) from start, the buffer settled before it (no folding charge)."""
    # The node is stepped exactly, so only the loop through the input pair sets the step:
    # a fortieth of the fastest loop time constant, Cc / Gm.
    dt = network.cc / network.gm / 40
    count = int(math.ceil(duration / dt))
    if count > 2_000_000:
        raise ParameterError(f"the network needs {count} steps; its time constants are too far apart")
    phi, gamma = _stepper(network, closed, dt)
    decay = math.exp(-dt / network.tau2) if network.tau2 > 0 else 0.0
    k = network.recycling
    x = np.array(start, dtype=float)
    split, source_held, sink_held = 0.5, 0.0, 0.0
    states = np.empty((count, 3))
    for index in range(count):
        error = target - x[0]
        tail = 2 * (network.current_up if error > 0 else network.current_down) / k
        split = decay * split + (1 - decay) * 0.5 * (1 + math.tanh(2 * network.gm * error / ((k + 1) * tail)))
        tail = 2 * (network.current_up if split > 0.5 else network.current_down) / k
        limit = max(0.0, network.fold_cap * (min(target, x[0]) + network.fold_reach - network.fold_rest))
        source, source_held = _branch(tail * (k * split - (1 - split)) / 2, source_held, limit, dt)
        sink, sink_held = _branch(tail * (k * (1 - split) - split) / 2, sink_held, limit, dt)
        x = phi @ x + gamma * (source - sink)
        states[index] = x
    return (np.arange(count) + 1) * dt, states


def network_settle(network: Network, target: float, start, closed: bool = True,
                   tolerance: float = TOLERANCE) -> float:
    """Time for OUT (ota_out with the switch open) to stay within tolerance of target.

    start is (v_ota_out, v_cz, v_out); the input pair sees target - v_ota_out.
    """
    watch = 2 if closed else 0
    if abs(start[watch] - target) <= tolerance and abs(start[0] - target) <= tolerance:
        return 0.0
    total = network.cc + network.cz + (network.cs if closed else 0.0)
    slow = max(network.tau2, network.rz * network.cz, total / network.gm,
               network.ron * network.cs if closed else 0.0)
    slew = abs(target - start[watch]) * total / min(network.current_up, network.current_down)
    time, states = network_response(network, target, start, slew + 80 * slow, closed)
    outside = np.nonzero(np.abs(states[:, watch] - target) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise ParameterError("the network has not settled at the end of its window")
    return float(time[outside[-1] + 1])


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

    # At connect the sampling capacitor takes its share through the switch while the buffer holds ota_out.
    begin = max(connect, ota_ready)
    network = output_network(parameters)
    settled = begin + network_settle(network, final, (final, final, out_start))
    return Wakeup(bias_edge, bias_ready, ota_on, ota_ready, connect, settled)


def channel_switch(parameters: Parameters, old: float, new: float) -> float:
    """From the clock edge that registers a new code to OUT within tolerance, input taps old to new."""
    start = final_value(parameters, old)
    return (parameters.shift_delay_ns * 1e-9
            + network_settle(output_network(parameters), final_value(parameters, new), (start, start, start)))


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
    predict = commands.add_parser("predict", help="wake-up and noise from a parameter file")
    predict.add_argument("parameters", type=Path)
    sweep = commands.add_parser("pairs", help="channel-switch settling of every ordered pair of taps")
    sweep.add_argument("parameters", type=Path, nargs="+")
    sweep.add_argument("--csv", type=Path, required=True)
    options = parser.parse_args(argv)

    try:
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
    except (ParameterError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
