import pytest

from foster_mux import gate_level, logic

BUG_LINE = "// deliberate test bug: {}\n"


def planted(tmp_path, name, old, new):
    """A copy of the sequencer with one slip in it, written to the test's own folder."""
    text = logic.RTL.read_text()
    assert text.count(old) >= 1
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
    ("early_ready", "6'd22 : 6'd14", "6'd22 : 6'd13"),
    ("short_reload", "6'd6 : 6'd5", "6'd6 : 6'd4"),
    ("ungated_ready", "assign ready = ready_q && !fresh;", "assign ready = ready_q;"),
    ("short_sleep", "SLEEP_CYCLES  = 4'd8", "SLEEP_CYCLES  = 4'd7"),
    ("late_sel", "sel_next   = ota_next ? 4'b0001 << ch", "sel_next   = ota_next ? 4'b0001 << channel"),
    ("sel_at_connect", "sel_next   = ota_next ?", "sel_next   = out_next ?"),
])
def test_planted_bug_is_counted(tmp_path, capsys, netlist, name, old, new):
    rtl = planted(tmp_path, name, old, new)
    assert logic.main(["bench", "--rtl", str(rtl), "--netlist", netlist, "--out", str(tmp_path / "out")]) == 0
    assert figures(capsys)["failures"] > 0


def test_planted_bug_is_counted_at_gate_level(tmp_path, capsys):
    rtl = planted(tmp_path, "early_ready", "6'd22 : 6'd14", "6'd22 : 6'd13")
    verilog, _ = gate_level.synthesise(rtl, tmp_path / "gate_level")
    assert logic.main(["bench", "--netlist", str(verilog), "--out", str(tmp_path / "out")]) == 0
    found = figures(capsys)
    assert found["failures"] == 0
    assert found["failures_gl"] > 0


def test_unreset_register_is_unknown(tmp_path, capsys, netlist):
    rtl = planted(tmp_path, "unreset_ready", "      ready_q  <= 1'b0;\n", "")
    assert logic.main(["reset", "--rtl", str(rtl), "--netlist", netlist, "--out", str(tmp_path / "out")]) == 0
    assert figures(capsys)["unknown_outputs"] > 0


def test_unreset_register_is_unknown_at_gate_level(tmp_path, capsys):
    rtl = planted(tmp_path, "unreset_ready", "      ready_q  <= 1'b0;\n", "")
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


# DIFFERENTIAL MODE

@pytest.fixture(scope="module")
def fd_netlist(tmp_path_factory):
    verilog, _ = gate_level.synthesise(logic.MODES["differential"].sources,
                                       tmp_path_factory.mktemp("fd_gate_level"), top="fd_sequencer")
    return str(verilog)


def fd_bench(tmp_path, netlist, core=logic.RTL, action="bench"):
    return logic.main([action, "--mode", "differential", "--rtl", str(core), str(logic.FD_RTL),
                       "--netlist", netlist, "--out", str(tmp_path)])


def test_differential_bench_passes_on_the_product(tmp_path, capsys, fd_netlist):
    assert fd_bench(tmp_path, fd_netlist) == 0
    found = figures(capsys)
    assert found["failures"] == 0 and found["failures_gl"] == 0
    assert found["checks"] > 100000
    assert found["checks_gl"] == found["checks"]
    assert (tmp_path / "fd_seq_bench.log").is_file()


def test_differential_reset_passes_on_the_product(tmp_path, capsys, fd_netlist):
    assert fd_bench(tmp_path, fd_netlist, action="reset") == 0
    assert figures(capsys) == {"unknown_outputs": 0, "unknown_outputs_gl": 0}


@pytest.mark.parametrize("name, old, new", [
    ("long_track", "TRACK_CYCLES  = 7'd2", "TRACK_CYCLES  = 7'd3"),
    ("long_hold", "HOLD_CYCLES   = 7'd80", "HOLD_CYCLES   = 7'd81"),
    ("ungated_sample", "assign ready = ready_q && !fresh;", "assign ready = ready_q && !change;"),
    ("late_phase_enable", "          ph_next    = 1'b0;\n          track_next = 1'b0;\n", "          track_next = 1'b0;\n"),
    ("no_reload_at_hold_limit", "if ((fresh || expired) && settle_next", "if (fresh && settle_next"),
    ("no_track_on_sample", "end else if (fresh || expired) begin", "end else if (change || expired) begin"),
    ("early_ready", "DIFFERENTIAL ? 6'd22", "DIFFERENTIAL ? 6'd21"),
    ("short_wake_track", "TRACK_WAKE    = 7'd10", "TRACK_WAKE    = 7'd9"),
    ("short_reload", "DIFFERENTIAL ? 6'd6", "DIFFERENTIAL ? 6'd5"),
    ("no_equalise_on_a_new_track", "equalise_next = 1'b1;\n              span_next     = (track",
     "span_next     = (track"),
    ("write_cuts_the_wake_track", "(track && span >= TRACK_CYCLES) ? span - 7'd1 : TRACK_CYCLES - 7'd1",
     "TRACK_CYCLES - 7'd1"),
])
def test_differential_planted_bug_is_counted(tmp_path, capsys, fd_netlist, name, old, new):
    core = planted(tmp_path, name, old, new)
    assert fd_bench(tmp_path / "out", fd_netlist, core) == 0
    assert figures(capsys)["failures"] > 0


def test_differential_unreset_register_is_unknown(tmp_path, capsys, fd_netlist):
    core = planted(tmp_path, "unreset_track", "      track    <= 1'b0;\n", "")
    assert fd_bench(tmp_path / "out", fd_netlist, core, "reset") == 0
    assert figures(capsys)["unknown_outputs"] > 0


def test_single_ended_bench_ignores_the_differential_logic(tmp_path, capsys, netlist):
    core = planted(tmp_path, "long_hold", "HOLD_CYCLES   = 7'd80", "HOLD_CYCLES   = 7'd3")
    assert logic.main(["bench", "--rtl", str(core), "--netlist", netlist, "--out", str(tmp_path / "out")]) == 0
    assert figures(capsys)["failures"] == 0


def test_differential_build_writes_its_own_image(tmp_path):
    assert logic.main(["build", "--mode", "differential", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "fd_sequencer.vvp").is_file()
    assert not (tmp_path / "sequencer.vvp").exists()


def test_differential_bench_without_its_top_fails(tmp_path, fd_netlist):
    assert logic.main(["bench", "--mode", "differential", "--rtl", str(logic.RTL),
                       "--netlist", fd_netlist, "--out", str(tmp_path)]) != 0
