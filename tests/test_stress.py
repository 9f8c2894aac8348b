import numpy as np
import pytest

from foster_mux.stress import (StressError, beyond_rail, excess, held_minimum, hv_devices, read_netlist, read_raw,
                               static_excess, stress)

DECK = """* stress case
.include block.spice
Vdd vdd 0 3.6
Xtop a y vdd 0 pair
.control
tran 1n 10n
.endc
.end
"""

BLOCK = """* pair of inverters
.subckt pair in out vdd vss
Xinv1 in mid vdd vss inv
Xinv2 mid out vdd vss inv
.ends
.subckt inv a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=2u
+ l=0.6u
XMN y a vss vss sg13_hv_nmos w=1u l=0.6u
.ends
"""


def write_raw(path, waves):
    names = list(waves)
    points = len(waves[names[0]])
    header = ["Title: stress case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name == "time" else f"v({name})"
        header.append(f"\t{index}\t{label}\t{kind}")
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


@pytest.fixture
def netlist(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "block.spice").write_text(BLOCK)
    return read_netlist(tmp_path / "run.sp", [tmp_path])


def test_devices_are_flattened(netlist):
    devices = hv_devices(*netlist)
    assert [device.path for device in devices] == ["xtop.xinv1.xmp", "xtop.xinv1.xmn",
                                                   "xtop.xinv2.xmp", "xtop.xinv2.xmn"]
    assert devices[0].gate == "a" and devices[0].drain == "xtop.mid" and devices[0].body == "vdd"


def supplied(netlist, tmp_path, supply):
    time = np.linspace(0, 10e-9, supply.size)
    low = 0 * time
    write_raw(tmp_path / "s.raw", {"time": time, "a": low, "xtop.mid": supply, "y": low, "vdd": supply})
    over, worst_v, _ = stress(hv_devices(*netlist), read_raw(tmp_path / "s.raw"))
    return over, worst_v


def test_full_supply_counts_every_device(netlist, tmp_path):
    over, worst_v = supplied(netlist, tmp_path, np.full(11, 3.6))
    assert over == 4
    assert worst_v == pytest.approx(3.6)


def test_supply_within_rating_counts_none(netlist, tmp_path):
    over, worst_v = supplied(netlist, tmp_path, np.full(11, 3.0))
    assert over == 0
    assert worst_v == pytest.approx(3.0)


def test_brief_peak_is_caught(netlist, tmp_path):
    supply = np.full(11, 3.0)
    supply[5] = 3.5
    over, worst_v = supplied(netlist, tmp_path, supply)
    assert over > 0 and worst_v == pytest.approx(3.5)


def test_unsaved_node_fails(netlist, tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_raw(tmp_path / "s.raw", {"time": time, "a": 0 * time, "vdd": 0 * time + 3.3})
    with pytest.raises(StressError):
        stress(hv_devices(*netlist), read_raw(tmp_path / "s.raw"))


def test_truncated_raw_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_raw(tmp_path / "s.raw", {"time": time, "a": 0 * time})
    (tmp_path / "s.raw").write_bytes((tmp_path / "s.raw").read_bytes()[:-20])
    with pytest.raises(StressError):
        read_raw(tmp_path / "s.raw")


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(StressError):
        read_netlist(tmp_path / "run.sp", [tmp_path])


# EXCESS OVER THE SUPPLY

def waves_for(netlist, tmp_path, supply, inner, low=None):
    time = np.linspace(0, 10e-9, supply.size)
    low = 0 * time if low is None else low
    write_raw(tmp_path / "e.raw", {"time": time, "a": low, "xtop.mid": inner, "y": 0 * time, "vdd": supply,
                                    "vdd33": supply})
    return read_raw(tmp_path / "e.raw")


def test_dip_below_ground_is_excess(netlist, tmp_path):
    supply = np.full(11, 3.6)
    low = np.zeros(11)
    low[4] = -0.12
    waves = waves_for(netlist, tmp_path, supply, supply, low)
    worst, device = excess(hv_devices(*netlist), waves)
    assert worst == pytest.approx(0.12)
    assert device == "xtop.xinv1.xmp"


def test_full_supply_is_no_excess(netlist, tmp_path):
    supply = np.full(11, 3.6)
    waves = waves_for(netlist, tmp_path, supply, np.full(11, 3.0))
    worst, _ = excess(hv_devices(*netlist), waves)
    assert worst == pytest.approx(0.0)


def test_supply_is_taken_at_each_instant(netlist, tmp_path):
    supply = np.linspace(0.0, 3.6, 11)
    inner = np.full(11, 3.0)
    waves = waves_for(netlist, tmp_path, supply, inner)
    worst, _ = excess(hv_devices(*netlist), waves)
    assert worst == pytest.approx(3.0)


def test_worst_device_in_either_order(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "block.spice").write_text(BLOCK)
    devices = hv_devices(*read_netlist(tmp_path / "run.sp", [tmp_path]))
    time = np.linspace(0, 10e-9, 11)
    supply = np.full(11, 3.6)
    first = np.zeros(11)
    first[3] = -0.1
    second = np.zeros(11)
    second[7] = -0.25
    write_raw(tmp_path / "o.raw", {"time": time, "a": first, "xtop.mid": supply, "y": second,
                                   "vdd": supply, "vdd33": supply})
    waves = read_raw(tmp_path / "o.raw")
    for order in (devices, devices[::-1]):
        worst, device = excess(order, waves)
        assert worst == pytest.approx(0.25)
        assert device.startswith("xtop.xinv2.")
    worst, device = excess(devices[:2], waves)
    assert worst == pytest.approx(0.1) and device.startswith("xtop.xinv1.")


def test_missing_supply_fails(netlist, tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_raw(tmp_path / "s.raw", {"time": time, "a": 0 * time, "xtop.mid": 0 * time, "y": 0 * time, "vdd": 0 * time})
    with pytest.raises(StressError):
        excess(hv_devices(*netlist), read_raw(tmp_path / "s.raw"))


# EXCESS HELD FOR 10 NS

def held_case(tmp_path, dips):
    """Node a of the first inverter dips below ground for each (start, length, depth) in ns and V."""
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "block.spice").write_text(BLOCK)
    devices = hv_devices(*read_netlist(tmp_path / "run.sp", [tmp_path]))
    time = np.linspace(0, 200e-9, 2001)
    low = np.zeros(time.size)
    for start, length, depth in dips:
        low[(time >= start * 1e-9) & (time <= (start + length) * 1e-9)] = -depth
    supply = np.full(time.size, 3.6)
    write_raw(tmp_path / "h.raw", {"time": time, "a": low, "xtop.mid": supply, "y": 0 * time,
                                   "vdd": supply, "vdd33": supply})
    return devices, read_raw(tmp_path / "h.raw")


def test_held_excess_reads_a_long_dip(tmp_path):
    devices, waves = held_case(tmp_path, [(50, 40, 0.3)])
    worst, device = static_excess(devices, waves)
    assert worst == pytest.approx(0.3, abs=1e-6)
    assert device == "xtop.xinv1.xmp"


def test_held_excess_ignores_a_short_spike(tmp_path):
    devices, waves = held_case(tmp_path, [(50, 4, 0.5), (120, 30, 0.1)])
    worst, _ = static_excess(devices, waves)
    assert worst == pytest.approx(0.1, abs=1e-6)
    assert excess(devices, waves)[0] == pytest.approx(0.5)


def test_held_excess_takes_the_deeper_of_two_in_either_order(tmp_path):
    for dips in ([(20, 15, 0.2), (100, 15, 0.35)], [(20, 15, 0.35), (100, 15, 0.2)]):
        devices, waves = held_case(tmp_path, dips)
        assert static_excess(devices, waves)[0] == pytest.approx(0.35, abs=1e-6)


def test_held_minimum_needs_the_whole_span():
    time = np.linspace(0, 100e-9, 1001)
    values = np.where((time > 30e-9) & (time < 39e-9), 1.0, 0.0)
    assert held_minimum(time, values) == pytest.approx(0.0, abs=1e-9)
    values = np.where((time > 30e-9) & (time < 41e-9), 1.0, 0.0)
    assert held_minimum(time, values) == pytest.approx(1.0)


def test_held_minimum_of_a_short_record_fails():
    time = np.linspace(0, 5e-9, 51)
    with pytest.raises(StressError):
        held_minimum(time, np.zeros(51))


# NODES BEYOND THE RAILS

def rail_waves(tmp_path, nodes, vddl=None):
    time = np.linspace(0, 10e-9, 11)
    waves = {"time": time, "vdd33": np.full(11, 3.3)}
    if vddl is not None:
        waves["vddl"] = np.full(11, vddl)
    waves.update(nodes)
    write_raw(tmp_path / "r.raw", waves)
    return read_raw(tmp_path / "r.raw")


def test_node_below_ground_and_above_supply(tmp_path):
    low = np.zeros(11)
    low[2] = -0.2
    high = np.full(11, 3.3)
    high[6] = 3.45
    for nodes in ({"x.low": low, "x.high": high}, {"x.high": high, "x.low": low}):
        worst, node = beyond_rail(rail_waves(tmp_path, nodes))
        assert worst == pytest.approx(0.2) and node == "x.low"
    worst, node = beyond_rail(rail_waves(tmp_path, {"x.high": high}))
    assert worst == pytest.approx(0.15) and node == "x.high"


def test_logic_supply_above_an_absent_3v3_is_a_rail(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    waves = {"time": time, "vdd33": np.zeros(11), "vddl": np.full(11, 1.2), "x.in": np.full(11, 1.2)}
    write_raw(tmp_path / "l.raw", waves)
    worst, _ = beyond_rail(read_raw(tmp_path / "l.raw"))
    assert worst == pytest.approx(0.0)


def test_beyond_rail_without_the_supply_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_raw(tmp_path / "n.raw", {"time": time, "x.a": 0 * time})
    with pytest.raises(StressError):
        beyond_rail(read_raw(tmp_path / "n.raw"))


def test_bench_nets_are_left_to_the_bench(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    waves = {"time": time, "vdd33": np.zeros(11), "src": np.full(11, 1.0), "x.inner": np.full(11, -0.08)}
    write_raw(tmp_path / "b.raw", waves)
    worst, node = beyond_rail(read_raw(tmp_path / "b.raw"))
    assert worst == pytest.approx(0.08) and node == "x.inner"
    del waves["x.inner"]
    write_raw(tmp_path / "c.raw", waves)
    with pytest.raises(StressError):
        beyond_rail(read_raw(tmp_path / "c.raw"))
