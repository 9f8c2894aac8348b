import json
import math
import re

import numpy as np
import pytest

from foster_mux.model import (Loop, Network, ParameterError, Parameters, admittance, channel_switch, charge_share,
                              final_value, linear_error, load_parameters, loaded_loop, network_response,
                              network_settle, noise, output_network, parameters_from, save_parameters, settle_time,
                              slew_phase, wakeup)
from foster_mux.model_bench import (BenchError, MODEL_DECKS, SLEW_STEPS, compensation_branch, figures, folding_nodes,
                                    sequencer_counts, slew_rate, transistor_wakeup)
from foster_mux.settling import WaveformError

TYPICAL = dict(corner="tt", temp_c=27.0, dc_gain_db=81.5, offset_mv=0.2, unity_mhz=17.7, phase_margin_deg=69.0,
               slew_up_vus=16.6, slew_down_vus=22.1, ota_cap_pf=4.3, sample_cap_pf=2.16, cc_pf=2.8, cz_pf=1.5,
               rz_kohm=2.0, switch_ohm=110.0, fold_cap_pf=0.45, fold_rest_v=0.23, fold_reach_v=0.8, bias_start_ns=150.0,
               shift_delay_ns=2.8, noise_nv=27.0, clock_ns=50.0, sync_stages=2, ota_cycle=6, connect_cycle=8)


def typical(**changes) -> Parameters:
    return parameters_from({**TYPICAL, **changes})


def reference_settle(loop: Loop, step: float, tolerance=1e-3, dt=2e-12, stop=400e-9) -> float:
    """Direct integration of the saturating two-pole loop: i' = omega_2 (sat(omega_0 e) - i), e' = -i."""
    error, current, last_out = step, 0.0, 0.0
    for index in range(int(stop / dt)):
        demand = min(max(loop.omega_0 * error, -loop.slew_down), loop.slew_up)
        current += dt * loop.omega_2 * (demand - current)
        error -= dt * current
        if abs(error) > tolerance:
            last_out = (index + 1) * dt
    return last_out


# PURE SLEW

def test_pure_slew_takes_step_over_slew_rate():
    loop = Loop(omega_0=2 * math.pi * 20e9, omega_2=2 * math.pi * 100e9, slew_up=10e6, slew_down=40e6)
    assert settle_time(loop, 1.0) == pytest.approx(100e-9, rel=0.01)
    assert settle_time(loop, -1.0) == pytest.approx(25e-9, rel=0.01)


def test_slew_phase_ends_where_the_pair_leaves_its_limit():
    loop = Loop(omega_0=1e8, omega_2=1e12, slew_up=20e6, slew_down=20e6)
    time, error, rate = slew_phase(loop, 1.2)
    assert error == pytest.approx(0.2)
    assert rate == pytest.approx(20e6, rel=1e-3)
    assert time == pytest.approx(1.0 / 20e6, rel=1e-3)


# PURE LINEAR SETTLING

def test_first_order_loop_settles_in_log_of_error_over_tolerance():
    omega_0 = 2 * math.pi * 10e6
    loop = Loop(omega_0=omega_0, omega_2=1e6 * omega_0, slew_up=1e12, slew_down=1e12)
    assert settle_time(loop, 0.05) == pytest.approx(math.log(50) / omega_0, rel=0.005)
    assert settle_time(loop, -0.05) == pytest.approx(math.log(50) / omega_0, rel=0.005)


def test_second_order_step_response():
    loop = loaded_loop(typical())
    zeta, omega_n = loop.damping, loop.natural
    sigma, omega_d = zeta * omega_n, omega_n * math.sqrt(1 - zeta ** 2)
    time = np.linspace(0, 100e-9, 501)
    expected = 0.01 * np.exp(-sigma * time) * (np.cos(omega_d * time) + sigma / omega_d * np.sin(omega_d * time))
    assert np.allclose(linear_error(loop, 0.01, 0.0, time), expected, atol=1e-9)


def test_loop_from_unity_frequency_and_phase_margin():
    loop = loaded_loop(typical())
    omega_c = 2 * math.pi * 17.7e6
    gain = loop.omega_0 * loop.omega_2 / (omega_c * math.hypot(omega_c, loop.omega_2))
    phase = 90 + math.degrees(math.atan(omega_c / loop.omega_2))
    assert gain == pytest.approx(1.0, rel=1e-9)
    assert 180 - phase == pytest.approx(69.0, rel=1e-9)


# STEP INSIDE THE LINEAR RANGE

