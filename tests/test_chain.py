import dataclasses
import re

import pytest
import yaml

from fidra import corners
from fidra.char import chain, simulate
from fidra.char.simulate import CharError
from fidra.description import DescriptionError
from fidra.description import read as read_description
from fidra.rules import ROOT
from fidra.spice import run

CASES = ROOT / "tests" / "cases" / "char"
CELL = "fidra_dtmr_1"
LIMITS = ROOT / "signoff" / "fidra.limits.toml"
SLOW = "slow_1p08V_125C"


def flop(stated=1e-9):
    description = read_description(ROOT / "cells" / CELL / f"{CELL}.yaml")
    return dataclasses.replace(description, chain=stated)


def corner(name=SLOW):
    return next(found for found in corners.read(LIMITS) if found.name == name)


# THE YAML

def test_the_flip_flop_states_its_chain_in_seconds_and_the_last_copy_s_net():
    path = ROOT / "cells" / CELL / f"{CELL}.yaml"
    stated = yaml.safe_load(path.read_text())
    description = read_description(path)
    assert description.chain == pytest.approx(stated["chain_ps"] * 1e-12)
    assert description.chain_net == stated["sampled"][stated["order"][-1]] == "data_c"


@pytest.mark.parametrize("case, message", [("flop_no_chain", "states no chain_ps"), ("flop_garbled_chain", "states no chain_ps"),
                                           ("flop_no_sampled", "names no sampled net of each copy a, b under sampled")])
def test_a_flip_flop_without_a_stated_chain_fails(case, message):
    with pytest.raises(DescriptionError, match=message):
        read_description(CASES / f"{case}.yaml")


def test_the_wait_after_a_data_move_follows_the_stated_chain():
    assert simulate.flop_wait(flop(1e-9)) == pytest.approx(simulate.CHAIN_LIMIT * 1e-9 + simulate.CHAIN_MARGIN)
    assert simulate.flop_wait(flop(2e-9)) - simulate.flop_wait(flop(1e-9)) == pytest.approx(simulate.CHAIN_LIMIT * 1e-9)


# THE LIMIT

def test_a_chain_just_within_its_limit_passes():
    assert chain.check(flop(1e-9), corner(), 1.099e-9) == 1.099e-9


def test_a_chain_just_past_its_limit_fails():
    with pytest.raises(CharError, match="D reaches data_c 1101 ps after it moves, more than 1.1 times the 1000 ps"):
        chain.check(flop(1e-9), corner(), 1.101e-9)


# MEASUREMENT

def steps(rise, fall, step=1e-12):
    """D and a net that follows it rise + and fall + later, as straight 10 ps ramps."""
    description = flop(1e-9)
    wait = chain.span(description)
    times = [index * step for index in range(int((chain.START + 2 * wait) / step))]

    def level(moment, delay):
        up = min(max((moment - chain.START - delay) / 10e-12, 0), 1)
        down = min(max((moment - chain.START - wait - delay) / 10e-12, 0), 1)
        return 1.08 * (up - down)

    return description, times, [level(moment, 0) for moment in times], [level(moment, rise if moment < chain.START + wait else fall) for moment in times]


@pytest.mark.parametrize("rise, fall", [(700e-12, 900e-12), (900e-12, 700e-12)])
def test_the_slower_edge_is_the_chain_s_delay(rise, fall):
    description, times, data, sampled = steps(rise, fall)
    assert chain.measure(description, corner(), times, data, sampled) == pytest.approx(900e-12, abs=0.5e-12)


def test_a_net_that_never_follows_d_fails():
    description, times, data, _ = steps(700e-12, 700e-12)
    with pytest.raises(CharError, match="data_c does not follow D rising"):
        chain.measure(description, corner(), times, data, [0.0] * len(times))


# ON THE EXTRACTED CELL

def extracted():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), f"{path} is missing; run make extracted"
    return path


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The chain at the slow corner, once with the stated delay and once stated 30 % faster than it is."""
    folder = tmp_path_factory.mktemp("chain")
    stated = read_description(ROOT / "cells" / CELL / f"{CELL}.yaml").chain
    job = simulate.job(flop(stated), extracted())
    found, _ = chain.characterise([job], [corner()], folder / "stated", count=1)
    slower = simulate.job(flop(stated / 1.3), extracted())
    with pytest.raises(CharError) as refused:
        chain.characterise([slower], [corner()], folder / "slower", count=1)
    return found[CELL, SLOW], str(refused.value), folder, stated


def test_the_stated_chain_passes_at_the_slow_corner(measured):
    delay, _, _, stated = measured
    assert 0.8 * stated < delay <= stated


def test_a_chain_30_percent_slower_than_stated_fails_clearly(measured):
    _, message, _, stated = measured
    expected = f"{stated / 1.3 * 1e12:.0f} ps"
    assert re.search(rf"{CELL} at {SLOW}: D reaches data_c \d+ ps after it moves, more than 1.1 times the {expected}", message)


def test_the_chain_agrees_with_a_plain_deck(measured):
    """A second simulation with ngspice's own measures, written apart from fidra.char.chain."""
    delay, _, folder, _ = measured
    slow = corner()
    deck = "\n".join([
        "* D to data_c of fidra_dtmr_1, CLK low",
        slow.header(),
        f".include {extracted()}",
        "Xdut D CLK Q VDD VSS fidra_dtmr_1",
        f"Vvdd VDD 0 {slow.vdd}",
        "Vvss VSS 0 0",
        "Vclk CLK 0 0",
        f"Vd D 0 PWL(0 0 1.0007n 0 1.0317n {slow.vdd} 5.0007n {slow.vdd} 5.0317n 0)",
        "Cq Q 0 1f",
        ".tran 1p 9.0013n 0 2p",
        f".meas tran rise trig v(d) val={slow.vdd / 2} rise=1 targ v(xdut.data_c) val={slow.vdd / 2} rise=1",
        f".meas tran fall trig v(d) val={slow.vdd / 2} fall=1 targ v(xdut.data_c) val={slow.vdd / 2} fall=1",
        ".end", ""])
    log = run(deck, folder / "plain", "plain")
    found = {name: float(value) for name, value in re.findall(r"^(rise|fall)\s*=\s*(\S+)", log, re.M)}
    assert max(found["rise"], found["fall"]) == pytest.approx(delay, rel=0.01)
