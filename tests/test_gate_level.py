import json

import pytest

from foster_mux import gate_level, logic
from foster_mux.gate_level import GateLevelError

WRAPPER_PINS = ["CLK", "D", "Q", "VDDL", "VSS"]
CELL_PINS = {
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_buf_4": ["X", "A", "VDD", "VSS"],
}


def yosys_netlist(tmp_path, ports=None, cells=None):
    """A register and an inverter in Yosys JSON form: D into a flop reset by itself, Q inverted."""
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "d": {"direction": "input", "bits": [3]},
        "q": {"direction": "output", "bits": [5]},
    }
    cells = cells or {
        "_1_": {"type": "sg13g2_dfrbpq_1",
                "port_directions": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
                "connections": {"Q": [4], "CLK": [2], "D": [3], "RESET_B": [3]}},
        "_2_": {"type": "sg13g2_inv_1",
                "port_directions": {"Y": "output", "A": "input"},
                "connections": {"Y": [5], "A": [4]}},
    }
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps({"modules": {"sequencer": {"ports": ports, "cells": cells}}}))
    return path


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


# SPICE

def test_netlist_is_wired_in_kit_pin_order(tmp_path):
    text = gate_level.spice_netlist(yosys_netlist(tmp_path), WRAPPER_PINS, CELL_PINS)
    assert ".subckt sequencer_gl CLK D Q VDDL VSS" in text
    found = instances(text)
    assert found["XBin_d"] == ["d_core", "D", "VDDL", "VSS", "sg13g2_buf_1"]
    assert found["XBout_q"] == ["Q", "q_core", "VDDL", "VSS", "sg13g2_buf_1"]
    assert found["X_2_"] == ["q_core", "n4", "VDDL", "VSS", "sg13g2_inv_1"]
    assert found["X_1_"] == ["n4", "clk_leaf0", "d_core", "d_core", "VDDL", "VSS", "sg13g2_dfrbpq_1"]


def test_clock_reaches_flops_through_the_tree(tmp_path):
    text = gate_level.spice_netlist(yosys_netlist(tmp_path), WRAPPER_PINS, CELL_PINS)
    found = instances(text)
    assert found["XBin_clk"][:2] == ["clk_core", "CLK"]
    assert found["XTclk_root"][:2] == ["clk_root", "clk_core"]
    assert found["XTclk_leaf0"][:2] == ["clk_leaf0", "clk_root"]
    assert "XTclk_leaf1" not in found


def test_every_net_has_a_wire_load(tmp_path):
    text = gate_level.spice_netlist(yosys_netlist(tmp_path), WRAPPER_PINS, CELL_PINS)
    loads = {fields[0] for name, fields in instances(text).items() if name.startswith("XC")}
    assert {"clk_core", "d_core", "q_core", "n4", "clk_root", "clk_leaf0", "Q"} <= loads


def test_port_missing_from_the_wrapper_fails(tmp_path):
    with pytest.raises(GateLevelError, match="no pin"):
        gate_level.spice_netlist(yosys_netlist(tmp_path), ["CLK", "D", "VDDL", "VSS"], CELL_PINS)


def test_wrapper_pin_missing_from_the_netlist_fails(tmp_path):
    with pytest.raises(GateLevelError, match="no port for EXTRA"):
        gate_level.spice_netlist(yosys_netlist(tmp_path), [*WRAPPER_PINS, "EXTRA"], CELL_PINS)


def test_unknown_cell_fails(tmp_path):
    pins = {name: pins for name, pins in CELL_PINS.items() if name != "sg13g2_inv_1"}
    with pytest.raises(GateLevelError, match="not a kit cell"):
        gate_level.spice_netlist(yosys_netlist(tmp_path), WRAPPER_PINS, pins)


def test_constant_left_in_the_netlist_fails(tmp_path):
    cells = {"_2_": {"type": "sg13g2_inv_1", "port_directions": {"Y": "output", "A": "input"},
                     "connections": {"Y": [5], "A": ["0"]}}}
    with pytest.raises(GateLevelError, match="constant"):
        gate_level.spice_netlist(yosys_netlist(tmp_path, cells=cells), WRAPPER_PINS, CELL_PINS)


def test_open_input_fails(tmp_path):
    cells = {"_2_": {"type": "sg13g2_inv_1", "port_directions": {"Y": "output", "A": "input"},
                     "connections": {"Y": [5]}}}
    with pytest.raises(GateLevelError, match="not connected"):
        gate_level.spice_netlist(yosys_netlist(tmp_path, cells=cells), WRAPPER_PINS, CELL_PINS)


@pytest.mark.parametrize("content", ["", "{not json", '{"modules": {}}'])
def test_garbled_netlist_fails(tmp_path, content):
    path = tmp_path / "netlist.json"
    path.write_text(content)
    with pytest.raises(GateLevelError):
        gate_level.spice_netlist(path, WRAPPER_PINS, CELL_PINS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GateLevelError):
        gate_level.spice_netlist(tmp_path / "absent.json", WRAPPER_PINS, CELL_PINS)


