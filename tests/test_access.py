import os
import re
import subprocess
from pathlib import Path

import pytest

from fidra import access
from fidra.rules import ROOT, load

RULES = load()
LEFS = sorted(ROOT.glob("cells/*/*.lef"))
CASES = Path(__file__).resolve().parent / "cases" / "access"
RULE_NAMES = ["site_width", "site_height", "track_pitch", "track_offset", "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b", "Mn_c"]

# Pin A holds one place at x 0.24, y 1.89, where the router's Metal2 pad spans 0.14 to 0.34 by 1.79 to 1.99.
PLACE = "        RECT 0.095 1.785 0.385 1.995 ;"


def lef(tmp_path, pin_lines, size="0.96 BY 5.04", extra=()):
    text = "\n".join(["MACRO probe", f"  SIZE {size} ;", "  PIN A", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;",
                      *pin_lines, "    END", "  END A", *extra, "END probe"])
    path = tmp_path / "probe.lef"
    path.write_text(text + "\n")
    return path


def obs(layer, rect):
    return ["  OBS", f"    LAYER {layer} ;", f"      RECT {rect} ;", "  END"]


def places(path, rules=RULES):
    width, _, pins, obstructions = access.read_lef(path)
    return access.points(pins["A"]["shapes"]["Metal1"], width, rules, access.blockers(pins, obstructions, "A"))


def placed(path, rules=RULES):
    return bool(places(path, rules))


def rules_with(**changes):
    return {**{name: RULES[name] for name in RULE_NAMES}, **changes}


# COMMITTED CELLS

@pytest.mark.parametrize("path", LEFS, ids=[path.stem for path in LEFS])
def test_every_signal_pin_has_two_exits(path):
    assert access.missing(path, RULES) == []


