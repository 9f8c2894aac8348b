import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, boxes):
    cell = gdstk.Cell("case")
    for layer, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


# LU.B CASES
def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def lu_pass():
    """N+ 10 um long beside a tie, farthest corner 11.0 um away; N+ and P+ in a well do not count."""
    return (tie(-2, 0, -1, 1) + [(ACTIV, 0, 0, 10, 1)]
            + [(NWELL, 40, -5, 80, 5), (ACTIV, 45, 0, 75, 1)] + tie(50, 2, 51, 3))


def lu_fail():
    """N+ 30 um long with the tie at one end, farthest corner 31.0 um away."""
    return tie(-2, 0, -1, 1) + [(ACTIV, 0, 0, 30, 1)]


# WIDE-METAL CASES
def pair(layer, width, space, run, y=0.0, neighbour=0.2):
    """A wide line and a narrow neighbour above it, side by side over run."""
    return [(layer, 0, y, run, y + width), (layer, 0, y + width + space, run, y + width + space + neighbour)]


def metal_pass():
    return (pair(METAL1, 0.5, 0.22, 5.0) + pair(METAL2, 1.0, 0.24, 5.0, y=10)
            + pair(METAL2, 0.3, 0.21, 5.0, y=20)          # neither line is wide
            + pair(METAL2, 1.0, 0.21, 0.9, y=30)          # run under 1 um
            + pair(METAL3, 12.0, 0.6, 12.0, y=40)
            + pair(TOPMETAL2, 6.0, 5.0, 60.0, y=80, neighbour=2.0))


def metal_fail():
    """One violation each: Metal1, Metal2, Metal3 (10 um bar) and TopMetal2."""
    return (pair(METAL1, 0.5, 0.20, 5.0) + pair(METAL2, 1.0, 0.23, 5.0, y=10)
            + pair(METAL3, 12.0, 0.5, 12.0, y=40)
            + pair(TOPMETAL2, 6.0, 4.0, 60.0, y=80, neighbour=2.0))


CASES = {"lu_pass": lu_pass, "lu_fail": lu_fail, "metal_pass": metal_pass, "metal_fail": metal_fail}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, boxes in CASES.items():
        write(folder / f"rules_{name}.gds", boxes())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
