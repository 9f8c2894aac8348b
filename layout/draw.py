import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# LAYERS (kit layer map)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICKOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# WIRING PITCHES (um)
TRACK = 0.6      # Metal2 and Metal3, 0.3 wide at 0.3 space, so no wide-metal rule applies
WIRE = 0.3
BAR = 0.40       # gate poly bar starts this far beyond the active edge
GAP = 1.5        # between bands


def snap(value):
    return round(value / 0.005) * 0.005


# SIZING FROM THE SCHEMATIC
def read_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        fields = [word for word in words if "=" not in word]
        model = fields[-1]
        nets = fields[1:-1]
        if model.startswith("sg13_hv_"):
            devices[fields[0][1:]] = {
                "model": model, "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                "w": um(params["w"]), "l": um(params["l"]), "ng": int(params.get("ng", "1")),
            }
        elif model == "cap_cmim":
            devices[fields[0][1:]] = {"model": model, "plus": nets[0], "minus": nets[1],
                                      "w": um(params["w"]), "l": um(params["l"])}
        elif model in ("rppd", "rhigh"):
            if params.get("b", "0") != "0":
                raise SystemExit(f"draw.py: {fields[0]} is bent, and the layout draws straight resistors only")
            devices[fields[0][1:]] = {"model": model, "ends": nets[:2], "bulk": nets[2],
                                      "w": um(params["w"]), "l": um(params["l"])}
        else:
            raise SystemExit(f"draw.py: no layout for {fields[0]} ({model})")
    return devices


