import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from foster_mux import rules

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_rule_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    make_rule_cases.main(folder)
    return folder


def run(path):
    result = subprocess.run([sys.executable, "-m", "foster_mux.rules", str(path)],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_latchup_pass(cases):
    code, figures = run(cases / "rules_lu_pass.gds")
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(11.0, abs=0.05)


def test_latchup_fail(cases):
    code, figures = run(cases / "rules_lu_fail.gds")
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(31.0, abs=0.05)
    assert figures["lu_b_max_um"] > rules.LU_B_UM


def test_farthest_is_worst_in_both_orders():
    ties = np.array([[-2.0, 0.0, -1.0, 1.0]])
    near = [0.0, 0.0, 4.0, 1.0]
    far = [0.0, 10.0, 3.0, 11.0]
    expected = np.hypot(4.0, 10.0)
    for areas in ([near, far], [far, near]):
        assert rules.farthest_distance(np.array(areas), ties) == pytest.approx(expected, abs=0.01)


def test_p_plus_in_a_well_is_no_tie(tmp_path):
    cases = make_rule_cases
    path = tmp_path / "well_tie.gds"
    cases.write(path, cases.tie(-16, 0, -15, 1) + [(cases.ACTIV, 0, 0, 1, 1)]
                + [(cases.NWELL, 2, -2, 8, 3)] + cases.tie(4, 0, 5, 1))
    code, figures = run(path)
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.05)


def test_latchup_without_tie_fails():
    with pytest.raises(rules.RuleError):
        rules.farthest_distance(np.array([[0.0, 0.0, 1.0, 1.0]]), np.zeros((0, 4)))


def test_metal_pass(cases):
    code, figures = run(cases / "rules_metal_pass.gds")
    assert code == 0
    assert figures["wide_space_violations"] == 0


def test_metal_fail(cases):
    code, figures = run(cases / "rules_metal_fail.gds")
    assert code == 0
    assert figures["wide_space_metal1"] == 1
    assert figures["wide_space_metal2"] == 1
    assert figures["wide_space_metal3"] == 1
    assert figures["wide_space_topmetal2"] == 1
    assert figures["wide_space_violations"] == 4


@pytest.mark.parametrize("side", ["above", "below", "left", "right"])
def test_metal_neighbour_on_every_side(tmp_path, side):
    wide = (make_rule_cases.METAL2, 0.0, 0.0, 5.0, 1.0)
    neighbour = {
        "above": (make_rule_cases.METAL2, 0.0, 1.23, 5.0, 1.43),
        "below": (make_rule_cases.METAL2, 0.0, -0.43, 5.0, -0.23),
    }
    if side in ("left", "right"):
        wide = (make_rule_cases.METAL2, 0.0, 0.0, 1.0, 5.0)
        neighbour = {
            "left": (make_rule_cases.METAL2, -0.43, 0.0, -0.23, 5.0),
            "right": (make_rule_cases.METAL2, 1.23, 0.0, 1.43, 5.0),
        }
    path = tmp_path / "side.gds"
    make_rule_cases.write(path, [wide, neighbour[side]])
    code, figures = run(path)
    assert code == 0
    assert figures["wide_space_metal2"] == 1


def test_missing_gds_fails(tmp_path):
    code, figures = run(tmp_path / "none.gds")
    assert code != 0
    assert figures == {}


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    code, figures = run(path)
    assert code != 0
    assert figures == {}
