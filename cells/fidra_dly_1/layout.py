import sys
from pathlib import Path

from fidra.cdl import size
from fidra.layout import Cell, delay

NAME = "fidra_dly_1"
HERE = Path(__file__).resolve().parent


def draw():
    schematic = HERE / f"{NAME}.cdl"
    stages = []
    for stage in range(4):
        wn, length = size(schematic, NAME, f"MN{stage}")
        wp, p_length = size(schematic, NAME, f"MP{stage}")
        if p_length != length:
            raise ValueError(f"{NAME}: MN{stage} and MP{stage} share a gate line but differ in length")
        stages.append((wn, wp, length))
    cell = Cell(NAME, delay.SITES)
    delay.draw(cell, stages)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds")
