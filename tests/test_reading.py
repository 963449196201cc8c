import importlib.util

import pytest

from fidra import cdl, reading
from fidra.bench import keeper, skew, tau
from fidra.char import simulate
from fidra.description import Description, Port
from fidra.qa import hardening
from fidra.rules import ROOT

CASES = ROOT / "tests" / "cases" / "reading"
CONTINUED = CASES / "continued.cdl"
PORTS = ["A", "B", "Y", "VDD", "VSS"]
# Each device's drain, gate and source as the case file gives them.
DEVICES = {"MN0": ("n1", "A", "VSS"), "MN1": ("Y", "B", "n1"), "MP0": ("Y", "A", "VDD"), "MP1": ("Y", "B", "VDD")}


def review():
    spec = importlib.util.spec_from_file_location("celem_review", ROOT / "cells" / "fidra_celem_1" / "review.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SAMPLED LEVELS

def test_a_level_halfway_between_two_samples_is_their_mean():
    times, values = [0.0, 1e-12, 3e-12], [0.0, 1.2, 0.4]
    assert reading.level_at(times, values, 0.5e-12) == pytest.approx(0.6)
    assert reading.level_at(times, values, 2e-12) == pytest.approx(0.8)


# CONTINUATION LINES

def test_continuation_lines_join_the_line_before():
    found = reading.subcircuit(CONTINUED, "continued")
    assert found.ports == PORTS
    assert found.body[1] == "MN1 Y B n1 VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1"
    assert found.nodes() == {"n1", "a", "b", "y", "vdd", "vss"}


def test_every_user_reads_a_continued_subcircuit_alike():
    ports, devices = cdl.subcircuit(CONTINUED, "continued")
    assert ports == PORTS
    assert {name: tuple(nets[:3]) for name, (nets, _, _) in devices.items()} == DEVICES
    assert devices["MN0"][2] == {"w": 0.86, "l": 0.13}

    assert skew.ports(CONTINUED, "continued") == PORTS
    assert tau.reading.subcircuit(CONTINUED, "continued", set(PORTS)).ports == PORTS
    assert keeper.reach(CONTINUED, "continued", "n1") == PORTS

    nand = Description("continued", {"A": Port("input"), "B": Port("input"), "Y": Port("output", function="!(A&B)"),
                                     "VDD": Port("inout", "power"), "VSS": Port("inout", "ground")})
    assert simulate.ports(CONTINUED, "continued", nand) == (PORTS, ["n1"], 4)

    body = review().flattened(CONTINUED, "continued").splitlines()
    assert [line.split()[0] for line in body] == list(DEVICES)

    schematic = hardening.Schematic(CONTINUED)
    single = schematic.circuit("continued")
    found = hardening.devices(single.circuit_by_name("CONTINUED"), schematic.spelling)
    assert {name: (drain.lower(), gate.lower(), source.lower()) for name, _, drain, gate, source in found} == \
        {name: tuple(net.lower() for net in nets) for name, nets in DEVICES.items()}


# FAULTS

@pytest.mark.parametrize("text, message", [
    (".SUBCKT cut A Y\nMN0 Y A VSS VSS sg13_lv_nmos\n", "cut has no .ends"),
    (".SUBCKT cut A Y\n.SUBCKT other A\n.ENDS\n", "subcircuit cut is unclosed before .SUBCKT other"),
    (".SUBCKT other A Y\n.ENDS\n", "has no subcircuit cut"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cut.cdl"
    path.write_text(text)
    with pytest.raises(reading.ReadError, match=message):
        reading.subcircuit(path, "cut")


def test_ports_other_than_expected_fail():
    with pytest.raises(reading.ReadError, match="continued has ports A B Y VDD VSS, not A B VDD VSS Z"):
        reading.subcircuit(CONTINUED, "continued", ["A", "B", "Z", "VDD", "VSS"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(reading.ReadError, match="is missing"):
        reading.subcircuit(tmp_path / "absent.cdl", "continued")


def test_an_unreadable_waveform_fails(tmp_path):
    data = tmp_path / "wave.txt"
    data.write_text("time v(a)\n0 0\n1e-12 nan?\n")
    with pytest.raises(reading.ReadError, match="wave.txt:3: can't read"):
        reading.read_data(data, 2)


def test_a_subcircuit_that_klayout_reads_with_other_ports_fails():
    schematic = hardening.Schematic(CONTINUED)
    schematic.pins["CONTINUED"] = ["A", "B", "Y", "VSS", "VDD"]
    with pytest.raises(hardening.QaError, match="KLayout reads the subcircuit continued of .* otherwise than our netlist reader"):
        schematic.circuit("continued")
