import shutil
import subprocess
from pathlib import Path

import pytest

from fidra import liberty, verilog
from fidra.rules import ROOT
from fidra.verilog import VerilogError, main, model

LIBERTY = Path(__file__).resolve().parent / "cases" / "liberty"
CASES = Path(__file__).resolve().parent / "cases" / "verilog"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "liberty"
DISTINCT = LIBERTY / "distinct.lib"
FLOP = CASES / "flip_flop.lib"
COMMENT = "    // Delays written by python -m fidra.verilog from the Liberty fidra_probe_typ at the second slew and load.\n"


def committed(cell):
    return ROOT / "cells" / cell / f"{cell}.v"


def block(*paths):
    return "  specify\n" + COMMENT + "".join(f"    {path};\n" for path in paths) + "  endspecify\n"


def specify(text):
    return text[text.index("  specify\n"):text.index("endmodule")]


def written(tmp_path, *cells, lib=DISTINCT, source=None):
    arguments = ["--lib", str(lib), "--out", str(tmp_path / "{cell}.v"), *cells]
    assert main(arguments + (["--source", str(source)] if source else [])) == 0
    return [(tmp_path / f"{cell}.v").read_text() for cell in cells]


def fails(capsys, tmp_path, message, *cells, lib=DISTINCT, source=None):
    arguments = ["--lib", str(lib), "--out", str(tmp_path / "out" / "{cell}.v"), *cells]
    assert main(arguments + (["--source", str(source)] if source else [])) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def edited(tmp_path, old, new, lib=DISTINCT):
    text = lib.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# DELAYS PICKED FROM THE TABLES

def test_majority_delays(tmp_path):
    [text] = written(tmp_path, "fidra_maj3_1")
    assert specify(text) == block("(A => Y) = (0.122, 0.222)", "(B => Y) = (0.322, 0.422)", "(C => Y) = (0.522, 0.522)")


def test_celem_delays_from_a_load_first_template(tmp_path):
    [text] = written(tmp_path, "fidra_celem_1")
    assert specify(text) == block("(A => Y) = (0.722, 0.822)", "(B => Y) = (1.122, 1.222)")


# The chosen point lies on the diagonal of the grid, where a slew and a load taken for each other give the same entry,
# so these move it off the diagonal.
@pytest.mark.parametrize("point, majority, celem", [
    ((0, 2), "(A => Y) = (0.113, 0.213)", "(A => Y) = (0.731, 0.831)"),
    ((2, 0), "(A => Y) = (0.131, 0.231)", "(A => Y) = (0.713, 0.813)"),
])
def test_point_along_each_axis(tmp_path, monkeypatch, point, majority, celem):
    monkeypatch.setattr(verilog, "POINT", point)
    texts = written(tmp_path, "fidra_maj3_1", "fidra_celem_1")
    assert [specify(text).splitlines()[2].strip() for text in texts] == [f"{majority};", f"{celem};"]


@pytest.mark.parametrize("dropped, delays", [("cell_fall", "(0.122, 0.122)"), ("cell_rise", "(0.222, 0.222)")])
def test_one_table_gives_both_edges(tmp_path, dropped, delays):
    text = DISTINCT.read_text()
    start = text.index(f"        {dropped} (slew_by_load)")
    end = text.index("        }\n", start) + len("        }\n")
    lib = tmp_path / "one_edge.lib"
    lib.write_text(text[:start] + text[end:])
    [text] = written(tmp_path, "fidra_maj3_1", lib=lib)
    assert f"(A => Y) = {delays};" in text


def test_kit_inverter(tmp_path):
    [text] = written(tmp_path, "sg13g2_inv_1", lib=FIXTURES / "kit_typ.lib", source=CASES / "{cell}.v")
    assert "    (A => Y) = (0.127, 0.118);\n  endspecify\nendmodule\n" in text


# HAND-WRITTEN PART

