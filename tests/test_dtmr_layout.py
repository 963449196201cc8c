import klayout.db as db
import pytest

from fidra.layout import Block, Cell
from fidra.layout.build import generator
from fidra.layout.layers import LAYERS
from fidra.rules import ROOT, load, read_yaml

DTMR = generator("fidra_dtmr_1")
DESCRIPTION = read_yaml(DTMR.HERE / "fidra_dtmr_1.yaml")
LIMIT = load()["node_spacing"]
COPIES = {"ports": {"D": {}, "VSS": {}}, "copies": {"a": ["x_a", "y_a"], "b": ["x_b"], "c": ["x_c"]}, "shared": ["vote"]}


@pytest.fixture(scope="module")
def drawn():
    return DTMR.layout()


def edges(cell, layer):
    found = set()
    for polygon in db.Region(cell.top.shapes(cell.layout.layer(*LAYERS[layer]))).each():
        box = polygon.bbox()
        found |= {round(box.left * cell.layout.dbu, 3), round(box.right * cell.layout.dbu, 3)}
    return found


def boxes(cell, layer):
    region = db.Region(cell.top.shapes(cell.layout.layer(*LAYERS[layer])))
    return {(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())}


def texts(cell):
    shapes = cell.top.shapes(cell.layout.layer(*LAYERS["Metal1text"]))
    return {(shape.text.string, shape.text.x, shape.text.y) for shape in shapes.each(db.Shapes.STexts)}


# THE CELL

def test_the_cell_takes_83_sites(drawn):
    cell, _ = drawn
    assert cell.sites == 83
    assert cell.width == 39.84


def test_the_least_spacing_agrees_with_a_hand_calculation(drawn):
    cell, regions = drawn
    # A flip-flop's columns run 1.215 um over the clock inverters, 0.51 um across the break and 4.91 um over the
    # latches, 6.635 um; with 0.15 um of Activ at each end it is centred in 15 sites (7.2 um) 0.13 um in.
    # Copy a's flip-flop starts at site 32 (15.36 um), so its data column D is at 15.36 + 0.13 + 0.15 + 6.635 = 22.275 um,
    # and master_a ends at the left edge of the MT gate, 22.275 - 0.365 - 0.065 = 21.845 um.
    # Copy c's flip-flop starts at site 50 (24.0 um), and clockp_c at its Activ, 24.13 um.
    assert DTMR.spacing(regions, DESCRIPTION) == (pytest.approx(2.285, abs=1e-6), "master_a", "clockp_c")
    assert {21.845, 24.13} <= edges(cell, "GatPoly") | edges(cell, "Activ")


def test_a_gap_one_site_narrower_breaks_node_spacing(monkeypatch):
    monkeypatch.setattr(DTMR, "GAP_SITES", DTMR.GAP_SITES - 1)
    with pytest.raises(DTMR.SpacingError, match="master_a and clockp_c are 1.805 um apart"):
        DTMR.layout()


# BLOCKS

# The generator draws its delay elements and voter from its own schematic, so these must size them as their own cells do.
@pytest.mark.parametrize("cell, devices", [
    ("fidra_dly_1", {f"M{kind}{copy}D{first + stage}": f"M{kind}{stage}" for kind in "NP"
                     for copy, first in (("B", 0), ("C", 0), ("C", 4)) for stage in range(4)}),
    ("fidra_maj3_1", {f"M{kind}V{index}": f"M{kind}{index}" for kind in "NP" for index in range(6)}),
])
def test_the_blocks_are_sized_as_their_own_cells(cell, devices):
    schematic, own = DTMR.sizes(DTMR.HERE, "fidra_dtmr_1"), DTMR.sizes(ROOT / "cells" / cell, cell)
    assert {device: schematic.get(device) for device in devices} == {device: own[theirs] for device, theirs in devices.items()}