def test_openroad_finds_an_access_point_on_every_pin_of_the_flip_flop_case():
    environment = {**os.environ, "LEF_DIR": str(ROOT / "cells" / "fidra_dtmr_1")}
    result = subprocess.run(["openroad", "-exit", "-no_init", "tests/cases/pin_access/chain.tcl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    counts = dict(re.findall(r"^#(stdCellPinCnt|stdCellPinNoAp)\s*=\s*(\d+)$", result.stdout, re.MULTILINE))
    assert counts == {"stdCellPinCnt": "24", "stdCellPinNoAp": "0"}


# EXITS
# Pin A is a tall pad at x 0.24 that holds places on tracks 1.47 and 1.89. A Metal2 wire from either runs 0.14 to 0.34.

TALL = "        RECT 0.135 1.325 0.345 2.035 ;"
ABOVE = "0.0 2.3 0.96 2.5"
BELOW = "0.0 0.8 0.96 1.0"


def obstructions(*rects):
    return ["  OBS", "    LAYER Metal2 ;", *[f"      RECT {rect} ;" for rect in rects], "  END"]


def exits(path, rules=RULES):
    width, height, pins, found = access.read_lef(path)
    blocking = access.blockers(pins, found, "A")
    return access.exits(access.points(pins["A"]["shapes"]["Metal1"], width, rules, blocking), height, rules, blocking)


def test_a_pin_with_two_exits_passes(tmp_path):
    path = lef(tmp_path, [TALL])
    assert exits(path) == [(0.24, 1.47), (0.24, 1.89)]
    assert access.missing(path, RULES) == []


def test_a_pin_with_one_place_fails(tmp_path):
    path = lef(tmp_path, [PLACE])
    assert access.counts(path, RULES) == {"A": 1}
    assert access.missing(path, RULES) == ["A"]


def test_a_pin_boxed_in_above_and_below_fails(tmp_path):
    path = lef(tmp_path, [TALL], extra=obstructions(ABOVE, BELOW))
    assert places(path) == [(0.24, 1.47), (0.24, 1.89)]
    assert exits(path) == []
    assert access.missing(path, RULES) == ["A"]


@pytest.mark.parametrize("rects", [(ABOVE,), (BELOW,)], ids=["blocked_above", "blocked_below"])
def test_a_pin_open_on_one_side_keeps_its_exits(tmp_path, rects):
    assert access.missing(lef(tmp_path, [TALL], extra=obstructions(*rects)), RULES) == []


def test_a_bar_between_the_places_leaves_each_its_own_side(tmp_path):
    # Two pads on tracks 1.05 and 2.31 with a bar on track 1.68 between them: the lower leaves down, the upper up.
    pads = ["        RECT 0.135 0.905 0.345 1.195 ;", "        RECT 0.135 2.165 0.345 2.455 ;"]
    assert exits(lef(tmp_path, pads, extra=obstructions("0.0 1.58 0.96 1.78"))) == [(0.24, 1.05), (0.24, 2.31)]


@pytest.mark.parametrize("left, free", [("0.55", True), ("0.549", False)], ids=["far", "near"])
def test_the_wire_above_needs_the_metal2_space(tmp_path, left, free):
    # The wire above the upper place runs from 1.89 to the top at 0.14 to 0.34, and the shape beside it starts 0.4 um up.
    path = lef(tmp_path, [TALL], extra=obstructions(BELOW, f"{left} 2.4 0.9 4.0"))
    assert exits(path) == ([(0.24, 1.47), (0.24, 1.89)] if free else [])


@pytest.mark.parametrize("right, free", [("-0.07", True), ("-0.069", False)], ids=["far", "near"])
def test_the_wire_below_needs_the_metal2_space(tmp_path, right, free):
    path = lef(tmp_path, [TALL], extra=obstructions(ABOVE, f"-0.5 0.1 {right} 1.0"))
    assert exits(path) == ([(0.24, 1.47), (0.24, 1.89)] if free else [])


def test_a_wire_that_ends_at_the_cell_top_leaves(tmp_path):
    # A shape past the cell's top edge is another row's, and the count stops at the edge.
    path = lef(tmp_path, [TALL], extra=obstructions(BELOW, "0.0 5.25 0.96 5.45"))
    assert len(exits(path)) == 2


def test_the_pins_own_metal2_across_the_column_does_not_box_it_in(tmp_path):
    path = lef(tmp_path, [TALL, "      LAYER Metal2 ;", "        RECT 0.0 2.3 0.96 2.5 ;"], extra=obstructions(BELOW))
    assert access.missing(path, RULES) == []


def test_another_pins_metal2_across_the_column_boxes_it_in(tmp_path):
    other = ["  PIN B", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;", "        RECT 0.575 3.465 0.865 3.675 ;",
             "      LAYER Metal2 ;", f"        RECT {ABOVE} ;", "    END", "  END B"]
    assert access.counts(lef(tmp_path, [TALL], extra=other + obstructions(BELOW)), RULES)["A"] == 0


def test_a_clock_pin_is_counted(tmp_path):
    path = lef(tmp_path, [PLACE])
    path.write_text(path.read_text().replace("USE SIGNAL", "USE CLOCK"))
    assert access.counts(path, RULES) == {"A": 1}


def test_a_power_pin_is_not_counted(tmp_path):
    path = lef(tmp_path, [PLACE])
    path.write_text(path.read_text().replace("USE SIGNAL", "USE POWER"))
    assert access.counts(path, RULES) == {}


# LIMITS

def test_a_pin_wide_enough_for_the_via_has_a_place(tmp_path):
    # Via1 0.19 um with 0.01 um on the sides and 0.05 um endcaps, at x 0.24 and y 1.89.
    path = lef(tmp_path, ["        RECT 0.095 1.785 0.385 1.995 ;"])
    assert placed(path, RULES)


def test_a_pin_one_grid_step_too_short_has_none(tmp_path):
    path = lef(tmp_path, ["        RECT 0.1 1.785 0.385 1.995 ;"])
    assert not placed(path, RULES)


def test_a_pin_one_grid_step_too_narrow_has_none(tmp_path):
    path = lef(tmp_path, ["        RECT 0.095 1.79 0.385 1.995 ;"])
    assert not placed(path, RULES)


def test_a_tall_pin_holds_the_via_with_endcaps_above_and_below(tmp_path):
    path = lef(tmp_path, ["        RECT 0.135 1.745 0.345 2.035 ;"])
    assert placed(path, RULES)


def test_two_rectangles_that_join_hold_the_via_in_either_order(tmp_path):
    left, right = "        RECT 0.095 1.785 0.24 1.995 ;", "        RECT 0.24 1.785 0.385 1.995 ;"
    assert placed(lef(tmp_path, [left, right]), RULES)
    assert placed(lef(tmp_path, [right, left]), RULES)


def test_two_rectangles_with_a_gap_hold_none_in_either_order(tmp_path):
    left, right = "        RECT 0.095 1.785 0.235 1.995 ;", "        RECT 0.24 1.785 0.385 1.995 ;"
    assert not placed(lef(tmp_path, [left, right]), RULES)
    assert not placed(lef(tmp_path, [right, left]), RULES)


# GRID ENDS

def test_a_pin_in_the_last_column_has_its_place(tmp_path):
    path = lef(tmp_path, ["        RECT 1.535 1.785 1.825 1.995 ;"], size="1.92 BY 5.04")
    assert places(path) == [(1.68, 1.89)]


def test_a_pin_past_the_cell_edge_has_none(tmp_path):
    path = lef(tmp_path, ["        RECT 1.535 1.785 1.825 1.995 ;"], size="1.44 BY 5.04")
    assert places(path) == []


def test_a_pin_on_the_highest_track_has_its_place(tmp_path):
    path = lef(tmp_path, ["        RECT 0.095 4.725 0.385 4.935 ;"])
    assert places(path) == [(0.24, 4.83)]


def test_a_pin_above_the_highest_track_has_none(tmp_path):
    path = lef(tmp_path, ["        RECT 0.095 5.145 0.385 5.355 ;"])
    assert places(path) == []


def test_a_tall_pad_has_a_place_on_every_track_it_holds(tmp_path):
    path = lef(tmp_path, ["        RECT 0.135 1.0 0.345 3.0 ;"])
    assert places(path) == [(0.24, 1.47), (0.24, 1.89), (0.24, 2.31), (0.24, 2.73)]


def test_a_jumper_over_part_of_a_tall_pad_leaves_the_tracks_above_it(tmp_path):
    path = lef(tmp_path, ["        RECT 0.135 1.0 0.345 3.0 ;"], extra=obs("Metal2", "0.14 1.0 0.34 2.0"))
    assert places(path) == [(0.24, 2.31), (0.24, 2.73)]


# OWN METAL2

def test_a_place_under_a_metal2_jumper_is_refused():
    assert not placed(CASES / "under_jumper.lef", RULES)


@pytest.mark.parametrize("pin, jumper, free", [
    (PLACE, "0.55 1.0 0.75 3.0", True),
    (PLACE, "0.549 1.0 0.749 3.0", False),
    ("        RECT 0.575 1.785 0.865 1.995 ;", "0.21 1.0 0.41 3.0", True),
    ("        RECT 0.575 1.785 0.865 1.995 ;", "0.211 1.0 0.411 3.0", False),
    (PLACE, "0.14 2.2 0.34 3.0", True),
    (PLACE, "0.14 2.199 0.34 3.0", False),
    (PLACE, "0.14 0.5 0.34 1.58", True),
    (PLACE, "0.14 0.5 0.34 1.581", False),
    (PLACE, "0.49 2.14 0.69 3.0", True),
    (PLACE, "0.49 2.13 0.69 3.0", False),
], ids=["right_far", "right_near", "left_far", "left_near", "above_far", "above_near", "below_far", "below_near",
        "diagonal_far", "diagonal_near"])
def test_a_metal2_jumper_needs_the_metal2_space_from_the_pad(tmp_path, pin, jumper, free):
    # The diagonal pair sits 0.15 by 0.15 um (0.212 um) and 0.15 by 0.14 um (0.205 um) from the pad's corner.
    path = lef(tmp_path, [pin], extra=obs("Metal2", jumper))
    assert placed(path, RULES) == free


def test_another_pins_metal2_blocks_the_place(tmp_path):
    other = ["  PIN B", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;", "        RECT 0.575 3.465 0.865 3.675 ;",
             "      LAYER Metal2 ;", "        RECT 0.14 1.5 0.34 2.3 ;", "    END", "  END B"]
    assert not placed(lef(tmp_path, [PLACE], extra=other), RULES)


def test_a_power_pins_metal2_blocks_the_place(tmp_path):
    rail = ["  PIN VDD", "    USE POWER ;", "    PORT", "      LAYER Metal2 ;", "        RECT 0.14 1.5 0.34 2.3 ;", "    END", "  END VDD"]
    assert not placed(lef(tmp_path, [PLACE], extra=rail), RULES)


def test_the_pins_own_metal2_does_not_block_it(tmp_path):
    path = lef(tmp_path, [PLACE, "      LAYER Metal2 ;", "        RECT 0.14 1.5 0.34 2.3 ;"])
    assert placed(path, RULES)


@pytest.mark.parametrize("changes, near, far", [
    ({"Mn_a": 0.3}, "0.599", "0.6"),
    ({"Mn_c": 0.05}, "0.594", "0.595"),
], ids=["wire_wider_than_enclosed_cut", "enclosed_cut_wider_than_wire"])
def test_the_pad_is_the_larger_of_the_enclosed_cut_and_the_wire(tmp_path, changes, near, far):
    # A 0.3 um pad reaches 0.39 um, a 0.29 um pad 0.385 um, and the jumper keeps 0.21 um from it.
    rules = rules_with(**changes)
    assert not placed(lef(tmp_path, [PLACE], extra=obs("Metal2", f"{near} 1.0 0.8 3.0")), rules)
    assert placed(lef(tmp_path, [PLACE], extra=obs("Metal2", f"{far} 1.0 0.8 3.0")), rules)


# OWN VIA1

@pytest.mark.parametrize("cut, free", [("0.555 1.795 0.745 1.985", True), ("0.554 1.795 0.744 1.985", False)],
                         ids=["far", "near"])
def test_an_own_via1_needs_the_via1_space_from_the_cut(tmp_path, cut, free):
    path = lef(tmp_path, [PLACE], extra=obs("Via1", cut))
    assert placed(path, RULES) == free


# METAL1 OBS

def test_a_metal1_obstruction_over_the_enclosure_refuses_the_place(tmp_path):
    path = lef(tmp_path, [PLACE], extra=obs("Metal1", "0.3 1.9 0.5 2.1"))
    assert not placed(path, RULES)


def test_a_metal1_obstruction_touching_the_pin_leaves_the_place(tmp_path):
    path = lef(tmp_path, [PLACE], extra=obs("Metal1", "0.385 1.785 0.6 1.995"))
    assert placed(path, RULES)


@pytest.mark.parametrize("rect, free", [
    ("0.35 1.8 0.5 1.98", True),
    ("0.34 1.8 0.5 1.98", False),
    ("0.2 2.0 0.3 2.2", True),
    ("0.2 1.99 0.3 2.2", False),
], ids=["wide_blocked", "both_blocked_at_the_side", "tall_blocked", "both_blocked_above"])
def test_a_metal1_obstruction_over_one_orientation_leaves_the_other(tmp_path, rect, free):
    path = lef(tmp_path, ["        RECT 0.095 1.745 0.385 2.035 ;"], extra=obs("Metal1", rect))
    assert placed(path, RULES) == free


# BAD INPUT

def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(access.AccessError, match="missing"):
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


@pytest.mark.parametrize("name, message", [
    ("no_size", "has no SIZE"),
    ("bad_size", "can't read 'SIZE 1,44"),
    ("bad_obs_rect", "can't read 'RECT 0.62 1.325 0.82 ;'"),
    ("open_obs", "OBS has no END"),
])
def test_a_garbled_case_fails(name, message):
    with pytest.raises(access.AccessError, match=message):
        access.missing(CASES / f"{name}.lef", RULES)


def test_main_reports_a_pin_with_one_exit(tmp_path, capsys):
    path = lef(tmp_path, [PLACE])
    assert access.main([str(path)]) == 1
    assert "pin A has 1 Via1 exit, fewer than 2" in capsys.readouterr().out


def test_main_prints_the_counts_and_passes_two_exits(tmp_path, capsys):
    path = lef(tmp_path, [TALL])
    assert access.main([str(path)]) == 0
    assert capsys.readouterr().out == f"{path}: A 2\n"


def test_main_without_a_lef_fails(capsys):
    assert access.main([]) == 1
    assert "no LEF given" in capsys.readouterr().err


def test_main_reports_a_missing_lef(tmp_path, capsys):
    assert access.main([str(tmp_path / "none.lef")]) == 1
    assert "none.lef is missing" in capsys.readouterr().err