def test_hand_written_part_kept(tmp_path):
    [text] = written(tmp_path, "fidra_maj3_1")
    path = committed("fidra_maj3_1")
    source = "".join(verilog.without_specify(path, path.read_text().splitlines(keepends=True)))
    assert text.replace("\n" + specify(text), "") == source


def test_old_specify_block_replaced(tmp_path):
    source = tmp_path / "fidra_maj3_1.v"
    source.write_text((CASES / "old_specify.v").read_text().replace("  specify\n    (A => Y) = (1.0, 1.0);\n  endspecify\n\n", ""))
    [clean] = written(tmp_path / "clean", "fidra_maj3_1", source=source)
    [text] = written(tmp_path / "old", "fidra_maj3_1", source=CASES / "old_specify.v")
    assert text == clean
    assert text.count("specify\n") == 2


def test_idempotent(tmp_path):
    cells = ["fidra_maj3_1", "fidra_celem_1", "fidra_fill_1", "fidra_fill_2"]
    first = written(tmp_path / "first", *cells)
    second = written(tmp_path / "second", *cells, source=tmp_path / "first" / "{cell}.v")
    assert second == first


@pytest.mark.parametrize("cell", ["fidra_fill_1", "fidra_fill_2"])
def test_fill_cells_unchanged(tmp_path, cell):
    [text] = written(tmp_path, cell)
    assert text == committed(cell).read_text()


# REFUSALS

def test_cell_missing_from_liberty(capsys, tmp_path):
    (tmp_path / "src").mkdir()
    (tmp_path / "src" / "fidra_maj3_1.v").write_text(committed("fidra_maj3_1").read_text())
    (tmp_path / "src" / "fidra_dly_1.v").write_text((CASES / "probe.v").read_text().replace("probe", "fidra_dly_1"))
    fails(capsys, tmp_path, "the library fidra_probe_typ has no cell fidra_dly_1", "fidra_maj3_1", "fidra_dly_1",
          source=tmp_path / "src" / "{cell}.v")


def test_missing_model(capsys, tmp_path):
    fails(capsys, tmp_path, "absent_fidra_maj3_1.v is missing", "fidra_maj3_1", source=tmp_path / "absent_{cell}.v")


def test_model_without_endmodule(capsys, tmp_path):
    source = tmp_path / "fidra_maj3_1.v"
    source.write_text(committed("fidra_maj3_1").read_text().replace("endmodule\n", ""))
    fails(capsys, tmp_path, "fidra_maj3_1.v has 0 endmodule lines", "fidra_maj3_1", source=source)


def test_specify_without_end(capsys, tmp_path):
    source = tmp_path / "fidra_maj3_1.v"
    source.write_text((CASES / "old_specify.v").read_text().replace("  endspecify\n", ""))
    fails(capsys, tmp_path, "fidra_maj3_1.v:8: the specify block opened here has no endspecify", "fidra_maj3_1", source=source)


def test_one_load(capsys, tmp_path):
    fails(capsys, tmp_path, "one_load.lib:19: cell_rise of probe from A to Y has 1 point on its total_output_net_capacitance axis, "
          "where we take point 2", "probe", lib=LIBERTY / "one_load.lib", source=CASES / "probe.v")


def test_two_points_suffice(tmp_path):
    text = (LIBERTY / "one_load.lib").read_text()
    for old, new in (('index_2 ("0.001")', 'index_2 ("0.001, 0.01")'), ('"0.111"', '"0.111, 0.112"'), ('"0.121"', '"0.121, 0.122"')):
        text = text.replace(old, new)
    lib = tmp_path / "two_loads.lib"
    lib.write_text(text)
    [text] = written(tmp_path, "probe", lib=lib, source=CASES / "probe.v")
    assert "    (A => Y) = (0.122, 0.122);\n" in text


def test_negative_delay(capsys, tmp_path):
    lib = edited(tmp_path, "0.221, 0.222", "0.221, -0.222")
    fails(capsys, tmp_path, "cell_fall of fidra_maj3_1 from A to Y is -0.222 at the point we take", "fidra_maj3_1", lib=lib)


