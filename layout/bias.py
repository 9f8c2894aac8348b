import math
from pathlib import Path

import gdstk

from draw import (metal_stack, top_via, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, POLY,
                  THICKOX, TOPMETAL1, TOPVIA1, TRACK, VIA1, VIA2, VIA3, VIA4, WELL_MARGIN, WIRE, Band, Drawing, Kit,
                  Unit, draw_capacitor, draw_region, draw_resistor, read_devices, single, snap, tap_ring,
                  top_pins, trunks, write)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "bias.spice"
OUTPUT = ROOT / "build" / "gds" / "bias.gds"

PORTS = ["EN", "ENB", "VBP", "VCN", "VCP", "VDD", "VSS"]
CHAIN_A = [f"MU{i}" for i in range(5)]
CHAIN_B = [f"MU{i}" for i in range(5, 10)]
RESISTOR_PITCH = 1.5
RESISTOR_STEP = 0.8   # each resistor a step lower, so no two end wires share a height
CHAIN_MARGIN = 0.8    # chain rows to their tap ring


# STACKED VIAS
def gate_nets(units):
    nets = []
    for unit in units:
        for name, gate in zip((f[0] for f in unit.fingers), unit.gates):
            if name != "dummy" and gate not in nets:
                nets.append(gate)
    if len(nets) != 1:
        raise SystemExit(f"bias.py: a band strapped on one side needs one gate net, not {nets}")
    return nets


def band(units, side="top"):
    """One strapped gate net; a band whose units carry dummies straps below, since dummies tie above."""
    return Band(units, **{side: gate_nets(units)})


