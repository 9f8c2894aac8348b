import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH_NODES = {"vbp": "VBP", "vcn": "VCN", "vcp": "VCP", "inp": "INP", "0": "VSS",
               "c_vdd": "VDD", "c_out": "OUT", "ota_out": "OUT"}


def um(text):
    return float(re.fullmatch(r"([\d.]+)u", text).group(1))


def devices(path, prefix):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].startswith(prefix):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0][len(prefix):].lower()] = (fields[1:5], fields[5], params)
    return found


def core_node(name):
    if name in BENCH_NODES:
        return BENCH_NODES[name]
    assert name.startswith("c_"), f"probe terminal {name} is not a copy"
    return name[2:]


def test_every_amplifying_device_has_a_probe():
    core = devices(ROOT / "cells" / "ota_core.spice", "XM")
    probes = devices(ROOT / "benches" / "headroom.sp", "XPm")
    amplifying = {name for name in core if not name.startswith("s")}
    assert amplifying == set(probes)


@pytest.mark.parametrize("name", ["0", "1a", "2b", "4a", "6", "8", "10"])
def test_probe_matches_its_device(name):
    core = devices(ROOT / "cells" / "ota_core.spice", "XM")[name]
    probe = devices(ROOT / "benches" / "headroom.sp", "XPm")[name]
    terminals, model, params = core
    probe_terminals, probe_model, probe_params = probe
    assert probe_model == model
    assert um(probe_params["l"]) == um(params["l"])
    assert um(probe_params["w"]) == pytest.approx(um(params["w"]) / int(params.get("ng", 1)))
    # the gate may sit on the shared output, since INN is tied to OUT in the bench
    expected = [node.upper() if node.lower() in ("vdd", "vss") else node for node in terminals]
    got = [core_node(node) for node in probe_terminals]
    if expected[1] == "INN":
        expected[1] = "OUT"
    assert got == expected