def um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise SystemExit(f"draw.py: cannot read size {text}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


# KIT PCELLS
class Kit:
    def __init__(self):
        sys.path.append(str(KLAYOUT / "python"))
        sys.path.append(str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python"))
        import klayout.db
        # The kit's PCell library writes and deletes fixed file names in the temporary folder
        # while it loads, so two loads at once broke each other. Each load gets its own folder.
        with tempfile.TemporaryDirectory(prefix="pycell-") as folder:
            tempfile.tempdir = folder
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = None
        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def cell(self, pcell, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        source = self.layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        if source is None:
            raise SystemExit(f"draw.py: SG13_dev has no PCell {pcell}")
        name = f"{pcell}_{len(self.cells)}"
        cell = gdstk.Cell(name)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in source.shapes(index).each():
                if shape.is_text():
                    continue
                polygon = shape.polygon.to_dtype(self.layout.dbu)
                points = [(p.x, p.y) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        self.cells[key] = cell
        return cell


def shapes_on(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return sorted(boxes)


class Drawing:
    def __init__(self, name):
        self.top = gdstk.Cell(name)
        self.nets = {}   # net -> channel ends (x, y) of its Metal2 tracks

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                     (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via(self, layer, x, y, lower, upper):
        self.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, upper):
            self.rect(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def contact(self, x, y):
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# DEVICE ROWS
def pairs(name, count):
    """Fingers of one device in source-drain-source pairs."""
    return [(name, "s", "d"), (name, "d", "s")] * count


def single(name, ng):
    return [(name, "s", "d") if i % 2 == 0 else (name, "d", "s") for i in range(ng)]


class Unit:
    """One SG13_dev MOS PCell whose fingers belong to one or more devices."""

    def __init__(self, kit, devices, fingers, dummy=None):
        self.devices = devices
        names = {name for name, _, _ in fingers}
        models = {devices[name]["model"] for name in names}
        lengths = {devices[name]["l"] for name in names}
        widths = {devices[name]["w"] / devices[name]["ng"] for name in names}
        # The PCell draws no contacts on a finger that is off the 10 nm grid, and says nothing
        for width in widths:
            if abs(width * 100 - round(width * 100)) > 1e-6:
                raise SystemExit(f"draw.py: finger width {width:.4f} um of {sorted(names)} is off the 10 nm grid")
        widths = {round(width, 2) for width in widths}
        if len(models) != 1 or len(lengths) != 1 or len(widths) != 1:
            raise SystemExit(f"draw.py: {sorted(names)} differ in model, L or finger width")
        self.model = models.pop()
        self.finger_w = widths.pop()
        self.l = lengths.pop()
        if dummy is not None:
            fingers = [("dummy", "s", "s")] + fingers + [("dummy", "s", "s")]
        self.dummy = dummy
        self.gates, self.stripes = [], []
        for index, (name, left, right) in enumerate(fingers):
            left_net = dummy if name == "dummy" else devices[name][left]
            right_net = dummy if name == "dummy" else devices[name][right]
            if index == 0:
                self.stripes.append(left_net)
            elif self.stripes[-1] != left_net:
                raise SystemExit(f"draw.py: finger {index} of {sorted(names)} shares no net")
            self.stripes.append(right_net)
            self.gates.append(dummy if name == "dummy" else devices[name]["g"])
        self.fingers = fingers
        pcell = "pmosHV" if self.model == "sg13_hv_pmos" else "nmosHV"
        ng = len(fingers)
        self.cell = kit.cell(pcell, w=f"{snap(self.finger_w * ng):.3f}u", l=f"{self.l:.3f}u", ng=ng)
        activ = max(shapes_on(self.cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width = activ[2] - activ[0]
        self.height = activ[3] - activ[1]
        self.poly = shapes_on(self.cell, POLY)
        self.metal = [b for b in shapes_on(self.cell, METAL1) if b[3] - b[1] > self.height / 2]
        if len(self.poly) != ng or len(self.metal) != ng + 1:
            raise SystemExit(f"draw.py: unexpected {pcell} geometry for {sorted(names)}")
        self.x = self.y = 0.0

    def count(self, name):
        return sum(1 for finger in self.fingers if finger[0] == name)


class Band:
    """Units side by side on one baseline, gates strapped above (top) or below (bottom)."""

    def __init__(self, units, top=(), bottom=(), space=2.0, levels=None):
        self.units, self.top_nets, self.bottom_nets = units, set(top), set(bottom)
        self.gaps = list(space) if isinstance(space, (list, tuple)) else [space] * (len(units) - 1)
        if len(self.gaps) != len(units) - 1:
            raise SystemExit("draw.py: a band needs one gap between each two units")
        self.levels = dict(levels or {})   # net -> track height above the baseline, where the default will not do
        self.width = sum(unit.width for unit in units) + sum(self.gaps)
        self.height = max(unit.height for unit in units)
        self.short = min(unit.height for unit in units) < 2 * TRACK + 0.7
        nets = []
        for unit in units:
            for net in unit.stripes:
                if net not in nets:
                    nets.append(net)
        self.stripe_nets = nets
        below = len(nets) * TRACK + 0.3 if self.short else 0.0
        self.extent_low = (BAR + 0.35 if self.bottom_nets else 0.0) + below
        self.extent_high = BAR + 0.35

    def place(self, drawing, x, y, west):
        x, y = snap(x), snap(y)
        self.x, self.y, self.west = x, y, west
        for unit, gap in zip(self.units, self.gaps + [0.0]):
            unit.x, unit.y = x, y
            drawing.top.add(gdstk.Reference(unit.cell, (x, y)))
            x += unit.width + gap
        self.draw_tracks(drawing)
        self.draw_gates(drawing)

    def track_y(self, index):
        net = self.stripe_nets[index]
        if net in self.levels:
            return self.y + self.levels[net]
        if self.short:
            return self.y - 0.6 - TRACK * index
        return self.y + 0.35 + TRACK * index

    def draw_tracks(self, drawing):
        if not self.short and (len(self.stripe_nets) - 1) * TRACK + 0.7 > self.height:
            raise SystemExit("draw.py: too many nets for the band height")
        for index, net in enumerate(self.stripe_nets):
            y = self.track_y(index)
            xs = []
            for unit in self.units:
                for stripe, metal in zip(unit.stripes, unit.metal):
                    if stripe != net:
                        continue
                    xc = unit.x + (metal[0] + metal[2]) / 2
                    if self.short:
                        drawing.rect(METAL1, xc - 0.08, unit.y + metal[1], xc + 0.08, y)
                    drawing.via1(xc, y)
                    xs.append(xc)
            drawing.rect(METAL2, min(xs) - 0.145, y - WIRE / 2, max(xs) + 0.145, y + WIRE / 2)
            end = min(xs) - 0.145 if self.west else max(xs) + 0.145
            drawing.nets.setdefault(net, []).append((end, y))

    def draw_gates(self, drawing):
        for side, nets in (("top", self.top_nets), ("bottom", self.bottom_nets)):
            for net in nets:
                self.strap(drawing, net, side)
        for unit in self.units:
            if unit.dummy is None:
                continue
            for index in (0, len(unit.fingers) - 1):
                self.tie_dummy(drawing, unit, index)

    def edge(self, unit, side):
        return unit.y + unit.height if side == "top" else unit.y

    def bar_y(self, side):
        if side == "top":
            return self.y + self.height + BAR, self.y + self.height + BAR + 0.34
        return self.y - BAR - 0.34, self.y - BAR

    def strap(self, drawing, net, side):
        low, high = self.bar_y(side)
        middle = (low + high) / 2
        centres = []
        for unit in self.units:
            run = []
            for index, gate in enumerate(unit.gates + [None]):
                if gate == net and unit.fingers[index][0] != "dummy":
                    run.append(unit.poly[index])
                    continue
                if run:
                    x0, x1 = unit.x + run[0][0], unit.x + run[-1][2]
                    drawing.rect(POLY, x0, low, x1, high)
                    for box in run:
                        xc = unit.x + (box[0] + box[2]) / 2
                        drawing.rect(POLY, unit.x + box[0], self.edge(unit, side), unit.x + box[2], middle)
                        drawing.contact(xc, middle)
                        centres.append(xc)
                    run = []
        if not centres:
            raise SystemExit(f"draw.py: no gate on {net}")
        drawing.rect(METAL1, min(min(centres) - 0.13, max(centres) - 0.3), middle - 0.15,
                     max(max(centres) + 0.13, min(centres) + 0.3), middle + 0.15)
        xv = min(centres) if self.west else max(centres)
        drawing.via1(xv, middle)
        drawing.rect(METAL2, xv - 0.145, middle - WIRE / 2, xv + 0.145, middle + WIRE / 2)
        drawing.nets.setdefault(net, []).append((xv - 0.145 if self.west else xv + 0.145, middle))

    def tie_dummy(self, drawing, unit, index):
        low, high = self.bar_y("top")
        middle = (low + high) / 2
        box = unit.poly[index]
        xc = unit.x + (box[0] + box[2]) / 2
        drawing.rect(POLY, unit.x + box[0], unit.y + unit.height, unit.x + box[2], high)
        drawing.contact(xc, middle)
        stripe = unit.metal[0] if index == 0 else unit.metal[-1]
        xs = unit.x + (stripe[0] + stripe[2]) / 2
        drawing.rect(METAL1, xs - 0.08, unit.y + stripe[1], xs + 0.08, middle + 0.15)
        drawing.rect(METAL1, min(xs, xc) - 0.13, middle - 0.15, max(xs, xc) + 0.13, middle + 0.15)


# TAPS AND WELLS
def tap_ring(drawing, x0, y0, x1, y1, net, ptype, west):
    """Tap ring whose inner edge is the given box; returns its outer box."""
    width = 0.5
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for index, (a, b, c, d) in enumerate(sides):
        drawing.rect(ACTIV, a, b, c, d)
        if ptype:
            drawing.rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        horizontal = index < 2
        length = (c - a) if horizontal else (d - b)
        count = int((length - 0.3) // 0.36)
        start = ((c - a) if horizontal else (d - b)) / 2 - (count - 1) * 0.18
        for k in range(count):
            if horizontal:
                xc, yc = a + start + 0.36 * k, (b + d) / 2
            else:
                xc, yc = (a + c) / 2, b + start + 0.36 * k
            if not horizontal and (yc - 0.08 < y0 + 0.25 or yc + 0.08 > y1 - 0.25):
                continue
            drawing.contact(xc, yc)
        drawing.rect(METAL1, (a + c) / 2 - 0.15 if not horizontal else a + 0.1,
                     (b + d) / 2 - 0.15 if horizontal else b - 0.25,
                     (a + c) / 2 + 0.15 if not horizontal else c - 0.1,
                     (b + d) / 2 + 0.15 if horizontal else d + 0.25)
    xv, yv = (x0 + 0.35 if west else x1 - 0.35), y0 - width / 2
    drawing.via1(xv, yv)
    drawing.rect(METAL2, xv - 0.145, yv - WIRE / 2, xv + 0.145, yv + WIRE / 2)
    drawing.nets.setdefault(net, []).append((xv - 0.145 if west else xv + 0.145, yv))
    return x0 - width, y0 - width, x1 + width, y1 + width


def tap_bar(drawing, x0, y0, x1, y1, ptype):
    """Straight tap with one row of contacts and its Metal1."""
    drawing.rect(ACTIV, x0, y0, x1, y1)
    if ptype:
        drawing.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    horizontal = x1 - x0 >= y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.3) // 0.36)
    start = length / 2 - (count - 1) * 0.18
    for k in range(count):
        if horizontal:
            drawing.contact(x0 + start + 0.36 * k, (y0 + y1) / 2)
        else:
            drawing.contact((x0 + x1) / 2, y0 + start + 0.36 * k)
    if horizontal:
        drawing.rect(METAL1, x0 + 0.05, (y0 + y1) / 2 - 0.15, x1 - 0.05, (y0 + y1) / 2 + 0.15)
    else:
        drawing.rect(METAL1, (x0 + x1) / 2 - 0.15, y0 + 0.05, (x0 + x1) / 2 + 0.15, y1 - 0.05)


def pin(drawing, net, x0, y0, x1, y1, pin_layer=METAL2_PIN, text_layer=METAL2_TEXT):
    """Port pin and its labels on a box of metal."""
    drawing.rect(pin_layer, x0, y0, x1, y1)
    centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    for layer in (pin_layer, text_layer):
        drawing.top.add(gdstk.Label(net, centre, layer=layer[0], texttype=layer[1]))


def stack(drawing, bands, x, y, west, gap=GAP):
    """Bands one above the other from y; returns the box they fill."""
    top = y
    width = max(band.width for band in bands)
    for band in bands:
        base = top + band.extent_low
        band.place(drawing, x + (width - band.width) / 2, base, west)
        top = base + band.height + band.extent_high + gap
    return x, y, x + width, top - gap


RING_MARGIN = 1.5
WELL_MARGIN = 0.7


def region_width(bands, well, margin=RING_MARGIN):
    return max(band.width for band in bands) + 2 * (margin + 0.5) + (2 * WELL_MARGIN if well else 0.0)


def region_height(bands, well, margin=RING_MARGIN, gap=GAP):
    stacked = sum(band.extent_low + band.height + band.extent_high for band in bands) + gap * (len(bands) - 1)
    return stacked + 2 * (margin + 0.5) + (2 * WELL_MARGIN if well else 0.0)


def draw_region(drawing, bands, x, y, net, well, west, margin=RING_MARGIN, gap=GAP):
    """Bands inside a tap ring (and an NWell) whose outer box starts at (x, y)."""
    edge = (WELL_MARGIN if well else 0.0) + 0.5 + margin
    box = stack(drawing, bands, x + edge, y + edge, west, gap)
    inner = (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
    outer = tap_ring(drawing, *inner, net, ptype=not well, west=west)
    if well:
        outer = (outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
        drawing.rect(NWELL, *outer)
    drawing.rect(THICKOX, outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
    return outer


def draw_capacitor(kit, drawing, device, x, y):
    cell = kit.cell("cmim", w=f"{device['w']:.3f}u", l=f"{device['l']:.3f}u")
    drawing.top.add(gdstk.Reference(cell, (x, y)))
    plate = shapes_on(cell, METAL5)[0]
    top_plate = shapes_on(cell, TOPMETAL1)[0]
    return (x + plate[0], y + plate[1], x + plate[2], y + plate[3]), \
        (x + top_plate[0], y + top_plate[1], x + top_plate[2], y + top_plate[3])


def via_stack(drawing, x, y):
    """Metal5 down to a Metal3 trunk at (x, y)."""
    drawing.rect(METAL4, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for dx in (-0.25, 0.25):
        drawing.rect(VIA4, x + dx - 0.095, y - 0.095, x + dx + 0.095, y + 0.095)
    drawing.via(VIA3, x, y, METAL3, METAL4)


def add_text(drawing, name, x, y, layers):
    """A label on each of the given (layer, texttype) pairs."""
    for layer in layers:
        drawing.top.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=layer[1]))


def metal_stack(drawing, x, y, low, high):
    """Vias from metal level low up to level high (1 = Metal1, 5 = Metal5) at one point."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(low, high):
        drawing.via(vias[level - 1], x, y, metals[level - 1], metals[level])
    # landings between two vias are lengthened to the metal's minimum area
    for level in range(low + 1, high):
        drawing.rect(metals[level - 1], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def top_via(drawing, x, y):
    """TopMetal1 down to a Metal5 pad."""
    drawing.rect(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    drawing.rect(METAL5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    drawing.rect(TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def connect_capacitor(drawing, plate, top_plate, plus, x_plus, minus, x_minus, west=False):
    """Metal5 plate east (or west) onto its trunk, top plate through TopVia1 onto its own; returns the trunk ends."""
    sign = -1.0 if west else 1.0
    edge, top_edge = (plate[0], top_plate[0]) if west else (plate[2], top_plate[2])
    y_minus = plate[1] + 3.0
    drawing.rect(METAL5, edge - sign * 1.0, y_minus - 1.0, x_minus + sign * 0.5, y_minus + 1.0)
    via_stack(drawing, x_minus, y_minus)
    y_plus = plate[3] - 4.0
    x_top = edge + sign * 1.6
    drawing.rect(TOPMETAL1, top_edge - sign * 1.0, y_plus - 1.0, x_top + sign * 0.8, y_plus + 1.0)
    drawing.rect(TOPVIA1, x_top - 0.21, y_plus - 0.21, x_top + 0.21, y_plus + 0.21)
    drawing.rect(METAL5, x_top - sign * 0.6, y_plus - 0.6, x_plus + sign * 0.5, y_plus + 0.6)
    via_stack(drawing, x_plus, y_plus)
    return [(minus, y_minus), (plus, y_plus)]


def draw_resistor(kit, drawing, device, x, y):
    """Straight rppd or rhigh centred on y; its ends meet Metal2, east."""
    cell = kit.cell(device["model"], w=f"{device['w']:.3f}u", l=f"{device['l']:.3f}u", b=0)
    y0 = snap(y - device["l"] / 2)
    drawing.top.add(gdstk.Reference(cell, (x, y0)))
    pads = [box for box in shapes_on(cell, METAL1)]
    if len(pads) != 2:
        raise SystemExit(f"draw.py: unexpected {device['model']} geometry")
    for net, (x0, p0, x1, p1) in zip(device["ends"], sorted(pads, key=lambda box: box[1])):
        xv, yv = x + x1 - 0.2, y0 + (p0 + p1) / 2
        drawing.via1(xv, yv)
        drawing.rect(METAL2, xv - 0.145, yv - WIRE / 2, xv + 0.145, yv + WIRE / 2)
        drawing.nets.setdefault(net, []).append((xv + 0.145, yv))
    return []


def trunks(drawing, order, x_right, extra, ports):
    """Metal3 trunks, one a net, each met by the channel ends of its tracks."""
    positions = {}
    for index, net in enumerate(order):
        positions[net] = x_right - TRACK * (len(order) - index)
    for net, points in drawing.nets.items():
        if len(points) + sum(1 for n, _ in extra if n == net) < 2 and net not in ports:
            continue
        xt = positions[net]
        ys = [y for _, y in points] + [y for n, y in extra if n == net]
        for x, y in points:
            if x > xt:
                drawing.rect(METAL2, xt - 0.15, y - WIRE / 2, x + 0.15, y + WIRE / 2)
                drawing.via(VIA2, xt, y, METAL2, METAL3)
                continue
            # West of the trunks the wires cross on Metal4, clear of the Metal2 coming from the east
            xs = x + 0.5
            drawing.rect(METAL2, x - 0.15, y - WIRE / 2, xs + 0.15, y + WIRE / 2)
            drawing.via(VIA2, xs, y, METAL2, METAL3)
            drawing.via(VIA3, xs, y, METAL3, METAL4)
            drawing.rect(METAL3, xs - 0.25, y - 0.15, xs + 0.25, y + 0.15)
            drawing.rect(METAL4, xs - 0.15, y - WIRE / 2, xt + 0.15, y + WIRE / 2)
            drawing.via(VIA3, xt, y, METAL3, METAL4)
        drawing.rect(METAL3, xt - 0.15, min(ys) - 0.15, xt + 0.15, max(ys) + 0.15)
        if net not in ports:
            drawing.top.add(gdstk.Label(net, (xt, snap(max(ys))), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
    return positions


def top_pins(drawing, positions, ports, height):
    """Each port's trunk carried up to the top edge, with its pin and label there, labels staggered four deep."""
    for index, net in enumerate(ports):
        xt = positions[net]
        ys = [y for _, y in drawing.nets.get(net, [])] + [height - 4.0]
        drawing.rect(METAL3, xt - 0.15, min(ys) - 0.15, xt + 0.15, height + 0.15)
        drawing.rect(METAL3_PIN, xt - 0.15, height - 4.15, xt + 0.15, height + 0.15)
        for layer in (METAL3_PIN, METAL3_TEXT):
            drawing.top.add(gdstk.Label(net, (xt, height - 0.35 - 1.25 * (index % 4)),
                                        layer=layer[0], texttype=layer[1]))


def write(drawing, path):
    """The top cell and every PCell it places, as one GDS."""
    library = gdstk.Library(drawing.top.name, unit=1e-6, precision=1e-9)
    library.add(drawing.top, *drawing.top.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    return x1 - x0, y1 - y0


# THIN-OXIDE DEVICES
def read_devices_thin(path):
    """As read_devices, with the kit's 1.2 V MOS (sg13_lv) read as well."""
    thin, rest = {}, []
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        fields = [word for word in words if "=" not in word]
        if not fields or not fields[0].startswith("X") or not fields[-1].startswith("sg13_lv_"):
            rest.append(line)
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nets = fields[1:-1]
        thin[fields[0][1:]] = {"model": fields[-1], "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                               "w": um(params["w"]), "l": um(params["l"]), "ng": int(params.get("ng", "1"))}
    with tempfile.TemporaryDirectory(prefix="devices-") as folder:
        other = Path(folder) / path.name
        other.write_text("\n".join(rest) + "\n")
        devices = read_devices(other)
    devices.update(thin)
    return devices


class ThinKit:
    """The kit as Unit sees it, giving the nmos or pmos PCell whatever Unit asks for."""

    def __init__(self, kit, pcell):
        self.kit, self.pcell = kit, pcell

    def cell(self, _, **params):
        cell = self.kit.cell(self.pcell, **params)
        # The pmos PCell draws some gates and stripes twice, which Unit would count as fingers
        seen, twins = set(), []
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            key = (polygon.layer, polygon.datatype, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4),
                   round(polygon.area(), 6))
            if key in seen:
                twins.append(polygon)
            seen.add(key)
        if twins:
            cell.remove(*twins)
        return cell


class ThinUnit(Unit):
    """One SG13_dev nmos or pmos PCell (sg13_lv devices, no thick oxide)."""

    def __init__(self, kit, devices, fingers):
        models = {devices[name]["model"] for name, _, _ in fingers}
        if models not in ({"sg13_lv_nmos"}, {"sg13_lv_pmos"}):
            raise SystemExit(f"draw.py: {sorted(models)} is not one thin-oxide model")
        pcell = "pmos" if models == {"sg13_lv_pmos"} else "nmos"
        super().__init__(ThinKit(kit, pcell), devices, fingers)