def test_subcircuit_pins_read_continuations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt one A B\n+ C VDD\n.ends\n.subckt two X A w=1u\n.ends\n")
    assert gate_level.subcircuit_pins(path) == {"one": ["A", "B", "C", "VDD"], "two": ["X", "A"]}
    with pytest.raises(GateLevelError, match="no subcircuit three"):
        gate_level.subcircuit_pins(path, ["three"])


# LEAKAGE

LIBERTY = """library (test) {
  leakage_power_unit : "1nW";
  nom_voltage : 1.5;
  cell (big) {
    cell_leakage_power : 2.0;
    leakage_power () { value : 9.0; }
  }
  cell ("small") {
    area : 1;
    cell_leakage_power : 0.5;
  }
}
"""


def test_liberty_leakage_in_watts(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY)
    power, voltage = gate_level.liberty_leakage(path)
    assert power == pytest.approx({"big": 2.0e-9, "small": 0.5e-9})
    assert voltage == 1.5


def test_leakage_sums_the_instances(tmp_path):
    liberty = tmp_path / "test.lib"
    liberty.write_text(LIBERTY)
    spice = tmp_path / "gl.spice"
    spice.write_text("* cells\n.subckt gl A Y VDDL VSS\nX1 a b VDDL VSS big\nX2 b c VDDL VSS big\n"
                     "X3 c Y VDDL VSS small\nXC1 c VSS cparasitic c=3f\n.ends gl\n")
    total, current, count = gate_level.leakage(spice, liberty)
    assert total == pytest.approx(4.5e-9)
    assert current == pytest.approx(3.0e-9)
    assert count == 3


def test_cell_without_leakage_fails(tmp_path):
    liberty = tmp_path / "test.lib"
    liberty.write_text(LIBERTY)
    spice = tmp_path / "gl.spice"
    spice.write_text(".subckt gl A Y VDDL VSS\nX1 A Y VDDL VSS other\n.ends\n")
    with pytest.raises(GateLevelError, match="no leakage for other"):
        gate_level.leakage(spice, liberty)


@pytest.mark.parametrize("text", ["", LIBERTY.replace('leakage_power_unit : "1nW";', ""),
                                  LIBERTY.replace("nom_voltage : 1.5;", ""),
                                  LIBERTY.replace("cell_leakage_power", "area")])
def test_garbled_liberty_fails(tmp_path, text):
    path = tmp_path / "test.lib"
    path.write_text(text)
    with pytest.raises(GateLevelError):
        gate_level.liberty_leakage(path)


def test_missing_or_unreadable_subcircuit_fails(tmp_path):
    liberty = tmp_path / "test.lib"
    liberty.write_text(LIBERTY)
    with pytest.raises(GateLevelError):
        gate_level.leakage(tmp_path / "absent.spice", liberty)
    spice = tmp_path / "gl.spice"
    spice.write_text(".subckt gl A Y VDDL VSS\nR1 A Y 1k\n.ends\n")
    with pytest.raises(GateLevelError, match="unexpected line"):
        gate_level.leakage(spice, liberty)
    spice.write_text(".subckt gl A Y VDDL VSS\n.ends\n")
    with pytest.raises(GateLevelError, match="no cell"):
        gate_level.leakage(spice, liberty)


# PRODUCT

def test_product_builds_with_the_wrapper_pins(tmp_path):
    verilog, spice = gate_level.build(out=tmp_path)
    assert verilog.is_file()
    text = spice.read_text()
    wrapper = gate_level.subcircuit_pins(gate_level.WRAPPER)["sequencer"]
    assert f".subckt sequencer_gl {' '.join(wrapper)}" in text
    assert text.count("sg13g2_dfrbpq_1") >= 28


def test_differential_product_builds_with_its_wrapper_pins(tmp_path):
    verilog, spice = gate_level.build(logic.MODES["differential"].sources, tmp_path, "differential")
    assert verilog.name == "fd_sequencer.v"
    text = spice.read_text()
    wrapper = gate_level.subcircuit_pins(gate_level.WRAPPERS["differential"])["fd_sequencer"]
    assert f".subckt fd_sequencer_gl {' '.join(wrapper)}" in text
    assert {"SAMPLE", "TRACK", "PH_EN"} <= set(wrapper)
    assert text.count("sg13g2_dfrbpq_1") >= 38
    assert (tmp_path / "fd_sequencer_stat.txt").is_file()


def test_netlist_of_another_top_fails(tmp_path):
    with pytest.raises(GateLevelError, match="fd_sequencer"):
        gate_level.spice_netlist(yosys_netlist(tmp_path), WRAPPER_PINS, CELL_PINS, top="fd_sequencer")


def test_missing_rtl_fails(tmp_path):
    assert gate_level.main(["build", "--rtl", str(tmp_path / "absent.sv"), "--out", str(tmp_path)]) != 0


def test_broken_rtl_fails(tmp_path):
    rtl = tmp_path / "broken.sv"
    rtl.write_text(gate_level.RTL.read_text().replace("endmodule", "endmodul"))
    assert gate_level.main(["build", "--rtl", str(rtl), "--out", str(tmp_path / "out")]) != 0
