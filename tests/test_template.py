import klayout.db as db
import pytest

from fidra.layout.build import generator
from fidra.layout.layers import LAYERS


@pytest.fixture(scope="module")
def maj3():
    return generator("fidra_maj3_1").draw()


def region(cell, name):
    return db.Region(cell.top.shapes(cell.layout.layer(*LAYERS[name]))).merged()


def boxes(cell, name):
    return [tuple(round(value * cell.layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox() for polygon in region(cell, name).each())]


# Expected numbers are worked out by hand from rules/fidra.yaml and the CDL.
def test_maj3_against_hand_calculation(maj3):
    # 8 sites of 0.48 um
    assert boxes(maj3, "prBoundary") == [(0, 0, 3.84, 5.04)]

    # nwell_bottom to nwell_top, nwell_overhang past each side
    assert boxes(maj3, "NWell") == [(-0.24, 2.2, 4.08, 4.73)]

    # strips, then NMOS and PMOS rows
    ptap, nmos, pmos, ntap = sorted(boxes(maj3, "Activ"), key=lambda box: box[1])
    assert ptap == (0, 0.12, 3.84, 0.48)
    assert ntap == (0, 4.13, 3.84, 4.49)
    assert round(nmos[3] - nmos[1], 3) == 0.86
    assert round(pmos[3] - pmos[1], 3) == 1.16

    # 6 gate lines over 2 rows
    gates = region(maj3, "GatPoly") & region(maj3, "Activ")
    assert gates.merged().count() == 12
