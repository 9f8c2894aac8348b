import re
from pathlib import Path

import gdstk

from draw import (add_text, metal_stack, METAL1, METAL2, METAL3, METAL3_PIN, METAL3_TEXT, METAL4, METAL5, NWELL, POLY, THICKOX, TOPMETAL1,
                  TOPVIA1, VIA1, VIA2, VIA3, VIA4, WIRE, Drawing, Kit, Unit, draw_capacitor, read_devices, snap,
                  tap_bar, write)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "seldrv.spice"
OUTPUT = ROOT / "build" / "gds" / "seldrv.gds"

METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
CHANNELS = 4
PITCH = 0.6          # Metal2 tracks and the Metal4 buses
UNIT_GAP = 0.3       # between PCells of a row, so the PMOS pSD of neighbours overlaps instead of leaving a notch
X_ROWS = 1.0         # west end of the rows in a column
COLUMN = 17.5        # column pitch; the NWell, thick oxide and tap bars of neighbours abut
TAP_INSET = 0.7
KEEPER_Y = 2.4       # lowest keeper, the others 0.8 above each other
KEEPER_PITCH = 0.8
NMOS_TOP = 9.2       # NMOS row hangs from here, gate tracks above it

# Trunks on Metal3 across the rows, 1.2 um apart; G, GB, VSS and VDD run down past the keepers, so the
# cap stacks sit halfway between two trunks
TRUNKS = {"GB": 0.9, "slow": 2.1, "busy": 3.3, "VSS": 4.5, "G": 5.7, "VDD": 6.9, "free": 8.1, "S": 9.3,
          "fa": 10.5, "fb": 11.7, "fc": 12.9}
STACKS = {"na": 2.7, "nb": 7.5, "nc": 13.5}

NMOS_STRIPES = ["GB", "VSS", "G", "slow", "busy", "free"]
PMOS_STRIPES = ["GB", "VDD", "G", "slow", "busy", "free"]
GATE_NETS = ["S", "fa", "fb", "fc", "GB", "G", "slow", "busy"]


def generic_channel(devices):
    """Channel 0 under names that hold for every channel, after checking the other three against it."""
    channels = {}
    for name, device in devices.items():
        match = re.fullmatch(r"([A-Za-z]+)(\d)([a-z]?)", name)
        channels.setdefault(int(match.group(2)), {})[match.group(1) + match.group(3)] = device
    generic = None
    for index in range(CHANNELS):
        others = others_of(index)
        nets = {f"S{index}": "S", f"G{index}": "G", f"GB{index}": "GB", f"slow{index}": "slow",
                f"busy{index}": "busy", f"free{index}": "free", "VDD": "VDD", "VSS": "VSS"}
        nets.update({f"free{k}": f"f{letter}" for k, letter in zip(others, "abc")})
        nets.update({f"n{index}{letter}": f"n{letter}" for letter in "abc"})
        renamed = {}
        for role, device in channels[index].items():
            renamed[role] = {key: nets[value] if key in ("d", "g", "s", "b", "plus", "minus") else value
                             for key, value in device.items()}
        if generic is None:
            generic = renamed
        elif renamed != generic:
            raise SystemExit(f"seldrv.py: channel {index} differs from channel 0")
    return generic


def others_of(index):
    return [k for k in range(CHANNELS) if k != index]


# ROWS
def place_row(drawing, units, base, hanging):
    """Units side by side from X_ROWS; NMOS units hang from base, PMOS units stand on it."""
    x = X_ROWS
    for unit in units:
        unit.x, unit.y = snap(x), snap(base - unit.height if hanging else base)
        drawing.top.add(gdstk.Reference(unit.cell, (unit.x, unit.y)))
        x += unit.width + UNIT_GAP
    return x - UNIT_GAP


def stripes(drawing, units, levels, spans, drops):
    """Each source and drain stripe onto its net's Metal2 track, its Metal1 lengthened where the unit is short."""
    for unit in units:
        for net, metal in zip(unit.stripes, unit.metal):
            xc = unit.x + (metal[0] + metal[2]) / 2
            if net not in levels:
                drops[net] = xc
                continue
            y = levels[net]
            low, high = unit.y + metal[1], unit.y + metal[3]
            if y - 0.2 < low:
                drawing.rect(METAL1, xc - 0.08, y - 0.2, xc + 0.08, low + 0.1)
            if y + 0.2 > high:
                drawing.rect(METAL1, xc - 0.08, high - 0.1, xc + 0.08, y + 0.2)
            drawing.via1(xc, y)
            spans.setdefault((net, y), []).append(xc)


