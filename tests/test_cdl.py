from pathlib import Path

import pytest

from fidra.cdl import CdlError, microns, size, subcircuit
from fidra.rules import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "cdl"
MAJ3 = ROOT / "cells" / "fidra_maj3_1" / "fidra_maj3_1.cdl"


# COMMITTED SCHEMATIC

def test_maj3_ports_and_devices():
    ports, devices = subcircuit(MAJ3, "fidra_maj3_1")
    assert ports == ["A", "B", "C", "Y", "VDD", "VSS"]
    assert len(devices) == 12


def test_maj3_first_nmos():
    _, devices = subcircuit(MAJ3, "fidra_maj3_1")
    assert devices["MN0"] == (["n1", "A", "VSS", "VSS"], "sg13_lv_nmos", {"w": 0.86, "l": 0.13})
    assert size(MAJ3, "fidra_maj3_1", "MN0") == (0.86, 0.13)


# SIZES

@pytest.mark.parametrize("text, expected", [("740n", 0.74), ("1.12u", 1.12), ("0.5", 0.5), ("130N", 0.13)])
def test_unit_suffixes(text, expected):
    assert microns(text) == expected


def test_sizes_in_a_file():
    assert size(CASES / "sizes.cdl", "sizes", "MN0") == (0.74, 0.13)
    assert size(CASES / "sizes.cdl", "sizes", "MP0") == (1.12, 0.5)


def test_continuation_line_joins_its_device():
    _, devices = subcircuit(CASES / "sizes.cdl", "sizes")
    assert devices["MP1"] == (["Y", "A", "VDD", "VDD"], "sg13_lv_pmos", {"w": 1.12, "l": 0.13})


# FAULTS

def test_missing_file(tmp_path):
    with pytest.raises(CdlError, match="is missing"):
        subcircuit(tmp_path / "absent.cdl", "absent")


def test_file_without_the_subcircuit():
    with pytest.raises(CdlError, match="has no complete subcircuit missing_cell"):
        subcircuit(MAJ3, "missing_cell")


def test_subcircuit_without_ends():
    with pytest.raises(CdlError, match="has no complete subcircuit no_ends"):
        subcircuit(CASES / "no_ends.cdl", "no_ends")


def test_device_with_too_few_nets():
    with pytest.raises(CdlError, match="can't read the device line 'MN0 Y A VSS sg13_lv_nmos"):
        subcircuit(CASES / "short_device.cdl", "short_device")


def test_unreadable_size():
    with pytest.raises(CdlError, match="can't read the size wide"):
        subcircuit(CASES / "bad_size.cdl", "bad_size")


def test_unknown_device():
    with pytest.raises(CdlError, match="fidra_maj3_1 has no device MN9"):
        size(MAJ3, "fidra_maj3_1", "MN9")


def test_malformed_number_is_an_unreadable_size():
    with pytest.raises(CdlError, match="can't read the size"):
        subcircuit(CASES / "malformed_size.cdl", "malformed_size")


def test_device_without_width():
    with pytest.raises(CdlError, match="MN0"):
        size(CASES / "no_width.cdl", "no_width", "MN0")


# A missing .ENDS should not let the next subcircuit's devices be read as this one's.
def test_subcircuit_without_ends_before_the_next():
    with pytest.raises(CdlError, match="unclosed"):
        subcircuit(CASES / "unclosed_before_next.cdl", "unclosed")
