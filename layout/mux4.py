from pathlib import Path

import gdstk

from draw import (add_text, METAL2, METAL3, METAL3_PIN, METAL3_TEXT, METAL4, THICKOX, TRACK, VIA2, VIA3, Band, Drawing, Kit, Unit,
                  draw_region, draw_resistor, read_devices, single, snap, trunks, write)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "mux4.spice"
OUTPUT = ROOT / "build" / "gds" / "mux4.gds"

METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
CHANNELS = 4
ROLES = ["R", "N", "P", "NI", "PI", "DN", "DP"]
MARGIN = 0.5          # device bands to their tap ring
GAP = 0.6             # between the bands of one ring
RAIL = 0.6            # width of the Metal4 supply rails across the channels
BUS = 0.4             # width of the Metal4 mux_out trunk, 1 um from the VDD rail


def read_channels(devices):
    """Channel 0's devices, after checking that the other three match it in size."""
    channel = {role: devices[f"{role}0"] for role in ROLES}
    for index in range(1, CHANNELS):
        for role in ROLES:
            other = devices[f"{role}{index}"]
            if any(other[key] != channel[role][key] for key in ("model", "w", "l", "ng") if key in other):
                raise SystemExit(f"mux4.py: {role}{index} differs in size from {role}0")
    return {f"{role}0": device for role, device in channel.items()}


# ONE CHANNEL
def draw_channel(kit, devices):
    """Channel 0 as a cell of its own; the four channels are copies of it, in one orientation."""
    drawing = Drawing("mux4_channel")

    # The dummies share the OUT diffusion of their switch, one finger at the end of its row
    nmos = [Band([Unit(kit, devices, single("NI0", 1))], top=["SEL0"]),
            Band([Unit(kit, devices, single("N0", 2) + [("DN0", "s", "d")])], top=["SEL0"], bottom=["gd0"])]
    pmos = [Band([Unit(kit, devices, single("P0", 2) + [("DP0", "s", "d")])], top=["SEL0B"], bottom=["SEL0"]),
            Band([Unit(kit, devices, single("PI0", 1))], top=["SEL0"])]

    # The tap trunk lies next to its own rppd and the VSS trunk, and OUT between VSS and VDD, so
    # no gate line runs beside either
    order = ["tap0", "VSS", "OUT", "VDD", "gd0", "SEL0B", "SEL0"]
    resistor_x = 0.4
    first_trunk = resistor_x + 2.2
    x_right = first_trunk + TRACK * len(order)
    x_devices = x_right + 0.4

    bottom = 1.8
    nmos_box = draw_region(drawing, nmos, x_devices, bottom, "VSS", well=False, west=True, margin=MARGIN,
                           gap=GAP)
    pmos_box = draw_region(drawing, pmos, x_devices, nmos_box[3] + 0.8, "VDD", well=True, west=True,
                           margin=MARGIN, gap=GAP)
    # one thick-oxide area over both rings, whose own areas would sit closer than TGO.e allows
    drawing.rect(THICKOX, x_devices - 0.5, nmos_box[1] - 0.5, pmos_box[2] + 0.5, pmos_box[3] + 0.5)

    # rppd at the west edge, beside the VSS trunk and the neighbour's ring
    resistor = devices["R0"]
    middle = bottom + 0.9 + resistor["l"] / 2
    draw_resistor(kit, drawing, resistor, resistor_x, middle)
    in_x, in_y = drawing.nets.pop("IN0")[0]
    in_x -= 0.145
    drawing.via(VIA2, in_x, in_y, METAL2, METAL3)
    drawing.rect(METAL2, in_x - 0.45, in_y - 0.15, in_x + 0.15, in_y + 0.15)
    drawing.rect(METAL3, in_x - 0.15, 0.0, in_x + 0.15, in_y + 0.15)

    top = pmos_box[3] + 0.8
    rails = {"VDD": top + RAIL / 2, "OUT": top + RAIL + 1.0 + BUS / 2, "VSS": 0.4 + RAIL / 2}
    height = top + RAIL + 1.0 + BUS + 1.0
    extra = [(net, y) for net, y in rails.items()] + [("SEL0", height), ("SEL0B", height)]
    positions = trunks(drawing, order, x_right, extra, ["SEL0", "SEL0B"])
    for net, y in rails.items():
        drawing.via(VIA3, positions[net], y, METAL3, METAL4)
    for net in ("SEL0", "SEL0B"):
        drawing.rect(METAL3, positions[net] - 0.15, height - 2.0, positions[net] + 0.15, height)

    width = pmos_box[2]
    return drawing, positions, rails, (in_x, 0.0), width, height


def main():
    devices = read_channels(read_devices(SCHEMATIC))
    kit = Kit()
    channel, positions, rails, in_pin, width, height = draw_channel(kit, devices)
    pitch = snap(width + 0.6)

    drawing = Drawing("mux4")
    for index in range(CHANNELS):
        drawing.top.add(gdstk.Reference(channel.top, (index * pitch, 0.0)))

    # RAILS: VSS along the IN edge, VDD and then mux_out along the other
    span = (CHANNELS - 1) * pitch + width
    for net, y in rails.items():
        half = (BUS if net == "OUT" else RAIL) / 2
        drawing.rect(METAL4, 0.0, y - half, span, y + half)

    # PORTS
    for index in range(CHANNELS):
        offset = index * pitch
        x = offset + in_pin[0]
        drawing.rect(METAL3_PIN, x - 0.15, 0.0, x + 0.15, 1.0)
        add_text(drawing, f"IN{index}", x, 0.5, (METAL3_PIN, METAL3_TEXT))
        for net, name in (("SEL0", f"SEL{index}"), ("SEL0B", f"SEL{index}B")):
            x = offset + positions[net]
            drawing.rect(METAL3_PIN, x - 0.15, height - 1.0, x + 0.15, height)
            add_text(drawing, name, x, height - 0.5, (METAL3_PIN, METAL3_TEXT))
    for net in ("VSS", "VDD", "OUT"):
        y = rails[net]
        half = (BUS if net == "OUT" else RAIL) / 2
        drawing.rect(METAL4_PIN, 0.0, y - half, 2.0, y + half)
        add_text(drawing, net, 1.0, y, (METAL4_PIN, METAL4_TEXT))

    width, height = write(drawing, OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
