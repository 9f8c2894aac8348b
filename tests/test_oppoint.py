import pytest

from foster_mux import oppoint

GMIN = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 1
input_nv = 26.968
"""

FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows : 1
input_nv = 24.217
"""

FAILED = """Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""


def test_gmin_stepping_is_a_real_point():
    assert oppoint.op_fallback(GMIN) == 0


def test_transient_fallback_is_flagged():
    assert oppoint.op_fallback(FALLBACK) == 1


def test_failed_point_is_an_error():
    with pytest.raises(oppoint.LogError):
        oppoint.op_fallback(FAILED)


def test_log_without_analysis_is_an_error():
    with pytest.raises(oppoint.LogError):
        oppoint.op_fallback("Circuit: * run at tt\n")


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oppoint.main([]) == 1


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(FALLBACK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oppoint.main([]) == 0
    assert capsys.readouterr().out.strip() == "op_fallback = 1"
