from pathlib import Path

import pytest

from fidra import access
from fidra.rules import ROOT, load

RULES = load()
LEFS = sorted(ROOT.glob("cells/*/*.lef"))


def lef(tmp_path, pin_lines, size="0.96 BY 5.04"):
    text = "\n".join(["MACRO probe", f"  SIZE {size} ;", "  PIN A", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;",
                      *pin_lines, "    END", "  END A", "END probe"])
    path = tmp_path / "probe.lef"
    path.write_text(text + "\n")
    return path


# COMMITTED CELLS

@pytest.mark.parametrize("path", LEFS, ids=[path.stem for path in LEFS])
def test_every_signal_pin_has_an_on_grid_via_place(path):
    assert access.missing(path, RULES) == []


# LIMITS

def test_a_pin_wide_enough_for_the_via_has_a_place(tmp_path):
    # Via1 0.19 um with 0.01 um on the sides and 0.05 um endcaps, at x 0.24 and y 1.89.
    path = lef(tmp_path, ["        RECT 0.095 1.785 0.385 1.995 ;"])
    assert access.missing(path, RULES) == []


def test_a_pin_one_grid_step_too_short_has_none(tmp_path):
    path = lef(tmp_path, ["        RECT 0.1 1.785 0.385 1.995 ;"])
    assert access.missing(path, RULES) == ["A"]


def test_a_pin_one_grid_step_too_narrow_has_none(tmp_path):
    path = lef(tmp_path, ["        RECT 0.095 1.79 0.385 1.995 ;"])
    assert access.missing(path, RULES) == ["A"]


def test_a_tall_pin_holds_the_via_with_endcaps_above_and_below(tmp_path):
    path = lef(tmp_path, ["        RECT 0.135 1.745 0.345 2.035 ;"])
    assert access.missing(path, RULES) == []


def test_two_rectangles_that_join_hold_the_via_in_either_order(tmp_path):
    left, right = "        RECT 0.095 1.785 0.24 1.995 ;", "        RECT 0.24 1.785 0.385 1.995 ;"
    assert access.missing(lef(tmp_path, [left, right]), RULES) == []
    assert access.missing(lef(tmp_path, [right, left]), RULES) == []


def test_two_rectangles_with_a_gap_hold_none_in_either_order(tmp_path):
    left, right = "        RECT 0.095 1.785 0.235 1.995 ;", "        RECT 0.24 1.785 0.385 1.995 ;"
    assert access.missing(lef(tmp_path, [left, right]), RULES) == ["A"]
    assert access.missing(lef(tmp_path, [right, left]), RULES) == ["A"]


# BAD INPUT

def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(access.AccessError, match="SIZE"):
        access.missing(tmp_path / "none.lef", RULES)


def test_a_garbled_rectangle_fails(tmp_path):
    with pytest.raises(access.AccessError, match="can't read"):
        access.missing(lef(tmp_path, ["        RECT 0.095 one 0.385 1.995 ;"]), RULES)


def test_an_empty_rectangle_fails(tmp_path):
    with pytest.raises(access.AccessError, match="empty"):
        access.missing(lef(tmp_path, ["        RECT 0.385 1.785 0.095 1.995 ;"]), RULES)


def test_a_pin_without_end_fails(tmp_path):
    path = tmp_path / "cut.lef"
    path.write_text("MACRO probe\n  SIZE 0.96 BY 5.04 ;\n  PIN A\n    USE SIGNAL ;\n")
    with pytest.raises(access.AccessError, match="no END"):
        access.missing(path, RULES)


def test_main_reports_a_pin_without_a_place(tmp_path, capsys):
    path = lef(tmp_path, ["        RECT 0.1 1.785 0.385 1.995 ;"])
    assert access.main([str(path)]) == 1
    assert "pin A has no Via1 place" in capsys.readouterr().out
