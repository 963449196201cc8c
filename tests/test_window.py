import re

import pytest

from fidra import corners
from fidra.bench import common, window
from fidra.description import DescriptionError
from fidra.liberty import LibertyError
from fidra.rules import ROOT
from waves import ramp

CASES = ROOT / "tests" / "cases" / "window"
CELL = "fidra_dtmr_1"
DESCRIPTION = ROOT / "cells" / CELL / f"{CELL}.yaml"
VDD = 1.2
ORDER = ["a", "b", "c"]
FAST = 0.0186
WAIT = 1.6e-9


# SYNTHETIC WAVEFORMS

DELAY = 300e-12
FIRST_DELAY = 0.31e-9


def case(kind="setup", trial="held", edge=1, clock_slew=0.0186, data_slew=0.0186, stated=450e-12):
    short = window.tight(stated, clock_slew, data_slew, DELAY)
    return window.Case(kind, trial, edge, clock_slew, data_slew, stated, stated if trial == "held" else short, short, WAIT)


def waveforms(made, ends):
    """Times and the stored nets of copies a, b and c: the old value until 150 ps after the clock edge, then a 30 ps
    ramp to each one's end level (share of the rail)."""
    old, _ = made.values()
    _, _, edge, _, stop = made.timing()
    times = [index * 1e-12 for index in range(int(stop / 1e-12) + 1)]
    return times, {copy: ramp(times, edge + 150e-12, 30e-12, old * VDD, end * VDD) for copy, end in zip(ORDER, ends)}


def judged(made, ends, order=ORDER):
    times, waves = waveforms(made, ends)
    return window.judge(made, times, waves, VDD, order)


# JUDGING

@pytest.mark.parametrize("edge", [1, 0])
@pytest.mark.parametrize("away, right", [(0.0999, True), (0.1001, False)])
def test_a_held_copy_just_past_10_percent_of_its_rail_is_wrong(edge, away, right):
    made = case(edge=edge)
    _, new = made.values()
    level = 1 - away if new else away
    found = judged(made, [new, level, new])
    assert found.right is right
    assert found.levels["b"] == pytest.approx(level)


# Only copies that end low are tried, since 0.9 of the rail is not exactly 10 % off 1 in floating point.
@pytest.mark.parametrize("kind, trial, edge", [("setup", "held", 0), ("hold", "held", 1), ("setup", "tight", 1), ("hold", "tight", 0)])
def test_a_copy_exactly_10_percent_off_its_rail_is_right(kind, trial, edge):
    made = case(kind, trial, edge, stated=450e-12 if kind == "setup" else 30e-12)
    old, new = made.values()
    wanted = new if trial == "held" else old
    found = judged(made, [wanted + window.RAIL] * 3)
    assert all(abs(level - wanted) == window.RAIL for level in found.levels.values())
    assert found.right


@pytest.mark.parametrize("kind, edge", [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])
@pytest.mark.parametrize("away, right", [(0.0999, True), (0.1001, False)])
def test_a_tight_copy_just_past_10_percent_of_its_old_rail_is_not_wrong(kind, edge, away, right):
    made = case(kind, "tight", edge, stated=450e-12 if kind == "setup" else 30e-12)
    old, new = made.values()
    level = 1 - away if old else away
    ends = [new, new, level] if kind == "setup" else [level, new, new]
    assert judged(made, ends).right is right


def test_the_tight_setup_names_the_last_copy_in_order():
    made = case(trial="tight")
    old, new = made.values()
    assert window.named(made, ORDER) == ["c"]
    assert judged(made, [new, new, old]).right
    assert window.named(made, ORDER[::-1]) == ["a"]
    assert not judged(case(trial="tight"), [new, new, old], ORDER[::-1]).right
    assert judged(case(trial="tight"), [old, new, new], ORDER[::-1]).right


def test_the_tight_hold_names_the_first_copy_in_order():
    made = case("hold", "tight", stated=30e-12)
    old, new = made.values()
    assert window.named(made, ORDER) == ["a"]
    assert judged(made, [old, new, new]).right
    assert window.named(made, ORDER[::-1]) == ["c"]
    assert not judged(case("hold", "tight", stated=30e-12), [old, new, new], ORDER[::-1]).right
    assert judged(case("hold", "tight", stated=30e-12), [new, new, old], ORDER[::-1]).right


