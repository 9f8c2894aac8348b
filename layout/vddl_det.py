import re
import tempfile
from pathlib import Path

import gdstk

from draw import (metal_stack, top_via, METAL1, METAL2, METAL3, METAL3_PIN, METAL3_TEXT, METAL4, METAL5, NWELL, POLY, THICKOX,
                  TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, Drawing, Kit, Unit, draw_capacitor, pin,
                  read_devices, tap_bar, write)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "vddl_det.spice"
OUTPUT = ROOT / "build" / "gds" / "vddl_det.gds"

LINK = "vddl_det_link8"
FINGERS = 7        # a row: the 48 chain devices and XPF fold into seven rows of seven
PITCH = 3.45       # between row pairs, set by the capacitor plates (3.2 um of Metal5 at 0.24 um wide-metal space)
ROW_B = 1.44       # second row of a pair, above their shared gate bar
BAR = 0.4          # row edge to its gate bar, which is 0.34 tall
UP, DOWN = 0.45, 0.55   # row edge to the node stacks above and below it
STACK = 1.3        # stripe to its node stack; the capacitor sits 2.6 um from the stripe
CAP = 2.6

# OUTPUT STAGE (um, west of the chain)
X_INV1 = -4.68     # XPA over XNA
X_INV2 = -2.6      # XPB over XNB, whose active ends 0.7 um short of the chain well (NW.d1 0.62 um)
X_PULL = -4.6      # XN
Y_PMOS = 7.5
Y_NMOS = 6.2       # tops of XNA and XNB, 1.3 um below the PMOS (0.62 um each side of the well edge)
Y_PULL = 1.0
Y_VSS = 4.6
X_TAP = -5.6


