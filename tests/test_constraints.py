import itertools
import math

import pytest
import yaml

from fidra import corners
from fidra.char import constraints, library, simulate
from fidra.char.constraints import Probe, Search
from fidra.char.simulate import CharError, ramp
from fidra.corners import Corner
from fidra.rules import ROOT

LIMITS = ROOT / "signoff" / "fidra.limits.toml"
CELL = "fidra_dtmr_1"
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)
NETS = ["v(xdut.slave_a)", "v(xdut.slave_b)", "v(xdut.slave_c)", "v(q)"]
WAIT = 1.6e-9


def search(kind="setup", low=-100e-12, high=500e-12, edge=1, clock_slew=0.0186, data_slew=0.0186):
    return Search(CELL, CORNER, kind, edge, clock_slew, data_slew, low, high, WAIT)


def run(found, threshold, limit=40):
    """Drives a search with a cell that passes at offsets of threshold and more."""
    for _ in range(limit):
        offsets = found.offsets()
        if not offsets:
            return found.value()
        found.judge({offset: offset >= threshold for offset in offsets})
    raise AssertionError("the search did not end")


# BISECTION

def test_bisection_ends_on_the_passing_side_within_a_step():
    found = search()
    value = run(found, 123e-12) - constraints.GUARD
    step = 600e-12 / 2 ** constraints.STEPS
    assert 123e-12 <= value < 123e-12 + step
    assert found.runs == 2 + constraints.STEPS


def test_a_bracket_that_passes_at_its_low_end_widens_downwards():
    found = search(low=100e-12, high=200e-12)
    value = run(found, 30e-12) - constraints.GUARD
    assert found.widened == 1
    assert 30e-12 <= value < 30e-12 + 100e-12 / 2 ** constraints.STEPS


def test_a_bracket_that_fails_at_its_high_end_widens_upwards():
    found = search(low=0, high=100e-12)
    value = run(found, 250e-12) - constraints.GUARD
    assert found.widened == 2
    assert 250e-12 <= value < 250e-12 + 100e-12 / 2 ** constraints.STEPS


def test_a_bracket_that_never_fails_stops_after_its_widenings():
    found = search(low=0, high=100e-12)
    with pytest.raises(CharError, match="passes at its shortest offset"):
        run(found, -1.0)


def test_a_bracket_that_never_passes_stops_after_its_widenings():
    found = search(low=0, high=100e-12)
    with pytest.raises(CharError, match="fails at its longest offset"):
        run(found, 1.0)


def test_a_missing_result_fails():
    found = search()
    with pytest.raises(CharError, match="no result at an end"):
        found.judge({found.low: False})
    found = search()
    found.judge({found.low: False, found.high: True})
    with pytest.raises(CharError, match="no result for the setup probe"):
        found.judge({})


def test_an_unfinished_search_has_no_value():
    with pytest.raises(CharError, match="did not finish"):
        search().value()


def test_every_table_point_and_edge_gets_a_search():
    found = constraints.searches(simulate.describe(CELL, ROOT), CORNER, 0.75e-9)
    points = {(s.kind, s.edge, s.clock_slew, s.data_slew) for s in found}
    assert len(found) == len(points) == 2 * 2 * 9 + 2 * 2 * 3


def test_every_search_waits_for_the_chain_that_the_yaml_states():
    stated = yaml.safe_load((ROOT / "cells" / CELL / f"{CELL}.yaml").read_text())["chain_ps"] * 1e-12
    found = constraints.searches(simulate.describe(CELL, ROOT), CORNER, 0.75e-9)
    waits = {s.wait for s in found}
    assert len(waits) == 1 and waits.pop() == pytest.approx(simulate.CHAIN_LIMIT * stated + simulate.CHAIN_MARGIN)


@pytest.mark.parametrize("chain", [0.5e-9, 1.2e-9])
def test_the_setup_bracket_follows_the_chain_at_the_corner(chain):
    low, high = constraints.bracket("setup", 0.0186, 0.0186, chain)
    assert low < chain - 0.05e-9 < high
    assert high - low == pytest.approx(0.8e-9)


# PROBE WAVEFORMS

def halves(points):
    """The times at which a PWL of (time, level) points crosses half the rail, either way."""
    return [t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v0 - 0.5) * (v1 - 0.5) < 0]


@pytest.mark.parametrize("edge", [1, 0])
@pytest.mark.parametrize("offset", [180e-12, -40e-12])
def test_setup_moves_d_offset_before_the_last_clock_edge(edge, offset):
    found = search(edge=edge, data_slew=0.3294, clock_slew=0.0966)
    points, judged, level = constraints.plan(Probe(found, offset))
    moved, last = halves(points["D"])[-1], halves(points["CLK"])[-1]
    assert points["D"][-1][1] == edge
    assert math.isclose(last - moved, offset, abs_tol=1e-15)
    assert level == edge
    assert judged > max(last, moved) + ramp(0.3294) / 2


