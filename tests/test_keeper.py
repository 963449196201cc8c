import re

import pytest

from fidra import reading, spice
from fidra.bench import common, keeper
from fidra.rules import ROOT

CASES = ROOT / "tests" / "cases" / "keeper"
CELL = "fidra_celem_1"
VDD = 1.2
KICKED = keeper.KICK + 2 * keeper.EDGE + keeper.TOP


# SYNTHETIC WAVEFORMS

def trace(times, stored, restore, dip=0.12, charge=1.0):
    """The node and the kick current of one case: a dip against the stored value, then a straight recovery over 1 ns."""
    rail = stored * VDD
    away = -1 if stored else 1
    final = VDD * restore if stored else VDD * (1 - restore)
    current = charge * keeper.CHARGE / (keeper.TOP + keeper.EDGE) * (1 if stored else -1)
    level, amps = [], []
    for time in times:
        if time <= keeper.KICK:
            level.append(rail)
        elif time <= KICKED:
            level.append(rail + away * dip * VDD * (time - keeper.KICK) / (KICKED - keeper.KICK))
        elif time <= KICKED + 1e-9:
            low = rail + away * dip * VDD
            level.append(low + (final - low) * (time - KICKED) / 1e-9)
        else:
            level.append(final)
        rising = min(max((time - keeper.KICK) / keeper.EDGE, 0), 1)
        falling = min(max((KICKED - time) / keeper.EDGE, 0), 1)
        amps.append(current * min(rising, falling))
    return level, amps


def waveforms(restores, **options):
    times = [index * 1e-12 for index in range(int((keeper.KICK + keeper.SETTLE + 0.1e-9) / 1e-12) + 1)]
    traces = [trace(times, stored, restore, **options) for (stored, _, _), restore in zip(keeper.CASES, restores)]
    return times, [level for level, _ in traces], [amps for _, amps in traces]


# WORST CASE

@pytest.mark.parametrize("restores, weakest", [((0.97, 0.95, 0.99, 0.91), (0, 0, 1)), ((0.91, 0.99, 0.95, 0.97), (1, 1, 0))])
def test_worst_picks_the_least_restored_case(restores, weakest):
    found = keeper.measure(*waveforms(restores), VDD)
    assert [round(r["restore"], 4) for r in found] == list(restores)
    worst = keeper.worst(found)
    assert (worst["stored"], worst["a"], worst["b"]) == weakest
    assert keeper.percent(worst["restore"]) == 91.0


def test_no_case_is_an_error():
    with pytest.raises(common.BenchError, match="no case"):
        keeper.worst([])


# LIMIT

@pytest.mark.parametrize("case, share, printed", [(0, 0.89996, 89.99), (0, 0.90004, 90.0), (3, 0.89996, 89.99), (3, 0.90004, 90.0)])
def test_a_level_just_past_90_percent_is_printed_on_its_side(case, share, printed):
    restores = [0.99] * 4
    restores[case] = share
    assert keeper.percent(keeper.worst(keeper.measure(*waveforms(restores), VDD))["restore"]) == printed


# KICK AND STATE

def test_a_kick_short_of_its_charge_fails():
    with pytest.raises(common.BenchError, match="carried 0.980 fC, not 1 fC"):
        keeper.measure(*waveforms([0.99] * 4, charge=0.98), VDD)


def test_a_kick_that_moves_nothing_fails():
    with pytest.raises(common.BenchError, match="moved store at 1 with A=1 B=0 by 0.00 % of the rail only"):
        keeper.measure(*waveforms([1.0] * 4, dip=0.0), VDD)


def test_a_node_off_its_value_before_the_kick_fails():
    times, levels, currents = waveforms([0.99] * 4)
    levels[2] = [VDD / 2] * len(times)
    with pytest.raises(common.BenchError, match="store at 0 with A=1 B=0 is at 50 % of the rail before the kick"):
        keeper.measure(times, levels, currents, VDD)


# STORAGE NODE

def test_the_cell_names_its_storage_node():
    assert keeper.storage(ROOT / "cells" / CELL / f"{CELL}.yaml") == "store"


def test_a_description_without_storage_fails():
    with pytest.raises(common.BenchError, match="names no storage node"):
        keeper.storage(CASES / "no_storage.yaml")


def test_a_storage_node_that_the_netlist_lacks_fails():
    assert keeper.reach(CASES / "fidra_celem_1.spice", CELL, "store") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(common.BenchError, match=re.escape("fidra_celem_1 has no node stored")):
        keeper.reach(CASES / "fidra_celem_1.spice", CELL, "stored")


# NGSPICE RUNS

def test_the_kick_carries_1_fc(tmp_path):
    deck = "\n".join(["* kick into 10 fF", "Rleak node 0 1T", "Cnode node 0 10f", ".ic v(node)=1",
                      "Vkick node kick 0", f"Ikick kick 0 PWL({keeper.kick()})", ".tran 5p 3n 0 5p",
                      *common.recording("kick.txt", ["v(node)", "i(vkick)"]), ".end", ""])
    spice.run(deck, tmp_path, "kick")
    times, node, current = reading.read_data(tmp_path / "kick.txt", 3)
    assert reading.integral(times, current, 0, times[-1]) == pytest.approx(1e-15, rel=0.01)
    assert node[0] - node[-1] == pytest.approx(0.1, rel=0.01)


def header(folder):
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text((CASES / "header.spice").read_text().format(models=models))
    return path


def test_the_bench_tells_an_open_keeper_from_a_working_one(tmp_path):
    working = keeper.worst(keeper.bench(CELL, CASES / "fidra_celem_1.spice", header(tmp_path), tmp_path / "working", VDD, "store"))
    open_loop = keeper.worst(keeper.bench(CELL, CASES / "keeper_open.spice", header(tmp_path), tmp_path / "open", VDD, "store"))
    assert keeper.percent(working["restore"]) >= 99
    assert keeper.percent(open_loop["restore"]) < 90
