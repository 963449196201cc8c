import argparse
import importlib.util
import sys
from pathlib import Path

from fidra.rules import ROOT


def generator(name):
    path = ROOT / "cells" / name / "layout.py"
    if not path.is_file():
        raise SystemExit(f"fidra.layout.build: {path} is missing")
    spec = importlib.util.spec_from_file_location(f"{name}_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fidra.layout.build", description="run the cells' generators in one process")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds/{cell}.gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        cell = generator(name).draw()
        if cell.name != name:
            raise SystemExit(f"fidra.layout.build: cells/{name}/layout.py draws {cell.name}")
        cell.write(args.out.format(cell=name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