# START-UP CHAIN
def draw_chain(kit, devices):
    """Two rows of five chain devices, drawn lying down and placed standing up.

    Row A runs from VDD to su5 and row B, reversed above it, from su10 back to su5, so su5 joins
    the two rows at their east end. One poly bar between the rows carries every gate (VSS). Each
    chain node's Cs sits over the rows, its bottom plate reached by a via stack beside the node.
    """
    chain = Drawing("bias_chain")
    row_a = Unit(kit, devices, [(name, "s", "d") for name in CHAIN_A])
    row_b = Unit(kit, devices, [(name, "d", "s") for name in reversed(CHAIN_B)])
    if row_a.stripes[-1] != row_b.stripes[-1]:
        raise SystemExit("bias.py: the chain rows do not meet at their east end")
    height = row_a.height
    y_bar = height + 0.4
    y_b = y_bar + 0.34 + 0.4
    for unit, y in ((row_a, 0.0), (row_b, y_b)):
        unit.x, unit.y = 0.0, y
        chain.top.add(gdstk.Reference(unit.cell, (0.0, y)))

    # GATES ON ONE BAR
    middle = y_bar + 0.17
    chain.rect(POLY, row_a.poly[0][0], y_bar, row_a.poly[-1][2], y_bar + 0.34)
    centres = []
    for box in row_a.poly:
        chain.rect(POLY, box[0], height, box[2], y_b)
        xc = (box[0] + box[2]) / 2
        for offset in (-2.0, 0.0, 2.0):
            chain.contact(xc + offset, middle)
        centres.append(xc)
    x_gate = -1.5
    chain.rect(METAL1, x_gate - 0.15, middle - 0.15, max(centres) + 2.13, middle + 0.15)
    chain.via1(x_gate, middle)
    chain.rect(METAL2, x_gate - 0.15, middle - 0.15, x_gate + 0.15, middle + 0.3)
    if set(row_a.gates) | set(row_b.gates) != {"VSS"}:
        raise SystemExit("bias.py: the chain gates are drawn on VSS")

    # NODES
    y_mid = y_b / 2 + height / 2
    stripes_a = [(m[0] + m[2]) / 2 for m in row_a.metal]
    stripes_b = [(m[0] + m[2]) / 2 for m in row_b.metal]
    y_low, y_high = -0.6, y_b + height + 0.6
    caps = {}
    for name, device in devices.items():
        if device["model"] == "cap_cmim" and device["plus"] == "VDD" and device["minus"].startswith("su"):
            caps[device["minus"]] = (name, device)
    cap_centres = []
    for index, (net, xc) in enumerate(zip(row_a.stripes, stripes_a)):
        if net in caps:
            chain.rect(METAL1, xc - 0.08, 0.0, xc + 0.08, y_low)
            chain.rect(METAL1, xc - 1.15, y_low - 0.15, xc + 0.08, y_low + 0.15)
            metal_stack(chain, xc - 1.0, y_low, 1, 5)
            cap_centres.append((caps.pop(net), xc - 2.6))
    for index, (net, xc) in enumerate(zip(row_b.stripes, stripes_b)):
        if net in caps:
            top = y_b + height
            chain.rect(METAL1, xc - 0.08, top, xc + 0.08, y_high)
            chain.rect(METAL1, xc - 0.08, y_high - 0.15, xc + 1.15, y_high + 0.15)
            metal_stack(chain, xc + 1.0, y_high, 1, 5)
            cap_centres.append((caps.pop(net), xc + 2.6))
    if caps:
        raise SystemExit(f"bias.py: no chain node for {sorted(caps)}")

    # su5 joins the rows past the east end of the gate bar
    chain.rect(METAL1, stripes_a[-1] - 0.08, 0.0, stripes_a[-1] + 0.08, y_b + height)

    # su10 leaves from the west end of row B
    x_su10 = stripes_b[0]
    chain.rect(METAL1, x_su10 - 0.08, y_b + height, x_su10 + 0.08, y_high)
    chain.via1(x_su10, y_high)
    chain.rect(METAL2, x_su10 - 0.15, y_high - 0.3, x_su10 + 0.15, y_high + 0.15)

    # CAPACITORS OVER THE ROWS
    plates = []
    for (name, device), xc in cap_centres:
        plate, top_plate = draw_capacitor(kit, chain, device, xc - device["w"] / 2, y_mid - device["l"] / 2)
        plates.append((plate, top_plate))
    x_bus1 = max(p[1][2] for p in plates)
    chain.rect(TOPMETAL1, 2.0, y_mid - 0.82, x_bus1, y_mid + 0.82)

    # RING, WELL AND THE VDD END
    content = (x_gate - 0.3, min(y_low - 0.15, plates[0][0][1]), row_a.width, max(y_high + 0.15, plates[0][0][3]))
    inner = (content[0] - CHAIN_MARGIN, content[1] - CHAIN_MARGIN, content[2] + CHAIN_MARGIN, content[3] + CHAIN_MARGIN)
    outer = tap_ring(chain, *inner, "VDD", ptype=False, west=True)
    outer = (outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    chain.rect(NWELL, *outer)
    chain.rect(THICKOX, outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
    y_ring = inner[1] - 0.25
    chain.rect(METAL1, stripes_a[0] - 0.08, y_ring, stripes_a[0] + 0.08, 0.0)
    x_drop = 3.2
    chain.rect(TOPMETAL1, x_drop - 0.82, y_ring, x_drop + 0.82, y_mid)
    top_via(chain, x_drop, y_ring)
    metal_stack(chain, x_drop, y_ring, 1, 5)

    points = {"VSS": (x_gate, middle - 0.05), "su10": (x_su10, y_high - 0.15)}
    points["VDD"] = chain.nets["VDD"][0]
    return chain, outer, points


def rotate(point, origin):
    """A point of the chain cell once the cell stands up (turned a quarter to the left)."""
    x, y = point
    return origin[0] - y, origin[1] + x


# FLOORPLAN
def floorplan(kit, devices):
    def alone(name):
        return Unit(kit, devices, single(name, devices[name]["ng"]))

    def half(name):
        if devices[name]["ng"] != 4:
            raise SystemExit(f"bias.py: {name} is drawn as two halves of two fingers")
        return Unit(kit, devices, [(name, "s", "d"), (name, "d", "s")], dummy=devices[name]["s"])

    # MP1 sits between the two halves of MP2, so the 1:4 pair shares one centroid
    pmos = [
        band([half("MP2"), alone("MP1"), half("MP2"), alone("MPN")], side="bottom"),
        band([alone("Mr9"), alone("Mr7")]),
        band([Unit(kit, devices, [("MDp1", "d", "s"), ("MDp2", "s", "d")]), alone("MUP"), alone("MDp3")]),
        band([alone("MUS")]),
    ]
    # MNA and MNB as ABBA with dummies
    mirror = Unit(kit, devices, [("MNA", "d", "s"), ("MNB", "s", "d"), ("MNB", "d", "s"), ("MNA", "s", "d")],
                  dummy=devices["MNA"]["d"])
    # MNC and MNS are strapped below on vgn and M6r above on VCN, so the two straps never meet
    copies = Unit(kit, devices, [("MNC", "s", "d"), ("MNC", "d", "s"), ("MNS", "s", "d")])
    nmos = [
        band([mirror], side="bottom"),
        Band([copies, alone("M6r")], top=gate_nets([alone("M6r")]), bottom=gate_nets([copies])),
        band([alone("MSD"), Unit(kit, devices, [("MDn1", "d", "s"), ("MDn2", "s", "d")])]),
        band([alone("MST")]),
    ]

    drawn = {}
    for group in (nmos, pmos):
        for row in group:
            for unit in row.units:
                for name, _, _ in unit.fingers:
                    drawn[name] = drawn.get(name, 0) + 1
    for name in CHAIN_A + CHAIN_B:
        drawn[name] = drawn.get(name, 0) + 1
    for name, device in devices.items():
        if device["model"].startswith("sg13_hv_") and drawn.get(name, 0) != device["ng"]:
            raise SystemExit(f"bias.py: the floorplan draws {drawn.get(name, 0)} fingers of {name}, "
                             f"not {device['ng']}")
    return nmos, pmos


def main():
    devices = read_devices(SCHEMATIC)
    kit = Kit()
    drawing = Drawing("bias")
    nmos, pmos = floorplan(kit, devices)

    # START-UP CHAIN, WEST
    chain, chain_box, chain_points = draw_chain(kit, devices)
    origin = (snap(chain_box[3]), snap(-chain_box[0]))
    drawing.top.add(gdstk.Reference(chain.top, origin, rotation=math.pi / 2))
    x_east = origin[0] - chain_box[1]
    for net, point in chain_points.items():
        drawing.nets.setdefault(net, []).append(rotate(point, origin))

    # RESISTORS: R1 AND RN2 BETWEEN DUMMIES, RN1 BESIDE THEM
    pair = [name for name, device in devices.items() if device["model"] == "rppd"]
    others = [name for name, device in devices.items() if device["model"] == "rhigh"]
    if pair[:1] != ["R1"] or len(pair) != 2:
        raise SystemExit(f"bias.py: the rppd pair is R1 and its copy, not {pair}")
    dummy = {"model": "rppd", "ends": ["VSS", "VSS"], "w": devices["R1"]["w"], "l": devices["R1"]["l"]}
    column = [dummy, devices[pair[0]], devices[pair[1]], dummy] + [devices[name] for name in others]
    # the lowest rppd ends clear of the chain's three wires below it
    steps = sum(1 for device in column if device["model"] == "rppd") - 1
    y_centre = 5.2 + max(device["l"] for device in column) / 2 + RESISTOR_STEP * steps
    x = x_east + 1.5
    for index, device in enumerate(column):
        draw_resistor(kit, drawing, device, x, y_centre - RESISTOR_STEP * index)
        x += RESISTOR_PITCH
    x_resistors = x

    # CHANNEL
    # VSS sits between the enables and the internal trunks: ENB beside rn coupled 2.6 fF into that
    # 50 kohm node and kicked it 0.2 V below VSS at every wake
    channel_nets = ["VDD", "VBP", "VCN", "VCP", "EN", "ENB", "VSS"]
    uses = {}
    for group in (nmos, pmos):
        for row in group:
            for net in row.stripe_nets + sorted(row.top_nets) + sorted(row.bottom_nets):
                uses[net] = uses.get(net, 0) + 1
    for net, points in drawing.nets.items():
        uses[net] = uses.get(net, 0) + len(points)
    for device in devices.values():
        if device["model"] == "cap_cmim" and not device["minus"].startswith("su"):
            uses[device["plus"]] = uses.get(device["plus"], 0) + 1
    internal = sorted(net for net, count in uses.items() if count > 1 and net not in channel_nets)
    channel_nets += internal
    x_channel = x_resistors + 1.0
    x_array = x_channel + TRACK * len(channel_nets) + 1.0

    def trunk_x(net):
        return x_channel + 0.5 + TRACK * channel_nets.index(net)

    # NMOS AND PMOS, EAST
    box = draw_region(drawing, nmos, x_array, 0.0, "VSS", well=False, west=True)
    nmos_box = box
    box = draw_region(drawing, pmos, x_array, box[3] + 2.5, "VDD", well=True, west=True)
    height = max(box[3], chain_box[2] - chain_box[0])

    # CAPACITORS OVER THE NMOS REGION
    # Bottom plates on VSS land on the ring; top plates leave on Metal4 for their trunks.
    extra = []
    ring_y = nmos_box[1] + 0.25
    x_cap = x_array + 3.0
    for name in ("Csu", "Csk"):
        device = devices[name]
        if device["minus"] != "VSS":
            raise SystemExit(f"bias.py: {name} is drawn with its bottom plate on VSS")
        plate, top_plate = draw_capacitor(kit, drawing, device, x_cap, ring_y + 2.5)
        x_drop = plate[0] + 1.0
        drawing.rect(METAL5, x_drop - 0.4, ring_y - 0.4, x_drop + 0.4, plate[1] + 0.5)
        metal_stack(drawing, x_drop, ring_y, 1, 5)
        y_plus = top_plate[3] - 0.82
        x_top = plate[2] + 1.2
        drawing.rect(TOPMETAL1, top_plate[2] - 1.0, y_plus - 0.82, x_top, y_plus + 0.82)
        top_via(drawing, x_top, y_plus)
        drawing.via(VIA4, x_top, y_plus, METAL4, METAL5)
        xt = trunk_x(device["plus"])
        drawing.rect(METAL4, xt - 0.15, y_plus - WIRE / 2, x_top + 0.15, y_plus + WIRE / 2)
        drawing.via(VIA3, xt, y_plus, METAL3, METAL4)
        extra.append((device["plus"], y_plus))
        x_cap = plate[2] + 3.5

    positions = trunks(drawing, channel_nets, x_channel + 0.5 + TRACK * len(channel_nets),
                       extra + [(net, height) for net in PORTS], PORTS)

    top_pins(drawing, positions, PORTS, height)

    width, height = write(drawing, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
