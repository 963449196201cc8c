import re

import pytest

from fidra import lef
from fidra.bench import dpulse, keeper, window
from fidra.char import simulate
from fidra.description import DescriptionError, parse, read
from fidra.qa import hardening
from fidra.rules import ROOT

CELL = "fidra_dtmr_1"
DTMR = ROOT / "cells" / CELL / f"{CELL}.yaml"
SUPPLIES = {"VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"}}


def probe(tmp_path, ports=None, **fields):
    return parse({"name": "probe", **fields, "ports": {**(ports or {"A": {"direction": "input"}}), **SUPPLIES}}, tmp_path / "probe.yaml")


# PORTS AND CLASS

def test_the_flip_flop_reads_whole():
    found = read(DTMR)
    assert (found.inputs, found.outputs, found.functions, found.kind) == (["D", "CLK"], ["Q"], {"Q": "IQ"}, "core")
    assert found.order == ["a", "b", "c"] and found.chain_net == "data_c" and found.clocked()
    assert found.closing == {"a": "clockn_a", "b": "clockn_b", "c": "clockn_c"}
    assert [len(nets) for nets in found.copies.values()] == [10, 14, 18]


@pytest.mark.parametrize("kind, message", [
    ("memory", "probe.yaml has the unknown class 'memory', not one of core, spacer, welltap, tiehigh, tielow"),
    ("CORE", "probe.yaml has the unknown class 'CORE', not one of core"),
    (["core"], r"probe.yaml has the unknown class \['core'\], not one of core"),
    (None, "probe.yaml has no class"),
])
def test_unknown_class(tmp_path, kind, message):
    with pytest.raises(DescriptionError, match=message):
        probe(tmp_path, **{"class": kind})


@pytest.mark.parametrize("entry, message", [
    ({"direction": "sideways"}, "probe.yaml: port A has the unknown direction 'sideways', not one of input, output, inout"),
    ({"direction": ["input"]}, r"probe.yaml: port A has the unknown direction \['input'\], not one of input"),
    ({"use": "signal"}, "probe.yaml: port A has no direction"),
    (None, "probe.yaml: port A has no direction"),
])
def test_unknown_direction(tmp_path, entry, message):
    with pytest.raises(DescriptionError, match=message):
        probe(tmp_path, ports={"A": entry})


@pytest.mark.parametrize("use, message", [
    ("analog", "probe.yaml: port A has the unknown use 'analog', not one of signal, clock, power, ground"),
    ({"power": True}, r"probe.yaml: port A has the unknown use \{'power': True\}, not one of signal"),
    (None, "probe.yaml: port A has no use"),
])
def test_unknown_use(tmp_path, use, message):
    with pytest.raises(DescriptionError, match=message):
        probe(tmp_path, ports={"A": {"direction": "input", "use": use}})


def test_port_that_is_not_a_mapping(tmp_path):
    with pytest.raises(DescriptionError, match="probe.yaml: port A is 'input', not a mapping of direction and use"):
        probe(tmp_path, ports={"A": "input"})


def test_a_function_on_an_input_fails(tmp_path):
    with pytest.raises(DescriptionError, match="port A has the function 'B', where only an output has one"):
        probe(tmp_path, ports={"A": {"direction": "input", "function": "B"}})


@pytest.mark.parametrize("text, message", [("name: probe\nclass: core\n", "lists no ports"),
                                           ("ports: {A: [input\n", "can't read")])
def test_description_without_ports_or_garbled(tmp_path, text, message):
    path = tmp_path / "probe.yaml"
    path.write_text(text)
    with pytest.raises(DescriptionError, match=message):
        read(path)


def test_missing_description(tmp_path):
    with pytest.raises(DescriptionError, match="probe.yaml is missing"):
        read(tmp_path / "probe.yaml")


# COPIES AND GROUPS

def test_order_defaults_to_the_stored_copies(tmp_path):
    path = tmp_path / f"{CELL}.yaml"
    path.write_text(DTMR.read_text().replace("order: [a, b, c]\n", ""))
    assert read(path).order == ["a", "b", "c"]


def test_a_net_in_two_groups_fails(tmp_path):
    path = tmp_path / f"{CELL}.yaml"
    path.write_text(DTMR.read_text().replace("[clockn_a, clockp_a, master_a,", "[clockn_a, clockp_a, d1_b,", 1))
    with pytest.raises(DescriptionError, match="the net d1_b is listed in copies a and b"):
        read(path)


@pytest.mark.parametrize("row", ["L L : - : X", "L : - : L", "L L : - L"])
def test_a_garbled_statetable_row_fails(tmp_path, row):
    path = tmp_path / "fidra_celem_1.yaml"
    path.write_text((ROOT / "cells" / "fidra_celem_1" / "fidra_celem_1.yaml").read_text().replace("H H : - : H", row))
    with pytest.raises(DescriptionError, match=re.escape(f"can't read the statetable row '{row}'")):
        read(path)


# ONE MESSAGE FOR EVERY TOOL

@pytest.mark.parametrize("right, garbled, message", [
    ("order: [a, b, c]", "order: [a, a, c]", "order ['a', 'a', 'c'] does not list each stored copy a, b, c once"),
    ("CLK: {direction: input, use: clock}", "CLK: {direction: input, use: clk}", "port CLK has the unknown use 'clk'"),
    ("chain_ps: 1225", "chain_ps: slow", "states no chain_ps"),
    ("closing: {a: clockn_a, b: clockn_b, c: clockn_c}", "closing: {a: clockn_a}", "names no clock net that closes the master"),
    ("next_state: D}", "next_state: D &}", "can't read 'D &'"),
])
def test_a_garbled_field_fails_with_one_message_whichever_tool_reads_it(tmp_path, capsys, right, garbled, message):
    folder = tmp_path / "cells" / CELL
    folder.mkdir(parents=True)
    path = folder / f"{CELL}.yaml"
    text = DTMR.read_text()
    assert right in text
    path.write_text(text.replace(right, garbled))

    found = set()
    for reader in (lambda: simulate.describe(CELL, tmp_path), lambda: window.describe(path), lambda: dpulse.describe(path),
                   lambda: keeper.storage(path)):
        with pytest.raises(DescriptionError) as error:
            reader()
        found.add(str(error.value))

    template = str(tmp_path / "cells" / "{cell}" / "{cell}.yaml")
    assert lef.main([CELL, "--yaml", template, "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "{cell}.lef")]) == 1
    found.add(capsys.readouterr().err.strip().removeprefix("fidra.lef: "))
    assert hardening.main([CELL, "--yaml", template]) == 1
    found.add(next(line for line in capsys.readouterr().out.splitlines() if line.startswith("qa: ")).removeprefix("qa: "))

    assert len(found) == 1, found
    assert message in found.pop()
