import argparse
import re
import sys
from pathlib import Path

from fidra import liberty
from fidra.liberty import LibertyError
from fidra.rules import ROOT

# Each delay is the table entry at the second input slew and the second load of the grid (index_1 and index_2 position 1):
# a light load at a moderate slew, and a point inside the table's range.
POINT = (1, 1)
AXES = ("input_net_transition", "total_output_net_capacitance")
SPECIFY = re.compile(r"^[ \t]*specify\b")
ENDSPECIFY = re.compile(r"^[ \t]*endspecify\b")
ENDMODULE = re.compile(r"^[ \t]*endmodule\b")


class VerilogError(Exception):
    pass


# LIBERTY DELAYS

def check_time_unit(library):
    text = library.get("time_unit")
    if text is None:
        raise VerilogError(f"{library.where()}: the library states no time_unit, where we read 1ns")
    if text.replace(" ", "") != "1ns":
        raise VerilogError(f"{library.where(library.simple['time_unit'].line)}: the library's time_unit is {text}, where we read 1ns")


def entry(group, name):
    found = liberty.table(group)
    where = group.where()
    if sorted(found.variables) != sorted(AXES):
        raise VerilogError(f"{where}: {group.kind} of {name} has the axes {', '.join(found.variables) or 'none'}, "
                           f"where we read {' and '.join(AXES)}")
    slew, load = POINT
    positions = (slew, load) if found.variables[0] == AXES[0] else (load, slew)
    for variable, index, position in zip(found.variables, found.indices, positions):
        if len(index) <= position:
            raise VerilogError(f"{where}: {group.kind} of {name} has {len(index)} point{'s' * (len(index) != 1)} "
                               f"on its {variable} axis, where we take point {position + 1}")
    row, column = positions
    value = found.values[row][column]
    if value < 0:
        raise VerilogError(f"{where}: {group.kind} of {name} is {value:g} at the point we take, and a path delay can't be negative")
    return value


def chosen(groups, related, pin):
    """The one timing group of a path, or its one group without a when condition where it has several."""
    if len(groups) == 1:
        return groups[0]
    plain = [group for group in groups if group.get("when") is None]
    if len(plain) != 1:
        lines = ", ".join(str(group.line) for group in groups)
        raise VerilogError(f"{groups[0].path}: the path from {related} to {pin} has {len(groups)} timing groups (lines {lines}) "
                           f"and {len(plain)} of them without a when condition, "
                           "where we write a path's delay from its one group without")
    return plain[0]


def delays(library, name):
    """[(related pin, pin, rise, fall)] in ns for each combinational path of a cell, in the Liberty's order."""
    check_time_unit(library)
    paths = {}
    for pin, group in liberty.pins(liberty.cell(library, name)).items():
        for timing in liberty.timings(group):
            kind = timing.get("timing_type", "combinational")
            if kind != "combinational":
                where = timing.where(timing.simple["timing_type"].line)
                raise VerilogError(f"{where}: {name} has a timing group of type {kind} on pin {pin}, "
                                   "where we write only combinational arcs")
            for related in liberty.related_pins(timing):
                paths.setdefault((related, pin), []).append(timing)

    found = []
    for (related, pin), groups in paths.items():
        timing = chosen(groups, related, pin)
        arc = f"{name} from {related} to {pin}"
        for kind in ("cell_rise", "cell_fall"):
            if len(timing.children(kind)) > 1:
                raise VerilogError(f"{timing.where()}: the timing group of {arc} has {len(timing.children(kind))} {kind} tables")
        edges = {kind: entry(tables[0], arc) for kind in ("cell_rise", "cell_fall") if (tables := timing.children(kind))}
        if not edges:
            raise VerilogError(f"{timing.where()}: the timing group of {arc} has neither cell_rise nor cell_fall")
        rise = edges.get("cell_rise", edges.get("cell_fall"))
        fall = edges.get("cell_fall", rise)
        found.append((related, pin, rise, fall))
    return found


# MODEL

def without_specify(path, lines):
    """The lines less every specify block and the blank line just before it."""
    kept, inside = [], None
    for number, line in enumerate(lines, 1):
        if inside:
            if ENDSPECIFY.match(line):
                inside = None
            continue
        if SPECIFY.match(line):
            inside = number
            if kept and not kept[-1].strip():
                kept.pop()
            continue
        kept.append(line)
    if inside:
        raise VerilogError(f"{path}:{inside}: the specify block opened here has no endspecify")
    return kept


def ports(path, text, name):
    found = re.findall(r"^[ \t]*module\s+(\\?\S+?)\s*\(([^)]*)\)\s*;", text, re.MULTILINE)
    if len(found) != 1:
        raise VerilogError(f"{path} holds {len(found)} module headers, where a cell's model holds one")
    module, names = found[0]
    if module != name:
        raise VerilogError(f"{path} holds the module {module}, not {name}")
    return {piece.split()[-1] for piece in names.split(",") if piece.strip()}


def model(path, library, name):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path} is missing")
    text = path.read_text()
    lines = without_specify(path, text.splitlines(keepends=True))
    ends = [index for index, line in enumerate(lines) if ENDMODULE.match(line)]
    if len(ends) != 1:
        raise VerilogError(f"{path} has {len(ends)} endmodule lines, where a cell's model has one")

    paths = delays(library, name)
    if not paths:
        return "".join(lines)
    known = ports(path, text, name)
    for related, pin, _, _ in paths:
        for port in (related, pin):
            if port not in known:
                raise VerilogError(f"{path}: the Liberty times {name} from {related} to {pin}, and the module has no port {port}")
    if not re.search(r"`timescale\s+1\s*ns\s*/", text):
        raise VerilogError(f"{path} has no `timescale of 1ns, the unit of the delays we write")

    head, tail = lines[:ends[0]], lines[ends[0]:]
    while head and not head[-1].strip():
        head.pop()
    block = ["\n", "  specify\n",
             f"    // Delays written by python -m fidra.verilog from the Liberty {' '.join(library.names)} "
             "at the second slew and load.\n"]
    block += [f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});\n" for related, pin, rise, fall in paths]
    block += ["  endspecify\n"]
    return "".join(head + block + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fidra.verilog",
                                     description="write each cell's Verilog model with the path delays of a Liberty file")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", required=True, help="the Liberty file, the typical one")
    parser.add_argument("--source", default=str(ROOT / "cells" / "{cell}" / "{cell}.v"))
    parser.add_argument("--out", default="build/verilog/{cell}.v")
    args = parser.parse_args(argv)

    # All models are made before any is written, so that a failure leaves no file half renewed.
    try:
        library = liberty.read(args.lib)
        texts = {name: model(args.source.format(cell=name), library, name) for name in args.cells}
    except (VerilogError, LibertyError) as error:
        print(f"fidra.verilog: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        target = Path(args.out.format(cell=name))
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