@pytest.mark.parametrize("kind", ["rising_edge", "setup_rising", "hold_rising", "combinational_rise"])
def test_other_timing_types(capsys, tmp_path, kind):
    lib = edited(tmp_path, "timing_type : combinational;", f"timing_type : {kind};")
    fails(capsys, tmp_path, f"edited.lib:32: fidra_maj3_1 has a timing group of type {kind} on pin Y, "
          "where we write only combinational arcs", "fidra_maj3_1", lib=lib)


def test_two_unconditional_groups_of_one_path(capsys, tmp_path):
    lib = edited(tmp_path, '        when : "A&!C";\n', "")
    fails(capsys, tmp_path, "the path from B to Y has 2 timing groups (lines 61, 84) and 2 of them without a when condition",
          "fidra_maj3_1", lib=lib)


def test_other_time_unit(capsys, tmp_path):
    lib = edited(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ps";')
    fails(capsys, tmp_path, "edited.lib:4: the library's time_unit is 1ps, where we read 1ns", "fidra_maj3_1", lib=lib)


def test_port_missing_from_model(capsys, tmp_path):
    source = tmp_path / "fidra_maj3_1.v"
    source.write_text(committed("fidra_maj3_1").read_text().replace("(Y, A, B, C)", "(Y, A, B)"))
    fails(capsys, tmp_path, "the Liberty times fidra_maj3_1 from C to Y, and the module has no port C", "fidra_maj3_1", source=source)


def test_model_of_another_cell(capsys, tmp_path):
    fails(capsys, tmp_path, "holds the module fidra_celem_1, not fidra_maj3_1", "fidra_maj3_1", source=committed("fidra_celem_1"))


def test_model_without_timescale(capsys, tmp_path):
    source = tmp_path / "fidra_maj3_1.v"
    source.write_text(committed("fidra_maj3_1").read_text().replace("`timescale 1ns/10ps\n", ""))
    fails(capsys, tmp_path, "has no `timescale of 1ns", "fidra_maj3_1", source=source)


def test_garbled_liberty(capsys, tmp_path):
    fails(capsys, tmp_path, "short_row.lib:20: the values of cell_rise come in rows of 3, 2", "probe",
          lib=LIBERTY / "short_row.lib", source=CASES / "probe.v")


def test_model_error_names_the_file():
    with pytest.raises(VerilogError, match="probe.v holds the module probe, not fidra_maj3_1"):
        model(CASES / "probe.v", liberty.read(DISTINCT), "fidra_maj3_1")


# FLIP-FLOP

FLOP_BLOCK = (
    "  specify\n"
    "    // Delays and limits written by python -m fidra.verilog from the Liberty fidra_typ_1p20V_25C at the second slews and load, "
    "setup and hold for the worse D edge.\n"
    "    (posedge CLK => (Q +: D)) = (0.334, 0.338);\n"
    "    $setuphold(posedge CLK, D, 0.420, 0.041);\n"
    "    // Yosys refuses $width, so it reads the block without the pulse widths.\n"
    "    `ifndef YOSYS\n"
    "    $width(posedge CLK, 0.211);\n"
    "    $width(negedge CLK, 0.196);\n"
    "    `endif\n"
    "  endspecify\n")


def flop(tmp_path, lib=FLOP, source=CASES / "{cell}.v"):
    [text] = written(tmp_path, "fidra_dtmr_1", lib=lib, source=source)
    return text


def flop_fails(capsys, tmp_path, message, lib):
    fails(capsys, tmp_path, message, "fidra_dtmr_1", lib=lib, source=CASES / "{cell}.v")


def timing_span(text, kind):
    """Where the timing group of that type starts and ends in the text of the case."""
    start = text.rindex("      timing () {\n", 0, text.index(f"timing_type : {kind};"))
    return start, text.index("\n      }\n", start) + len("\n      }\n")


def table_span(text, kind, table):
    start, end = timing_span(text, kind)
    first = text.index(f"        {table} (", start, end)
    return first, text.index("\n        }\n", first) + len("\n        }\n")


def rewritten(tmp_path, text):
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


def spliced(tmp_path, span, new):
    text = FLOP.read_text()
    return rewritten(tmp_path, text[:span[0]] + new + text[span[1]:])


def swapped(text, kind):
    start, end = timing_span(text, kind)
    part = text[start:end].replace("rise_constraint", "@").replace("fall_constraint", "rise_constraint").replace("@", "fall_constraint")
    return text[:start] + part + text[end:]


# At the point, setup's rise constraint is the larger and hold's fall constraint, so swapping the tables' names
# puts the larger in the other table.
@pytest.mark.parametrize("swaps", [(), ("setup_rising",), ("hold_rising",), ("setup_rising", "hold_rising")])
def test_flip_flop_block(tmp_path, swaps):
    text = FLOP.read_text()
    for kind in swaps:
        text = swapped(text, kind)
    model = flop(tmp_path, lib=rewritten(tmp_path, text))
    assert specify(model) == FLOP_BLOCK
    source = (CASES / "fidra_dtmr_1.v").read_text()
    assert model.replace("\n" + specify(model), "") == source


# The limits' point lies on the diagonal of their grid, so these move it off.
@pytest.mark.parametrize("point, setuphold, high, low", [
    ((0, 2), "$setuphold(posedge CLK, D, 0.874, -0.093)", "0.187", "0.171"),
    ((2, 0), "$setuphold(posedge CLK, D, 0.202, 0.229)", "0.391", "0.360"),
])
def test_limits_along_each_axis(tmp_path, monkeypatch, point, setuphold, high, low):
    monkeypatch.setattr(verilog, "LIMIT_POINT", point)
    lines = specify(flop(tmp_path)).splitlines()
    assert [line.strip() for line in (lines[3], lines[6], lines[7])] == [
        f"{setuphold};", f"$width(posedge CLK, {high});", f"$width(negedge CLK, {low});"]
    assert lines[2].strip() == "(posedge CLK => (Q +: D)) = (0.334, 0.338);"


def test_constraint_template_data_slew_first(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "LIMIT_POINT", (0, 2))
    text = FLOP.read_text().replace("    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n",
                                    "    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n", 1)
    assert "$setuphold(posedge CLK, D, 0.202, 0.229);\n" in flop(tmp_path, lib=rewritten(tmp_path, text))


def test_flip_flop_idempotent(tmp_path):
    first = flop(tmp_path / "first")
    assert flop(tmp_path / "second", source=tmp_path / "first" / "{cell}.v") == first


def test_flip_flop_simulates(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are not on PATH, so the model can't be simulated"
    (tmp_path / "fidra_dtmr_1.v").write_text(flop(tmp_path / "model"))
    # Each rising edge is sampled 0.2 ns after, before the clock to Q delay of 0.334 and 0.338 ns, and 0.5 ns after.
    steps = [("D = 1;", "#4 CLK = 1;", "after 1"), ("#3 D = 0;", "#3 CLK = 0;", "low, D 0"), ("", "#4 CLK = 1;", "after 0"),
             ("#3 D = 1;", "#3 CLK = 0;", "low, D 1"), ("", "#4 CLK = 1;", "after 1"), ("", "#4 CLK = 0;", "low, D 1"),
             ("#1 D = 0;", "#4 CLK = 1;", "after 0")]
    lines = [f'    {change} {edge} #0.2 $display("{note} %b", Q); #0.3 $display("{note} %b", Q);' for change, edge, note in steps]
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns/10ps", "module bench;", "  reg CLK = 0, D = 0;", "  wire Q;", "  fidra_dtmr_1 dut (.Q(Q), .D(D), .CLK(CLK));",
        "  initial begin", *lines, "    $finish;", "  end", "endmodule", ""]))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", "fidra_dtmr_1.v"],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    shown = [line for line in run.stdout.splitlines() if not line.startswith("bench.v")]
    assert shown == ["after 1 x", "after 1 1", "low, D 0 1", "low, D 0 1", "after 0 1", "after 0 0", "low, D 1 0", "low, D 1 0",
                     "after 1 0", "after 1 1", "low, D 1 1", "low, D 1 1", "after 0 1", "after 0 0"]


