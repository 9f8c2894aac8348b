import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402
import ota_core  # noqa: E402

CORE_GDS = ROOT / "build" / "gds" / "ota_core.gds"
MIRRORS = (("M3a", "M3b"), ("M4a", "M4b"))

# LAYERS (kit layer map)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
WIRING = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]   # Metal1 up to Metal4
METAL3_TEXT = (30, 25)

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
    devices = draw.read_devices(write(tmp_path, NETLIST))
    assert devices["M1"] == {"model": "sg13_hv_nmos", "d": "A", "g": "B", "s": "VSS", "b": "VSS",
                             "w": 14.0, "l": 1.0, "ng": 2}
    assert devices["M2"]["w"] == pytest.approx(0.5)
    assert devices["M2"]["ng"] == 1
    assert devices["C1"]["plus"] == "A" and devices["C1"]["l"] == 12.0
    assert devices["R1"]["ends"] == ["A", "B"] and devices["R1"]["bulk"] == "VSS"


def test_rhigh_is_read_as_a_resistor(tmp_path):
    devices = draw.read_devices(write(tmp_path, NETLIST.replace(".ends", "XR3 B VSS VSS rhigh w=1u l=20.8u b=0\n.ends")))
    assert devices["R3"] == {"model": "rhigh", "ends": ["B", "VSS"], "bulk": "VSS", "w": 1.0, "l": 20.8}


def test_thin_devices_are_read_beside_the_others(tmp_path):
    line = "XI B A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ; input gate"
    devices = draw.read_devices_thin(write(tmp_path, NETLIST.replace(".ends", line + "\n.ends")))
    assert devices["I"] == {"model": "sg13_lv_pmos", "d": "B", "g": "A", "s": "VDDL", "b": "VDDL",
                            "w": 1.0, "l": 0.13, "ng": 1}
    assert devices["M1"]["ng"] == 2 and devices["C1"]["model"] == "cap_cmim"


@pytest.mark.parametrize("line", ["XCw1 A VSS cparasitic c=20f", "XR2 A B VSS rppd w=1u l=20u b=2",
                                  "XR4 A B VSS rhigh w=1u l=10u b=1", "XM3 A B VSS VSS sg13_hv_nmos w=2x l=1u",
                                  "XM5 A B VSS VSS sg13_lv_nmos w=1u l=0.13u"])
def test_lines_without_a_layout_stop(tmp_path, line):
    with pytest.raises(SystemExit):
        draw.read_devices(write(tmp_path, NETLIST.replace(".ends", line + "\n.ends")))


def test_pairs_share_the_outer_net():
    fingers = draw.pairs("M1", 2)
    assert [(left, right) for _, left, right in fingers] == [("s", "d"), ("d", "s")] * 2
    assert [(left, right) for _, left, right in draw.single("M1", 3)] == [("s", "d"), ("d", "s"), ("s", "d")]


# FINGERS FROM THE GDS
# Each gate (poly over active) is named by its nets: the gate's poly and the Metal1 stripes on
# either side, traced through the wiring to the trunk labels, then matched to the schematic.
def fingers(gds, devices):
    import klayout.db as db
    if not Path(gds).is_file():
        raise AssertionError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    poly = l2n.make_layer(layout.layer(*POLY), "poly")
    cont = l2n.make_layer(layout.layer(*CONT), "cont")
    wiring = [l2n.make_layer(layout.layer(*spec), f"wiring{index}") for index, spec in enumerate(WIRING)]
    text = l2n.make_text_layer(layout.layer(*METAL3_TEXT), "text")
    for layer in [poly, cont] + wiring:
        l2n.connect(layer)
    l2n.connect(poly, cont)
    l2n.connect(cont, wiring[0])
    for lower, upper in zip(wiring, wiring[1:]):
        l2n.connect(lower, upper)
    l2n.connect(wiring[4], text)
    l2n.extract_netlist()

    def net(layer, x, y):
        found = l2n.probe_net(layer, db.DPoint(x, y))
        return found.name if found is not None and found.name else None

    def region(spec):
        result = db.Region(top.begin_shapes_rec(layout.layer(*spec)))
        result.merge()
        return result

    dbu = layout.dbu
    gates = region(ACTIV) & region(POLY)
    found = []
    for row, active in enumerate(region(ACTIV).each()):
        boxes = sorted((gate.bbox() for gate in gates.interacting(db.Region(active)).each()),
                       key=lambda box: box.left)
        edge = active.bbox()
        for index, box in enumerate(boxes):
            left = boxes[index - 1].right if index else edge.left
            right = boxes[index + 1].left if index + 1 < len(boxes) else edge.right
            y = (box.bottom + box.top) / 2 * dbu
            gate = net(poly, (box.left + box.right) / 2 * dbu, y)
            sides = {net(wiring[0], (left + box.left) / 2 * dbu, y), net(wiring[0], (box.right + right) / 2 * dbu, y)}
            names = [name for name, device in devices.items() if device["model"].startswith("sg13_hv_")
                     and device["g"] == gate and {device["d"], device["s"]} == sides]
            if len(names) != 1 and sides != {gate}:
                raise AssertionError(f"gate at ({box.left * dbu:.2f}, {y:.2f}) on {gate} between {sorted(map(str, sides))} "
                                     f"matches {names or 'no device'}")
            found.append({"device": names[0] if names else "dummy", "row": row, "index": index,
                          "x": (box.left + box.right) / 2 * dbu, "y": y})
    return found


