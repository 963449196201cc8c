import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fidra import liberty
from fidra.liberty import LibertyError
from fidra.rules import ROOT

# Each delay is the table entry at the second input slew and the second load of the grid (index_1 and index_2 position 1):
# a light load at a moderate slew, and a point inside the table's range.
POINT = (1, 1)
AXES = ("input_net_transition", "total_output_net_capacitance")
# Each setup, hold and pulse width is the entry at the second clock slew and the second data slew.
LIMIT_POINT = (1, 1)
LIMIT_AXES = ("related_pin_transition", "constrained_pin_transition")
# The timing types of a flip-flop, each with the pin that carries it.
SEQUENTIAL = {"rising_edge": "output", "setup_rising": "data", "hold_rising": "data", "min_pulse_width": "clock"}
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


def entry(group, name, axes, point):
    found = liberty.table(group)
    where = group.where()
    if sorted(found.variables) != sorted(axes):
        raise VerilogError(f"{where}: {group.kind} of {name} has the axes {', '.join(found.variables) or 'none'}, "
                           f"where we read {' and '.join(axes)}")
    positions = [point[axes.index(variable)] for variable in found.variables]
    for variable, index, position in zip(found.variables, found.indices, positions):
        if len(index) <= position:
            raise VerilogError(f"{where}: {group.kind} of {name} has {len(index)} point{'s' * (len(index) != 1)} "
                               f"on its {variable} axis, where we take point {position + 1}")
    row, column = ([0] + positions)[-2:]
    return found.values[row][column]


def unsigned(group, name, value, what):
    if value < 0:
        raise VerilogError(f"{group.where()}: {group.kind} of {name} is {value:g} at the point we take, and {what} can't be negative")
    return value


def one_table(timing, kind, arc, needed):
    tables = timing.children(kind)
    if len(tables) > 1:
        raise VerilogError(f"{timing.where()}: the timing group of {arc} has {len(tables)} {kind} tables")
    if not tables and needed:
        raise VerilogError(f"{timing.where()}: the timing group of {arc} has no {kind}")
    return tables[0] if tables else None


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


def edges(timing, arc):
    """(rise, fall) of a path, one table standing for both where the other is missing."""
    found = {kind: unsigned(table, arc, entry(table, arc, AXES, POINT), "a path delay")
             for kind in ("cell_rise", "cell_fall") if (table := one_table(timing, kind, arc, needed=False))}
    if not found:
        raise VerilogError(f"{timing.where()}: the timing group of {arc} has neither cell_rise nor cell_fall")
    rise = found.get("cell_rise", found.get("cell_fall"))
    return rise, found.get("cell_fall", rise)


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
        found.append((related, pin, *edges(timing, f"{name} from {related} to {pin}")))
    return found


# FLIP-FLOPS

@dataclass
class FlipFlop:
    clock: str
    data: str
    output: str
    rise: float
    fall: float
    setup: float
    hold: float
    high: float
    low: float


def storage_pin(flop, attribute, name, pins, wanted):
    text = flop.get(attribute)
    if text is None:
        raise VerilogError(f"{flop.where()}: the ff group of {name} has no {attribute}")
    if text.strip() not in pins:
        raise VerilogError(f"{flop.where(flop.simple[attribute].line)}: the ff group of {name} has the {attribute} \"{text}\", "
                           f"where we write {wanted}")
    return text.strip()


def output_pin(cell, flop, name, pins):
    outputs = [pin for pin, group in pins.items() if group.get("direction") == "output"]
    if len(outputs) != 1:
        raise VerilogError(f"{cell.where()}: {name} has {len(outputs)} output pins, where we write a flip-flop with one")
    output = outputs[0]
    function = pins[output].get("function")
    if function is None or function.strip() != flop.names[0]:
        raise VerilogError(f"{pins[output].where()}: the output {output} of {name} has the function \"{function or ''}\", "
                           f"where we write a flip-flop whose output is its {flop.names[0]}")
    return output


def worse_limit(timing, arc):
    """The larger of the rise and fall constraint, the limit of the worse data edge."""
    return max(entry(one_table(timing, kind, arc, needed=True), arc, LIMIT_AXES, LIMIT_POINT)
               for kind in ("rise_constraint", "fall_constraint"))


def width(timing, kind, arc):
    table = one_table(timing, kind, arc, needed=True)
    return unsigned(table, arc, entry(table, arc, LIMIT_AXES[:1], LIMIT_POINT[:1]), "a pulse width")


