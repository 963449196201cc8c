import os
import re
from pathlib import Path

import pytest

from fidra.cdl import CdlError, microns, size, subcircuit
from fidra.rules import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "cdl"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "cdl"
MAJ3 = ROOT / "cells" / "fidra_maj3_1" / "fidra_maj3_1.cdl"
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def kit_cdl():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's CDL can't be read"
    return Path(root) / KIT_CDL


# COMMITTED SCHEMATICS

def test_maj3_ports_and_devices():
    ports, devices = subcircuit(MAJ3, "fidra_maj3_1")
    assert ports == ["A", "B", "C", "Y", "VDD", "VSS"]
    assert len(devices) == 12


def test_maj3_first_nmos():
    _, devices = subcircuit(MAJ3, "fidra_maj3_1")
    assert devices["MN0"] == (["n1", "A", "VSS", "VSS"], "sg13_lv_nmos", {"w": 0.86, "l": 0.13})


# The generators draw from these devices, and the C-element's notes give the same widths.
@pytest.mark.parametrize("cell, device, expected", [
    ("fidra_maj3_1", "MN0", (0.86, 0.13)),
    ("fidra_maj3_1", "MP0", (1.16, 0.13)),
    ("fidra_celem_1", "MN0", (0.86, 0.13)),
    ("fidra_celem_1", "MP0", (1.16, 0.13)),
    ("fidra_celem_1", "MN2", (0.4, 0.13)),
    ("fidra_celem_1", "MP2", (0.5, 0.13)),
])
def test_committed_cell_sizes(cell, device, expected):
    assert size(ROOT / "cells" / cell / f"{cell}.cdl", cell, device) == expected


@pytest.mark.parametrize("cell", ["fidra_fill_1", "fidra_fill_2"])
def test_fill_cells_have_no_devices(cell):
    assert subcircuit(ROOT / "cells" / cell / f"{cell}.cdl", cell) == (["VDD", "VSS"], {})


# KIT SCHEMATIC

def test_kit_form_of_sizes():
    assert size(FIXTURES / "kit_inv.cdl", "sg13g2_inv_1", "MN0") == (0.74, 0.13)
    assert size(FIXTURES / "kit_inv.cdl", "sg13g2_inv_1", "MP0") == (1.12, 0.13)


def test_kit_inverter():
    kit = kit_cdl()
    assert size(kit, "sg13g2_inv_1", "MN0") == (0.74, 0.13)
    assert size(kit, "sg13g2_inv_1", "MP0") == (1.12, 0.13)


# A size read in the wrong unit would land far outside a standard cell's 0.13 to 20 um.
def test_every_kit_device_reads_in_microns():
    kit = kit_cdl()
    names = re.findall(r"^\.SUBCKT (\S+)", kit.read_text(), re.MULTILINE)
    sizes = [params for name in names for _, _, params in subcircuit(kit, name)[1].values()]
    assert len(names) > 50
    assert all(0.13 <= params["l"] < 20 and 0.13 <= params["w"] < 20 for params in sizes)


# SIZES

@pytest.mark.parametrize("text, expected", [("1.16e-6", 1.16), ("5e-07", 0.5), ("0.00000074", 0.74), ("1E-6", 1.0)])
def test_bare_number_is_in_metres(text, expected):
    assert microns(text) == expected


# M is milli in SPICE, as m is, and not mega.
@pytest.mark.parametrize("text, expected", [
    ("0.00086m", 0.86), ("2M", 2000.0),
    ("1.12u", 1.12), ("0.86U", 0.86),
    ("740.00n", 0.74), ("130N", 0.13),
    ("500000p", 0.5), ("1p", 1e-6),
    ("1000f", 1e-6), ("1f", 1e-9),
])
def test_each_suffix(text, expected):
    assert microns(text) == expected


