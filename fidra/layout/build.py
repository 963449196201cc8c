import argparse
import importlib.util
import sys
from pathlib import Path

from fidra.description import DescriptionError
from fidra.description import read as read_description
from fidra.lef import LefError, library, macro, site
from fidra.rules import ROOT


def generator(name):
    path = ROOT / "cells" / name / "layout.py"
    if not path.is_file():
        raise SystemExit(f"fidra.layout.build: unknown cell {name}, cells/{name}/layout.py is missing")
    spec = importlib.util.spec_from_file_location(f"{name}_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fidra.layout.build", description="run the cells' generators in one process")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds/{cell}.gds")
    parser.add_argument("--lef", help="also write each cell's LEF abstract to this file")
    parser.add_argument("--site", help="also write the site LEF to this file")
    args = parser.parse_args(argv)
    generators = {name: generator(name) for name in args.cells}

    # GDS
    for name, module in generators.items():
        cell = module.draw()
        if cell.name != name:
            raise SystemExit(f"fidra.layout.build: cells/{name}/layout.py draws {cell.name}")
        cell.write(args.out.format(cell=name))

    # ABSTRACTS
    try:
        if args.site:
            write(args.site, site())
        if args.lef:
            for name in generators:
                description = read_description(ROOT / "cells" / name / f"{name}.yaml")
                write(args.lef.format(cell=name), library(macro(name, args.out.format(cell=name), description)))
    except (DescriptionError, LefError) as error:
        print(f"fidra.layout.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