# The second point gives a negative hold.
@pytest.mark.parametrize("point", [(1, 1), (0, 2)])
def test_flip_flop_compiles_and_yosys_reads_it(tmp_path, monkeypatch, point):
    assert shutil.which("iverilog") and shutil.which("yosys"), "iverilog or yosys is not on PATH, so the model can't be read"
    monkeypatch.setattr(verilog, "LIMIT_POINT", point)
    path = tmp_path / "fidra_dtmr_1.v"
    path.write_text(flop(tmp_path / "model"))
    assert ("-0.093" in path.read_text()) == (point == (0, 2))
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "model.vvp"), str(path)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    script = f"read_verilog -specify {path}; select -assert-count 1 t:$specify3; select -assert-count 1 t:$specrule"
    read = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert read.returncode == 0, read.stdout + read.stderr


# FLIP-FLOP REFUSALS

@pytest.mark.parametrize("kind, pin, line", [("hold_rising", "D", 138), ("setup_rising", "D", 138), ("min_pulse_width", "CLK", 100),
                                             ("rising_edge", "Q", 204)])
def test_flip_flop_without_timing(capsys, tmp_path, kind, pin, line):
    lib = spliced(tmp_path, timing_span(FLOP.read_text(), kind), "")
    flop_fails(capsys, tmp_path, f"edited.lib:{line}: fidra_dtmr_1 has no {kind} timing group on pin {pin}", lib)