def gates(drawing, units, levels, upward, spans):
    """Each gate's poly carried up (NMOS) or down (PMOS) to its own net's track, with a contact there."""
    for unit in units:
        for net, poly in zip(unit.gates, unit.poly):
            y = levels[net]
            xc = unit.x + (poly[0] + poly[2]) / 2
            half = min((poly[2] - poly[0]) / 2, 0.3)
            if upward:
                drawing.rect(POLY, xc - half, unit.y + poly[3] - 0.1, xc + half, y + 0.15)
            else:
                drawing.rect(POLY, xc - half, y - 0.15, xc + half, unit.y + poly[1] + 0.1)
            drawing.contact(xc, y)
            drawing.rect(METAL1, xc - 0.13, y - 0.2, xc + 0.13, y + 0.2)
            drawing.via1(xc, y)
            spans.setdefault((net, y), []).append(xc)


# ONE CHANNEL
def draw_channel(kit, devices):
    """One driver with its release sense, keepers and capacitors, as a column of its own."""
    drawing = Drawing("seldrv_channel")

    def unit(*fingers):
        return Unit(kit, devices, list(fingers))

    # The grant stack and the output NMOS share one diffusion: GB, na, nb, nc, VSS, G
    nmos = [unit(("NGa", "d", "s"), ("NGb", "d", "s"), ("NGc", "d", "s"), ("NGd", "d", "s"), ("NO", "s", "d")),
            unit(("NRb", "d", "s")), unit(("NRa", "d", "s"), ("NBa", "s", "d")), unit(("NBb", "d", "s")),
            unit(("Cg", "d", "s"))]
    pmos = [unit(("PGb", "d", "s"), ("PGc", "s", "d"), ("PGd", "d", "s")), unit(("PGa", "d", "s")),
            unit(("PO", "d", "s")), unit(("Cgb", "d", "s")), unit(("PBb", "d", "s"), ("PBa", "s", "d")),
            unit(("PR", "d", "s"))]
    keepers = [unit((name, "s", "d")) for name in ("KGa", "KGb", "KGc")]
    drawn = {}
    for row in (nmos, pmos, keepers):
        for item in row:
            for name, _, _ in item.fingers:
                drawn[name] = drawn.get(name, 0) + 1
    for name, device in devices.items():
        if device["model"].startswith("sg13_hv_") and drawn.get(name, 0) != device["ng"]:
            raise SystemExit(f"seldrv.py: the column draws {drawn.get(name, 0)} fingers of {name}, not {device['ng']}")

    spans = {}
    drops = {}

    # NMOS ROW, STRIPE TRACKS INSIDE IT, GATE TRACKS ABOVE
    place_row(drawing, nmos, NMOS_TOP, hanging=True)
    stripes(drawing, nmos, {net: NMOS_TOP - 0.35 - PITCH * i for i, net in enumerate(NMOS_STRIPES)}, spans, drops)
    nmos_gates = {net: NMOS_TOP + 0.7 + PITCH * i for i, net in enumerate(GATE_NETS)}
    gates(drawing, nmos, nmos_gates, True, spans)

    # PMOS ROW, GATE TRACKS BELOW IT
    pmos_gates = {net: max(nmos_gates.values()) + PITCH * (i + 1) for i, net in enumerate(GATE_NETS)}
    pmos_base = max(pmos_gates.values()) + 0.7
    pmos_east = place_row(drawing, pmos, pmos_base, hanging=False)
    stripes(drawing, pmos, {net: pmos_base + 0.35 + PITCH * i for i, net in enumerate(PMOS_STRIPES)}, spans, drops)
    gates(drawing, pmos, pmos_gates, False, spans)
    pmos_top = max(item.y + item.height for item in pmos)
    if pmos_east + 0.62 > COLUMN or drops.keys() != {"na", "nb", "nc"}:
        raise SystemExit("seldrv.py: the rows do not fit the column")

    # KEEPERS
    # Three 10 um keepers one above the other under one poly plate on VDD; their sources join on a
    # Metal1 bar down to the tap, and each drain meets its stack node, which drops from the row above.
    # nc takes the top keeper and na the bottom one, so no drop crosses another node's wire.
    order = ["na", "nb", "nc"]
    for index, item in enumerate(keepers):
        item.x, item.y = X_ROWS, KEEPER_Y + KEEPER_PITCH * index
        drawing.top.add(gdstk.Reference(item.cell, (item.x, item.y)))
        if item.stripes[1] != order[index]:
            raise SystemExit("seldrv.py: keepers are drawn in the order of their stack nodes")
    first, last = keepers[0], keepers[-1]
    poly = first.poly[0]
    drawing.rect(POLY, X_ROWS + poly[0], first.y + poly[1], X_ROWS + poly[2], last.y + poly[3])
    source = X_ROWS + (first.metal[0][0] + first.metal[0][2]) / 2
    drawing.rect(METAL1, source - 0.08, 0.3, source + 0.08, last.y + last.height)
    drain = X_ROWS + (first.metal[1][0] + first.metal[1][2]) / 2
    for index, net in enumerate(order):
        y = keepers[index].y + keepers[index].height / 2
        drawing.rect(METAL1, drops[net] - 0.08, y - 0.12, drops[net] + 0.08, NMOS_TOP - 2.0 + 0.1)
        drawing.rect(METAL1, drops[net] - 0.12, y - 0.12, max(drain, STACKS[net]) + 0.12, y + 0.12)
        metal_stack(drawing, STACKS[net], y, 1, 5)
    vdd_x = TRUNKS["VDD"]
    gate_y = last.y + last.height + 0.4
    drawing.rect(POLY, vdd_x - 0.15, last.y + poly[3] - 0.1, vdd_x + 0.15, gate_y + 0.15)
    drawing.contact(vdd_x, gate_y)
    drawing.rect(METAL1, vdd_x - 0.13, gate_y - 0.2, vdd_x + 0.13, gate_y + 0.2)
    metal_stack(drawing, vdd_x, gate_y, 1, 3)

    # CAPACITORS OVER THE KEEPERS
    # Each plate reaches down past its own MIM edge onto the node's via stack; the top plates (VSS) join on
    # TopMetal1 and come down on the VSS trunk above the plates.
    top_plates = []
    for index, net in enumerate(order):
        name = next(name for name, device in devices.items()
                    if device["model"] == "cap_cmim" and device["minus"] == net)
        if devices[name]["plus"] != "VSS":
            raise SystemExit(f"seldrv.py: {name} is drawn with its top plate on VSS")
        y_stack = keepers[index].y + keepers[index].height / 2
        plate, top_plate = draw_capacitor(kit, drawing, devices[name], X_ROWS - 0.3 + 0.6 + 5.4 * index,
                                          y_stack + 0.3)
        top_plates.append(top_plate)
    strap_low = max(box[1] for box in top_plates)
    strap_high = strap_low + 1.64
    drawing.rect(TOPMETAL1, top_plates[0][0], strap_low, top_plates[-1][2], strap_high)
    vss_x = TRUNKS["VSS"]
    vss_y = snap(max(box[3] for box in top_plates) + 0.6 + 1.2)
    drawing.rect(TOPMETAL1, vss_x - 0.82, strap_low, vss_x + 0.82, vss_y + 0.82)
    drawing.rect(TOPVIA1, vss_x - 0.21, vss_y - 0.21, vss_x + 0.21, vss_y + 0.21)
    drawing.rect(METAL5, vss_x - 0.4, vss_y - 0.4, vss_x + 0.4, vss_y + 0.4)
    metal_stack(drawing, vss_x, vss_y, 3, 5)

    # TAPS
    # inset from the column edge, so the well and thick oxide enclose the end columns' taps
    tap_bar(drawing, TAP_INSET, 0.15, COLUMN - TAP_INSET, 0.65, ptype=True)
    ntap_y = pmos_top + 0.5
    tap_bar(drawing, TAP_INSET, ntap_y, COLUMN - TAP_INSET, ntap_y + 0.5, ptype=False)
    well = (0.0, pmos_base - 1.0, COLUMN, ntap_y + 0.5 + 0.62)
    drawing.rect(NWELL, *well)
    drawing.rect(THICKOX, 0.0, -0.4, COLUMN, well[3] + 0.4)

    # TRACKS AND TRUNKS
    ends = {net: [] for net in TRUNKS}
    for (net, y), xs in spans.items():
        xt = TRUNKS[net]
        low, high = min(xs + [xt]), max(xs + [xt])
        if high - low < 0.3:   # Metal2 area
            low, high = (low + high) / 2 - 0.15, (low + high) / 2 + 0.15
        drawing.rect(METAL2, low - 0.145, y - WIRE / 2, high + 0.145, y + WIRE / 2)
        drawing.via(VIA2, xt, y, METAL2, METAL3)
        ends[net].append(y)
    ends["VDD"] += [gate_y, ntap_y + 0.25]
    metal_stack(drawing, TRUNKS["VDD"], ntap_y + 0.25, 1, 3)
    ends["VSS"] += [vss_y, 0.4]
    metal_stack(drawing, TRUNKS["VSS"], 0.4, 1, 4)
    rail_y = ntap_y + 0.5 + 1.2
    buses = [snap(rail_y + 0.8 + PITCH * k) for k in range(CHANNELS)]
    height = buses[-1] + 1.2
    ends["VDD"].append(rail_y)
    for net in ("free", "fa", "fb", "fc"):
        ends[net].append(buses[-1])
    for net in ("G", "GB"):
        ends[net].append(-0.6)
    ends["S"].append(height)
    for net, ys in ends.items():
        xt = TRUNKS[net]
        drawing.rect(METAL3, xt - 0.15, min(ys) - 0.15 if min(ys) > 0 else min(ys), xt + 0.15,
                     max(ys) + 0.15 if max(ys) < height else height)
    return drawing, rail_y, buses, height


