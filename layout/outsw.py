from pathlib import Path

from draw import (METAL1, METAL2, NWELL, THICKOX, WIRE, Band, Drawing, Kit, Unit, pin, read_devices, single,
                  tap_bar, write)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "outsw.spice"
OUTPUT = ROOT / "build" / "gds" / "outsw.gds"

TAP_GAP = 0.5      # tap to the device beside it
DEVICE_GAP = 0.6   # between NMOS PCells
PSD_GAP = 0.7      # between PMOS PCells, whose pSD reaches 0.18 past the active (pSD.b)
WELL_GAP = 1.3     # N+ to P+ across the well edge, 0.62 each side inside ThickGateOx
WELL_MARGIN = 0.62
TRIM = 2.2         # um of B beside the ENB strap, about 0.47 fF


def main():
    devices = read_devices(SCHEMATIC)
    kit = Kit()
    drawing = Drawing("outsw")

    # ROW: dummy, switch, switch, dummy
    units = [Unit(kit, devices, single(name, devices[name]["ng"])) for name in ("ND", "N", "P", "PD")]
    drawn = {name: sum(unit.count(name) for unit in units) for name in devices}
    for name, device in devices.items():
        if drawn[name] != device["ng"]:
            raise SystemExit(f"outsw.py: the row draws {drawn[name]} fingers of {name}, not {device['ng']}")
    a_level = min(unit.height for unit in units if "A" in unit.stripes) - 0.5

    # A runs along the top of the row and B along the bottom, so the held sample sees the
    # least coupling from the OTA side while the switch is open.
    row = Band(units, top=["EN"], bottom=["ENB"], space=[DEVICE_GAP, WELL_GAP, PSD_GAP],
               levels={"B": 0.35, "A": a_level})
    x_row = 0.5 + TAP_GAP
    row.place(drawing, x_row, 0.0, west=True)
    nmos, pmos = units[:2], units[2:]

    # TAPS at the two ends
    height = row.height
    tap_bar(drawing, 0.0, 0.0, 0.5, height, ptype=True)
    x_tap = pmos[-1].x + pmos[-1].width + TAP_GAP
    tap_bar(drawing, x_tap, 0.0, x_tap + 0.5, height, ptype=False)

    # WELL AND THICK OXIDE
    well_x0 = pmos[0].x - WELL_MARGIN
    well = (well_x0, -WELL_MARGIN, x_tap + 0.5 + WELL_MARGIN, height + WELL_MARGIN)
    drawing.rect(NWELL, *well)
    low, high = row.bar_y("bottom")[0] - 0.2, row.bar_y("top")[1] + 0.2
    drawing.rect(THICKOX, -0.3, min(low, well[1]) - 0.3, well[2] + 0.3, max(high, well[3]) + 0.3)
    if nmos[-1].x + nmos[-1].width + WELL_MARGIN > well_x0 + 1e-6:
        raise SystemExit("outsw.py: the NMOS switch is too close to the well")

    # CHARGE TRIM
    # A Metal1 run of B beside the east end of the ENB strap adds ENB-to-B coupling, whose charge
    # at turn-off brings the held sample's kick back to about zero at mid-range. The extraction
    # gives less gate fringe to B than the schematic's models, so the dummies alone left the
    # kick about 0.75 mV low. Its length is set against the switches bench (see the outsw note).
    strap_y = sum(row.bar_y("bottom")) / 2
    trim_y = strap_y - WIRE - 0.2
    x_end = max(unit.x + (poly[0] + poly[2]) / 2 for unit in units
                for gate, poly in zip(unit.gates, unit.poly) if gate == "ENB") + 0.13
    if x_end - TRIM < drawing.nets["ENB"][0][0] + 1.0:
        raise SystemExit("outsw.py: the charge trim reaches the ENB pin")
    drawing.rect(METAL1, x_end - TRIM, trim_y - WIRE / 2, x_end, trim_y + WIRE / 2)
    drawing.via1(x_end - 0.105, trim_y)
    drawing.rect(METAL2, x_end - 0.25, trim_y - WIRE / 2, x_end + 0.05, drawing.nets["B"][0][1] + WIRE / 2)

    # PORTS
    # Signals on the ends of their tracks, A west and B east; gates on their strap vias; supplies on the taps.
    tracks = {net: points for net, points in drawing.nets.items() if net in ("A", "B")}
    a_end = tracks["A"][0]
    b_end = tracks["B"][0]
    a_x = min(stripe_x(unit, "A") for unit in units if "A" in unit.stripes)
    b_x = max(stripe_x(unit, "B", last=True) for unit in units)
    pin(drawing, "A", a_x - 0.145, a_end[1] - WIRE / 2, a_x + 0.145, a_end[1] + WIRE / 2)
    pin(drawing, "B", b_x - 0.145, b_end[1] - WIRE / 2, b_x + 0.145, b_end[1] + WIRE / 2)
    for net in ("EN", "ENB"):
        x, y = drawing.nets[net][0]
        drawing.rect(METAL2, x - 0.29, y - WIRE / 2, x + 0.6, y + WIRE / 2)
        pin(drawing, net, x - 0.29, y - WIRE / 2, x + 0.6, y + WIRE / 2)
    for net, xc in (("VSS", 0.25), ("VDD", x_tap + 0.25)):
        for y in (0.6, height - 0.6):
            drawing.via1(xc, y)
        drawing.rect(METAL2, xc - 0.15, 0.45, xc + 0.15, height - 0.45)
        pin(drawing, net, xc - 0.15, 0.45, xc + 0.15, height - 0.45)

    width, height = write(drawing, OUTPUT)
    print(f"{OUTPUT.name}: {width:.2f} x {height:.2f} um")


def stripe_x(unit, net, last=False):
    xs = [unit.x + (metal[0] + metal[2]) / 2 for stripe, metal in zip(unit.stripes, unit.metal) if stripe == net]
    return xs[-1] if last else xs[0]


if __name__ == "__main__":
    main()