def test_small_step_does_not_slew():
    loop = loaded_loop(typical())
    assert slew_phase(loop, 0.05) == (0.0, 0.05, 0.0)
    assert settle_time(loop, 0.05) == pytest.approx(reference_settle(loop, 0.05), rel=0.01)


def test_step_inside_band_takes_no_time():
    assert settle_time(loaded_loop(typical()), 0.5e-3) == 0.0


# SLEW THEN LINEAR

@pytest.mark.parametrize("step", [1.2, -1.2, 0.4])
def test_slew_then_linear_matches_direct_integration(step):
    loop = loaded_loop(typical())
    assert settle_time(loop, step) == pytest.approx(reference_settle(loop, step), rel=0.01)


def test_unequal_slew_rates_in_both_orders():
    slow_up = Loop(omega_0=1.2e8, omega_2=2.9e8, slew_up=10e6, slew_down=30e6)
    slow_down = Loop(omega_0=1.2e8, omega_2=2.9e8, slew_up=30e6, slew_down=10e6)
    assert settle_time(slow_up, 1.2) > 1.8 * settle_time(slow_up, -1.2)
    assert settle_time(slow_down, -1.2) > 1.8 * settle_time(slow_down, 1.2)
    assert settle_time(slow_up, 1.2) == pytest.approx(settle_time(slow_down, -1.2), rel=1e-9)
    assert settle_time(slow_up, -1.2) == pytest.approx(settle_time(slow_down, 1.2), rel=1e-9)


def test_channel_switch_up_and_down():
    parameters = typical(slew_up_vus=10.0, slew_down_vus=30.0)
    up = channel_switch(parameters, 0.5, 1.7)
    down = channel_switch(parameters, 1.7, 0.5)
    assert up > 1.4 * down
    swapped = typical(slew_up_vus=30.0, slew_down_vus=10.0)
    assert channel_switch(swapped, 1.7, 0.5) > 1.4 * channel_switch(swapped, 0.5, 1.7)


# DC, CHARGE SHARE, NOISE

def test_finite_gain_and_offset():
    parameters = typical(dc_gain_db=60.0, offset_mv=2.0)
    assert final_value(parameters, 1.0) == pytest.approx(1.002 * 1000 / 1001, rel=1e-9)
    assert final_value(typical(dc_gain_db=60.0, offset_mv=-2.0), 1.0) < 1.0


def test_charge_share():
    assert charge_share(typical(ota_cap_pf=4.0, sample_cap_pf=2.0)) == pytest.approx(1 / 3)


def test_ktc_of_two_picofarads():
    figures_ = noise(typical(sample_cap_pf=2.0, temp_c=26.85))
    assert figures_["ktc_uv"] == pytest.approx(45.5, rel=0.01)
    louder = noise(typical(noise_nv=54.0))["buffer_noise_uv"]
    assert louder == pytest.approx(2 * noise(typical())["buffer_noise_uv"], rel=1e-9)


# WAKE-UP SEQUENCE

def fast(**changes) -> Parameters:
    return typical(unity_mhz=5000.0, slew_up_vus=1e5, slew_down_vus=1e5, switch_ohm=1.0, **changes)


def test_wakeup_follows_synchroniser_and_counts():
    result = wakeup(fast(shift_delay_ns=0.0), en_phase_ns=25.0)
    assert result.bias_edge == pytest.approx(125e-9)
    assert result.connect == pytest.approx(525e-9)
    assert result.settled == pytest.approx(525e-9, abs=2e-9)
    later = wakeup(fast(shift_delay_ns=0.0), en_phase_ns=5.0)
    assert later.connect == pytest.approx(545e-9)


def test_wakeup_waits_for_a_slow_bias():
    result = wakeup(fast(shift_delay_ns=0.0, bias_start_ns=600.0))
    assert result.connect == pytest.approx(525e-9)
    assert result.settled == pytest.approx(125e-9 + 600e-9, abs=2e-9)


def test_wakeup_slews_the_shared_charge():
    parameters = typical(unity_mhz=5000.0, slew_up_vus=10.0, slew_down_vus=1e5, ota_cap_pf=2.0,
                         sample_cap_pf=2.0, cc_pf=1.99, cz_pf=0.01, rz_kohm=0.01, switch_ohm=1.0,
                         shift_delay_ns=0.0, offset_mv=0.0)
    # after the share the output is 0.5 V short, which takes 50 ns at 10 V/us
    assert wakeup(parameters, out_start=0.0).settled == pytest.approx(575e-9, abs=1.5e-9)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    save_parameters(typical(), path)
    assert load_parameters(path) == typical()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"corner": "tt"}'])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ParameterError):
        load_parameters(path)


