import contextlib
import csv
import io
import itertools
import re

import pytest

from fidra import corners, liberty, spice
from fidra.char import chain, library, logic, simulate
from fidra.char.__main__ import main
from fidra.char.simulate import LOADS, SLEWS, CharError
from fidra.corners import Corner
from fidra.description import DescriptionError, evaluate
from fidra.description import read as read_description
from fidra.rules import ROOT

CASES = ROOT / "tests" / "cases" / "char"
LIMITS = ROOT / "signoff" / "fidra.limits.toml"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
SLEW, LOAD = 0.0966, 0.0234
CORNER = Corner(TYPICAL, "tt", VDD, 25)


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extracted"
    return path


def description(cell):
    return read_description(ROOT / "cells" / cell / f"{cell}.yaml")


def refused(capsys, arguments, message):
    assert main(arguments) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("fidra.char: "), captured.err
    assert message in lines[0]
    return lines[0]


def point(work, corner=TYPICAL, cell="fidra_dly_1"):
    """The CSV rows of one --point run, {edge: row}."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        code = main([cell, "--corner", corner, "--point", f"{SLEW}", f"{LOAD}", "--work", str(work), "--workers", "2",
                     "--limits", str(LIMITS), "--netlist", str(extracted(cell))])
    assert code == 0
    rows = list(csv.DictReader(io.StringIO(out.getvalue())))
    return {row["edge"]: row for row in rows}


# FAKE RESULTS

def outcome(delay, transition, energy):
    return {"delay": delay, "transition": transition, "energy": energy}


def dly_trial(slew, load, side, rise, fall, charges=()):
    """A trial of fidra_dly_1 in which A rises then falls, with hand-set results."""
    measured = {0: logic.Event((0,), None, "A", "Y", 1), 1: logic.Event((1,), None, "A", "Y", 0)}
    trial = simulate.Trial("fidra_dly_1", CORNER, ((0,), None), ["A", "A"], measured, slew, load, side)
    trial.results = {"events": {1: rise, 0: fall}, "charges": list(charges)}
    return trial


def dly_trials():
    """One side state at every grid point; delays in s grow by 10 ps a slew and 1 ps a load, energies by 1 fJ and 0.1 fJ."""
    made = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            rise = outcome((100 + 10 * i + j) * 1e-12, (50 + 10 * i + j) * 1e-12, (5 + i + 0.1 * j) * 1e-15)
            fall = outcome((200 + 10 * i + j) * 1e-12, (60 + 10 * i + j) * 1e-12, (7 + i + 0.1 * j) * 1e-15)
            charges = [("A", 1, 2e-15), ("A", 0, 4e-15)] if (slew, load) == library.CAPACITANCE_POINT else []
            made.append(dly_trial(slew, load, 0, rise, fall, charges))
    return made


# BAD INPUTS

def test_a_missing_netlist_fails(capsys, tmp_path):
    refused(capsys, ["fidra_dly_1", "--netlist", str(tmp_path / "absent.spice"), "--limits", str(LIMITS), "--work", str(tmp_path)],
            f"the netlist {tmp_path / 'absent.spice'} is missing")


def test_a_netlist_without_devices_fails(capsys, tmp_path):
    refused(capsys, ["fidra_dly_1", "--netlist", str(CASES / "no_devices.spice"), "--limits", str(LIMITS), "--work", str(tmp_path)],
            "fidra_dly_1 has no devices")


def test_a_device_of_an_unknown_model_fails(capsys, tmp_path):
    line = refused(capsys, ["fidra_dly_1", "--netlist", str(CASES / "no_model.spice"), "--limits", str(LIMITS), "--corner", TYPICAL,
                            "--point", f"{SLEW}", f"{LOAD}", "--work", str(tmp_path), "--workers", "2"], "ngspice failed")
    assert "nokit_nmos" in line


def test_a_missing_model_section_fails(capsys, tmp_path):
    line = refused(capsys, ["fidra_dly_1", "--netlist", str(extracted("fidra_dly_1")), "--limits", str(CASES / "no_section.toml"),
                            "--point", f"{SLEW}", f"{LOAD}", "--work", str(tmp_path), "--workers", "2"], "ngspice failed")
    assert "mos_nokit not found" in line


def test_a_cell_without_description_fails(capsys, tmp_path):
    refused(capsys, ["fidra_nocell", "--limits", str(LIMITS), "--work", str(tmp_path)], "the cell fidra_nocell has no description")


def test_limits_without_a_corner_fail(capsys, tmp_path):
    refused(capsys, ["fidra_dly_1", "--limits", str(CASES / "no_corner.toml"), "--work", str(tmp_path)], "names no corner")


def test_an_unknown_corner_fails(capsys, tmp_path):
    refused(capsys, ["fidra_dly_1", "--limits", str(LIMITS), "--corner", "nokit_corner", "--work", str(tmp_path)],
            "has no corner nokit_corner")


# GRID

def test_every_grid_point_is_accepted():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert simulate.on_grid(slew, load) == (i, j)


def test_a_load_just_past_the_grid_is_refused():
    with pytest.raises(CharError, match="the load 0.3001 is not on the grid"):
        simulate.on_grid(SLEWS[0], 0.3001)


def test_a_slew_just_past_the_grid_is_refused():
    with pytest.raises(CharError, match="the slew 2.5075 is not on the grid"):
        simulate.on_grid(2.5075, LOADS[0])


def test_a_point_off_the_grid_fails_the_run(capsys, tmp_path):
    refused(capsys, ["fidra_dly_1", "--netlist", str(extracted("fidra_dly_1")), "--limits", str(LIMITS), "--corner", TYPICAL,
                     "--point", "0.0966", "0.3001", "--work", str(tmp_path)], "the load 0.3001 is not on the grid")


# WORST SIDE STATE

def test_slowest_picks_the_larger_delay_in_either_order():
    slow, fast = outcome(320e-12, 90e-12, 12e-15), outcome(310e-12, 70e-12, 15e-15)
    assert library.slowest([slow, fast]) is slow
    assert library.slowest([fast, slow]) is slow


def test_slowest_of_nothing_fails():
    with pytest.raises(CharError, match="no side state"):
        library.slowest([])


def test_tables_take_each_point_from_its_slowest_side():
    made = []
    for slew in SLEWS:
        for load in LOADS:
            fall = outcome(1e-12, 1e-12, 1e-15)
            first, second = outcome(200e-12, 30e-12, 3e-15), outcome(150e-12, 40e-12, 4e-15)
            if (slew, load) == (SLEWS[-1], LOADS[-1]):
                first, second = outcome(300e-12, 50e-12, 5e-15), outcome(400e-12, 60e-12, 6e-15)
            made += [dly_trial(slew, load, 0, first, fall), dly_trial(slew, load, 1, second, fall)]
    for order in (made, made[::-1]):
        found = library.tables(order, "A", "Y", 1)
        assert [found[figure][0][0] for figure in ("delay", "transition", "energy")] == [200e-12, 30e-12, 3e-15]
        assert [found[figure][4][4] for figure in ("delay", "transition", "energy")] == [400e-12, 60e-12, 6e-15]


def test_a_table_with_a_missing_point_fails():
    with pytest.raises(CharError, match="no result at slew 2.5074 ns, load 0.3 pF"):
        library.tables(dly_trials()[:-1], "A", "Y", 1)


def test_input_capacitance_averages_each_edge():
    made = [dly_trial(*library.CAPACITANCE_POINT, 0, None, None, [("A", 1, 1e-15), ("A", 0, 2e-15)]),
            dly_trial(*library.CAPACITANCE_POINT, 1, None, None, [("A", 1, 3e-15), ("A", 0, 6e-15)]),
            dly_trial(SLEWS[4], LOADS[4], 0, None, None, [("A", 1, 100e-15), ("A", 0, 100e-15)])]
    for order in (made, made[::-1]):
        rise, fall = library.capacitances(order, "A")
        assert (rise * 1e15, fall * 1e15) == pytest.approx((2, 4))


def test_input_capacitance_without_a_fall_fails():
    made = [dly_trial(*library.CAPACITANCE_POINT, 0, None, None, [("A", 1, 1e-15)])]
    with pytest.raises(CharError, match="no input charge of A"):
        library.capacitances(made, "A")


def test_cell_leakage_is_the_mean_of_the_states():
    dly = description("fidra_dly_1")
    states = [((0,), None, 3e-10), ((1,), None, 1e-10)]
    for leakage in (states, states[::-1]):
        text = "\n".join(library.cell(dly, 10.0, dly_trials(), leakage, {("A", "Y"): "positive_unate"}))
        assert "cell_leakage_power : 200;" in text
        assert re.search(r'value : 300;\s+when : "!A";', text) and re.search(r'value : 100;\s+when : "A";', text)
        assert "capacitance : 0.003;" in text


# LOGIC

def test_majority_function_over_every_vector():
    function = description("fidra_maj3_1").functions["Y"]
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert evaluate(function, {"A": a, "B": b, "C": c}) == int(a + b + c >= 2), (a, b, c)


@pytest.mark.parametrize("text, message", [("(A&B", "unbalanced brackets"), ("A&", "can't read"), ("A B", "can't read 'A B' past 'A'"),
                                           ("A&D", "names D, which is no pin")])
def test_a_garbled_or_unknown_function_fails(text, message):
    with pytest.raises(DescriptionError, match=re.escape(message)):
        evaluate(text, {"A": 1, "B": 0, "C": 1})


def test_celem_holds_when_inputs_differ_and_follows_when_they_agree():
    table = description("fidra_celem_1").statetable
    for a, b in ((0, 1), (1, 0)):
        assert [table.next({"A": a, "B": b}, stored) for stored in (0, 1)] == [0, 1]
    for level in (0, 1):
        assert [table.next({"A": level, "B": level}, stored) for stored in (0, 1)] == [level, level]


def test_maj3_has_two_side_states_for_each_arc_and_edge():
    found = logic.events(description("fidra_maj3_1"))
    assert sorted(found) == sorted((pin, "Y", edge) for pin in "ABC" for edge in (0, 1))
    assert all(len(events) == 2 for events in found.values())


def test_celem_has_one_side_state_for_each_arc_and_edge():
    found = logic.events(description("fidra_celem_1"))
    assert sorted(found) == sorted((pin, "Y", edge) for pin in "AB" for edge in (0, 1))
    assert all(len(events) == 1 for events in found.values())


@pytest.mark.parametrize("cell", ["fidra_maj3_1", "fidra_celem_1"])
def test_majority_and_celem_are_positive_unate(cell):
    cell_description = description(cell)
    found = logic.events(cell_description)
    assert {logic.sense(cell_description, found, pin, "Y") for pin in cell_description.inputs} == {"positive_unate"}


def test_an_inverter_is_negative_unate():
    inverter = read_description(CASES / "inverter.yaml")
    assert logic.sense(inverter, logic.events(inverter), "A", "Y") == "negative_unate"


def test_a_flip_flop_takes_d_on_the_rising_clock_edge_only():
    flop = description("fidra_dtmr_1")
    assert flop.inputs == ["D", "CLK"]
    for d, stored in itertools.product((0, 1), (0, 1, None)):
        assert logic.step(flop, (d, 0), stored, "CLK") == ((d, 1), d)
        assert logic.step(flop, (d, 1), stored, "CLK") == ((d, 0), stored)
        assert logic.step(flop, (d, 0), stored, "D") == ((1 - d, 0), stored)
        assert logic.step(flop, (d, 1), stored, "D") == ((1 - d, 1), stored)


def test_a_flip_flop_shows_no_output_before_its_first_edge():
    flop = description("fidra_dtmr_1")
    assert flop.shown((1, 0), None) == {"Q": None}
    assert flop.shown((1, 0), 0) == {"Q": 0}
    assert all(state is not None for _, state in logic.reachable(flop))
    assert len(logic.reachable(flop)) == 8


def test_a_flip_flop_has_one_side_state_for_each_clock_to_q_edge():
    flop = description("fidra_dtmr_1")
    found = logic.events(flop)
    assert found == {("CLK", "Q", 1): [logic.Event((1, 0), 0, "CLK", "Q", 1)], ("CLK", "Q", 0): [logic.Event((0, 0), 1, "CLK", "Q", 0)]}
    assert logic.sense(flop, found, "CLK", "Q") == "non_unate"


@pytest.mark.parametrize("case, message", [("flop_no_clock", "clocked on CLK, which is no input"), ("flop_no_next_state", "ff needs node, clocked_on and next_state"),
                                           ("flop_no_stored", "names no stored net of each copy")])
def test_a_garbled_flip_flop_fails(case, message):
    with pytest.raises(DescriptionError, match=message):
        read_description(CASES / f"{case}.yaml")


def test_a_flip_flop_waits_after_each_data_move_only():
    flop = description("fidra_dtmr_1")
    made = simulate.trials(flop, CORNER, slews=(SLEW,), loads=(LOAD,))
    assert [trial.moves for trial in made] == [["CLK", "D", "CLK", "CLK", "D", "CLK", "CLK", "CLK", "CLK"]]
    moments, windows = made[0].times()
    plain = simulate.phase(SLEW, LOAD)
    wait = simulate.CHAIN_LIMIT * flop.chain + simulate.CHAIN_MARGIN
    assert windows == pytest.approx([plain + wait * (moved == "D") for moved in made[0].moves])
    assert moments[1:] == pytest.approx([moment + window for moment, window in zip(moments, windows)][:-1])


def test_a_flip_flop_runs_a_quiet_clock_cycle_at_the_lightest_load_only():
    flop = description("fidra_dtmr_1")
    made = {trial.load: trial for trial in simulate.trials(flop, CORNER, slews=(SLEW,), loads=(LOADS[0], LOADS[1]))}
    assert made[LOADS[0]].moves[7:] == ["CLK", "CLK"] and len(made[LOADS[1]].moves) == 7
    steps = simulate.levels(flop, made[LOADS[0]])
    assert [shown for _, shown in steps[-3:]] == [{"Q": 0}] * 3
    assert simulate.quiet_cycle(description("fidra_dly_1"), ((0,), None)) == []


def quiet_trial(slew, energies):
    trial = simulate.Trial("fidra_dtmr_1", CORNER, ((0, 0), None), [], {}, slew, LOAD, 0)
    trial.results = {"quiet": [{"pin": pin, "edge": edge, "energy": energy} for pin, edge, energy in energies]}
    return trial


@pytest.mark.parametrize("order", [1, -1])
def test_quiet_energy_is_the_mean_of_each_pins_moves_at_a_slew(order):
    made = [quiet_trial(slew, [("CLK", 1, 10e-15 + index * 1e-15), ("CLK", 0, 4e-15), ("D", 1, 1e-15)][::order]) for index, slew in enumerate(SLEWS)]
    made += [quiet_trial(SLEWS[0], [("CLK", 1, 20e-15), ("CLK", 0, 6e-15)][::order])]
    found = library.quiet_energy(made[::order], "CLK")
    assert found[1] == pytest.approx([15e-15, 11e-15, 12e-15, 13e-15, 14e-15])
    assert found[0] == pytest.approx([5e-15, 4e-15, 4e-15, 4e-15, 4e-15])


def test_quiet_energy_without_a_fall_fails():
    made = [quiet_trial(slew, [("D", 1, 1e-15)]) for slew in SLEWS]
    with pytest.raises(CharError, match="no fall of D that switches no output was measured at slew 0.0186 ns"):
        library.quiet_energy(made, "D")


def test_quiet_moves_lose_the_leakage_over_their_window():
    trial = quiet_trial(SLEW, [])
    trial.results["events"] = {}
    trial.results["quiet"] = [{"pin": "D", "edge": 1, "drawn": 10e-15, "window": 2e-9, "states": (((0, 0), 1), ((1, 0), 1))}]
    simulate.internal_energy(trial, [((0, 0), 1, 1e-6), ((1, 0), 1, 3e-6)])
    assert trial.results["quiet"][0]["energy"] == pytest.approx(10e-15 - 2e-6 * 2e-9)


# STALLED POINTS

def stall_trials():
    made = [dly_trial(SLEW, LOAD, 0, None, None), dly_trial(SLEW, LOAD, 0, None, None)]
    made[0].number, made[1].number = 3, 4
    return made


def test_only_the_stalled_point_is_run_again():
    made = stall_trials()
    log = ("Circuit: * fidra.char fidra_dly_1\n\nfidra.char point 3\nNo. of Data Rows : 1957\n"
           "fidra.char point 4\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22\n"
           "tran simulation(s) aborted\n")
    assert simulate.stalled(log, made) == [made[1]]


def test_a_stall_before_the_first_point_fails():
    log = "Timestep too small; time = 0\nfidra.char point 3\nNo. of Data Rows : 1957\nfidra.char point 4\nNo. of Data Rows : 1957\n"
    with pytest.raises(CharError, match="before the first point"):
        simulate.stalled(log, stall_trials())


def test_a_missing_point_marker_fails():
    log = "fidra.char point 3\nNo. of Data Rows : 1957\n"
    with pytest.raises(CharError, match="left points out"):
        simulate.stalled(log, stall_trials())


def test_a_point_that_stalls_is_run_again_with_a_shorter_step(tmp_path, monkeypatch):
    # Point 0 is the one measured trial and point 1 the walk through the standing states. Point 0 stalls at the first
    # attempt alone.
    decks = []

    def fake_run(deck, folder, name, tolerated=None):
        decks.append((name, deck))
        log = ""
        for number in re.findall(rf"^echo {simulate.MARK} (\d+)$", deck, re.M):
            stalls = name == "char0" and number == "0"
            log += f"{simulate.MARK} {number}\n" + ("doAnalyses: TRAN:  Timestep too small\n" if stalls else "No. of Data Rows : 1957\n")
        return log

    def steps(deck):
        return {number: float(step) for number, step in re.findall(rf"^echo {simulate.MARK} (\d+)\ntran \S+ \S+ 0 (\S+)$", deck, re.M)}

    monkeypatch.setattr(simulate, "run", fake_run)
    monkeypatch.setattr(simulate, "read_data", lambda path, columns: None)
    monkeypatch.setattr(simulate, "held_levels", lambda description, trial, data, inner: [])
    monkeypatch.setattr(simulate, "measure", lambda description, trial, data: {"events": {}, "charges": [], "quiet": []})
    job = simulate.Job(description("fidra_dly_1"), tmp_path / "fidra_dly_1.spice", ["A", "Y", "VDD", "VSS"])
    _, processes, transients = simulate.characterise([job], [CORNER], tmp_path, slews=(SLEW,), loads=(LOAD,), count=1)

    assert [name for name, _ in decks] == ["char0", "char1", "leakage"]
    first, second = steps(decks[0][1]), steps(decks[1][1])
    assert sorted(first) == ["0", "1"] and list(second) == ["0"]
    assert second["0"] == pytest.approx(first["0"] * simulate.STEP_CUT, rel=1e-3)
    assert (processes, transients) == (3, 2)


# LIBERTY

def test_written_tables_read_back_in_ns_and_pj(tmp_path):
    dly = description("fidra_dly_1")
    text = library.write(CORNER, "fidra_typ_1p20V_25C",
                         [(dly, 10.0, dly_trials(), [((0,), None, 3e-10), ((1,), None, 1e-10)], {("A", "Y"): "positive_unate"}),
                          ("fidra_fill_1", 1.5)])
    path = tmp_path / "fidra_typ_1p20V_25C.lib"
    path.write_text(text)
    cell = liberty.cell(liberty.read(path), "fidra_dly_1")
    output = liberty.pins(cell)["Y"]
    timing = liberty.timings(output)[0]
    assert liberty.related_pins(timing) == ["A"] and timing.get("timing_sense") == "positive_unate"
    rise = liberty.table(timing.children("cell_rise")[0])
    fall = liberty.table(timing.children("fall_transition")[0])
    power = liberty.table(output.children("internal_power")[0].children("rise_power")[0])
    assert rise.indices == [list(SLEWS), list(LOADS)]
    assert (rise.values[0][0], rise.values[4][4]) == (0.1, 0.144)
    assert (fall.values[0][0], fall.values[4][4]) == (0.06, 0.104)
    assert (power.values[0][0], power.values[4][4]) == (0.005, pytest.approx(0.0094))
    assert cell.get("cell_leakage_power") == "200"
    assert liberty.pins(cell)["A"].get("capacitance") == "0.003"


# SIMULATION

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        return point(tmp_path_factory.mktemp("char_typical"))


def plain(folder):
    """The measurements of the hand-written deck, {name: value}."""
    netlist = extracted("fidra_dly_1")
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    log = spice.run((CASES / "plain.sp").read_text().format(models=models, netlist=netlist), folder, "plain")
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}


def test_delay_and_energy_agree_with_a_plain_deck(typical, tmp_path):
    theirs = plain(tmp_path / "plain")
    for edge in ("rise", "fall"):
        assert float(typical[edge]["delay_ps"]) == pytest.approx(theirs[edge] * 1e12, rel=0.02), edge

        # The rise and fall delays of fidra_dly_1 lie within 1 % of each other, so the transitions tell a swap.
        assert float(typical[edge]["transition_ps"]) == pytest.approx(theirs[f"{edge}_transition"] * 1e12, rel=0.02), edge

    # Energy of an edge is vdd * (charge from VDD + charge into VSS) / 2 less half the load's C * V^2, all in fJ here
    # because pytest.approx would pass any two values under 1e-12 apart. Leakage over the 6 ns window is about
    # 1e-3 fJ, below 0.01 % of the sum, so the plain deck leaves it in.
    load_cv2 = LOAD * 1e3 * VDD ** 2
    ours = float(typical["rise"]["energy_fj"]) + float(typical["fall"]["energy_fj"]) + 2 * (load_cv2 / 2)
    both = VDD * (-theirs["supplied"] + theirs["returned"]) * 1e15 / 2
    assert ours == pytest.approx(both, rel=0.05)
    for edge in ("rise", "fall"):
        alone = VDD * (-theirs[f"supplied_{edge}"] + theirs[f"returned_{edge}"]) * 1e15 / 2 - load_cv2 / 2
        assert float(typical[edge]["energy_fj"]) == pytest.approx(alone, rel=0.05), edge


def test_another_pdk_in_the_environment_gives_the_same_point(typical, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    assert point(tmp_path) == typical


# COUNTS

@pytest.mark.parametrize("order", [1, -1])
def test_pieces_follow_each_cells_devices(order):
    made = []
    for cell, devices in (("heavy", 90), ("light", 10))[::order]:
        for number in range(10):
            trial = simulate.Trial(cell, CORNER, ((0,), None), ["A", "A"], {}, SLEW, LOAD, 0, devices=devices, number=number)
            made.append(trial)
    pieces = simulate.chunks(made, 10)
    assert sorted(len([piece for piece in pieces if piece[0].cell == cell]) for cell in ("heavy", "light")) == [1, 9]
    assert len([piece for piece in pieces if piece[0].cell == "heavy"]) == 9


def test_the_run_counts_its_processes_and_transients(tmp_path):
    # Three arcs with two side states each, and the walk through the eight standing states: one transient deck and
    # one operating-point deck on one worker.
    job = simulate.job(simulate.describe("fidra_maj3_1", ROOT), extracted("fidra_maj3_1"))
    corner = next(corner for corner in corners.read(LIMITS) if corner.name == TYPICAL)
    results, processes, transients = simulate.characterise([job], [corner], tmp_path, slews=(SLEW,), loads=(LOAD,), count=1)
    assert (processes, transients) == (2, 7)
    assert len(results["fidra_maj3_1", TYPICAL]["leakage"]) == 8


# PROGRESS

@pytest.mark.parametrize("first, second", [(("a", "typ"), ("b", "typ")), (("b", "typ"), ("a", "typ"))])
def test_progress_reports_each_cell_and_corner_once_as_it_ends(first, second):
    lines = []
    progress = simulate.Progress("transients", "transients", {("a", "typ"): 2, ("b", "typ"): 3}, lines.append)
    for key in (first, second):
        progress.done(key)
    assert lines == []
    for key in (first, second):
        progress.done(key, {("a", "typ"): 1, ("b", "typ"): 2}[key])
    done = 5 - {("a", "typ"): 1, ("b", "typ"): 2}[second]
    assert lines == [f"transients of {first[0]} at typ done, 1 of 2 cells and corners, {done} of 5 transients",
                     f"transients of {second[0]} at typ done, 2 of 2 cells and corners, 5 of 5 transients"]


def test_the_chain_delays_are_reported_before_the_transients(monkeypatch, capsys):
    def chains(jobs, corners_given, folder, count=None, report=None):
        report("chain of fidra_dtmr_1 at typ_1p20V_25C done")
        return {}, 1

    def transients(jobs, corners_given, folder, count=None, report=None, **grid):
        report("transients of fidra_dtmr_1 at typ_1p20V_25C done")
        raise CharError("stopped after the transients")

    monkeypatch.setattr(chain, "characterise", chains)
    monkeypatch.setattr(simulate, "characterise", transients)
    assert main(["fidra_dtmr_1", "--corner", TYPICAL, "--netlist", str(extracted("fidra_dtmr_1"))]) == 1
    assert capsys.readouterr().out.splitlines() == ["fidra.char: chain of fidra_dtmr_1 at typ_1p20V_25C done",
                                                    "fidra.char: transients of fidra_dtmr_1 at typ_1p20V_25C done"]


# INTERNAL ENERGY

def drawn(joules, states, swing=VDD):
    return {"delay": 1e-10, "transition": 3e-11, "drawn": joules, "window": 10e-9, "states": states, "swing": swing}


def test_energy_takes_off_the_mean_leakage_of_both_states_and_half_the_load_cv2():
    # 10 fJ drawn over 10 ns between states leaking 100 and 300 pW, into 1 fF at 1.2 V:
    # 10 fJ - 200 pW * 10 ns - 0.5 * 1 fF * 1.44 V2 = 10 - 0.002 - 0.72 = 9.278 fJ.
    low, high = ((0,), None), ((1,), None)
    trial = dly_trial(SLEWS[0], LOADS[0], 0, drawn(10e-15, (low, high)), drawn(10e-15, (high, low)))
    simulate.internal_energy(trial, [((1,), None, 300e-12), ((0,), None, 100e-12)])
    assert [trial.results["events"][edge]["energy"] * 1e15 for edge in (1, 0)] == pytest.approx([9.278, 9.278], abs=1e-9)


def test_energy_in_a_state_with_no_leakage_fails():
    trial = dly_trial(SLEWS[0], LOADS[0], 0, drawn(10e-15, (((0,), None), ((1,), None))), drawn(10e-15, (((1,), None), ((0,), None))))
    with pytest.raises(CharError, match="no leakage was measured"):
        simulate.internal_energy(trial, [((0,), None, 100e-12)])


def test_the_load_share_follows_the_output_swing_in_the_window():
    # An output that moved 1.14 V of its 1.2 V: 10 fJ - 200 pW * 10 ns - 0.5 * 1 fF * 1.2 V * 1.14 V = 9.314 fJ.
    low, high = ((0,), None), ((1,), None)
    trial = dly_trial(SLEWS[0], LOADS[0], 0, drawn(10e-15, (low, high), 1.14), drawn(10e-15, (high, low), 1.14))
    simulate.internal_energy(trial, [((0,), None, 100e-12), ((1,), None, 300e-12)])
    assert trial.results["events"][1]["energy"] * 1e15 == pytest.approx(9.314, abs=1e-9)