def test_a_copy_off_the_old_value_before_the_edge_fails():
    made = case()
    times, waves = waveforms(made, [1, 1, 1])
    waves["b"] = [VDD / 2] * len(times)
    with pytest.raises(common.BenchError, match="copy b is at 50 % of the rail before the clock edge of the held setup case"):
        window.judge(made, times, waves, VDD, ORDER)


@pytest.mark.parametrize("kind, edge, old, new", [("setup", 1, 0, 1), ("setup", 0, 1, 0), ("hold", 1, 1, 0), ("hold", 0, 0, 1)])
def test_the_table_edge_is_the_move_at_the_constraint_time(kind, edge, old, new):
    made = case(kind, edge=edge, stated=100e-12)
    assert made.values() == (old, new)
    _, datas, moment, _, _ = made.timing()
    moved = new if kind == "setup" else old
    middle = [(start + end) / 2 for (start, _), (end, level) in zip(datas[1::2], datas[2::2]) if level == moved]
    assert middle == [pytest.approx(moment - 100e-12 if kind == "setup" else moment + 100e-12)]


# VERDICT

def test_held_and_tight_each_need_every_case_of_their_trial():
    cases = [case(trial=trial) for trial in ("held", "held", "tight", "tight")]
    for made, right in zip(cases, (True, True, True, False)):
        made.right = right
    assert window.verdict(cases) == {"held": 1, "tight": 0}
    cases[3].right, cases[0].right = True, False
    assert window.verdict(cases) == {"held": 0, "tight": 1}


def test_no_tight_case_is_an_error():
    with pytest.raises(common.BenchError, match="no tight case"):
        window.verdict([case()])


# TIGHT OFFSET

def test_the_tight_offset_takes_30_percent_of_the_constraint():
    # 0.3 x 400 ps = 120 ps, against 0.1 x 300 ps, 0.05 x 31 ps and 2 ps.
    assert window.tight(400e-12, 0.0186, 0.0186, DELAY) == pytest.approx(280e-12)
    assert window.tight(-200e-12, 0.0186, 0.0186, DELAY) == pytest.approx(-260e-12)


def test_the_tight_offset_takes_a_tenth_of_the_cell_delay():
    # 0.1 x 300 ps = 30 ps, against 0.3 x 50 ps.
    assert window.tight(50e-12, 0.0186, 0.0186, DELAY) == pytest.approx(20e-12)
    assert window.tight(-5e-12, 0.0186, 0.0186, DELAY) == pytest.approx(-35e-12)


@pytest.mark.parametrize("clock_slew, data_slew", [(2.5074, 0.0186), (0.0186, 2.5074)])
def test_the_tight_offset_takes_5_percent_of_the_slower_ramp(clock_slew, data_slew):
    # 0.05 x 2.5074 / 0.6 ns = 208.95 ps, against 0.3 x 20 ps and 0.1 x 300 ps.
    assert window.tight(20e-12, clock_slew, data_slew, DELAY) == pytest.approx(20e-12 - 208.95e-12)


