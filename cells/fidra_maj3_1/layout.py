import sys
from pathlib import Path

from fidra.cdl import size
from fidra.layout import Cell, voter

NAME = "fidra_maj3_1"
HERE = Path(__file__).resolve().parent


def draw():
    schematic = HERE / f"{NAME}.cdl"
    wn, length = size(schematic, NAME, "MN0")
    wp, _ = size(schematic, NAME, "MP0")
    cell = Cell(NAME, voter.SITES)
    voter.draw(cell, wn, wp, length)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds")