@pytest.mark.parametrize("kind, table, arc", [("setup_rising", "fall_constraint", "setup_rising of D"),
                                              ("hold_rising", "rise_constraint", "hold_rising of D"),
                                              ("min_pulse_width", "fall_constraint", "min_pulse_width of CLK")])
def test_flip_flop_without_table(capsys, tmp_path, kind, table, arc):
    lib = spliced(tmp_path, table_span(FLOP.read_text(), kind, table), "")
    flop_fails(capsys, tmp_path, f"the timing group of fidra_dtmr_1 {arc} has no {table}", lib)


def test_two_unconditional_setup_groups(capsys, tmp_path):
    text = FLOP.read_text()
    start, end = timing_span(text, "setup_rising")
    lib = rewritten(tmp_path, text[:end] + text[start:end] + text[end:])
    flop_fails(capsys, tmp_path, "the path from CLK to D has 2 timing groups (lines 145, 167) and 2 of them without a when condition", lib)


ONE_SLEW = """        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.3294");
          values ("0.44127", "0.41956", "0.26104");
        }
"""
SCALAR = """        rise_constraint (scalar) {
          values ("0.41956");
        }
"""
ONE_CLOCK_SLEW = """        rise_constraint (pulse_3) {
          index_1 ("0.3294");
          values ("0.2109");
        }
"""


@pytest.mark.parametrize("kind, table, message", [
    ("setup_rising", ONE_SLEW, "rise_constraint of fidra_dtmr_1 setup_rising of D has 1 point on its constrained_pin_transition axis, "
     "where we take point 2"),
    ("hold_rising", SCALAR, "rise_constraint of fidra_dtmr_1 hold_rising of D has the axes none, "
     "where we read related_pin_transition and constrained_pin_transition"),
    ("min_pulse_width", ONE_CLOCK_SLEW, "rise_constraint of fidra_dtmr_1 min_pulse_width of CLK has 1 point on its "
     "related_pin_transition axis, where we take point 2"),
    ("setup_rising", SCALAR.replace("scalar", "pulse_3").replace('"0.41956"', '"0.35179, 0.41956, 0.26104"'),
     "rise_constraint of fidra_dtmr_1 setup_rising of D has the axes related_pin_transition, "
     "where we read related_pin_transition and constrained_pin_transition"),
])
def test_constraint_of_wrong_size(capsys, tmp_path, kind, table, message):
    lib = spliced(tmp_path, table_span(FLOP.read_text(), kind, "rise_constraint"), table)
    flop_fails(capsys, tmp_path, message, lib)