def test_the_tight_offset_takes_at_least_2_ps():
    # 0.3 x 5 ps = 1.5 ps, 0.1 x 10 ps = 1 ps and 0.05 x 31 ps = 1.55 ps are all short of 2 ps.
    assert window.tight(5e-12, 0.0186, 0.0186, 10e-12) == pytest.approx(3e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_the_delay_is_the_largest_first_entry_of_the_delay_tables(tmp_path, swap):
    text = (CASES / "huge_setup.lib").read_text()
    if swap:
        text = text.replace('values ("0.31, 0.36", "0.33, 0.39")', "RISE").replace('values ("0.28, 0.33", "0.3, 0.35")', 'values ("0.31, 0.36", "0.33, 0.39")')
        text = text.replace("RISE", 'values ("0.28, 0.33", "0.3, 0.35")')
    (tmp_path / "cell.lib").write_text(text)
    assert window.delay(tmp_path / "cell.lib", window.describe(DESCRIPTION)) == pytest.approx(FIRST_DELAY)


def test_a_cell_without_a_delay_table_fails(tmp_path):
    text = (CASES / "huge_setup.lib").read_text()
    text = text.replace("cell_rise (delay_2x2)", "rise_transition (delay_2x2)").replace("cell_fall (delay_2x2)", "fall_transition (delay_2x2)")
    (tmp_path / "cell.lib").write_text(text)
    with pytest.raises(common.BenchError, match="has no delay table"):
        window.delay(tmp_path / "cell.lib", window.describe(DESCRIPTION))


# WAVEFORMS

@pytest.mark.parametrize("kind, stated, data_slew, clock_slew", [
    ("setup", 450e-12, 0.0186, 0.0186), ("setup", -900e-12, 0.0186, 2.5074), ("setup", 800e-12, 2.5074, 0.0186),
    ("hold", -130e-12, 2.5074, 0.0186), ("hold", 330e-12, 0.0186, 2.5074), ("hold", 1.8e-9, 2.5074, 2.5074)])
@pytest.mark.parametrize("trial", ["held", "tight"])
def test_the_constrained_move_lies_offset_from_the_clock_edge(kind, stated, data_slew, clock_slew, trial):
    made = case(kind, trial, clock_slew=clock_slew, data_slew=data_slew, stated=stated)
    clocks, datas, edge, moment, stop = made.timing()
    for points in (clocks, datas):
        assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    moved = (datas[-2][0] + datas[-1][0]) / 2
    assert (moved - edge if kind == "hold" else edge - moved) == pytest.approx(made.offset)
    assert datas[-1][1] == (made.edge if kind == "setup" else made.values()[0])
    assert moment > max(clocks[-1][0], datas[-1][0]) and stop > moment


@pytest.mark.parametrize("trial", ["held", "tight"])
def test_held_and_tight_cases_of_a_point_share_one_timeline(trial):
    held, tight = case("setup", "held", stated=450e-12), case("setup", "tight", stated=450e-12)
    assert held.timing()[2] == pytest.approx(tight.timing()[2])


def test_the_hold_case_stands_at_the_new_value_before_the_edge():
    made = case("hold", clock_slew=2.5074, data_slew=0.0186, stated=30e-12)
    clocks, datas, edge, _, _ = made.timing()
    _, new = made.values()
    assert datas[-3][1] == new and edge - datas[-3][0] > 1e-9


# INPUTS

def test_the_cell_names_its_copies_in_order():
    cell = window.describe(DESCRIPTION)
    assert (cell.clock, cell.data, cell.order) == ("CLK", "D", ["a", "b", "c"])
    assert cell.stored == {"a": "slave_a", "b": "slave_b", "c": "slave_c"}


def test_a_description_without_stored_nets_fails():
    with pytest.raises(DescriptionError, match="names no stored net of each copy"):
        window.describe(CASES / "no_stored.yaml")


def test_an_order_that_misses_a_copy_fails(tmp_path):
    path = tmp_path / f"{CELL}.yaml"
    path.write_text(DESCRIPTION.read_text().replace("order: [a, b, c]", "order: [a, c]"))
    with pytest.raises(DescriptionError, match=re.escape("order ['a', 'c'] does not list each stored copy a, b, c once")):
        window.describe(path)


def test_the_tables_are_read_in_seconds():
    tables = window.constraints(CASES / "huge_setup.lib", window.describe(DESCRIPTION))
    assert [(table.kind, table.edge) for table in tables] == [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)]
    assert tables[0].clock_slews == tables[0].data_slews == [0.0186, 0.3294, 2.5074]
    assert tables[0].values[2][1] == pytest.approx(1.5e-9) and tables[3].values[0][2] == pytest.approx(0.4e-9)
    assert len(window.plan(tables, DELAY, WAIT)) == 72


def test_a_missing_liberty_fails():
    with pytest.raises(LibertyError, match="absent.lib is missing"):
        window.constraints(CASES / "absent.lib", window.describe(DESCRIPTION))


def test_a_table_of_2_by_3_fails():
    with pytest.raises(common.BenchError, match="the setup rise_constraint of fidra_dtmr_1 is a table of 2 by 3"):
        window.constraints(CASES / "two_by_three.lib", window.describe(DESCRIPTION))


def test_a_timing_without_its_fall_table_fails(tmp_path):
    text = (CASES / "huge_setup.lib").read_text()
    start = text.index("fall_constraint", text.index("hold_rising"))
    path = tmp_path / "no_fall.lib"
    path.write_text(text[:start] + text[start:].replace("fall_constraint", "fall_transition", 1))
    with pytest.raises(common.BenchError, match="the hold_rising timing of fidra_dtmr_1 has 0 fall_constraint tables"):
        window.constraints(path, window.describe(DESCRIPTION))


def test_a_cell_without_setup_fails():
    with pytest.raises(common.BenchError, match="fidra_dtmr_1 pin D has 0 setup_rising timing groups to CLK"):
        window.constraints(CASES / "no_setup.lib", window.describe(DESCRIPTION))


