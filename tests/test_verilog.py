from pathlib import Path

import pytest

from fidra import liberty, verilog
from fidra.rules import ROOT
from fidra.verilog import VerilogError, main, model

LIBERTY = Path(__file__).resolve().parent / "cases" / "liberty"
CASES = Path(__file__).resolve().parent / "cases" / "verilog"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "liberty"
DISTINCT = LIBERTY / "distinct.lib"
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


def edited(tmp_path, old, new):
    text = DISTINCT.read_text()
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
