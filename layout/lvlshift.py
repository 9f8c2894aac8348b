from pathlib import Path

import gdstk

from draw import (METAL1, METAL2, METAL3, NWELL, POLY, THICKOX, VIA2, Drawing, Kit, ThinUnit, Unit, pin,
                  read_devices_thin, snap, tap_bar, write)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "lvlshift.spice"
OUTPUT = ROOT / "build" / "gds" / "lvlshift.gds"

# Each pull-down of the latch is drawn as two 5 um fingers, so the pair shares one centre source
FOLDED = {"N1": 2, "N2": 2}

CENTRE = 2.73         # latch axis
HV_BOTTOM = 1.4       # HV NMOS baseline, above the VSS tap and the gate bars under the pull-downs
CASCODE = 7.4         # cascode baseline
LATCH_PMOS = 9.3      # cross-coupled PMOS baseline
OUT_PMOS = 4.9        # output PMOS baseline
TAP_VDD = 10.1
LV_NMOS = -2.6        # 1.2 V devices below the VSS tap, outside the thick oxide
LV_PMOS_TOP = -4.4
TAP_VDDL = -6.3
HOLD_ROW = -1.05
OXIDE_BOTTOM = -1.6
NW_HV = 0.62          # NWell around P+ and away from N+ inside ThickGateOx (NW.c1, NW.d1, NW.e1)
NW_LV = 0.31


# WIRING
def hwire(drawing, layer, x0, x1, y):
    drawing.rect(layer, min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)


def vwire(drawing, layer, x, y0, y1):
    drawing.rect(layer, x - 0.15, min(y0, y1) - 0.15, x + 0.15, max(y0, y1) + 0.15)


