import sys
from dataclasses import dataclass, field
from pathlib import Path

from fidra import liberty, reading
from fidra.bench import common
from fidra.bench.common import BenchError
from fidra.char import constraints as characterised
from fidra.char.simulate import chain_wait, ramp
from fidra.description import DescriptionError
from fidra.description import read as read_description
from fidra.liberty import LibertyError
from fidra.reading import ReadError
from fidra.rules import ROOT
from fidra.spice import SpiceError, run

KINDS = ("setup", "hold")
TABLES = {1: "rise_constraint", 0: "fall_constraint"}
VARIABLES = ["related_pin_transition", "constrained_pin_transition"]
SIZE = 3
RAIL = 0.1
LOAD = 5e-15
# The characteriser's maximum step, so that a held case runs the stimulus that gave its Liberty value as it ran there.
STEP = characterised.STEP


# INPUTS

@dataclass
class Cell:
    name: str
    clock: str
    data: str
    stored: dict
    order: list
    ports: dict
    wait: float
    sampled: dict


def describe(path):
    """The clock and data pins, each copy's stored net and the copies from the first to sample D to the last."""
    return flip_flop(read_description(path), path)


def flip_flop(found, path):
    """describe() of a description already read from path."""
    if not found.ff:
        raise BenchError(f"{path} has no ff with clocked_on and next_state")
    clock, data = found.ff.clocked_on, found.ff.next_state.strip()
    if data not in found.ports:
        raise BenchError(f"{path}: the ff names {data}, which is no port")
    for pin, port in found.ports.items():
        if pin not in (clock, data) and port.use not in ("power", "ground") and port.direction != "output":
            raise BenchError(f"{path}: the port {pin} is an input other than {clock} and {data}, which the bench can't drive")
    return Cell(found.name, clock, data, dict(found.stored), list(found.order), found.ports, chain_wait(found.chain),
                found.sampled)


def reach(netlist, cell):
    """The subcircuit's port order, once it is known to connect every stored net."""
    found = reading.subcircuit(netlist, cell.name, set(cell.ports))
    known = found.nodes()
    for copy in cell.order:
        if cell.stored[copy].lower() not in known:
            raise BenchError(f"{netlist}: {cell.name} has no net {cell.stored[copy]} of copy {copy}")
    return found.ports


@dataclass
class Constraint:
    kind: str
    edge: int
    clock_slews: list
    data_slews: list
    values: list


def constraints(path, cell):
    """The setup and hold tables of the data pin to the rising clock, for D rising and falling, in s, on slews in ns."""
    library = liberty.read(path)
    unit = library.get("time_unit")
    if unit != "1ns":
        raise BenchError(f"{library.where()}: the library's time_unit is {unit or 'not stated'}, where we read 1ns")
    group = liberty.cell(library, cell.name)
    pin = liberty.pins(group).get(cell.data)
    if pin is None:
        raise BenchError(f"{group.where()}: {cell.name} has no pin {cell.data}")
    found = []
    for kind in KINDS:
        timings = [timing for timing in liberty.timings(pin)
                   if timing.get("timing_type") == f"{kind}_rising" and liberty.related_pins(timing) == [cell.clock]]
        if len(timings) != 1:
            raise BenchError(f"{pin.where()}: {cell.name} pin {cell.data} has {len(timings)} {kind}_rising timing groups "
                             f"to {cell.clock}, where we read one")
        for edge, name in TABLES.items():
            groups = timings[0].children(name)
            if len(groups) != 1:
                raise BenchError(f"{timings[0].where()}: the {kind}_rising timing of {cell.name} has {len(groups)} {name} tables")
            table = liberty.table(groups[0])
            shape = [len(index) for index in table.indices]
            if table.variables != VARIABLES or shape != [SIZE, SIZE]:
                size, axes = " by ".join(map(str, shape)) or "one value", ", ".join(table.variables) or "no variable"
                raise BenchError(f"{groups[0].where()}: the {kind} {name} of {cell.name} is a table of {size} on {axes}, "
                                 f"where we read {SIZE} by {SIZE} on {', '.join(VARIABLES)}")
            found.append(Constraint(kind, edge, table.indices[0], table.indices[1],
                                    [[value * 1e-9 for value in row] for row in table.values]))
    return found