# FLAT NETLIST
def flatten(path):
    """The block's devices with each link's devices renamed CHAINk_NAME and its inner nets chainK_NET."""
    text = path.read_text()
    body = re.search(rf"^\.subckt {LINK} (.*?)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    ports = body.group(1).split()
    lines = []
    top = re.search(r"^\.subckt vddl_det .*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL).group(1)
    for line in top.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        if words[-1] != LINK:
            lines.append(line)
            continue
        name = words[0][1:].lower()
        nets = dict(zip(ports, words[1:-1]))
        for inner in body.group(2).splitlines():
            fields = inner.split(";")[0].split()
            if not fields or not fields[0].startswith("X"):
                continue
            plain = [field for field in fields[1:] if "=" not in field]
            params = [field for field in fields[1:] if "=" in field]
            mapped = [nets.get(net, f"{name}_{net}") for net in plain[:-1]]
            lines.append(" ".join([f"X{name}_{fields[0][1:]}"] + mapped + plain[-1:] + params))
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
        handle.write("\n".join(lines) + "\n")
    flat = Path(handle.name)
    try:
        return read_devices(flat)
    finally:
        flat.unlink()


# STACKED VIAS
# CHAIN
def chain_order(devices):
    """Fingers from VDD along the chain to D and back to VDD through XPF, each as (name, upstream, downstream)."""
    links = sorted({name.split("_")[0] for name in devices if name.startswith("chain")}, key=lambda n: int(n[5:]))
    order = [(f"{link}_P{k}", "s", "d") for link in links for k in range(1, 9)]
    order.append(("PF", "d", "s"))
    net = "VDD"
    for name, up, down in order:
        if devices[name][up] != net:
            raise SystemExit(f"vddl_det.py: {name} does not continue the chain from {net}")
        net = devices[name][down]
    if net != "VDD" or len(order) % FINGERS:
        raise SystemExit("vddl_det.py: the chain does not fold into full rows back to VDD")
    return order


def row_y(index):
    return (index // 2) * PITCH + (ROW_B if index % 2 else 0.0)


def draw_chain(kit, drawing, devices):
    order = chain_order(devices)
    count = len(order) // FINGERS
    rows = []
    for index in range(count):
        part = order[index * FINGERS:(index + 1) * FINGERS]
        # even rows run east to west, odd rows back, so each row starts above the end of the last
        if index % 2 == 0:
            fingers = [(name, down, up) for name, up, down in reversed(part)]
        else:
            fingers = list(part)
        unit = Unit(kit, devices, fingers)
        unit.x, unit.y = 0.0, row_y(index)
        drawing.top.add(gdstk.Reference(unit.cell, (unit.x, unit.y)))
        rows.append(unit)
    stripes = [(m[0] + m[2]) / 2 for m in rows[0].metal]
    height = rows[0].height
    gap = PITCH - ROW_B - height
    spine = stripes[-1] + 0.8

    # JOINS: pairs at the west end across their bar, pair to pair at the east end across the gap
    for index in range(count - 1):
        end = 0 if index % 2 == 0 else -1
        below, above = rows[index], rows[index + 1]
        if below.stripes[end] != above.stripes[end]:
            raise SystemExit(f"vddl_det.py: rows {index} and {index + 1} do not meet")
        x = stripes[end]
        drawing.rect(METAL1, x - 0.08, below.y + height, x + 0.08, above.y)

    # GATE BARS: one between the rows of each pair and one above the last row
    bars = [(rows[i], rows[i + 1]) for i in range(0, count - 1, 2)]
    if count % 2:
        bars.append((rows[-1], None))
    straps = {}
    for below, above in bars:
        low = below.y + height + BAR
        high = low + 0.34
        middle = (low + high) / 2
        groups = []
        for index, (box, gate) in enumerate(zip(below.poly, below.gates)):
            if above is not None and above.gates[index] != gate:
                raise SystemExit("vddl_det.py: the rows of a pair differ in their gates")
            drawing.rect(POLY, box[0], below.y + height, box[2], above.y if above else high)
            if groups and groups[-1][0] == gate:
                groups[-1][1].append(box)
            else:
                groups.append((gate, [box]))
        for gate, boxes in groups:
            drawing.rect(POLY, boxes[0][0], low, boxes[-1][2], high)
            centres = []
            for box in boxes:
                xc = (box[0] + box[2]) / 2
                for offset in (-2.0, 0.0, 2.0):
                    drawing.contact(xc + offset, middle)
                    centres.append(xc + offset)
            straps.setdefault(gate, []).append((min(centres), max(centres), middle))
    for x0, _, y in straps.pop("VSS"):
        drawing.rect(METAL1, x0 - 0.13, y - 0.15, spine + 0.15, y + 0.15)
        drawing.via1(spine, y)
    if set(straps) != {"DB"} or len(straps["DB"]) != 1:
        raise SystemExit(f"vddl_det.py: chain gates on {sorted(straps)} besides VSS")
    x0, x1, y_db = straps["DB"][0]
    drawing.rect(METAL1, x0 - 0.13, y_db - 0.15, x1 + 0.13, y_db + 0.15)
    x_db = x0 + 1.0
    drawing.via1(x_db, y_db)

    # NODE STACKS AND CAPACITORS
    # Each node is reached once, from the row whose stripe faces a gap with room for its plate;
    # a node at the west end takes the east place, one at the east end the west place.
    caps = {}
    for name, device in devices.items():
        if device["model"] == "cap_cmim":
            if device["plus"] != "VDD":
                raise SystemExit(f"vddl_det.py: {name} is drawn with its top plate on VDD")
            caps[device["minus"]] = device
    plates = []
    for index, unit in enumerate(rows):
        up = index % 2 == 1
        for position, (net, x) in enumerate(zip(unit.stripes, stripes)):
            if net == "VDD" or net not in caps:
                continue
            if position == 0 and not up or position == len(stripes) - 1 and not up:
                continue
            sign = -1.0 if position == len(stripes) - 1 or not up and position > 0 else 1.0
            if up:
                edge, y = unit.y + height, unit.y + height + UP
                centre = unit.y + height + gap / 2
            else:
                edge, y = unit.y, unit.y - DOWN
                centre = unit.y - gap / 2
            drawing.rect(METAL1, x - 0.08, min(edge, y), x + 0.08, max(edge, y))
            drawing.rect(METAL1, min(x - 0.08, x + sign * (STACK + 0.15)), y - 0.15,
                         max(x + 0.08, x + sign * (STACK + 0.15)), y + 0.15)
            metal_stack(drawing, x + sign * STACK, y, 1, 5)
            device = caps.pop(net)
            xc = x + sign * CAP
            plate, top_plate = draw_capacitor(kit, drawing, device, xc - device["w"] / 2, centre - device["l"] / 2)
            plates.append((centre, plate, top_plate))
    if caps:
        raise SystemExit(f"vddl_det.py: no stack for {sorted(caps)}")
    return rows, stripes, spine, plates, (x_db, y_db)


def main(path=OUTPUT):
    devices = flatten(SCHEMATIC)
    kit = Kit()
    drawing = Drawing("vddl_det")

    rows, stripes, spine, plates, (x_db, y_db) = draw_chain(kit, drawing, devices)
    height = rows[0].height
    last = rows[-1]
    x_east = stripes[-1] + 0.15

    # TOP PLATES ON VDD: one TopMetal1 strip a row of plates, joined east of the last plate's MIM
    spine_tm = max(plate[2] for _, plate, _ in plates) - 0.6 + 0.65
    for centre in sorted({round(c, 3) for c, _, _ in plates}):
        west = min(top[0] for c, _, top in plates if abs(c - centre) < 1e-3)
        drawing.rect(TOPMETAL1, west, centre - 0.82, spine_tm + 1.64, centre + 0.82)
    centres = [c for c, _, _ in plates]
    drawing.rect(TOPMETAL1, spine_tm, min(centres) - 0.82, spine_tm + 1.64, max(centres) + 0.82)

    # NTAP BELOW THE CHAIN, ALSO THE VDD OF ITS FIRST ROW
    y_ntap = -1.3
    tap_bar(drawing, 0.0, y_ntap - 0.25, x_east, y_ntap + 0.25, ptype=False)
    if rows[0].stripes[-1] != "VDD":
        raise SystemExit("vddl_det.py: the chain does not start at the east end of its first row")
    drawing.rect(METAL1, stripes[-1] - 0.08, y_ntap, stripes[-1] + 0.08, 0.0)
    x_drop = spine_tm + 0.35
    metal_stack(drawing, x_drop, y_ntap, 1, 5)
    top_via(drawing, x_drop, y_ntap)

    # VSS SPINE AND BOTTOM RAIL
    y_rail = -1.95
    top_strap = last.y + height + BAR + 0.17
    drawing.rect(METAL2, spine - 0.15, y_rail - 0.15, spine + 0.15, top_strap + 0.15)
    drawing.rect(METAL2, X_TAP + 0.1, y_rail - 0.15, spine + 0.15, y_rail + 0.15)

    # OUTPUT STAGE
    def unit(name, x, y=None, top=None):
        placed = Unit(kit, devices, [(name, "s", "d")])
        placed.x, placed.y = x, y if top is None else top - placed.height
        drawing.top.add(gdstk.Reference(placed.cell, (placed.x, placed.y)))
        return placed

    nmos_a = unit("NA", X_INV1, top=Y_NMOS)
    nmos_b = unit("NB", X_INV2, top=Y_NMOS)
    pmos_a = unit("PA", X_INV1, Y_PMOS)
    pmos_b = unit("PB", X_INV2, Y_PMOS)
    pull = unit("N", X_PULL, Y_PULL)
    expected = {"NA": ["VSS", "DB"], "NB": ["VSS", "HOLD"], "PA": ["VDD", "DB"], "PB": ["VDD", "HOLD"],
                "N": ["VSS", "D"]}
    for placed in (nmos_a, nmos_b, pmos_a, pmos_b, pull):
        name = placed.fingers[0][0]
        if placed.stripes != expected[name]:
            raise SystemExit(f"vddl_det.py: {name} has stripes {placed.stripes}")
    if [p.gates[0] for p in (nmos_a, pmos_a, nmos_b, pmos_b, pull)] != ["D", "D", "DB", "DB", "VDDL"]:
        raise SystemExit("vddl_det.py: the output stage gates differ from the schematic")

    def stripe(placed, index):
        box = placed.metal[index]
        return placed.x + (box[0] + box[2]) / 2

    def gate(placed):
        box = placed.poly[0]
        return placed.x + box[0], placed.x + box[2]

    # inverter gates joined across the well edge, each with its contact between the devices
    y_gate = (Y_NMOS + Y_PMOS) / 2
    inputs = []
    for nmos in (nmos_a, nmos_b):
        g0, g1 = gate(nmos)
        drawing.rect(POLY, g0, Y_NMOS, g1, Y_PMOS)
        xc = (g0 + g1) / 2
        drawing.contact(xc, y_gate)
        drawing.rect(METAL1, xc - 0.15, y_gate - 0.15, xc + 0.15, y_gate + 0.15)
        inputs.append(xc)

    # DB: first inverter's drains, second inverter's gate, XPF's gate
    x_dba = stripe(nmos_a, 1)
    drawing.rect(METAL1, x_dba - 0.08, nmos_a.y, x_dba + 0.08, y_db + 0.145)
    drawing.rect(METAL1, x_dba - 0.08, y_gate - 0.15, inputs[1] + 0.15, y_gate + 0.15)
    drawing.via1(x_dba, y_db)
    drawing.rect(METAL2, x_dba - 0.15, y_db - 0.15, x_db + 0.15, y_db + 0.15)

    # HOLD: second inverter's drains, out west on Metal3
    x_hold = stripe(nmos_b, 1)
    drawing.rect(METAL1, x_hold - 0.08, nmos_b.y, x_hold + 0.08, pmos_b.y + pmos_b.height)
    drawing.via1(x_hold, y_gate)
    drawing.via(VIA2, x_hold, y_gate, METAL2, METAL3)
    drawing.rect(METAL2, x_hold - 0.15, y_gate - 0.25, x_hold + 0.15, y_gate + 0.25)
    drawing.rect(METAL3, X_TAP, y_gate - 0.15, x_hold + 0.15, y_gate + 0.15)
    pin(drawing, "HOLD", X_TAP, y_gate - 0.15, X_TAP + 0.6, y_gate + 0.15, METAL3_PIN, METAL3_TEXT)

    # D: last chain row, XN's drain and the first inverter's gate
    d_index = last.stripes.index("D")
    x_d, y_d = stripes[d_index], last.y + height / 2
    drawing.via1(x_d, y_d)
    x_da = inputs[0]
    drawing.via1(x_da, y_gate)
    drawing.rect(METAL2, x_da - 0.15, y_d - 0.15, x_d + 0.15, y_d + 0.15)
    x_pd = stripe(pull, 1)
    y_pd = pull.y + pull.height + 0.4
    drawing.rect(METAL1, x_pd - 0.08, pull.y, x_pd + 0.08, y_pd + 0.145)
    drawing.via1(x_pd, y_pd)
    drawing.rect(METAL2, x_da - 0.15, y_pd - 0.15, x_pd + 0.15, y_pd + 0.15)
    drawing.rect(METAL2, x_da - 0.15, y_pd - 0.15, x_da + 0.15, y_d + 0.15)

    # VDDL: XN's gate from below, out west on Metal2
    g0, g1 = gate(pull)
    y_vddl = pull.y - 0.5
    drawing.rect(POLY, g0, y_vddl - 0.2, g1, pull.y)
    xc = (g0 + g1) / 2
    drawing.contact(xc - 0.2, y_vddl)
    drawing.rect(METAL1, xc - 0.35, y_vddl - 0.15, xc + 0.35, y_vddl + 0.15)
    drawing.via1(xc + 0.2, y_vddl)
    drawing.rect(METAL2, X_TAP, y_vddl - 0.15, xc + 0.35, y_vddl + 0.15)
    pin(drawing, "VDDL", X_TAP, y_vddl - 0.15, X_TAP + 0.6, y_vddl + 0.15)

    # VSS: ptap on the west edge, the NMOS sources and the bottom rail
    y_top_tap = Y_PMOS - 0.62 - 0.62 - 0.06
    tap_bar(drawing, X_TAP, y_rail - 0.3, X_TAP + 0.5, y_top_tap, ptype=True)
    x_tap = X_TAP + 0.25
    drawing.via1(x_tap, y_rail)
    for nmos in (nmos_a, nmos_b):
        x = stripe(nmos, 0)
        drawing.rect(METAL1, x - 0.08, Y_VSS, x + 0.08, nmos.y + 0.1)
    drawing.rect(METAL1, x_tap - 0.15, Y_VSS - 0.15, stripe(nmos_b, 0) + 0.08, Y_VSS + 0.15)
    y_source = pull.y + pull.height / 2
    drawing.rect(METAL1, x_tap - 0.15, y_source - 0.15, stripe(pull, 0) + 0.08, y_source + 0.15)
    pin(drawing, "VSS", X_TAP + 0.1, y_rail - 0.15, X_TAP + 0.7, y_rail + 0.15)

    # VDD: PMOS sources and XPF's source on a Metal2 line above the chain, down to the ntap on Metal3
    y_vdd = last.y + height + BAR + 0.34 + 0.38
    for pmos in (pmos_a, pmos_b):
        x = stripe(pmos, 0)
        drawing.rect(METAL1, x - 0.08, pmos.y + pmos.height - 0.1, x + 0.08, y_vdd + 0.145)
        drawing.via1(x, y_vdd)
    if last.stripes[0] != "VDD":
        raise SystemExit("vddl_det.py: XPF does not end the last row at its west end")
    drawing.rect(METAL1, stripes[0] - 0.08, last.y + height, stripes[0] + 0.08, y_vdd + 0.145)
    drawing.via1(stripes[0], y_vdd)
    x_west = stripe(pmos_a, 0)
    drawing.rect(METAL2, x_west - 0.15, y_vdd - 0.15, stripes[0] + 0.15, y_vdd + 0.15)
    x_m3 = -0.35
    drawing.via(VIA2, x_m3, y_vdd, METAL2, METAL3)
    drawing.rect(METAL3, x_m3 - 0.15, y_ntap - 0.15, x_m3 + 0.15, y_vdd + 0.15)
    drawing.rect(METAL3, x_m3 - 0.15, y_ntap - 0.15, 0.45, y_ntap + 0.15)
    metal_stack(drawing, 0.3, y_ntap, 1, 3)
    pin(drawing, "VDD", x_west - 0.15, y_vdd - 0.15, x_west + 0.45, y_vdd + 0.15)

    # WELLS AND THICK OXIDE
    drawing.rect(NWELL, -0.62, y_ntap - 0.25 - 0.62, x_east + 0.62, last.y + height + 0.62)
    drawing.rect(NWELL, X_INV1 - 0.62, Y_PMOS - 0.62, -0.62, pmos_b.y + pmos_b.height + 0.62)
    drawing.rect(THICKOX, X_TAP - 0.3, y_rail - 0.6, x_east + 0.65, last.y + height + BAR + 0.34 + 0.3)

    width, height = write(drawing, path)
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {width:.2f} x {height:.2f} um, "
          f"{width * height:.1f} um2")


if __name__ == "__main__":
    main()
