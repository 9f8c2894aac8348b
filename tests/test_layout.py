import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import ota_core  # noqa: E402

NETLIST = """.subckt pair A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=14u l=1u ng=2 ; comment w=99u
XM2 B A VDD VDD sg13_hv_pmos w=0.5e-6 l=0.6u
XC1 A VSS cap_cmim w=10u l=12u
XR1 A B VSS rppd w=1u l=7.69u b=0
.ends pair
"""


def write(tmp_path, text):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return path


def test_device_lines(tmp_path):
    devices = ota_core.read_devices(write(tmp_path, NETLIST))
    assert devices["M1"] == {"model": "sg13_hv_nmos", "d": "A", "g": "B", "s": "VSS", "b": "VSS",
                             "w": 14.0, "l": 1.0, "ng": 2}
    assert devices["M2"]["w"] == pytest.approx(0.5)
    assert devices["M2"]["ng"] == 1
    assert devices["C1"]["plus"] == "A" and devices["C1"]["l"] == 12.0
    assert devices["R1"]["ends"] == ["A", "B"] and devices["R1"]["bulk"] == "VSS"


@pytest.mark.parametrize("line", ["XCw1 A VSS cparasitic c=20f", "XR2 A B VSS rppd w=1u l=20u b=2",
                                  "XM3 A B VSS VSS sg13_hv_nmos w=2x l=1u"])
def test_lines_without_a_layout_stop(tmp_path, line):
    with pytest.raises(SystemExit):
        ota_core.read_devices(write(tmp_path, NETLIST.replace(".ends", line + "\n.ends")))


def test_pairs_share_the_outer_net():
    fingers = ota_core.pairs("M1", 2)
    assert [(left, right) for _, left, right in fingers] == [("s", "d"), ("d", "s")] * 2
    assert [(left, right) for _, left, right in ota_core.single("M1", 3)] == [("s", "d"), ("d", "s"), ("s", "d")]