def delay(path, cell):
    """The cell's delay as signoff's arcs check takes it: the largest first entry of its delay tables, in s."""
    group = liberty.cell(liberty.read(path), cell.name)
    found = [liberty.table(table).values[0][0] for pin in liberty.pins(group).values() for timing in liberty.timings(pin)
             for kind in ("cell_rise", "cell_fall") for table in timing.children(kind)]
    if not found:
        raise BenchError(f"{group.where()}: {cell.name} has no delay table")
    return max(found) * 1e-9


# CASES

def tight(stated, clock_slew, data_slew, delay):
    # 30 % short is taken as signoff's arcs check takes it for a constraint it is disturbed at.
    return stated - max(0.3 * abs(stated), 0.1 * delay, 0.05 * ramp(max(clock_slew, data_slew)), 2e-12)


@dataclass
class Case:
    kind: str
    trial: str
    edge: int
    clock_slew: float
    data_slew: float
    stated: float
    offset: float
    tight: float
    wait: float
    levels: dict = field(default_factory=dict)
    right: bool = False

    def values(self):
        """The stored value before the edge and the one due after it. The table's D edge is the move at the constraint
        time, to the new value for setup and back to the old one for hold."""
        new = self.edge if self.kind == "setup" else 1 - self.edge
        return 1 - new, new

    def timing(self):
        """PWL points of CLK and D (s, share of the rail), the measured edge's 50 % time, the time of judging and the
        stop time. The waveforms are the characteriser's, so that the bench judges the Liberty by the stimulus that
        defines it; the held and tight cases of a point share one timeline."""
        points, judge, _ = characterised.stimulus(self.kind, self.edge, self.clock_slew, self.data_slew, (self.stated, self.tight),
                                                  self.offset, self.wait)
        clocks, datas = points["CLK"], points["D"]
        edge = (clocks[-2][0] + clocks[-1][0]) / 2
        return clocks, datas, edge, judge, judge + 0.0513e-9


def plan(tables, delay, wait):
    """Every point of every table, each at the stated value (held) and short of it (tight), on a cell whose D reaches
    every copy within wait."""
    cases = []
    for table in tables:
        for row, clock_slew in enumerate(table.clock_slews):
            for column, data_slew in enumerate(table.data_slews):
                stated = table.values[row][column]
                short = tight(stated, clock_slew, data_slew, delay)
                for trial, offset in (("held", stated), ("tight", short)):
                    cases.append(Case(table.kind, trial, table.edge, clock_slew, data_slew, stated, offset, short, wait))
    if not cases:
        raise BenchError("the tables hold no point")
    return cases


def named(case, order):
    """The copies judged: every one when held, else the last to sample D for setup and the first for hold."""
    if case.trial == "held":
        return list(order)
    return [order[-1] if case.kind == "setup" else order[0]]


# DECK

def pwl(points, vdd):
    return " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in points)


def probes(cell):
    return [f"v(xcell.{cell.stored[copy].lower()})" for copy in cell.order]