@pytest.mark.parametrize("name, value", [("slew_up_vus", "fast"), ("unity_mhz", float("nan")),
                                          ("sample_cap_pf", -2.0), ("ota_cycle", 6.5), ("phase_margin_deg", 95.0),
                                          ("connect_cycle", 4)])
def test_bad_parameter_value_fails(tmp_path, name, value):
    data = {**TYPICAL, name: value}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load_parameters(path)


def test_unknown_parameter_fails():
    with pytest.raises(ParameterError):
        parameters_from({**TYPICAL, "slew_vus": 20.0})


# MEASUREMENTS

def ramp(rate, start=100e-9, low=0.5, high=1.7, stop=400e-9, step=0.1e-9):
    time = np.arange(0.0, stop, step)
    if rate > 0:
        value = np.clip(low + rate * (time - start), low, high)
        value[time < start] = low
    else:
        value = np.clip(high + rate * (time - start), low, high)
        value[time < start] = high
    return time, value


def test_slew_rate_of_known_ramps():
    assert slew_rate(*ramp(20e6), 100e-9, 400e-9 - 1e-9) == pytest.approx(20e6, rel=0.005)
    assert slew_rate(*ramp(-40e6), 100e-9, 400e-9 - 1e-9) == pytest.approx(-40e6, rel=0.005)


def test_slew_rate_without_a_step_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(WaveformError):
        slew_rate(time, np.full(time.size, 1.0), 100e-9, 900e-9)


def test_slew_rate_on_a_truncated_record_fails():
    time, value = ramp(20e6, stop=200e-9)
    with pytest.raises(WaveformError):
        slew_rate(time, value, 100e-9, 400e-9)
    with pytest.raises(WaveformError):
        slew_rate(np.array([]), np.array([]), 0.0, 1.0)


def test_slew_deck_steps_match_the_bench_windows():
    """The source edges and stop time of the slew deck are the windows the bench measures in."""
    text = (MODEL_DECKS / "slew.sp").read_text()
    pwl = re.search(r"^Vsrc src 0 pwl\(([^)]*)\)", text, re.M)
    stop = re.search(r"^tran \S+ (\S+)u ", text, re.M)
    assert pwl and stop
    points = [float(field.rstrip("n")) * 1e-9 if field.endswith("n") else float(field) for field in pwl[1].split()]
    times, values = points[0::2], points[1::2]
    rising, falling, end = SLEW_STEPS
    assert times[1] == pytest.approx(rising) and values[2] > values[1]
    assert times[3] == pytest.approx(falling) and values[4] < values[3]
    assert float(stop[1]) * 1e-6 == pytest.approx(end)
    # A buffer at half the row's 8.5 V/us must still settle inside each window: twice its 1.2 V slew time.
    for start, finish in ((rising, falling), (falling, end)):
        assert finish - start >= 2 * 1.2 / 4.25e6


def test_figures_read_once_each():
    log = "out_v_100 = 1.0001\nNote: something\ndc_gain_db = 81.5\n"
    assert figures(log, ["dc_gain_db", "out_v_100"]) == {"dc_gain_db": 81.5, "out_v_100": 1.0001}


@pytest.mark.parametrize("log", ["dc_gain_db = 81.5\n", "dc_gain_db = 81.5\nunity_mhz = \n",
                                 "dc_gain_db = 81.5\nunity_mhz = nan\n",
                                 "dc_gain_db = 81.5\nunity_mhz = 1\nunity_mhz = 2\n"])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(BenchError):
        figures(log, ["dc_gain_db", "unity_mhz"])


def test_sequencer_counts_from_the_rtl(tmp_path):
    assert sequencer_counts() == {"ota_cycle": 6, "connect_cycle": 8}
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer; endmodule\n")
    with pytest.raises(BenchError):
        sequencer_counts(broken)


# OUTPUT NETWORK

def bare(gm=1e-3, tau2=1e-12, up=1.0, down=1.0, cc=2e-12, cz=1e-15, rz=10.0, ron=1.0, cs=2e-12,
         fold_cap=0.5e-12, fold_rest=0.2, fold_reach=0.8):
    return Network(gm, tau2, up, down, cc, cz, rz, ron, cs, fold_cap, fold_rest, fold_reach)


def test_network_without_slew_settles_as_one_pole():
    network = bare()
    tau = (2e-12 + 1e-15 + 2e-12) / 1e-3
    assert network_settle(network, 0.1, (0.0, 0.0, 0.0)) == pytest.approx(tau * math.log(100), rel=0.02)
    assert network_settle(network, -0.1, (0.0, 0.0, 0.0)) == pytest.approx(tau * math.log(100), rel=0.02)