@pytest.mark.parametrize("old, new, message", [
    ('      next_state : "D";\n', "", "the ff group of fidra_dtmr_1 has no next_state"),
    ('      clocked_on : "CLK";\n', "", "the ff group of fidra_dtmr_1 has no clocked_on"),
    ('clocked_on : "CLK";', 'clocked_on : "!CLK";', 'the ff group of fidra_dtmr_1 has the clocked_on "!CLK", '
     "where we write a flip-flop clocked on the rising edge of one of its pins"),
    ('next_state : "D";', 'next_state : "!D";', 'the ff group of fidra_dtmr_1 has the next_state "!D", '
     "where we write a flip-flop that takes one of its pins"),
    ('next_state : "D";', 'next_state : "D";\n      clear : "CLK";', "the ff group of fidra_dtmr_1 has a clear, "
     "where we write a flip-flop without clear or preset"),
    ("ff (IQ, IQN)", "ff (IQ)", "the ff group of fidra_dtmr_1 names 1 variable, where an ff group names two"),
    ("    ff (IQ, IQN) {\n", '    ff (IQ2, IQN2) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }\n    ff (IQ, IQN) {\n',
     "edited.lib:100: fidra_dtmr_1 has 2 ff groups, where we write a flip-flop with one"),
    ("      direction : output;", "      direction : input;", "fidra_dtmr_1 has 0 output pins, where we write a flip-flop with one"),
    ('function : "IQ";', 'function : "IQN";', 'the output Q of fidra_dtmr_1 has the function "IQN", '
     "where we write a flip-flop whose output is its IQ"),
])
def test_ff_group_refused(capsys, tmp_path, old, new, message):
    flop_fails(capsys, tmp_path, message, edited(tmp_path, old, new, lib=FLOP))


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "fidra_dtmr_1 has a timing group of type falling_edge on pin Q, "
     "where we write a flip-flop's rising_edge, setup_rising, hold_rising and min_pulse_width arcs"),
    ("timing_type : setup_rising;", "timing_type : recovery_rising;", "type recovery_rising on pin D"),
    ("timing_type : hold_rising;", "timing_type : combinational;", "type combinational on pin D"),
    ("timing_type : rising_edge;", "timing_type : setup_rising;", "fidra_dtmr_1 has a setup_rising timing group on pin Q, "
     "where we read it on D"),
])
def test_flip_flop_timing_types(capsys, tmp_path, old, new, message):
    flop_fails(capsys, tmp_path, message, edited(tmp_path, old, new, lib=FLOP))


def test_negative_pulse_width(capsys, tmp_path):
    lib = edited(tmp_path, '"0.18671, 0.2109, 0.39051"', '"0.18671, -0.2109, 0.39051"', lib=FLOP)
    flop_fails(capsys, tmp_path, "rise_constraint of fidra_dtmr_1 min_pulse_width of CLK is -0.2109 at the point we take, "
               "and a pulse width can't be negative", lib)


def test_flip_flop_port_missing_from_model(capsys, tmp_path):
    source = tmp_path / "fidra_dtmr_1.v"
    source.write_text((CASES / "fidra_dtmr_1.v").read_text().replace("(Q, D, CLK)", "(Q, CLK)"))
    fails(capsys, tmp_path, "the Liberty times fidra_dtmr_1 from CLK to D, and the module has no port D", "fidra_dtmr_1",
          lib=FLOP, source=source)


def test_limit_related_to_another_pin(capsys, tmp_path):
    text = FLOP.read_text()
    start, end = timing_span(text, "hold_rising")
    lib = rewritten(tmp_path, text[:start] + text[start:end].replace('related_pin : "CLK";', 'related_pin : "Q";') + text[end:])
    flop_fails(capsys, tmp_path, "the hold_rising timing group of fidra_dtmr_1 on pin D is related to Q, "
               "where we read it related to the clock CLK", lib)