@pytest.mark.parametrize("text, suffix", [("1.2x", "x"), ("0.13um", "um"), ("2meg", "meg"), ("1k", "k"), ("1mil", "mil"), ("1e", "e")])
def test_unknown_suffix(text, suffix):
    with pytest.raises(CdlError, match=f"the size {text} has the unknown suffix '{suffix}'"):
        microns(text)


@pytest.mark.parametrize("text", ["0u", "0", "0.0e-3n"])
def test_zero_size(text):
    with pytest.raises(CdlError, match="is zero"):
        microns(text)


@pytest.mark.parametrize("text", ["-0.5u", "+0.5u", "", "u", "0.8.6u", "1e-", "1 u", "1_0u", "inf", "nan"])
def test_unreadable_number(text):
    with pytest.raises(CdlError, match="can't read the size"):
        microns(text)


def test_sizes_in_a_file():
    assert size(CASES / "sizes.cdl", "sizes", "MN0") == (0.74, 0.13)
    assert size(CASES / "sizes.cdl", "sizes", "MP0") == (1.12, 0.5)
    assert size(CASES / "sizes.cdl", "sizes", "MN1") == (1.16, 0.13)


def test_continuation_line_joins_its_device():
    _, devices = subcircuit(CASES / "sizes.cdl", "sizes")
    assert devices["MP1"] == (["Y", "A", "VDD", "VDD"], "sg13_lv_pmos", {"w": 1.12, "l": 0.13})


def test_unknown_suffix_in_a_file_names_the_device():
    with pytest.raises(CdlError, match=r"unknown_suffix.cdl: device MN0: the size 1.2x has the unknown suffix 'x'"):
        subcircuit(CASES / "unknown_suffix.cdl", "unknown_suffix")


# DEVICE LINES

@pytest.mark.parametrize("case, message", [
    ("extra_net", "can't read the device line 'MN0 Y A VSS VSS VSS sg13_lv_nmos .*', which has 6 words"),
    ("short_device", "can't read the device line 'MN0 Y A VSS sg13_lv_nmos .*', which has 4 words"),
    ("no_model", "can't read the device line 'MN0 Y A VSS VSS m=1 .*', which has 4 words"),
    ("net_among_parameters", "in which VSS stands among the parameters")])
def test_a_bad_device_line_is_refused(case, message):
    with pytest.raises(CdlError, match=message):
        subcircuit(CASES / f"{case}.cdl", case)


# FAULTS

def test_missing_file(tmp_path):
    with pytest.raises(CdlError, match="is missing"):
        subcircuit(tmp_path / "absent.cdl", "absent")


def test_file_without_the_subcircuit():
    with pytest.raises(CdlError, match="has no subcircuit missing_cell"):
        subcircuit(MAJ3, "missing_cell")


def test_subcircuit_without_ends():
    with pytest.raises(CdlError, match="no_ends has no .ends"):
        subcircuit(CASES / "no_ends.cdl", "no_ends")


def test_unreadable_size():
    with pytest.raises(CdlError, match="device MN0: can't read the size wide"):
        subcircuit(CASES / "bad_size.cdl", "bad_size")


def test_malformed_number_is_an_unreadable_size():
    with pytest.raises(CdlError, match="device MN0: can't read the size 0.8.6u"):
        subcircuit(CASES / "malformed_size.cdl", "malformed_size")


def test_unknown_device():
    with pytest.raises(CdlError, match="fidra_maj3_1 has no device MN9"):
        size(MAJ3, "fidra_maj3_1", "MN9")


def test_device_without_width():
    with pytest.raises(CdlError, match="no_width device MN0 has no w and l"):
        size(CASES / "no_width.cdl", "no_width", "MN0")


# A missing .ENDS should not let the next subcircuit's devices be read as this one's.
def test_subcircuit_without_ends_before_the_next():
    with pytest.raises(CdlError, match="unclosed"):
        subcircuit(CASES / "unclosed_before_next.cdl", "unclosed")