def m1(drawing, x, y0, y1):
    drawing.rect(METAL1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def via(drawing, x, y):
    drawing.via1(x, y)
    drawing.rect(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def route(drawing, points):
    """Metal2 through the points, with a Via1 down at the first and the last."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if abs(y0 - y1) < 1e-6:
            hwire(drawing, METAL2, x0, x1, y0)
        else:
            vwire(drawing, METAL2, x0, y0, y1)
    via(drawing, *points[0])
    via(drawing, *points[-1])


def contact_pad(drawing, x, y):
    """Gate contact with its poly and Metal1 landings."""
    drawing.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.contact(x, y)
    drawing.rect(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# UNITS
def stripe(unit, index):
    metal = unit.metal[index]
    return unit.x + (metal[0] + metal[2]) / 2


def gate(unit, index):
    poly = unit.poly[index]
    return unit.x + (poly[0] + poly[2]) / 2


def top(unit):
    return unit.y + max(box[3] for box in unit.metal)


def poly_to(drawing, unit, index, y):
    """The finger's poly carried from its own end to y."""
    poly = unit.poly[index]
    low, high = unit.y + poly[1], unit.y + poly[3]
    drawing.rect(POLY, unit.x + poly[0], min(y, low), unit.x + poly[2], max(y, high))


def place(drawing, unit, x, y):
    unit.x, unit.y = snap(x), snap(y)
    drawing.top.add(gdstk.Reference(unit.cell, (unit.x, unit.y)))
    return unit


def main():
    devices = read_devices_thin(SCHEMATIC)
    folded = {name: dict(device, ng=FOLDED.get(name, device["ng"])) for name, device in devices.items()}
    kit = Kit()
    drawing = Drawing("lvlshift")
    c = CENTRE

    def hv(fingers, x, y):
        return place(drawing, Unit(kit, folded, fingers), x, y)

    def lv(fingers, x, y):
        return place(drawing, ThinUnit(kit, folded, fingers), x, y)

    # LATCH, SYMMETRIC ABOUT THE CENTRE
    # Stripes VSS C1 VSS C2 VSS under the cascodes, whose sources sit on the C1 and C2 stripes
    pull = hv([("N1", "s", "d"), ("N1", "d", "s"), ("N2", "s", "d"), ("N2", "d", "s")], c - 2.11, HV_BOTTOM)
    cascode1 = hv([("C1", "d", "s")], c - 2.11, CASCODE)
    cascode2 = hv([("C2", "s", "d")], c + 0.83, CASCODE)
    load1 = hv([("P1", "d", "s")], c - 2.11, LATCH_PMOS)
    load2 = hv([("P2", "s", "d")], c + 0.83, LATCH_PMOS)
    if abs(stripe(pull, 1) - stripe(cascode1, 1)) > 1e-6 or abs(stripe(pull, 3) - stripe(cascode2, 0)) > 1e-6:
        raise SystemExit("lvlshift.py: the cascodes are off the pull-down drains")

    # HOLD SWITCHES AND 1.2 V INPUT GATES
    hold = hv([("HA", "d", "s"), ("HB", "s", "d")], c - 1.13, HOLD_ROW)
    inputs_n = lv([("NA", "d", "s"), ("NI", "s", "d")], c - 2.59, LV_NMOS)
    inputs_p = lv([("PA", "d", "s"), ("PI", "s", "d")], c - 0.66, LV_PMOS_TOP - 1.0)
    x_inverter = c + 3.0
    inverter_n = lv([("NN", "s", "d")], x_inverter, LV_NMOS)
    inverter_p = lv([("PN", "s", "d")], x_inverter, LV_PMOS_TOP - 0.7)
    hold_an = hv([("HN", "d", "s")], x_inverter + 0.51, HOLD_ROW)

    # OUTPUT INVERTERS, EAST
    x_out = c + 3.35
    x_half = x_out + 2.96
    x_final = x_out + 4.94
    clear = hv([("H", "d", "s"), ("NF", "s", "d")], x_out, HV_BOTTOM)
    first_p = hv([("PF", "s", "d")], x_out + 0.98, OUT_PMOS)
    half_n = hv([("NH", "s", "d")], x_half, HV_BOTTOM)
    half_p = hv([("PH", "s", "d")], x_half, OUT_PMOS)
    final_n = hv([("NY", "d", "s"), ("NYB", "s", "d")], x_final, HV_BOTTOM)
    final_p = hv([("PY", "d", "s"), ("PYB", "s", "d")], x_final, OUT_PMOS)

    units = [pull, cascode1, cascode2, load1, load2, hold, inputs_n, inputs_p, inverter_n, inverter_p, hold_an,
             clear, first_p, half_n, half_p, final_n, final_p]
    drawn = {}
    for unit in units:
        for name, _, _ in unit.fingers:
            drawn[name] = drawn.get(name, 0) + 1
    for name, device in folded.items():
        if drawn.get(name, 0) != device["ng"]:
            raise SystemExit(f"lvlshift.py: {drawn.get(name, 0)} fingers of {name}, not {device['ng']}")

    # TAPS, WELLS AND OXIDE
    x_west, x_east = c - 2.11, x_final + 2.26
    tap_bar(drawing, x_west, 0.0, x_east, 0.5, ptype=True)
    tap_bar(drawing, x_west, TAP_VDD, x_east, TAP_VDD + 0.5, ptype=False)
    tap_bar(drawing, c - 0.6, TAP_VDDL, x_inverter + 0.8, TAP_VDDL + 0.5, ptype=False)
    well_top = TAP_VDD + 0.5 + NW_HV
    drawing.rect(NWELL, x_west - NW_HV, LATCH_PMOS - NW_HV, c + 2.11 + NW_HV, well_top)
    drawing.rect(NWELL, c + 2.11 + NW_HV, OUT_PMOS - NW_HV, x_east + NW_HV, well_top)
    drawing.rect(NWELL, c - 0.97, TAP_VDDL - 0.24, x_inverter + 1.12, LV_PMOS_TOP + NW_LV)
    drawing.rect(THICKOX, x_west - NW_HV, OXIDE_BOTTOM, x_east + NW_HV, well_top)

    # PULL-DOWN GATES: a bar under each half, contacted under its drain
    bar_low, bar_high = HV_BOTTOM - 0.74, HV_BOTTOM - 0.40
    bar_y = (bar_low + bar_high) / 2
    for first, drain in ((0, 1), (2, 3)):
        x0, x1 = pull.x + pull.poly[first][0], pull.x + pull.poly[first + 1][2]
        drawing.rect(POLY, x0, bar_low, x1, bar_high)
        for index in (first, first + 1):
            poly_to(drawing, pull, index, bar_low)
        xd = stripe(pull, drain)
        drawing.contact(xd, bar_y)
        drawing.rect(METAL1, xd - 0.15, bar_y - 0.15, xd + 0.15, bar_y + 0.15)
    for index in (0, 2, 4):
        m1(drawing, stripe(pull, index), 0.25, HV_BOTTOM)

    # C1 AND C2 UP TO THE CASCODES
    m1(drawing, stripe(pull, 1), top(pull), CASCODE)
    m1(drawing, stripe(pull, 3), top(pull), CASCODE)

    # CASCODE GATES ON VDD, from below, joined on Metal2 and carried to the VDD tap on Metal3
    y_cascode = CASCODE - 0.45
    for unit in (cascode1, cascode2):
        poly_to(drawing, unit, 0, y_cascode - 0.15)
        contact_pad(drawing, gate(unit, 0), y_cascode)
    route(drawing, [(gate(cascode1, 0), y_cascode), (gate(cascode2, 0), y_cascode)])
    y_vdd = TAP_VDD + 0.25
    drawing.via(VIA2, c, y_cascode, METAL2, METAL3)
    drawing.via(VIA2, c, y_vdd, METAL2, METAL3)
    vwire(drawing, METAL3, c, y_cascode, y_vdd)
    via(drawing, c, y_vdd)
    drawing.rect(METAL2, c - 0.15, y_vdd - 0.4, c + 0.15, y_vdd + 0.15)

    # X1 AND X2, CROSS-COUPLED
    # The two gate contacts sit 0.55 um apart in height so that the crossing wires pass each other
    x1, x2 = stripe(cascode1, 0), stripe(cascode2, 1)
    m1(drawing, x1, top(cascode1), LATCH_PMOS)
    m1(drawing, x2, top(cascode2), LATCH_PMOS)
    y_gate1, y_gate2 = LATCH_PMOS - 0.42, LATCH_PMOS - 0.97
    poly_to(drawing, load1, 0, y_gate1 - 0.15)
    contact_pad(drawing, gate(load1, 0), y_gate1)
    poly_to(drawing, load2, 0, y_gate2 - 0.15)
    contact_pad(drawing, gate(load2, 0), y_gate2)
    route(drawing, [(x2, y_gate1), (gate(load1, 0), y_gate1)])
    route(drawing, [(x1, y_gate2), (gate(load2, 0), y_gate2)])
    for unit, index in ((load1, 1), (load2, 0)):
        m1(drawing, stripe(unit, index), top(unit), TAP_VDD + 0.25)

    # OUTPUT INVERTERS: gates joined across the well edge, contacted between the rows
    y_low, y_high = 3.8, 4.35
    for n_unit, index in ((clear, 1), (half_n, 0), (final_n, 0), (final_n, 1)):
        poly = n_unit.poly[index]
        drawing.rect(POLY, n_unit.x + poly[0], top(n_unit), n_unit.x + poly[2], OUT_PMOS)
    contact_pad(drawing, gate(clear, 1), y_low)
    contact_pad(drawing, gate(half_n, 0), y_high)
    contact_pad(drawing, gate(final_n, 0), y_high)
    contact_pad(drawing, gate(final_n, 1), y_low)
    drains = ((clear, 2, first_p, 1), (half_n, 1, half_p, 1), (final_n, 0, final_p, 0), (final_n, 2, final_p, 2))
    for n_unit, n_index, p_unit, p_index in drains:
        m1(drawing, stripe(n_unit, n_index), top(n_unit), OUT_PMOS)
    for unit, index in ((clear, 1), (half_n, 0), (final_n, 1)):
        m1(drawing, stripe(unit, index), 0.25, HV_BOTTOM)
    for unit, index in ((first_p, 0), (half_p, 0), (final_p, 1)):
        m1(drawing, stripe(unit, index), top(unit), TAP_VDD + 0.25)
    x_channel = c + 2.7
    m1(drawing, stripe(clear, 0), top(clear), y_low)
    route(drawing, [(x2, y_gate1), (x_channel, y_gate1), (x_channel, y_low), (gate(clear, 1), y_low)])
    via(drawing, stripe(clear, 0), y_low)
    route(drawing, [(stripe(clear, 2), y_high), (gate(final_n, 0), y_high)])
    via(drawing, gate(half_n, 0), y_high)
    route(drawing, [(stripe(half_n, 1), y_low), (gate(final_n, 1), y_low)])

    # HOLD: the clear switch from below, the input hold switches from below them
    y_hold = HOLD_ROW - 0.45
    for unit, index in ((hold, 0), (hold, 1), (hold_an, 0)):
        poly_to(drawing, unit, index, y_hold - 0.15)
        contact_pad(drawing, gate(unit, index), y_hold)
    y_clear = HV_BOTTOM - 0.45
    poly_to(drawing, clear, 0, y_clear - 0.15)
    contact_pad(drawing, gate(clear, 0), y_clear)
    route(drawing, [(gate(hold, 0), y_hold), (gate(clear, 0), y_hold), (gate(clear, 0), y_clear)])
    for x in (gate(hold, 1), gate(hold_an, 0)):
        via(drawing, x, y_hold)
    for unit, index in ((hold, 1), (hold_an, 1)):
        m1(drawing, stripe(unit, index), top(unit), 0.25)

    # AA AND AB: input gates to the hold switches, then up to the pull-down bars
    y_join = LV_NMOS - 0.45
    y_hold_mid = HOLD_ROW + 0.25
    for n_index, p_index, h_index, drain in ((0, 0, 0, 1), (2, 2, 2, 3)):
        xn, xp, xh = stripe(inputs_n, n_index), stripe(inputs_p, p_index), stripe(hold, h_index)
        m1(drawing, xp, top(inputs_p), y_join)
        drawing.rect(METAL1, min(xn, xp) - 0.08, y_join - 0.15, max(xn, xp) + 0.08, y_join + 0.15)
        m1(drawing, xn, y_join, y_hold_mid)
        drawing.rect(METAL1, min(xn, xh) - 0.08, y_hold_mid - 0.15, max(xn, xh) + 0.08, y_hold_mid + 0.15)
        route(drawing, [(xh, y_hold_mid), (stripe(pull, drain), bar_y)])
    m1(drawing, stripe(inputs_n, 1), top(inputs_n), HOLD_ROW)

    # A AND AN
    # Each input gate pair is one poly line, and the inputs are contacted on pads hanging from the long
    # NMOS gates. The thin line meets its long gate 0.03 um short of that gate's edge, which left a 0.1 um
    # neck, so it widens 0.3 um inwards below the gate and joins it there.
    y_an, y_a = y_join - 0.55, y_join - 1.1
    y_long = inputs_n.y + inputs_n.poly[0][1]
    for index, sign in ((0, -1), (1, 1)):
        x0, x1 = inputs_p.x + inputs_p.poly[index][0], inputs_p.x + inputs_p.poly[index][2]
        x_end = x0 - 0.3 if sign < 0 else x1 + 0.3
        drawing.rect(POLY, x0, top(inputs_p), x1, y_long - 0.3)
        drawing.rect(POLY, x_end, y_long - 0.35, x1 if sign < 0 else x0, y_long)
        drawing.rect(POLY, x_end, y_long - 0.35, x_end - sign * 0.2, y_long + 0.05)
    x_an_pad, x_a_pad = c - 1.5, c + 1.5
    for x, y in ((x_an_pad, y_an), (x_a_pad, y_a)):
        drawing.rect(POLY, x - 0.15, y - 0.15, x + 0.15, inputs_n.y + inputs_n.poly[0][1] + 0.05)
        contact_pad(drawing, x, y)
    drawing.rect(POLY, inverter_n.x + inverter_n.poly[0][0], top(inverter_p), inverter_n.x + inverter_n.poly[0][2],
                 inverter_n.y)
    x_inverter_pad = stripe(inverter_n, 0)
    drawing.rect(POLY, x_inverter_pad - 0.15, y_a - 0.15, inverter_n.x + inverter_n.poly[0][2], y_a + 0.15)
    contact_pad(drawing, x_inverter_pad, y_a)
    x_an = stripe(inverter_n, 1)
    m1(drawing, x_an, top(inverter_p), top(hold_an))
    route(drawing, [(x_an_pad, y_an), (x_an, y_an)])
    route(drawing, [(x_a_pad, y_a), (x_inverter_pad, y_a)])
    m1(drawing, stripe(inverter_n, 0), top(inverter_n), 0.25)
    for unit in (inputs_p, inverter_p):
        index = 1 if unit is inputs_p else 0
        m1(drawing, stripe(unit, index), TAP_VDDL + 0.25, unit.y)

    # PORTS
    for net, x, y in (("VSS", c + 5.5, 0.25), ("VDD", c + 5.5, TAP_VDD + 0.25), ("VDDL", c + 1.5, TAP_VDDL + 0.25)):
        drawing.via1(x, y)
        drawing.rect(METAL2, x - 0.5, y - 0.15, x + 0.5, y + 0.15)
        pin(drawing, net, x - 0.5, y - 0.15, x + 0.5, y + 0.15)
    x_pin = (x_a_pad + x_inverter_pad) / 2
    pin(drawing, "A", x_pin - 0.4, y_a - 0.15, x_pin + 0.4, y_a + 0.15)
    x_pin = (gate(hold, 1) + gate(hold_an, 0)) / 2
    pin(drawing, "HOLD", x_pin - 0.4, y_hold - 0.15, x_pin + 0.4, y_hold + 0.15)
    y_out = OUT_PMOS + 2.0
    for net, index in (("Y", 0), ("YB", 2)):
        x = stripe(final_p, index)
        drawing.via1(x, y_out)
        drawing.rect(METAL2, x - 0.15, y_out - 0.4, x + 0.15, y_out + 0.4)
        pin(drawing, net, x - 0.15, y_out - 0.4, x + 0.15, y_out + 0.4)

    # Origin at the lower left corner
    (x0, y0), _ = drawing.top.bounding_box()
    x0, y0 = snap(x0), snap(y0)
    for item in drawing.top.polygons + drawing.top.labels:
        if hasattr(item, "translate"):
            item.translate(-x0, -y0)
        else:
            item.origin = (item.origin[0] - x0, item.origin[1] - y0)
    for reference in drawing.top.references:
        reference.origin = (snap(reference.origin[0] - x0), snap(reference.origin[1] - y0))

    width, height = write(drawing, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, {width * height:.1f} um2")


if __name__ == "__main__":
    main()