def summary(found):
    """Centroid and count of row ends of every device, where a row end is the first or last finger
    beside the dummies."""
    table = {}
    rows = {}
    for finger in found:
        if finger["device"] != "dummy":
            rows.setdefault(finger["row"], []).append(finger)
    for row in rows.values():
        row.sort(key=lambda finger: finger["index"])
        for finger in row:
            entry = table.setdefault(finger["device"], {"x": [], "y": [], "ends": 0})
            entry["x"].append(finger["x"])
            entry["y"].append(finger["y"])
        row[0]["end"] = True
        row[-1]["end"] = True
        table[row[0]["device"]]["ends"] += 1
        table[row[-1]["device"]]["ends"] += 1
    return {name: {"fingers": len(entry["x"]), "x": sum(entry["x"]) / len(entry["x"]),
                   "y": sum(entry["y"]) / len(entry["y"]), "ends": entry["ends"]} for name, entry in table.items()}


def mirror_faults(table):
    faults = []
    for first, second in MIRRORS:
        for axis in ("x", "y"):
            if abs(table[first][axis] - table[second][axis]) > 0.01:
                faults.append(f"{first} and {second} centroids differ in {axis}: "
                              f"{table[first][axis]:.3f} against {table[second][axis]:.3f} um")
    ends = [sum(table[name]["ends"] for name in mirror) for mirror in MIRRORS]
    if ends[0] != ends[1]:
        faults.append(f"M3 takes {ends[0]} row ends and M4 {ends[1]}")
    return faults


def report(table):
    for name in sorted(table):
        entry = table[name]
        print(f"{name}: {entry['fingers']} fingers, centroid ({entry['x']:.3f}, {entry['y']:.3f}) um, "
              f"{entry['ends']} row ends")


@pytest.fixture(scope="module")
def core_devices():
    return draw.read_devices(ota_core.SCHEMATIC)


@pytest.fixture(scope="module")
def built_core():
    subprocess.run(["make", "-s", "build/gds/ota_core.gds"], cwd=ROOT, check=True)
    assert CORE_GDS.is_file(), "make did not write build/gds/ota_core.gds"
    return CORE_GDS


def build_variant(tmp_path, monkeypatch, rows):
    monkeypatch.setenv("KLAYOUT_PATH", str(draw.KLAYOUT))
    monkeypatch.setattr(ota_core, "MIRROR_ROWS", rows)
    path = tmp_path / "ota_core.gds"
    ota_core.main(path)
    return path


def test_every_finger_of_the_core_is_its_device(built_core, core_devices):
    table = summary(fingers(built_core, core_devices))
    for name, device in core_devices.items():
        if device["model"].startswith("sg13_hv_"):
            assert table[name]["fingers"] == device["ng"], name


def test_core_mirrors_share_centroids_and_row_ends(built_core, core_devices):
    table = summary(fingers(built_core, core_devices))
    report({name: table[name] for mirror in MIRRORS for name in mirror})
    assert mirror_faults(table) == []
    assert table["M3a"]["ends"] == table["M4a"]["ends"] == 2