def test_a_missing_cell_fails(tmp_path):
    path = tmp_path / "fidra_ddmr_1.yaml"
    path.write_text(DESCRIPTION.read_text().replace("name: fidra_dtmr_1", "name: fidra_ddmr_1"))
    with pytest.raises(LibertyError, match="has no cell fidra_ddmr_1"):
        window.constraints(CASES / "huge_setup.lib", window.describe(path))


def test_a_time_unit_other_than_1ns_fails(tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text((CASES / "huge_setup.lib").read_text().replace('"1ns"', '"1ps"'))
    with pytest.raises(common.BenchError, match="time_unit is 1ps, where we read 1ns"):
        window.constraints(path, window.describe(DESCRIPTION))


def test_a_stored_net_that_the_netlist_lacks_fails(tmp_path):
    netlist = schematic(tmp_path)
    cell = window.describe(DESCRIPTION)
    assert window.reach(netlist, cell) == ["D", "CLK", "Q", "VDD", "VSS"]
    cell.stored["b"] = "slave_x"
    with pytest.raises(common.BenchError, match="has no net slave_x of copy b"):
        window.reach(netlist, cell)


# SETTINGS

def settings(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_NETLIST", tmp_path / "cell.spice"), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))


def test_the_liberty_defaults_to_the_corner(monkeypatch, tmp_path):
    settings(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    assert common.library_settings("window", "", [CELL]).lib == ROOT / "lib" / "fidra_slow_1p08V_125C.lib"
    assert common.library_settings("window", "", [CELL, "--lib", "other.lib"]).lib == "other.lib"


def test_no_corner_and_no_liberty_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert window.main([CELL]) == 1
    assert "no --lib given, and signoff set no SIGNOFF_CORNER" in capsys.readouterr().err


def test_a_missing_liberty_fails_the_bench(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    assert window.main([CELL, "--lib", str(tmp_path / "absent.lib")]) == 1
    assert "absent.lib is missing" in capsys.readouterr().err


def test_a_missing_netlist_fails_the_bench(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    assert window.main([CELL, "--lib", str(CASES / "huge_setup.lib")]) == 1
    assert "cell.spice is missing" in capsys.readouterr().err


# CSV

def test_the_csv_lists_every_copy_of_every_case():
    made = judged(case(trial="tight"), [1, 1, 0])
    lines = window.table([made], ORDER).splitlines()
    assert lines[0] == "kind,trial,d_edge,clk_slew_ns,d_slew_ns,stated_ps,offset_ps,judged,a_pct,b_pct,c_pct,right"
    assert lines[1] == "setup,tight,rise,0.0186,0.0186,450.00,315.00,c,100.0,100.0,0.0,1"


# NGSPICE RUNS
# Each run below simulates the 8 cases of the fastest table point on the schematic of fidra_dtmr_1 at typ, about 7 s.

def schematic(folder):
    """The CDL as a SPICE subcircuit: the kit's MOS models are subcircuits, so M lines become X lines."""
    lines = []
    for line in (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text().splitlines():
        if line[:1].upper() == "M":
            line = "X" + re.sub(r"\s+m=1\b", "", line[1:])
        lines.append(line)
    path = folder / f"{CELL}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def fastest(lib, folder):
    cell = window.describe(DESCRIPTION)
    header = folder / "header.spice"
    header.write_text(corners.read(ROOT / "signoff" / "fidra.limits.toml")[0].header())
    cases = [made for made in window.plan(window.constraints(lib, cell), window.delay(lib, cell), cell.wait) if made.clock_slew == made.data_slew == FAST]
    return window.simulate(cell, schematic(folder), header, folder / "run", VDD, cases)


def test_every_copy_stores_at_a_huge_setup(tmp_path):
    cases = fastest(CASES / "huge_setup.lib", tmp_path)
    assert len(cases) == 8
    assert window.verdict(cases)["held"] == 1
    setups = [made for made in cases if made.kind == "setup"]
    assert all(abs(level - made.values()[1]) < 0.01 for made in setups for level in made.levels.values())


def test_the_late_copy_keeps_the_old_value_at_a_tiny_setup(tmp_path):
    cases = fastest(CASES / "tiny_setup.lib", tmp_path)
    assert window.verdict(cases)["held"] == 0
    for made in (made for made in cases if made.kind == "setup"):
        old, new = made.values()
        assert made.levels["a"] == pytest.approx(new, abs=0.01)
        assert made.levels["c"] == pytest.approx(old, abs=0.01)
        assert made.right is (made.trial == "tight")
