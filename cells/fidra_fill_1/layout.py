import sys
from pathlib import Path

from fidra.layout import Cell

NAME = "fidra_fill_1"
HERE = Path(__file__).resolve().parent


def draw():
    return Cell(NAME, 1)


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds")