def main():
    devices = generic_channel(read_devices(SCHEMATIC))
    kit = Kit()
    channel, rail_y, buses, height = draw_channel(kit, devices)

    drawing = Drawing("seldrv")
    for index in range(CHANNELS):
        drawing.top.add(gdstk.Reference(channel.top, (index * COLUMN, 0.0)))
    span = CHANNELS * COLUMN

    # RAILS AND BUSES
    # VSS over the tap bar, VDD above the PMOS tap, then free0 to free3, each met by its own channel's
    # free trunk and by the other three channels' inputs
    rails = {"VSS": 0.4, "VDD": rail_y}
    for net, y in rails.items():
        drawing.rect(METAL4, 0.0, y - 0.3, span, y + 0.3)
    for k, y in enumerate(buses):
        drawing.rect(METAL4, 0.0, y - WIRE / 2, span, y + WIRE / 2)
    for index in range(CHANNELS):
        offset = index * COLUMN
        drawing.via(VIA3, offset + TRUNKS["VSS"], rails["VSS"], METAL3, METAL4)
        drawing.via(VIA3, offset + TRUNKS["VDD"], rails["VDD"], METAL3, METAL4)
        drawing.via(VIA3, offset + TRUNKS["free"], buses[index], METAL3, METAL4)
        for net, other in zip(("fa", "fb", "fc"), others_of(index)):
            drawing.via(VIA3, offset + TRUNKS[net], buses[other], METAL3, METAL4)

    # PORTS
    # S on the top edge; G and GB on the bottom edge, where mux4's SEL and SELB pins face them
    for index in range(CHANNELS):
        offset = index * COLUMN
        x = offset + TRUNKS["S"]
        drawing.rect(METAL3_PIN, x - 0.15, height - 1.0, x + 0.15, height)
        add_text(drawing, f"S{index}", x, height - 0.5, (METAL3_PIN, METAL3_TEXT))
        for net in ("G", "GB"):
            x = offset + TRUNKS[net]
            drawing.rect(METAL3_PIN, x - 0.15, -0.6, x + 0.15, 0.0)
            add_text(drawing, f"{net}{index}", x, -0.3, (METAL3_PIN, METAL3_TEXT))
    for net, y in rails.items():
        drawing.rect(METAL4_PIN, 0.0, y - 0.3, 2.0, y + 0.3)
        add_text(drawing, net, 1.0, y, (METAL4_PIN, METAL4_TEXT))

    width, height = write(drawing, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
