import pytest

from foster_mux import gate_level, logic

BUG_LINE = "// deliberate test bug: {}\n"


def planted(tmp_path, name, old, new):
    """A copy of the sequencer with one slip in it, written to the test's own folder."""
    text = logic.RTL.read_text()
    assert old in text, f"the RTL no longer holds {old!r}"
    path = tmp_path / f"{name}.sv"
    path.write_text(BUG_LINE.format(name) + text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    verilog, _ = gate_level.synthesise(out=tmp_path_factory.mktemp("gate_level"))
    return str(verilog)


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = int(value)
    return found


def test_bench_passes_on_the_product(tmp_path, capsys, netlist):
    assert logic.main(["bench", "--netlist", netlist, "--out", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["failures"] == 0 and found["failures_gl"] == 0
    assert found["checks"] > 10000
    assert found["checks_gl"] == found["checks"]


def test_reset_passes_on_the_product(tmp_path, capsys, netlist):
    assert logic.main(["reset", "--netlist", netlist, "--out", str(tmp_path)]) == 0
    assert figures(capsys) == {"unknown_outputs": 0, "unknown_outputs_gl": 0}


@pytest.mark.parametrize("name, old, new", [
    ("early_ready", "SETTLE_WAKE   = 6'd14", "SETTLE_WAKE   = 6'd13"),
    ("short_reload", "SETTLE_SWITCH = 6'd5", "SETTLE_SWITCH = 6'd4"),
    ("ungated_ready", "assign ready = ready_q && !change;", "assign ready = ready_q;"),
    ("short_sleep", "SLEEP_CYCLES  = 4'd8", "SLEEP_CYCLES  = 4'd7"),
    ("late_sel", "sel_next   = ota_next ? 4'b0001 << ch", "sel_next   = ota_next ? 4'b0001 << channel"),
    ("sel_at_connect", "sel_next   = ota_next ?", "sel_next   = out_next ?"),
])
def test_planted_bug_is_counted(tmp_path, capsys, netlist, name, old, new):
    rtl = planted(tmp_path, name, old, new)
    assert logic.main(["bench", "--rtl", str(rtl), "--netlist", netlist, "--out", str(tmp_path / "out")]) == 0
    assert figures(capsys)["failures"] > 0


def test_planted_bug_is_counted_at_gate_level(tmp_path, capsys):
    rtl = planted(tmp_path, "early_ready", "SETTLE_WAKE   = 6'd14", "SETTLE_WAKE   = 6'd13")
    verilog, _ = gate_level.synthesise(rtl, tmp_path / "gate_level")
    assert logic.main(["bench", "--netlist", str(verilog), "--out", str(tmp_path / "out")]) == 0
    found = figures(capsys)
    assert found["failures"] == 0
    assert found["failures_gl"] > 0


def test_unreset_register_is_unknown(tmp_path, capsys, netlist):
    rtl = planted(tmp_path, "unreset_ready", "      ready_q <= 1'b0;\n", "")
    assert logic.main(["reset", "--rtl", str(rtl), "--netlist", netlist, "--out", str(tmp_path / "out")]) == 0
    assert figures(capsys)["unknown_outputs"] > 0


def test_unreset_register_is_unknown_at_gate_level(tmp_path, capsys):
    rtl = planted(tmp_path, "unreset_ready", "      ready_q <= 1'b0;\n", "")
    verilog, _ = gate_level.synthesise(rtl, tmp_path / "gate_level")
    assert logic.main(["reset", "--rtl", str(rtl), "--netlist", str(verilog), "--out", str(tmp_path / "out")]) == 0
    found = figures(capsys)
    assert found["unknown_outputs"] > 0
    assert found["unknown_outputs_gl"] > 0


@pytest.mark.parametrize("action", ["bench", "reset"])
def test_missing_netlist_fails(tmp_path, action):
    assert logic.main([action, "--netlist", str(tmp_path / "absent.v"), "--out", str(tmp_path)]) != 0


@pytest.mark.parametrize("action", ["build", "bench", "reset"])
def test_missing_source_fails(tmp_path, netlist, action):
    assert logic.main([action, "--rtl", str(tmp_path / "absent.sv"), "--netlist", netlist,
                       "--out", str(tmp_path)]) != 0


@pytest.mark.parametrize("action", ["build", "bench"])
def test_broken_source_fails(tmp_path, netlist, action):
    rtl = planted(tmp_path, "broken", "endmodule", "endmodul")
    assert logic.main([action, "--rtl", str(rtl), "--netlist", netlist, "--out", str(tmp_path / "out")]) != 0


def test_bench_without_figures_fails(tmp_path, netlist):
    bench = tmp_path / "silent.sv"
    bench.write_text("`timescale 1ns/1ps\nmodule seq_bench;\n  initial $finish;\nendmodule\n")
    assert logic.main(["bench", "--bench", str(bench), "--netlist", netlist, "--out", str(tmp_path)]) != 0


def test_bench_that_stops_fails(tmp_path, netlist):
    bench = tmp_path / "fatal.sv"
    bench.write_text("`timescale 1ns/1ps\nmodule seq_bench;\n"
                     "  initial begin $display(\"failures = 0\"); $display(\"checks = 1\"); $fatal(1); end\n"
                     "endmodule\n")
    assert logic.main(["bench", "--bench", str(bench), "--netlist", netlist, "--out", str(tmp_path)]) != 0


def test_build_writes_one_image(tmp_path):
    assert logic.main(["build", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "sequencer.vvp").is_file()
