"""gm/ID tables of the kit's HV MOS devices, extracted from ngspice.

Each table holds, per length and gate voltage at a fixed |VDS|, the current density,
gm/ID, intrinsic gain gm/gds and transit frequency gm/(2 pi Cgg).
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from foster_mux import kit

DEVICES = {
    "nmos": {"model": "sg13_hv_nmos", "prefix": "n", "sign": 1.0, "lengths": [0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 4.0]},
    "pmos": {"model": "sg13_hv_pmos", "prefix": "n", "sign": -1.0, "lengths": [0.4, 0.6, 1.0, 2.0, 4.0]},
}
CORNERS = {"tt": ("tt", 27.0), "ss_cold": ("ss", -40.0), "ff_hot": ("ff", 125.0)}
WIDTH_UM = 5.0
VDS = 0.6
COLUMNS = ["l_um", "vgs_v", "id_a_per_um", "gm_id", "gm_gds", "ft_hz", "vth_v"]


def deck(device: str, length: float, process: str, temp: float, out: str) -> str:
    spec = DEVICES[device]
    sign = spec["sign"]
    instance = f"@n.xm.n{spec['model']}"
    vectors = " ".join(f"{instance}[{p}]" for p in ("ids", "gm", "gds", "cgg", "vth"))
    return f"""* gm/ID sweep {spec['model']} L={length}u {process} {temp}C
{kit.model_lines(process)}.temp {temp}
Xm d g 0 0 {spec['model']} w={WIDTH_UM}u l={length}u ng=1
Vd d 0 {sign * VDS}
Vg g 0 0
.control
save {vectors}
dc vg {sign * 0.1} {sign * 2.5} {sign * 0.01}
wrdata {out} {vectors}
.endc
.end
"""


def extract(device: str, corner: str, folder: Path) -> list[dict]:
    process, temp = CORNERS[corner]
    rows = []
    for length in DEVICES[device]["lengths"]:
        out = f"{device}_{corner}_{length}.dat"
        kit.run_ngspice(deck(device, length, process, temp, out), folder, f"{device}_{corner}_{length}")
        data = np.loadtxt(folder / out)
        if data.ndim != 2 or data.shape[0] < 10:
            raise kit.SimulationError(f"no sweep data in {folder / out}")
        vgs = np.abs(data[:, 0])
        ids, gm, gds, cgg, vth = (np.abs(data[:, i]) for i in (1, 3, 5, 7, 9))
        for k in range(len(vgs)):
            if ids[k] <= 0 or gds[k] <= 0 or cgg[k] <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs_v": round(float(vgs[k]), 4),
                "id_a_per_um": ids[k] / WIDTH_UM,
                "gm_id": gm[k] / ids[k],
                "gm_gds": gm[k] / gds[k],
                "ft_hz": gm[k] / (2 * math.pi * cgg[k]),
                "vth_v": vth[k],
            })
    return rows


def write(rows: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read(path: Path) -> list[dict]:
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def lookup(rows: list[dict], length: float, gm_id: float) -> dict:
    """Interpolate one length's row at the wanted gm/ID (gm/ID falls with VGS)."""
    curve = [row for row in rows if abs(row["l_um"] - length) < 1e-9 and row["vgs_v"] > row["vth_v"] - 0.3]
    if not curve:
        raise KeyError(f"no table at L = {length} um")
    curve.sort(key=lambda row: row["gm_id"])
    values = [row["gm_id"] for row in curve]
    if not values[0] <= gm_id <= values[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {values[0]:.2f} to {values[-1]:.2f} at L = {length} um")
    result = {"l_um": length, "gm_id": gm_id}
    for key in ("vgs_v", "id_a_per_um", "gm_gds", "ft_hz", "vth_v"):
        result[key] = float(np.interp(gm_id, values, [row[key] for row in curve]))
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.gmid")
    sub = parser.add_subparsers(dest="command", required=True)
    build = sub.add_parser("build", help="extract every table")
    build.add_argument("--out", default="build/gmid")
    find = sub.add_parser("lookup", help="one table value")
    find.add_argument("device", choices=sorted(DEVICES))
    find.add_argument("length", type=float)
    find.add_argument("gm_id", type=float)
    find.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    find.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)

    if args.command == "build":
        out = Path(args.out)
        for device in DEVICES:
            for corner in CORNERS:
                rows = extract(device, corner, out / "runs")
                write(rows, out / f"{DEVICES[device]['model']}_{corner}.csv")
                print(f"{DEVICES[device]['model']} {corner}: {len(rows)} points")
        return 0

    rows = read(Path(args.tables) / f"{DEVICES[args.device]['model']}_{args.corner}.csv")
    value = lookup(rows, args.length, args.gm_id)
    print(f"{DEVICES[args.device]['model']} {args.corner} L={value['l_um']}u gm/ID={value['gm_id']:.2f}: "
          f"ID/W={value['id_a_per_um'] * 1e6:.3f} uA/um  VGS={value['vgs_v']:.3f} V  "
          f"gm/gds={value['gm_gds']:.1f}  fT={value['ft_hz'] / 1e9:.2f} GHz  VTH={value['vth_v']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