def slope(network, target, start):
    time, states = network_response(network, target, (start, start, start), 150e-9)
    out = states[:, 2]
    low = np.interp(start + 0.2 * (target - start), out if target > start else out[::-1],
                    time if target > start else time[::-1])
    high = np.interp(start + 0.8 * (target - start), out if target > start else out[::-1],
                     time if target > start else time[::-1])
    return 0.6 * (target - start) / (high - low)


def test_network_slews_at_its_current():
    # 4 pF at 40 uA is 10 V/us up, and at 160 uA 40 V/us down
    network = bare(gm=0.1, up=40e-6, down=160e-6)
    assert slope(network, 1.0, 0.0) == pytest.approx(10e6, rel=0.02)
    assert slope(network, 0.0, 1.0) == pytest.approx(-40e6, rel=0.02)
    swapped = bare(gm=0.1, up=160e-6, down=40e-6)
    assert slope(swapped, 0.0, 1.0) == pytest.approx(-10e6, rel=0.02)
    assert slope(swapped, 1.0, 0.0) == pytest.approx(40e6, rel=0.02)


def test_folding_charge_makes_the_slew_overshoot():
    # the cascode that turned off holds the slewing current until its folding node is empty
    kept = bare(gm=2e-3, up=40e-6, down=40e-6, tau2=0.2e-9)
    none = bare(gm=2e-3, up=40e-6, down=40e-6, tau2=0.2e-9, fold_cap=1e-18)
    peaks = []
    for network in (none, kept):
        time, states = network_response(network, 1.0, (0.2, 0.2, 0.2), 400e-9)
        peaks.append(float(np.max(states[:, 2])) - 1.0)
    assert peaks[0] < 2e-3
    assert peaks[1] > 10e-3
    less = bare(gm=2e-3, up=40e-6, down=40e-6, tau2=0.2e-9, fold_reach=0.25)
    time, states = network_response(less, 1.0, (0.2, 0.2, 0.2), 400e-9)
    assert 2e-3 < float(np.max(states[:, 2])) - 1.0 < peaks[1]


def test_network_open_switch_leaves_the_sample():
    network = bare()
    tau = (2e-12 + 1e-15) / 1e-3
    assert network_settle(network, 0.1, (0.0, 0.0, 0.0), closed=False) == pytest.approx(
        tau * math.log(100), rel=0.02)


def test_connect_shares_charge_through_the_switch():
    # a buffer that holds ota_out leaves the sample to charge through Ron alone
    network = bare(gm=0.1, ron=1000.0)
    expected = 1000.0 * 2e-12 * math.log(1.0 / 1e-3)
    assert network_settle(network, 1.0, (1.0, 1.0, 0.0)) == pytest.approx(expected, rel=0.03)
    assert network_settle(network, 1.0, (1.0, 1.0, 1.0)) == 0.0


def test_output_network_meets_the_measured_crossing():
    parameters = typical()
    network = output_network(parameters)
    omega = 2 * math.pi * parameters.unity_mhz * 1e6
    loop = network.gm / admittance(network, omega) / (1 + 1j * omega * network.tau2)
    assert abs(loop) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(math.atan2(loop.imag, loop.real)) == pytest.approx(69.0, rel=1e-9)
    total = (2.8 + 1.5 + 2.16) * 1e-12
    assert network.current_up == pytest.approx(16.6e6 * total)
    assert network.current_down == pytest.approx(22.1e6 * total)


def test_margin_below_the_load_alone_fails():
    with pytest.raises(ParameterError):
        output_network(typical(phase_margin_deg=5.0, rz_kohm=5.0))