def flip_flop(library, name):
    """The rising-edge flip-flop of a cell with an ff group, its delays and limits in ns, or None for a cell without."""
    check_time_unit(library)
    cell = liberty.cell(library, name)
    flops = cell.children("ff")
    if not flops:
        return None
    if len(flops) > 1:
        raise VerilogError(f"{flops[1].where()}: {name} has {len(flops)} ff groups, where we write a flip-flop with one")
    flop, pins = flops[0], liberty.pins(cell)
    if len(flop.names) != 2:
        raise VerilogError(f"{flop.where()}: the ff group of {name} names {len(flop.names)} variable{'s' * (len(flop.names) != 1)}, "
                           "where an ff group names two")
    for attribute in ("clear", "preset"):
        if flop.get(attribute) is not None:
            raise VerilogError(f"{flop.where(flop.simple[attribute].line)}: the ff group of {name} has a {attribute}, "
                               "where we write a flip-flop without clear or preset")
    roles = {"clock": storage_pin(flop, "clocked_on", name, pins, "a flip-flop clocked on the rising edge of one of its pins"),
             "data": storage_pin(flop, "next_state", name, pins, "a flip-flop that takes one of its pins"),
             "output": output_pin(cell, flop, name, pins)}
    clock = roles["clock"]

    timings = {kind: [] for kind in SEQUENTIAL}
    for pin, group in pins.items():
        for timing in liberty.timings(group):
            kind = timing.get("timing_type", "combinational")
            where = timing.where(timing.simple["timing_type"].line) if "timing_type" in timing.simple else timing.where()
            if kind not in SEQUENTIAL:
                *others, last = SEQUENTIAL
                raise VerilogError(f"{where}: {name} has a timing group of type {kind} on pin {pin}, "
                                   f"where we write a flip-flop's {', '.join(others)} and {last} arcs")
            wanted = roles[SEQUENTIAL[kind]]
            if pin != wanted:
                raise VerilogError(f"{where}: {name} has a {kind} timing group on pin {pin}, where we read it on {wanted}")
            if liberty.related_pins(timing) != [clock]:
                raise VerilogError(f"{where}: the {kind} timing group of {name} on pin {pin} is related to "
                                   f"{' '.join(liberty.related_pins(timing))}, where we read it related to the clock {clock}")
            timings[kind].append(timing)
    for kind, role in SEQUENTIAL.items():
        if not timings[kind]:
            raise VerilogError(f"{pins[roles[role]].where()}: {name} has no {kind} timing group on pin {roles[role]}")
    picked = {kind: chosen(groups, clock, roles[SEQUENTIAL[kind]]) for kind, groups in timings.items()}

    data, output = roles["data"], roles["output"]
    rise, fall = edges(picked["rising_edge"], f"{name} from {clock} to {output}")
    setup = worse_limit(picked["setup_rising"], f"{name} setup_rising of {data}")
    hold = worse_limit(picked["hold_rising"], f"{name} hold_rising of {data}")
    pulse = f"{name} min_pulse_width of {clock}"
    high, low = (width(picked["min_pulse_width"], kind, pulse) for kind in ("rise_constraint", "fall_constraint"))
    return FlipFlop(clock, data, output, rise, fall, setup, hold, high, low)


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

    flop = flip_flop(library, name)
    paths = delays(library, name) if flop is None else []
    if flop is None and not paths:
        return "".join(lines)
    timed = [(related, pin) for related, pin, _, _ in paths] or [(flop.clock, flop.output), (flop.clock, flop.data)]
    known = ports(path, text, name)
    for related, pin in timed:
        for port in (related, pin):
            if port not in known:
                raise VerilogError(f"{path}: the Liberty times {name} from {related} to {pin}, and the module has no port {port}")
    if not re.search(r"`timescale\s+1\s*ns\s*/", text):
        raise VerilogError(f"{path} has no `timescale of 1ns, the unit of the delays we write")

    head, tail = lines[:ends[0]], lines[ends[0]:]
    while head and not head[-1].strip():
        head.pop()
    source = " ".join(library.names)
    if flop is None:
        block = [f"    // Delays written by python -m fidra.verilog from the Liberty {source} at the second slew and load.\n"]
        block += [f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});\n" for related, pin, rise, fall in paths]
    else:
        block = flip_flop_lines(flop, source)
    return "".join(head + ["\n", "  specify\n"] + block + ["  endspecify\n"] + tail)


def flip_flop_lines(flop, source):
    clock, data = flop.clock, flop.data
    return [f"    // Delays and limits written by python -m fidra.verilog from the Liberty {source} at the second slews and load, "
            f"setup and hold for the worse {data} edge.\n",
            f"    (posedge {clock} => ({flop.output} +: {data})) = ({flop.rise:.3f}, {flop.fall:.3f});\n",
            f"    $setuphold(posedge {clock}, {data}, {flop.setup:.3f}, {flop.hold:.3f});\n",
            "    // Yosys refuses $width, so it reads the block without the pulse widths.\n",
            "    `ifndef YOSYS\n",
            f"    $width(posedge {clock}, {flop.high:.3f});\n",
            f"    $width(negedge {clock}, {flop.low:.3f});\n",
            "    `endif\n"]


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