def deck(cell, ports, netlist, header, vdd, cases):
    """One instance of the cell, and one transient a case in a single ngspice process, so that the models load once."""
    lines = [f"* setup and hold window of {cell.name}", f".include {header}", f".include {netlist}",
             f"Xcell {' '.join(ports)} {cell.name}", f"Vclock {cell.clock} 0 PWL(0 0 1e-9 0)",
             f"Vdata {cell.data} 0 PWL(0 0 1e-9 0)"]
    for pin, port in cell.ports.items():
        if port.use == "power":
            lines.append(f"Vsupply_{pin} {pin} 0 {vdd}")
        elif port.use == "ground":
            lines.append(f"Vground_{pin} {pin} 0 0")
        elif port.direction == "output":
            lines.append(f"Cload_{pin} {pin} 0 {LOAD * 1e15:g}f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, case in enumerate(cases):
        clocks, datas, _, _, stop = case.timing()
        lines += [f"alter @vclock[pwl] = [ {pwl(clocks, vdd)} ]", f"alter @vdata[pwl] = [ {pwl(datas, vdd)} ]",
                  f"tran 1e-12 {stop:.6e} 0 {STEP:.3e}", f"wrdata case_{number}.txt {' '.join(probes(cell))}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# JUDGING

def judge(case, times, waves, vdd, order):
    """Each copy's level at the judging time in share of the rail, and whether the named copies end where the case
    wants them: at the new value when held, at the old one when tight."""
    old, new = case.values()
    _, _, edge, moment, _ = case.timing()
    start = edge - ramp(case.clock_slew) / 2
    for copy in order:
        before = reading.level_at(times, waves[copy], start) / vdd
        if abs(before - old) > RAIL:
            raise BenchError(f"copy {copy} is at {before * 100:.0f} % of the rail before the clock edge of {label(case)}, "
                             f"where it should store {old}")
    case.levels = {copy: reading.level_at(times, waves[copy], moment) / vdd for copy in order}
    wanted = new if case.trial == "held" else old
    case.right = all(abs(case.levels[copy] - wanted) <= RAIL for copy in named(case, order))
    return case


def label(case):
    return (f"the {case.trial} {case.kind} case with D {'rising' if case.edge else 'falling'}, CLK slew {case.clock_slew:g} ns, "
            f"D slew {case.data_slew:g} ns")


def verdict(cases):
    """held and tight, each 1 only if every case of its trial is right."""
    found = {}
    for trial in ("held", "tight"):
        judged = [case for case in cases if case.trial == trial]
        if not judged:
            raise BenchError(f"no {trial} case was judged")
        found[trial] = int(all(case.right for case in judged))
    return found


# BENCH

def simulate(cell, netlist, header, folder, vdd, cases):
    folder = Path(folder)
    ports = reach(netlist, cell)
    common.read_header(header)
    for stale in folder.glob("case_*.txt"):
        stale.unlink()
    run(deck(cell, ports, Path(netlist).resolve(), Path(header).resolve(), vdd, cases), folder, "window")
    for number, case in enumerate(cases):
        times, *columns = reading.read_data(folder / f"case_{number}.txt", 1 + len(cell.order))
        judge(case, times, dict(zip(cell.order, columns)), vdd, cell.order)
    return cases


def bench(cell, netlist, header, lib, folder, vdd):
    return simulate(cell, netlist, header, folder, vdd, plan(constraints(lib, cell), delay(lib, cell), cell.wait))


def table(cases, order):
    columns = ["kind", "trial", "d_edge", "clk_slew_ns", "d_slew_ns", "stated_ps", "offset_ps", "judged"]
    lines = [",".join([*columns, *(f"{copy}_pct" for copy in order), "right"])]
    for case in cases:
        lines.append(",".join([case.kind, case.trial, "rise" if case.edge else "fall", f"{case.clock_slew:g}",
                               f"{case.data_slew:g}", f"{case.stated * 1e12:.2f}", f"{case.offset * 1e12:.2f}",
                               " ".join(named(case, order)), *(f"{case.levels[copy] * 100:.1f}" for copy in order),
                               str(int(case.right))]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    try:
        args = common.library_settings("window", "setup and hold window of a redundant flip-flop with every copy probed", argv)
        cell = describe(ROOT / "cells" / args.cell / f"{args.cell}.yaml")
        cases = bench(cell, args.netlist, args.header, args.lib, args.dir, args.vdd)
        found = verdict(cases)
    except (BenchError, DescriptionError, LibertyError, ReadError, SpiceError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    (Path(args.dir) / "window.csv").write_text(table(cases, cell.order))
    print(f"held = {found['held']}")
    print(f"tight = {found['tight']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