def test_a_mirrored_block_renames_its_pins_and_maps_back_its_regions():
    parent = Cell("probe", 4)
    block = Block(parent, 0.48, 2, {"A": "D", "Y": None}, mirror=True)
    block.m1(0.1, 1.0, 0.3, 1.2, net="A")
    block.m1(0.5, 1.0, 0.7, 1.2, net="Y")
    block.pin("A", 0.2, 1.1)
    block.pin("Y", 0.6, 1.1)

    # Two sites placed at 0.48 um and mirrored take x to 0.48 + 0.96 - x.
    pin, plain = (1140, 1000, 1340, 1200), (740, 1000, 940, 1200)
    assert block.points == {"A": (1.24, 1.1), "Y": (0.84, 1.1)}
    assert {pin, plain} <= boxes(parent, "Metal1")
    assert pin in boxes(parent, "Metal1pin") and plain not in boxes(parent, "Metal1pin")
    assert {text for text in texts(parent) if text[0] not in ("VSS", "VDD")} == {("D", 1240, 1100)}
    assert parent.pins == {"VSS": "Metal1", "VDD": "Metal1", "D": "Metal1"}

    found = [("n", 0.1, 0.2, 0.3, 0.5), ("m", 0.5, 0.2, 0.7, 0.5)]
    assert block.regions(found, {"n": "n_b"}) == [("n_b", 1.14, 0.2, 1.34, 0.5), ("m", 0.74, 0.2, 0.94, 0.5)]


# SPACING

def test_the_least_pair_wins_in_either_order():
    # x_a to x_b 2.5 um, x_b to x_c 2.0 um, x_a to x_c 5.0 um
    first, second, third = ("x_a", 0, 0, 1, 1), ("x_b", 3.5, 0, 4, 1), ("x_c", 6, 0, 7, 1)
    assert DTMR.spacing([first, second, third], COPIES) == (2.0, "x_b", "x_c")
    assert DTMR.spacing([third, second, first], COPIES) == (2.0, "x_c", "x_b")


def test_the_spacing_is_measured_corner_to_corner():
    # 1.2 um across and 1.6 um up: 2.0 um
    assert DTMR.spacing([("x_a", 0, 0, 1, 1), ("x_b", 2.2, 2.6, 3, 3)], COPIES)[0] == pytest.approx(2.0)


def test_nets_of_one_copy_ports_and_shared_nets_are_exempt():
    regions = [("x_a", 0, 0, 1, 1), ("y_a", 1, 0, 2, 1), ("D", 2, 0, 3, 1), ("vote", 3, 0, 4, 1), ("VSS", 4, 0, 5, 1),
               ("x_b", 10, 0, 11, 1)]
    assert DTMR.spacing(regions, COPIES) == (8.0, "y_a", "x_b")


def test_a_spacing_at_the_limit_passes():
    regions = [("x_a", 0, 0, 1, 1), ("x_b", 1 + LIMIT, 0, 4, 1)]
    assert DTMR.check_spacing(regions, COPIES, LIMIT)[0] == pytest.approx(LIMIT)


def test_a_spacing_one_grid_step_below_the_limit_fails():
    regions = [("x_a", 0, 0, 1, 1), ("x_b", 1 + LIMIT - 0.005, 0, 4, 1)]
    with pytest.raises(DTMR.SpacingError, match="x_a and x_b are 1.995 um apart"):
        DTMR.check_spacing(regions, COPIES, LIMIT)


# BAD INPUT

def test_a_net_in_no_copy_fails():
    with pytest.raises(DTMR.SpacingError, match="the net stray is in no copy"):
        DTMR.spacing([("x_a", 0, 0, 1, 1), ("stray", 5, 0, 6, 1)], COPIES)


def test_a_net_in_two_copies_fails():
    twice = {**COPIES, "copies": {"a": ["x_a"], "b": ["x_a", "x_b"]}}
    with pytest.raises(DTMR.SpacingError, match="listed in copies a and b"):
        DTMR.spacing([("x_a", 0, 0, 1, 1)], twice)


def test_a_description_without_copies_fails():
    with pytest.raises(DTMR.SpacingError, match="fewer than two copies"):
        DTMR.spacing([("x_a", 0, 0, 1, 1)], {"ports": {}})


def test_regions_of_one_copy_only_fail():
    with pytest.raises(DTMR.SpacingError, match="no source or drain of two different copies"):
        DTMR.spacing([("x_a", 0, 0, 1, 1), ("y_a", 5, 0, 6, 1)], COPIES)
