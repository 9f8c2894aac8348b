import pytest

from foster_mux import area

NETLIST = """.subckt block A B VDD VSS
XN A B VSS VSS sg13_hv_nmos w=2u l=0.6u ng=2 ; a comment
XC A VSS cap_cmim w=10u l=10u
XW A VSS cparasitic c=10f
.ends
.subckt other A VSS
XR A VSS VSS rppd w=1u l=7.6u b=0
.ends
"""


def test_devices_of_one_subckt(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(NETLIST)
    devices = area.read_subckt(netlist, "block")
    assert [device.name for device in devices] == ["XN", "XC"]
    assert devices[0].params == {"w": "2u", "l": "0.6u", "ng": "2"}


def test_sum_uses_every_device(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(NETLIST)
    sizes = {"XN": 3.0, "XC": 125.0}
    assert area.device_area(area.read_subckt(netlist, "block"), lambda device: sizes[device.name]) == 128.0


def test_unknown_device_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(NETLIST.replace("cap_cmim", "cap_ideal"))
    with pytest.raises(area.AreaError, match="XC"):
        area.read_subckt(netlist, "block")


def test_missing_subckt_and_file_fail(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.read_subckt(netlist, "absent")
    with pytest.raises(area.AreaError, match="no netlist"):
        area.read_subckt(tmp_path / "absent.spice", "block")


def test_kit_capacitor_footprint():
    kit = area.Kit()
    # the cmim PCell draws its plate 0.6 um beyond the 10 um MIM on each side
    footprint = kit.footprint(area.Device("XC", "cap_cmim", {"w": "10u", "l": "10u"}))
    assert footprint == pytest.approx(11.2 * 11.2, rel=1e-3)


def test_devices_of_a_nested_subcircuit_count(tmp_path):
    netlist = tmp_path / "nested.spice"
    netlist.write_text(""".subckt link A B VDD VSS
XP1 B VSS A VDD sg13_hv_pmos w=0.3u l=10u ng=1
XC1 VDD B cap_cmim w=2u l=2u
.ends link
.subckt top A B VDD VSS
X1 A m VDD VSS link
X2 m B VDD VSS link
XN B A VSS VSS sg13_hv_nmos w=1u l=2u ng=1
.ends top
""")
    devices = area.read_subckt(netlist, "top")
    assert sorted(device.model for device in devices) == ["cap_cmim", "cap_cmim", "sg13_hv_nmos",
                                                           "sg13_hv_pmos", "sg13_hv_pmos"]
