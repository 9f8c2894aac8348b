from pathlib import Path

from draw import (METAL5, TRACK, Band, Drawing, Kit, Unit, connect_capacitor,
                  draw_capacitor, draw_region, draw_resistor, pairs, read_devices, region_height, region_width,
                  shapes_on, single, top_pins, trunks, write)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ota_core.spice"
OUTPUT = ROOT / "build" / "gds" / "ota_core.gds"

PORTS = ["INP", "INN", "OUT", "VBP", "VCN", "VCP", "EN", "ENB", "VDD", "VSS"]


# MIRROR ROWS, one name a pair of fingers
# In the first row M3a:M3b and M4a:M4b each share one centroid and M3a takes both ends. The
# second row exchanges M3 and M4, so M4a takes its ends and all four share the array's centre.
MIRROR_ROW = ["M3a", "M4a", "M3a", "M3b", "M4b", "M4a", "M4a", "M3a"]
EXCHANGE = {"M3a": "M4a", "M4a": "M3a", "M3b": "M4b", "M4b": "M3b"}
MIRROR_ROWS = (MIRROR_ROW, [EXCHANGE[name] for name in MIRROR_ROW])


# FLOORPLAN
def floorplan(kit, devices):
    mirror_rows = [Unit(kit, devices, [finger for name in names for finger in pairs(name, 1)], dummy="VSS")
                   for names in MIRROR_ROWS]
    quad_top = Unit(kit, devices,
                    pairs("M1a", 1) + pairs("M1b", 1) + pairs("M2a", 1) + pairs("M2b", 1)
                    + pairs("M2b", 1) + pairs("M2a", 1) + pairs("M1b", 1) + pairs("M1a", 1), dummy="tail")
    quad_bottom = Unit(kit, devices,
                       pairs("M2a", 1) + pairs("M2b", 1) + pairs("M1a", 1) + pairs("M1b", 1)
                       + pairs("M1b", 1) + pairs("M1a", 1) + pairs("M2b", 1) + pairs("M2a", 1), dummy="tail")

    def alone(name, parts=1):
        if devices[name]["ng"] % parts:
            raise SystemExit(f"ota_core.py: {name} has {devices[name]['ng']} fingers, not {parts} equal parts")
        return Unit(kit, devices, single(name, devices[name]["ng"] // parts))

    nmos = [
        Band([alone("MSx3"), alone("MSd3b"), alone("MSg3"), alone("MSg4"), alone("MSd4b"), alone("MSx4")], top=["ENB"]),
        Band([mirror_rows[0]], top=["g3"], bottom=["g4"]),
        Band([mirror_rows[1]], top=["g3"], bottom=["g4"]),
        Band([alone("M5", 2), alone("M6", 2)], top=["VCN"]),
        Band([alone("M11"), alone("M12")], top=["VCN"]),
        Band([alone("M6", 2), alone("M5", 2)], top=["VCN"]),
    ]
    quad = [Band([quad_bottom], top=["INP"], bottom=["INN"]),
            Band([quad_top], top=["INP"], bottom=["INN"])]
    pmos = [
        Band([alone("M9"), alone("M7"), alone("M8"), alone("M10")], top=["n5"], bottom=["VCP"]),
        Band([alone("M0"), alone("MS0")], top=["VBP"], bottom=["ENB"]),
        Band([alone("MSs7"), alone("MSn5"), alone("MSt0"), alone("MSs8")], top=["EN"]),
    ]

    drawn = {}
    for band in nmos + quad + pmos:
        for unit in band.units:
            for name, _, _ in unit.fingers:
                drawn[name] = drawn.get(name, 0) + 1
    for name, device in devices.items():
        if device["model"].startswith("sg13_hv_") and drawn.get(name, 0) != device["ng"]:
            raise SystemExit(f"ota_core.py: the floorplan draws {drawn.get(name, 0)} fingers of {name}, "
                             f"not {device['ng']}")
    return nmos, quad, pmos


def main(output=OUTPUT):
    devices = read_devices(SCHEMATIC)
    kit = Kit()
    drawing = Drawing("ota_core")
    nmos, quad, pmos = floorplan(kit, devices)

    # INP keeps two trunks away from OUT and INN, because any charge it takes from them eats phase margin
    channel_nets = ["OUT", "VSS", "INN", "VDD", "INP", "VCN", "VBP", "VCP", "EN", "ENB"]
    passives = [name for name, device in devices.items() if device["model"] in ("cap_cmim", "rppd")]
    uses = {"VSS": 1, "tail": 1, "VDD": 1}
    for band in nmos + quad + pmos:
        for net in band.stripe_nets + sorted(band.top_nets) + sorted(band.bottom_nets):
            uses[net] = uses.get(net, 0) + 1
    for name in passives:
        device = devices[name]
        for net in device.get("ends", []) + [device.get("plus"), device.get("minus")]:
            if net:
                uses[net] = uses.get(net, 0) + 1
    internal = sorted(net for net, count in uses.items() if count > 1 and net not in channel_nets)
    channel_nets += internal
    channel = TRACK * len(channel_nets) + 1.0

    def trunk_x(net):
        return x_channel + 0.5 + TRACK * channel_nets.index(net)

    # FLOORPLAN: quad and resistor west of the trunks, NMOS and PMOS east of them
    capacitors = sorted((name for name in passives if devices[name]["model"] == "cap_cmim"),
                        key=lambda name: -devices[name]["w"] * devices[name]["l"])
    resistors = [name for name in passives if devices[name]["model"] == "rppd"]
    x_channel = region_width(quad, True) + 0.5
    x_array = x_channel + channel
    array = draw_region(drawing, nmos, x_array, 0.0, "VSS", well=False, west=True)
    box = draw_region(drawing, pmos, x_array, array[3] + 2.5, "VDD", well=True, west=True)
    height = box[3]
    draw_region(drawing, quad, 0.0, height - region_height(quad, True), "tail", well=True, west=False)

    # CAPACITORS over the NMOS rows, flush with their east edge
    # Their Metal5 plates are on VSS and shield the top plates from the Metal1 to Metal4 wiring below.
    # Any overhang lies over the east end of the channel, so the plates stay clear of the quad.
    extra = []
    plates = []
    y = array[1]
    for name in capacitors:
        device = devices[name]
        plate = shapes_on(kit.cell("cmim", w=f"{device['w']:.3f}u", l=f"{device['l']:.3f}u"), METAL5)[0]
        plate, top_plate = draw_capacitor(kit, drawing, device, array[2] - plate[2], y - plate[1])
        plates.append((name, plate, top_plate))
        y = plate[3] + 2.5
        for net in (device["plus"], device["minus"]):
            if trunk_x(net) + 0.5 > plate[0] - 1.0:
                raise SystemExit(f"ota_core.py: the trunk of {net} lies under {name}")
        extra += connect_capacitor(drawing, plate, top_plate, device["plus"], trunk_x(device["plus"]),
                                   device["minus"], trunk_x(device["minus"]), west=True)
    for index, name in enumerate(resistors):
        plate = plates[-1][1]
        extra += draw_resistor(kit, drawing, devices[name], x_channel - 3.0 - 2.5 * index, (plate[1] + plate[3]) / 2)

    positions = trunks(drawing, channel_nets, x_channel + 0.5 + TRACK * len(channel_nets),
                       extra + [(net, height) for net in PORTS], PORTS)

    top_pins(drawing, positions, PORTS, height)

    width, height = write(drawing, output)
    print(f"{output.name}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