@pytest.mark.parametrize("edge", [1, 0])
@pytest.mark.parametrize("offset", [60e-12, -40e-12])
def test_hold_moves_d_back_offset_after_the_last_clock_edge(edge, offset):
    found = search(kind="hold", edge=edge, low=-200e-12, high=200e-12, clock_slew=0.3294)
    points, judged, level = constraints.plan(Probe(found, offset))
    moves, last = halves(points["D"]), halves(points["CLK"])[-1]
    assert points["D"][-1][1] == edge
    assert math.isclose(moves[-1] - last, offset, abs_tol=1e-15)
    assert level == 1 - edge
    # D takes the level to be stored long enough before the edge to reach the last copy.
    assert last - moves[-2] > WAIT
    assert judged > max(last, moves[-1])


@pytest.mark.parametrize("edge", [1, 0])
def test_hold_sets_d_old_half_a_pause_after_clk_falls_and_moves_it_back_offset_after_clk_rises(edge):
    found = search(kind="hold", edge=edge, low=-200e-12, high=200e-12, clock_slew=0.3294)
    points, _, _ = constraints.plan(Probe(found, 60e-12))
    stored, fell, rose = halves(points["CLK"])
    away, back = halves(points["D"])
    fallen = next(t1 for (t0, v0), (t1, v1) in zip(points["CLK"], points["CLK"][1:]) if (v0, v1) == (1, 0))
    leaving = next(t0 for (t0, v0), (t1, v1) in zip(points["D"], points["D"][1:]) if (v0, v1) == (edge, 1 - edge))
    assert points["D"][0][1] == edge
    assert stored < fell < away < rose < back
    assert math.isclose(leaving - fallen, constraints.PAUSE / 2, abs_tol=1e-15)
    assert math.isclose(back - rose, 60e-12, abs_tol=1e-15)


@pytest.mark.parametrize("kind, base", [("high", 0), ("low", 1)])
@pytest.mark.parametrize("width", [300e-12, 20e-12])
def test_a_pulse_is_as_wide_as_its_offset_between_half_rail_points(kind, base, width):
    found = search(kind=kind, low=0, high=600e-12, clock_slew=0.0966)
    points, judged, level = constraints.plan(Probe(found, width))
    crossings = halves(points["CLK"])
    assert math.isclose(crossings[-1] - crossings[-2], width, abs_tol=1e-15)
    assert points["CLK"][-1][1] == base
    assert level == 1 and judged > crossings[-1]


# JUDGING

@pytest.mark.parametrize("volts, passed", [
    ([1.2, 1.2, 1.2 - 0.119, 1.2], True),
    ([1.2, 1.2, 1.2 - 0.121, 1.2], False),
    ([1.2 - 0.121, 1.2, 1.2, 1.2], False),
    ([1.2, 1.2, 1.2, 1.2 - 0.121], False),
])
def test_a_probe_passes_when_each_copy_and_q_is_within_a_tenth_of_the_rail(volts, passed):
    assert constraints.judge(Probe(search(), 300e-12), volts, NETS, 1.2) is passed


def test_levels_are_read_after_each_marker():
    probes = [Probe(search(), 0.0, 4), Probe(search(), 0.0, 5)]
    log = "\n".join([f"{constraints.MARK} 4", "level_0 = 1.19", "level_1 = 1.2", f"{constraints.MARK} 5", "level_0 = 0.01", "level_1 = 0.02", ""])
    assert constraints.read_levels(log, probes, NETS[:2]) == {4: [1.19, 1.2], 5: [0.01, 0.02]}


def test_a_missing_level_fails():
    probes = [Probe(search(), 0.0, 4)]
    with pytest.raises(CharError, match="no level of v\\(xdut.slave_b\\)"):
        constraints.read_levels(f"{constraints.MARK} 4\nlevel_0 = 1.19\n", probes, NETS[:2])


def test_a_stalled_probe_is_left_for_another_attempt():
    probes = [Probe(search(), 0.0, 4), Probe(search(), 0.0, 5)]
    log = f"{constraints.MARK} 4\nlevel_0 = 1.19\nlevel_1 = 1.2\n{constraints.MARK} 5\ndoAnalyses: TRAN:  Timestep too small\n"
    assert constraints.read_levels(log, probes, NETS[:2]) == {4: [1.19, 1.2]}


def test_a_missing_probe_marker_fails():
    probes = [Probe(search(), 0.0, 4), Probe(search(), 0.0, 5)]
    with pytest.raises(CharError, match="left probes out"):
        constraints.read_levels(f"{constraints.MARK} 4\nlevel_0 = 1.19\nlevel_1 = 1.2\n", probes, NETS[:2])


