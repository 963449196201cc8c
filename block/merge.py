import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


class MergeError(Exception):
    pass


def merge(definition, lefs, layouts, out, pdk_root):
    if not pdk_root:
        raise MergeError("PDK_ROOT is not set, so the kit's layer map can't be found")
    for path in [definition, *lefs, *layouts]:
        if not Path(path).is_file():
            raise MergeError(f"{path} does not exist")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(pdk_root) / KIT_MAP)
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.macro_layout_files = [str(Path(path).resolve()) for path in layouts]
    # Cells are taken from their GDS alone, never drawn from their LEF abstracts.
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = False
    layout = db.Layout()
    try:
        layout.read(str(definition), options)
    except RuntimeError as error:
        raise MergeError(f"can't read {definition}: {error}") from None

    # CHECK
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise MergeError(f"{definition} gives {len(tops)} top cells")
    top = layout.cell(tops[0])
    if top.child_instances() == 0:
        raise MergeError(f"{definition} places no cell")
    empty = sorted(layout.cell(index).name for index in top.called_cells()
                   if layout.cell(index).is_ghost_cell() or layout.cell(index).is_empty())
    if empty:
        raise MergeError(f"no layout for {', '.join(empty)}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.name, len(list(top.each_inst()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/merge.py")
    parser.add_argument("definition")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        top, count = merge(arguments.definition, arguments.lef, arguments.gds, arguments.out, os.environ.get("PDK_ROOT"))
    except MergeError as error:
        print(f"merge: {error}")
        return 1
    print(f"merge: {top}, {count} instances, written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
