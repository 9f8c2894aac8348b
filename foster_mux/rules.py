import argparse
import sys
from pathlib import Path

import numpy as np

# LAYERS (kit layer map)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0
SAMPLE_UM = 0.1

# (width above, run above, least space) in um, a row per bar; the widest bar that applies wins
SPACING = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}


class RuleError(Exception):
    pass


def load(path):
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    import klayout.db as db
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# LU.B
def latchup_regions(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    return n_plus, ties


def boxes_um(reg, dbu):
    boxes = []
    for polygon in reg.each_merged():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            if part.area() != box.area():
                raise RuleError("a non-Manhattan shape reached the LU.b sampler")
            boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(boxes, dtype=float).reshape(-1, 4)


def farthest_distance(areas, ties, step=SAMPLE_UM):
    """Largest distance from any point of the area boxes to the nearest tie box, in um."""
    if len(areas) == 0:
        return 0.0
    if len(ties) == 0:
        raise RuleError("N+ area but no substrate tie")
    worst = 0.0
    for x0, y0, x1, y1 in areas:
        xs = np.linspace(x0, x1, max(2, int(np.ceil((x1 - x0) / step)) + 1))
        ys = np.linspace(y0, y1, max(2, int(np.ceil((y1 - y0) / step)) + 1))
        px, py = np.meshgrid(xs, ys)
        px, py = px.ravel()[:, None], py.ravel()[:, None]
        dx = np.maximum(np.maximum(ties[:, 0] - px, px - ties[:, 2]), 0.0)
        dy = np.maximum(np.maximum(ties[:, 1] - py, py - ties[:, 3]), 0.0)
        nearest = np.sqrt(dx * dx + dy * dy).min(axis=1)
        worst = max(worst, float(nearest.max()))
    return worst


def latchup(layout, top):
    n_plus, ties = latchup_regions(layout, top)
    return farthest_distance(boxes_um(n_plus, layout.dbu), boxes_um(ties, layout.dbu))


# WIDE-METAL SPACING
def edges_um(edges, dbu):
    rows = [(e.p1.x * dbu, e.p1.y * dbu, e.p2.x * dbu, e.p2.y * dbu) for e in edges.each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def wide_edges(metal, width, dbu):
    """Boundary edges of the parts of metal wider than width."""
    half = int(round(width / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    return edges_um(wide.edges() & metal.edges(), dbu)


def facing_pairs(wide, every, space, run):
    """Pairs (wide edge, any edge) facing each other closer than space over a common run above run."""
    pairs = set()
    for axis in (0, 1):
        along, across = (0, 1) if axis == 0 else (1, 0)
        w = wide[wide[:, across] == wide[:, across + 2]]
        e = every[every[:, across] == every[:, across + 2]]
        if len(w) == 0 or len(e) == 0:
            continue
        # KLayout keeps the inside on the right of each edge, so the outward side follows the direction
        w_dir = np.sign(w[:, along + 2] - w[:, along])
        e_dir = np.sign(e[:, along + 2] - e[:, along])
        w_out = w_dir if axis == 0 else -w_dir
        e_out = e_dir if axis == 0 else -e_dir
        w_lo = np.minimum(w[:, along], w[:, along + 2])[:, None]
        w_hi = np.maximum(w[:, along], w[:, along + 2])[:, None]
        e_lo = np.minimum(e[:, along], e[:, along + 2])[None, :]
        e_hi = np.maximum(e[:, along], e[:, along + 2])[None, :]
        gap = (e[:, across][None, :] - w[:, across][:, None]) * w_out[:, None]
        common = np.minimum(w_hi, e_hi) - np.maximum(w_lo, e_lo)
        hit = (gap > 1e-6) & (gap < space - 1e-6) & (common > run + 1e-6) & (e_out[None, :] == -w_out[:, None])
        for i, j in zip(*np.nonzero(hit)):
            a = tuple(np.round(w[i], 4))
            b = tuple(np.round(e[j], 4))
            pairs.add((axis, min(a, b), max(a, b)))
    return pairs


def wide_spacing(layout, top):
    """Violations a layer, counted as pairs of facing edges under the strictest bar that applies."""
    counts = {}
    for name, layer in METALS.items():
        metal = region(layout, top, layer)
        if metal.is_empty():
            counts[name] = 0
            continue
        every = edges_um(metal.edges(), layout.dbu)
        found = set()
        for width, run, space in SPACING[name]:
            found |= facing_pairs(wide_edges(metal, width, layout.dbu), every, space, run)
        counts[name] = len(found)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.rules")
    parser.add_argument("gds", nargs="+", help="drawn blocks; the figures are the worst over all of them")
    args = parser.parse_args(argv)
    worst = 0.0
    totals = {}
    try:
        for path in args.gds:
            layout, top = load(path)
            distance = latchup(layout, top)
            counts = wide_spacing(layout, top)
            print(f"{Path(path).stem}: LU.b {distance:.3f} um, {sum(counts.values())} wide-metal spaces under their bar")
            worst = max(worst, distance)
            for name, count in counts.items():
                totals[name] = totals.get(name, 0) + count
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, count in totals.items():
        print(f"wide_space_{name.lower()} = {count}")
    print(f"lu_b_max_um = {worst:.3f}")
    print(f"wide_space_violations = {sum(totals.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
