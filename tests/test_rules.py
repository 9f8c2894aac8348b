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


# EACH RULE JUST INSIDE, JUST OUTSIDE AND AT TWICE ITS VALUE
# A slip that doubles a distance, reads the wrong layer or takes the wrong bar moves one of these.

LAYERS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}
# (layer, wide line width, run, neighbour width, rule)
BARS = [("metal1", 0.5, 5.0, 0.2, 0.22), ("metal2", 1.0, 5.0, 0.2, 0.24), ("metal3", 1.0, 5.0, 0.2, 0.24),
        ("metal4", 1.0, 5.0, 0.2, 0.24), ("metal5", 1.0, 5.0, 0.2, 0.24), ("metal3", 12.0, 12.0, 0.2, 0.6),
        ("topmetal2", 6.0, 60.0, 2.0, 5.0)]
MARGIN = 0.01


@pytest.mark.parametrize("layer, width, run_um, neighbour, rule", BARS)
@pytest.mark.parametrize("where, expected", [("inside", 0), ("outside", 1), ("twice", 0)])
def test_spacing_around_each_bar(tmp_path, layer, width, run_um, neighbour, rule, where, expected):
    space = {"inside": rule + MARGIN, "outside": rule - MARGIN, "twice": 2 * rule - MARGIN}[where]
    path = tmp_path / "bar.gds"
    make_rule_cases.write(path, make_rule_cases.pair(LAYERS[layer], width, space, run_um, neighbour=neighbour))
    code, figures = run(path)
    assert code == 0
    assert figures[f"wide_space_{layer}"] == expected
    assert figures["wide_space_violations"] == expected


@pytest.mark.parametrize("distance, fails", [(rules.LU_B_UM - 0.1, False), (rules.LU_B_UM + 0.1, True),
                                             (2 * rules.LU_B_UM, True)])
def test_latchup_around_the_rule(tmp_path, distance, fails):
    # N+ in line with a tie, so its far end lies distance from the tie's edge
    cases = make_rule_cases
    path = tmp_path / "lu.gds"
    cases.write(path, cases.tie(-2, 0, -1, 1) + [(cases.ACTIV, 0, 0, distance - 1, 1)])
    code, figures = run(path)
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.06)
    assert (figures["lu_b_max_um"] > rules.LU_B_UM) == fails


def test_worst_over_several_blocks_in_either_order(cases):
    for order in ([cases / "rules_lu_pass.gds", cases / "rules_lu_fail.gds"],
                  [cases / "rules_lu_fail.gds", cases / "rules_lu_pass.gds"]):
        result = subprocess.run([sys.executable, "-m", "foster_mux.rules", *map(str, order)],
                                capture_output=True, text=True, cwd=Path(__file__).parent.parent)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        assert result.returncode == 0
        assert float(figures["lu_b_max_um"]) == pytest.approx(31.0, abs=0.05)
    both = subprocess.run([sys.executable, "-m", "foster_mux.rules", str(cases / "rules_metal_fail.gds"),
                           str(cases / "rules_metal_fail.gds")], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)
    assert "wide_space_violations = 8" in both.stdout


def test_one_missing_block_fails_the_whole(cases, tmp_path):
    result = subprocess.run([sys.executable, "-m", "foster_mux.rules", str(cases / "rules_lu_pass.gds"),
                             str(tmp_path / "none.gds")], capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert "lu_b_max_um" not in result.stdout