def test_compensation_branch_from_two_frequencies():
    cc, cz, rz = 2.6e-12, 1.5e-12, 2.0e3
    omega = 2 * math.pi * 100e6
    y = 1j * omega * cc + 1j * omega * cz / (1 + 1j * omega * rz * cz)
    low = (cc + cz) * 1e12
    found = compensation_branch(low, y.real * 1e6, y.imag / omega * 1e12)
    assert found["cc_pf"] == pytest.approx(2.6, rel=1e-6)
    assert found["cz_pf"] == pytest.approx(1.5, rel=1e-6)
    assert found["rz_kohm"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("low, g_us, c_pf", [(4.1, 0.0, 3.0), (4.1, 100.0, 4.5), (4.1, -5.0, 3.0)])
def test_compensation_branch_without_a_branch_fails(low, g_us, c_pf):
    with pytest.raises(BenchError):
        compensation_branch(low, g_us, c_pf)


def write_wake(path, connect_s=1.05e-6, settle_s=1.12e-6, swap=False, closes=1):
    time = np.arange(0.0, 2.6e-6, 0.5e-9)
    clk = np.where((time % 50e-9) < 25e-9, 1.2, 0.0)
    en = np.where(time > 525e-9, 1.2, 0.0)
    gate = np.where(time > connect_s, 3.3, 0.0)
    if closes == 2:
        gate = np.where((time > connect_s) & ((time < 1.3e-6) | (time > 1.4e-6)), 3.3, 0.0)
    tau = (settle_s - connect_s) / math.log(0.3 / 1e-3)
    out = np.where(time > connect_s, 1.0 - 0.3 * np.exp(-(time - connect_s) / tau), 0.0)
    columns = [out, en, clk, np.full(time.size, 0.0), gate, np.full(time.size, 3.3)]
    if swap:
        columns[0], columns[4] = columns[4], columns[0]
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "wake.dat", np.column_stack([c for column in columns for c in (time, column)]), fmt="%.9e")


def test_transistor_wakeup_and_connect(tmp_path):
    write_wake(tmp_path)
    settled, connect = transistor_wakeup(tmp_path)
    assert connect == pytest.approx(1.05e-6 - 525e-9, abs=1e-9)
    assert settled == pytest.approx(1.12e-6 - 525e-9, abs=1.5e-9)


def test_transistor_wakeup_with_the_switch_closing_twice_fails(tmp_path):
    write_wake(tmp_path, closes=2)
    with pytest.raises(BenchError):
        transistor_wakeup(tmp_path)


def test_transistor_wakeup_of_a_missing_record_fails(tmp_path):
    with pytest.raises(WaveformError):
        transistor_wakeup(tmp_path)


def folding_record(reach3=0.8, reach4=0.78, slope=80e6, rest=0.23):
    """Folding nodes on the slew deck's steps: x4 rises at slope on the rising step, x3 on the falling one."""
    time = np.arange(0.0, 2.21e-6, 0.1e-9)
    rising, falling = SLEW_STEPS[0], SLEW_STEPS[1]
    inp = np.where((time >= rising) & (time < falling), 1.7, 0.5)
    ota_out = np.clip(0.5 + 16e6 * (time - rising), 0.5, 1.7)
    ota_out[time >= falling] = np.clip(1.7 - 22e6 * (time[time >= falling] - falling), 0.5, 1.7)
    x4 = np.full(time.size, rest)
    up = (time >= rising) & (time < falling)
    x4[up] = np.minimum(rest + slope * (time[up] - rising), ota_out[up] + reach4)
    x4[up & (time > rising + 90e-9)] = rest
    x3 = np.full(time.size, rest)
    down = time >= falling
    x3[down] = np.minimum(rest + slope * (time[down] - falling), inp[down] + reach3)
    x3[down & (time > falling + 70e-9)] = rest
    return time, x3, x4, inp, ota_out


def test_folding_nodes_of_known_slope_and_reach():
    time, x3, x4, inp, ota_out = folding_record()
    found = folding_nodes(time, x3, x4, inp, ota_out, *SLEW_STEPS, current_up=108e-6)
    assert found["fold_rest_v"] == pytest.approx(0.23, abs=1e-6)
    assert found["fold_cap_pf"] == pytest.approx(108e-6 / 3 / 80e6 * 1e12, rel=0.02)
    assert found["fold_reach_v"] == pytest.approx(0.8, abs=0.01)


def test_folding_reach_is_the_larger_side_in_either_order():
    for reach3, reach4 in ((0.8, 0.6), (0.6, 0.8)):
        time, x3, x4, inp, ota_out = folding_record(reach3=reach3, reach4=reach4)
        found = folding_nodes(time, x3, x4, inp, ota_out, *SLEW_STEPS, current_up=108e-6)
        assert found["fold_reach_v"] == pytest.approx(0.8, abs=0.01)


def test_folding_nodes_that_never_rise_fail():
    time, x3, x4, inp, ota_out = folding_record()
    with pytest.raises(BenchError):
        folding_nodes(time, x3, np.full(time.size, 0.23), inp, ota_out, *SLEW_STEPS, current_up=108e-6)
    with pytest.raises(WaveformError):
        folding_nodes(time[:100], x3[:100], x4[:100], inp[:100], ota_out[:100], *SLEW_STEPS, current_up=108e-6)
