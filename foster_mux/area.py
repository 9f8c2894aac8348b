"""Area estimate of the blocks that are not drawn yet, from their netlists and the kit's PCells."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KLAYOUT = KIT / "libs.tech" / "klayout"
STDCELL_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
STDCELL_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SEQUENCER_RTL = ROOT / "rtl" / "sequencer.sv"

PCELLS = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "rppd": "rppd",
    "rhigh": "rhigh",
    "cap_cmim": "cmim",
}
IGNORED = {"cparasitic"}    # wire-load models, not devices

# analog blocks of foster_mux_blocks, with their copies
BLOCKS = {
    "bias": 1,
    "mux4": 1,
    "seldrv": 1,
    "outsw": 1,
    "lvlshift": 7,
    "vddl_det": 1,
}


class AreaError(RuntimeError):
    """A netlist, kit file or tool that the estimate needs is missing or unreadable."""


@dataclass
class Device:
    name: str
    model: str
    params: dict


def size(text: str) -> float:
    """A SPICE length in um: 10u, 0.3u or 1e-6."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(u?)", text)
    if not match:
        raise AreaError(f"cannot read size {text}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def read_subckt(path: Path, name: str, depth: int = 0) -> list[Device]:
    """Device lines of one subcircuit, with those of the subcircuits it instantiates from the same file."""
    if not path.is_file():
        raise AreaError(f"{path}: no netlist")
    if depth > 5:
        raise AreaError(f"{path}: subcircuits nest too deep under {name}")
    lines = path.read_text().splitlines()
    defined = {line.split()[1] for line in lines if line.strip().lower().startswith(".subckt")}
    devices = []
    inside = False
    found = False
    for number, line in enumerate(lines, start=1):
        line = line.split(";")[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0][0] in "Xx":
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if model in IGNORED:
            continue
        if model in defined and model != name:
            devices += read_subckt(path, model, depth + 1)
            continue
        if model not in PCELLS and not model.startswith("sg13g2_"):
            raise AreaError(f"{path}:{number}: no footprint for {words[0]} ({model})")
        devices.append(Device(words[0], model, params))
    if not found:
        raise AreaError(f"{path}: no subcircuit {name}")
    if not devices:
        raise AreaError(f"{path}: subcircuit {name} holds no device")
    return devices


# FOOTPRINTS
class Kit:
    """Bounding boxes of the kit's PCells and standard cells, in um2."""

    def __init__(self):
        sys.path.append(str(KLAYOUT / "python"))
        sys.path.append(str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python"))
        try:
            import klayout.db
            # The kit's PCell library writes and deletes fixed file names in the temporary folder
            # while it loads, so two loads at once broke each other. Each load gets its own folder.
            with tempfile.TemporaryDirectory(prefix="pycell-") as folder:
                tempfile.tempdir = folder
                try:
                    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
                finally:
                    tempfile.tempdir = None
        except ImportError as error:
            raise AreaError(f"the kit's PCell library does not load from {KLAYOUT}: {error}") from None
        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.cache = {}
        self.stdcells = read_lef_sizes(STDCELL_LEF)

    def footprint(self, device: Device) -> float:
        if device.model.startswith("sg13g2_"):
            if device.model not in self.stdcells:
                raise AreaError(f"{STDCELL_LEF}: no standard cell {device.model}")
            return self.stdcells[device.model]
        pcell = PCELLS[device.model]
        params = {"w": device.params["w"], "l": device.params["l"]}
        if pcell in ("nmosHV", "pmosHV", "nmos", "pmos"):
            params["ng"] = device.params.get("ng", "1")
        if pcell == "rppd":
            params["b"] = device.params.get("b", "0")
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise AreaError(f"SG13_dev has no PCell {pcell}")
            box = cell.dbbox()
            self.cache[key] = box.width() * box.height()
        return self.cache[key]


def read_lef_sizes(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise AreaError(f"{path}: no standard-cell LEF")
    sizes = {}
    macro = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            sizes[macro] = float(words[1]) * float(words[3].rstrip(";"))
            macro = None
    if not sizes:
        raise AreaError(f"{path}: no cell sizes")
    return sizes


def device_area(devices: list[Device], footprint) -> float:
    return sum(footprint(device) for device in devices)


# SEQUENCER
def sequencer_cell_area(rtl: Path = SEQUENCER_RTL, liberty: Path = STDCELL_LIB) -> float:
    """Cell area of the sequencer mapped by Yosys onto the typical library, before placement."""
    for path in (rtl, liberty):
        if not path.is_file():
            raise AreaError(f"{path}: missing")
    with tempfile.TemporaryDirectory() as folder:
        report = Path(folder) / "stat.txt"
        script = (f"read_slang {rtl}; synth -top sequencer; dfflibmap -liberty {liberty}; "
                  f"abc -liberty {liberty}; opt_clean; tee -q -o {report} stat -liberty {liberty}")
        try:
            done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise AreaError("yosys is not on the path") from None
        if done.returncode != 0 or not report.is_file():
            raise AreaError(f"yosys failed on {rtl}: {done.stderr.strip()[-300:]}")
        match = re.search(r"Chip area for module '\\?sequencer':\s*([0-9.]+)", report.read_text())
    if not match:
        raise AreaError("yosys printed no chip area for the sequencer")
    return float(match.group(1))


# ESTIMATE
def estimate(core_area: float, kit=None, cells: Path = CELLS, sequencer: float | None = None) -> dict:
    """Blocks' estimated areas in um2, each device footprint scaled by the drawn core's own ratio."""
    kit = kit or Kit()
    core_devices = device_area(read_subckt(cells / "ota_core.spice", "ota_core"), kit.footprint)
    if core_area <= core_devices:
        raise AreaError(f"drawn core of {core_area:.0f} um2 is smaller than its devices ({core_devices:.0f} um2)")
    factor = core_area / core_devices

    blocks = {}
    for name, copies in BLOCKS.items():
        devices = device_area(read_subckt(cells / f"{name}.spice", name), kit.footprint)
        blocks[name] = {"copies": copies, "devices_um2": devices * copies, "area_um2": devices * copies * factor}
    buffers = device_area(read_subckt(cells / "sequencer.spice", "sequencer"), kit.footprint)
    if sequencer is None:
        sequencer = sequencer_cell_area()
    blocks["sequencer"] = {"copies": 1, "devices_um2": sequencer + buffers, "area_um2": sequencer + buffers}
    return {"factor": factor, "core_devices_um2": core_devices, "blocks": blocks}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.area")
    parser.add_argument("core_area", type=float, help="drawn ota_core area in um2 (ota_core.area_um2)")
    options = parser.parse_args(argv)
    try:
        result = estimate(options.core_area)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"layout factor = {result['factor']:.3f}")
    for name, block in result["blocks"].items():
        print(f"{name}: {block['area_um2']:.0f} um2 ({block['copies']} copies)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