def test_the_stored_nets_come_from_the_yaml():
    assert simulate.describe(CELL, ROOT).stored == {"a": "slave_a", "b": "slave_b", "c": "slave_c"}


# TABLES

def limits(setup=400e-12, hold=20e-12, high=(70e-12, 80e-12), low=(75e-12, 72e-12)):
    found = {}
    slews = constraints.CONSTRAINT_SLEWS
    for edge, clock, data in itertools.product((1, 0), slews, slews):
        found["setup", edge, clock, data] = setup + edge * 1e-12 + slews.index(clock) * 10e-12 + slews.index(data) * 100e-12
        found["hold", edge, clock, data] = hold - edge * 1e-12
    for index, (kind, widths) in enumerate((("high", high), ("low", low))):
        for edge, clock in itertools.product((1, 0), slews):
            found[kind, edge, clock, slews[0]] = widths[1 - edge] + slews.index(clock) * 1e-12
    return found


def test_setup_rows_follow_the_clock_slew_and_columns_the_data_slew():
    found = library.limit_tables(limits(), "setup")
    assert found[1][0] == pytest.approx([401e-12, 501e-12, 601e-12])
    assert [row[0] for row in found[0]] == pytest.approx([400e-12, 410e-12, 420e-12])


@pytest.mark.parametrize("high, low", [((70e-12, 80e-12), (75e-12, 72e-12)), ((80e-12, 70e-12), (72e-12, 75e-12))])
def test_a_pulse_width_is_the_longer_of_both_stored_values(high, low):
    found = library.pulse_tables(limits(high=high, low=low))
    assert found["high"] == pytest.approx([80e-12, 81e-12, 82e-12])
    assert found["low"] == pytest.approx([75e-12, 76e-12, 77e-12])


def test_a_missing_constraint_fails():
    found = limits()
    del found["hold", 0, constraints.CONSTRAINT_SLEWS[1], constraints.CONSTRAINT_SLEWS[2]]
    with pytest.raises(CharError, match="no hold was found for D fall at CLK slew 0.3294 ns, D slew 2.5074 ns"):
        library.limit_tables(found, "hold")
    found = limits()
    del found["low", 1, constraints.CONSTRAINT_SLEWS[2], constraints.CONSTRAINT_SLEWS[0]]
    with pytest.raises(CharError, match="no low pulse width was found at CLK slew 2.5074 ns"):
        library.pulse_tables(found)


# DECK

def maximum_steps(deck):
    """The maximum step of each tran line of a deck, in seconds."""
    return [float(line.split()[4]) for line in deck.splitlines() if line.startswith("tran ")]


@pytest.mark.parametrize("attempt, step", [(0, 10e-12), (1, 4e-12), (2, 1.6e-12)])
def test_the_deck_steps_10_ps_at_most_and_cuts_the_step_on_each_attempt(attempt, step):
    description = simulate.describe(CELL, ROOT)
    probes = [Probe(search(), 100e-12, 1), Probe(search(kind="hold", low=-200e-12, high=200e-12), -20e-12, 2)]
    deck = constraints.deck(description, ["D", "CLK", "Q", "VDD", "VSS"], "cell.spice", "header.spice", probes, NETS, attempt)
    assert maximum_steps(deck) == [pytest.approx(step, rel=1e-3)] * 2


# ON THE EXTRACTED CELL

def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extracted"
    return path


def test_a_setup_judged_on_q_alone_is_shorter_than_one_judged_on_every_copy(tmp_path, monkeypatch):
    """R1: the voter hides the late copy, so Q alone gives about one delay element less. The judge on Q alone is the
    method that R1 rejects, and it is written here only."""
    job = simulate.job(simulate.describe(CELL, ROOT), extracted(CELL))
    jobs = {CELL: job}
    corner = next(corner for corner in corners.read(LIMITS) if corner.name == CORNER.name)
    low, high = constraints.bracket("setup", 0.0186, 0.0186, job.description.chain)
    wait = simulate.flop_wait(job.description)
    copies = Search(CELL, corner, "setup", 1, 0.0186, 0.0186, low, high, wait)
    output = Search(CELL, corner, "setup", 1, 0.0186, 0.0186, low, high, wait)
    every_copy = constraints.judge

    def judge(probe, volts, nets, vdd):
        if probe.search is output:
            return every_copy(probe, volts[-1:], nets[-1:], vdd)
        return every_copy(probe, volts, nets, vdd)

    monkeypatch.setattr(constraints, "judge", judge)
    constraints.characterise(jobs, [copies, output], tmp_path, count=2)
    assert output.value() < copies.value() - 100e-12