def test_mirrored_second_row_fails(tmp_path, monkeypatch, core_devices):
    # The second row as the mirror image of the first, which put M3a at all four ends
    row = ota_core.MIRROR_ROW
    table = summary(fingers(build_variant(tmp_path, monkeypatch, (row, row[::-1])), core_devices))
    report({name: table[name] for mirror in MIRRORS for name in mirror})
    assert mirror_faults(table) == ["M3 takes 4 row ends and M4 0"]


def test_moved_half_fails(tmp_path, monkeypatch, core_devices):
    # M3b one pair off its place in the first row only
    row = list(ota_core.MIRROR_ROW)
    row[2], row[3] = row[3], row[2]
    table = summary(fingers(build_variant(tmp_path, monkeypatch, (row, ota_core.MIRROR_ROWS[1])), core_devices))
    report({name: table[name] for mirror in MIRRORS for name in mirror})
    faults = mirror_faults(table)
    assert len(faults) == 1 and faults[0].startswith("M3a and M3b centroids differ in x")


def test_missing_gds_fails(tmp_path, core_devices):
    with pytest.raises(AssertionError, match="no GDS"):
        fingers(tmp_path / "none.gds", core_devices)


# WELL JUNCTION OF THE QUAD
# Zero-bias figures of the kit's NWell-to-substrate junction (isolation box well, ddnwpsub)
WELL_AREA_AF_PER_UM2 = 70.13
WELL_EDGE_AF_PER_UM = 471.3
WELL_BENCHES = ["benches/gain.sp", "benches/loop.sp", "benches/core_gain.sp"]


def quad_well(gds, found):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    wells = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*NWELL)))
    wells.merge()
    quad = [finger for finger in found if finger["device"] in ("M1a", "M1b", "M2a", "M2b")]
    point = db.Point(round(quad[0]["x"] / layout.dbu), round(quad[0]["y"] / layout.dbu))
    hits = [well for well in wells.each() if well.inside(point)]
    assert len(hits) == 1, "the quad's fingers lie in no single NWell"
    return hits[0].area() * layout.dbu ** 2, hits[0].perimeter() * layout.dbu


def well_lines(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.lower().startswith("xwell ")]
    core = [line.split()[0].lower() for line in path.read_text().splitlines()
            if line.startswith("X") and line.split()[-1] == "ota_core"]
    return lines, core


def test_benches_carry_the_drawn_well(built_core, core_devices):
    area, edge = quad_well(built_core, fingers(built_core, core_devices))
    farad = (area * WELL_AREA_AF_PER_UM2 + edge * WELL_EDGE_AF_PER_UM) * 1e-3
    print(f"quad NWell: {area:.1f} um2, {edge:.1f} um of edge, {farad:.1f} fF")
    for name in WELL_BENCHES:
        lines, core = well_lines(ROOT / name)
        assert len(lines) == 1 and len(core) == 1, name
        words = lines[0]
        assert words[1] == f"{core[0]}.tail" and words[2] == "0" and words[3] == "cparasitic", name
        assert float(words[4].removeprefix("c=").removesuffix("f")) == pytest.approx(farad, abs=0.05), name


def test_inner_node_by_flattened_name():
    result = subprocess.run(["ngspice", "-b", "inner_node.sp"], cwd=ROOT / "tests" / "cases",
                            capture_output=True, text=True, timeout=60)
    figures = dict(match.groups() for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(figures) >= {"bare", "top", "nested"}, result.stdout + result.stderr
    assert float(figures["bare"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["top"]) == pytest.approx(0.707, abs=0.01)
    assert float(figures["nested"]) == pytest.approx(0.707, abs=0.01)


# VDDL DETECTOR
def test_detector_chain_folds_back_to_vdd():
    import vddl_det
    devices = vddl_det.flatten(vddl_det.SCHEMATIC)
    order = vddl_det.chain_order(devices)
    assert len(order) == 49 and len(order) % vddl_det.FINGERS == 0
    nodes = {devices[name][down] for name, _, down in order[:-1]}
    caps = [device for device in devices.values() if device["model"] == "cap_cmim"]
    assert len(caps) == 48 and {cap["minus"] for cap in caps} == nodes
    assert {cap["plus"] for cap in caps} == {"VDD"}
