import klayout.db as db
import pytest

from fidra.layout import Block, Cell
from fidra.layout.build import generator
from fidra.layout.layers import LAYERS
from fidra.rules import ROOT

DTMR = generator("fidra_dtmr_1")


@pytest.fixture(scope="module")
def drawn():
    return DTMR.draw()


def boxes(cell, layer):
    region = db.Region(cell.top.shapes(cell.layout.layer(*LAYERS[layer])))
    return {(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())}


def texts(cell):
    shapes = cell.top.shapes(cell.layout.layer(*LAYERS["Metal1text"]))
    return {(shape.text.string, shape.text.x, shape.text.y) for shape in shapes.each(db.Shapes.STexts)}


# THE CELL

def test_the_cell_takes_84_sites(drawn):
    assert drawn.sites == 84
    assert drawn.width == 40.32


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


def test_a_mirrored_block_renames_its_pins():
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
