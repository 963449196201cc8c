import os
from pathlib import Path

import pytest

from fidra import liberty
from fidra.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "liberty"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_lib():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty can't be read"
    return Path(root) / KIT_LIB


def arc(library, cell, pin, related, number=0):
    timings = [timing for timing in liberty.timings(liberty.pins(liberty.cell(library, cell))[pin])
               if liberty.related_pins(timing) == [related]]
    return timings[number]


# HAND-WRITTEN LIBRARY

def test_groups_and_attributes():
    library = liberty.read(CASES / "distinct.lib")
    assert (library.kind, library.names) == ("library", ["fidra_probe_typ"])
    assert library.get("time_unit") == "1ns"
    assert library.attribute("capacitive_load_unit").values == ["1", "pf"]
    assert list(liberty.cells(library)) == ["fidra_maj3_1", "fidra_celem_1", "fidra_fill_1", "fidra_fill_2"]
    assert liberty.cell(library, "fidra_fill_2").get("area") == "4.838"


def test_comments_are_skipped():
    celem = liberty.cell(liberty.read(CASES / "distinct.lib"), "fidra_celem_1")
    assert list(celem.simple) == ["area"]


def test_pin_group_of_several_names():
    pins = liberty.pins(liberty.cell(liberty.read(CASES / "distinct.lib"), "fidra_maj3_1"))
    assert list(pins) == ["A", "B", "C", "Y"]
    assert pins["A"] is pins["C"]


def test_statetable_and_state_function():
    celem = liberty.cell(liberty.read(CASES / "distinct.lib"), "fidra_celem_1")
    statetable = celem.children("statetable")[0]
    assert statetable.names == ["A B", "IQ"]
    assert [row.strip() for row in statetable.get("table").split(",")] == ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]
    assert liberty.pins(celem)["Y"].get("state_function") == "IQ"


def test_rows_run_along_index_1():
    library = liberty.read(CASES / "distinct.lib")
    table = liberty.table(arc(library, "fidra_maj3_1", "Y", "A").children("cell_rise")[0])
    assert table.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert table.indices == [[0.01, 0.1, 1.0], [0.001, 0.01, 0.1, 0.3]]
    assert table.values == [[0.111, 0.112, 0.113, 0.114], [0.121, 0.122, 0.123, 0.124], [0.131, 0.132, 0.133, 0.134]]


def test_indices_from_the_template():
    library = liberty.read(CASES / "distinct.lib")
    table = liberty.table(arc(library, "fidra_celem_1", "Y", "B").children("cell_fall")[0])
    assert table.variables == ["total_output_net_capacitance", "input_net_transition"]
    assert table.indices == [[0.001, 0.01, 0.1, 0.3], [0.01, 0.1, 1.0]]
    assert table.values[3] == [1.241, 1.242, 1.243]


def test_scalar_table():
    library = liberty.read(CASES / "distinct.lib")
    power = liberty.pins(liberty.cell(library, "fidra_celem_1"))["Y"].children("internal_power")[0]
    assert liberty.table(power.children("rise_power")[0]).values == [[0.5]]


def test_missing_cell():
    with pytest.raises(LibertyError, match="distinct.lib: the library fidra_probe_typ has no cell fidra_dly_1"):
        liberty.cell(liberty.read(CASES / "distinct.lib"), "fidra_dly_1")


# GARBLED FILES

@pytest.mark.parametrize("case, line, message", [
    ("unclosed_cell", 4, r"cell \(second\) stands inside cell \(probe\) opened at line 2"),
    ("unclosed_library", 5, r"library \(garbled\) opened at line 1 has no closing '}'"),
    ("extra_brace", 6, "this '}' closes no group"),
    ("open_string", 4, "the string opened here is not closed"),
    ("open_comment", 2, "the comment opened here is not closed"),
    ("no_semicolon", 3, "the attribute area has no ';'"),
    ("complex_no_semicolon", 2, "the attribute capacitive_load_unit has no ';'"),
])
def test_garbled_syntax(case, line, message):
    with pytest.raises(LibertyError, match=rf"{case}\.lib:{line}: {message}"):
        liberty.read(CASES / f"{case}.lib")


@pytest.mark.parametrize("case, line, message", [
    ("short_row", 20, "the values of cell_rise come in rows of 3, 2, where its indices make 2 rows of 3"),
    ("extra_row", 20, "the values of cell_rise come in rows of 3, 3, 3, where its indices make 2 rows of 3"),
    ("own_index", 21, "the values of cell_rise come in rows of 3, 3, where its indices make 2 rows of 2"),
    ("not_number", 20, "values holds '0.12x', which is not a number"),
    ("no_template", 19, "cell_rise names the template delay_9x9, which the library does not define"),
])
def test_garbled_table(case, line, message):
    library = liberty.read(CASES / f"{case}.lib")
    with pytest.raises(LibertyError, match=rf"{case}\.lib:{line}: {message}"):
        liberty.table(arc(library, "probe", "Y", "A").children("cell_rise")[0])


def test_a_pin_stated_twice_fails():
    library = liberty.read(CASES / "doubled_pin.lib")
    with pytest.raises(LibertyError, match=r"doubled_pin\.lib:11: cell \(probe\) already has the pin A at line 4"):
        liberty.pins(liberty.cell(library, "probe"))


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib is missing"):
        liberty.read(tmp_path / "absent.lib")


def test_two_libraries(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text("library (one) {\n}\nlibrary (two) {\n}\n")
    with pytest.raises(LibertyError, match="holds 2 library groups"):
        liberty.read(path)


# KIT LIBRARY

def test_kit_cells_copied():
    library = liberty.read(FIXTURES / "kit_typ.lib")
    assert list(liberty.cells(library)) == ["sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_nand2_1"]
    table = liberty.table(arc(library, "sg13g2_inv_1", "Y", "A").children("cell_rise")[0])
    assert (table.values[0][0], table.values[1][1], table.values[6][6]) == (0.0205647, 0.127379, 2.05537)
    assert [len(index) for index in table.indices] == [7, 7]
    nand = liberty.pins(liberty.cell(library, "sg13g2_nand2_1"))["Y"]
    assert [liberty.related_pins(timing) for timing in liberty.timings(nand)] == [["A"], ["B"]]


def test_kit_library_whole():
    library = liberty.read(kit_lib())
    assert library.names == ["sg13g2_stdcell_typ_1p20V_25C"]
    assert len(liberty.cells(library)) == 84
    table = liberty.table(arc(library, "sg13g2_inv_1", "Y", "A").children("cell_rise")[0])
    assert table.values[0][0] == 0.0205647
    statetable = liberty.cell(library, "sg13g2_lgcp_1").children("statetable")[0]
    assert statetable.names == ["CLK GATE", "int_GATE"]
