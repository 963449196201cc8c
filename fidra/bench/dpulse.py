import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fidra import reading
from fidra.bench import common, window
from fidra.bench.common import BenchError
from fidra.char.constraints import pulse_points
from fidra.char.simulate import SLEWS, ramp
from fidra.description import DescriptionError
from fidra.description import read as read_description
from fidra.liberty import LibertyError
from fidra.reading import ReadError
from fidra.rules import ROOT, RulesError, load
from fidra.spice import ATTEMPTS, STALLED, STEP_CUT, SpiceError, each, run, workers

PS = 1e-12
# Widths between the 50 % points, in fifths of tau_min up to tau_min, each tried within NEAR of every midpoint between
# two copies' sampling times. Twice tau_min is the first upper end of the bisection.
TAU_MIN = load().hardening["tau_min"]
WIDTHS = tuple(TAU_MIN * step / 5 * PS for step in range(1, 6))
WIDEST = 2 * TAU_MIN * PS
NEAR = 20 * PS
NEAR_STEP = 5 * PS
SWEEP_STEP = 20 * PS
SWEEP_MARGIN = 50 * PS
BISECTIONS = 5
# D and CLK move in the fastest table slew, the first index of the Liberty's constraint tables.
RAMP = ramp(SLEWS[0])
RAIL = 0.1
# Q drives the Liberty's lightest load, so that its CLK to Q delay at the fastest slew holds here.
LOAD = 1e-15
STEP = 10e-12
START = 0.2e-9
# Past each Liberty window and measured delay, twice a copy's own capture window (about 50 ps), so that a Liberty
# written from a slightly different netlist still keeps every pulse away from the neighbouring edges.
GUARD = 0.1e-9
# A pulse to 1 on D at 0 is high, and a pulse to 0 on D at 1 is low.
POLARITY = {0: "high", 1: "low"}


# INPUTS

@dataclass
class Flop:
    cell: window.Cell
    closing: dict
    output: str




def describe(path):
    """The window bench's description of the cell, the net each copy samples, the clock net that closes each copy's
    master and the output that the voter drives."""
    found = read_description(path)
    cell = window.flip_flop(found, path)
    if found.closing is None:
        raise BenchError(f"{path} names no clock net that closes the master of each copy {', '.join(cell.order)} under closing")
    if len(cell.order) < 2:
        raise BenchError(f"{path} names {len(cell.order)} copy, and a D pulse is caught between two")
    if len(found.outputs) != 1:
        raise BenchError(f"{path} has {len(found.outputs)} outputs, where the bench judges one")
    return Flop(cell, found.closing, found.outputs[0])


def reach(netlist, flop):
    """The subcircuit's port order, once it is known to connect every stored, sampled and closing net."""
    order = window.reach(netlist, flop.cell)
    known = reading.subcircuit(netlist, flop.cell.name, set(flop.cell.ports)).nodes() | {port.lower() for port in order}
    for copy in flop.cell.order:
        for net, role in ((flop.cell.sampled[copy], "samples"), (flop.closing[copy], "closes its master with")):
            if net.lower() not in known:
                raise BenchError(f"{netlist}: {flop.cell.name} has no net {net} that copy {copy} {role}")
    return order


@dataclass
class Margins:
    setup: float
    hold: float
    clock_to_q: float


def margins(path, cell):
    """The Liberty's setup, hold and CLK to Q at the fastest slews, each the larger of the two edges, in s."""
    found = {}
    for table in window.constraints(path, cell):
        if not (math.isclose(table.clock_slews[0], SLEWS[0]) and math.isclose(table.data_slews[0], SLEWS[0])):
            raise BenchError(f"{path}: the {table.kind} tables of {cell.name} start at CLK slew {table.clock_slews[0]:g} ns "
                             f"and D slew {table.data_slews[0]:g} ns, where the bench drives both at {SLEWS[0]:g} ns")
        found[table.kind] = max(found.get(table.kind, -math.inf), table.values[0][0])
    return Margins(found["setup"], max(0.0, found["hold"]), window.delay(path, cell))


# PLANNING

@dataclass
class Pulse:
    """A pulse on D from base to the other rail. offset is its centre from the clock edge's 50 % point."""
    base: int
    kind: str
    width: float
    offset: float
    levels: dict = field(default_factory=dict)
    output: float = None
    right: bool = None


def midpoints(samples, order):
    """(earliest, latest) midpoint between each two neighbouring copies, from their (earliest, latest) sampling times."""
    return [tuple((samples[first][end] + samples[second][end]) / 2 for end in (0, 1)) for first, second in zip(order, order[1:])]


def nearby(samples, order):
    """Offsets in NEAR_STEP steps within NEAR of each midpoint, centred between its earliest and latest time."""
    found = []
    for earliest, latest in midpoints(samples, order):
        count = math.ceil(round(((latest - earliest) / 2 + NEAR) / NEAR_STEP, 6))
        found += [(earliest + latest) / 2 + step * NEAR_STEP for step in range(-count, count + 1)]
    return found


def sweep(samples):
    """Offsets in SWEEP_STEP steps over the span of the sampling times, widened by the widest midpoint width and
    SWEEP_MARGIN on both sides, the last step ending on the span's end."""
    start = min(earliest for earliest, _ in samples.values()) - WIDTHS[-1] - SWEEP_MARGIN
    stop = max(latest for _, latest in samples.values()) + WIDTHS[-1] + SWEEP_MARGIN
    found = [start + index * SWEEP_STEP for index in range(math.floor((stop - start) / SWEEP_STEP + 1e-6) + 1)]
    if stop - found[-1] > 1e-3 * PS:
        found.append(stop)
    return found


def first_round(samples, order):
    """Every width at the midpoint offsets, the widest midpoint width over the sweep, and the bisection's upper end,
    for both polarities."""
    made = []
    for base in (0, 1):
        for width in (*WIDTHS, WIDEST):
            kind = "bisection" if width == WIDEST else "midpoint"
            made += [Pulse(base, kind, width, offset) for offset in nearby(samples, order)]
        made += [Pulse(base, "sweep", WIDTHS[-1], offset) for offset in sweep(samples)]
    return made


def bisection(samples, order, width):
    return [Pulse(base, "bisection", width, offset) for base in (0, 1) for offset in nearby(samples, order)]


def results(pulses):
    """{width: True when every pulse of that width left Q right}."""
    found = {}
    for pulse in pulses:
        if pulse.right is None:
            raise BenchError(f"{label(pulse)} was not judged")
        found[pulse.width] = found.get(pulse.width, True) and pulse.right
    return found


def checked(found):
    missing = [width for width in (*WIDTHS, WIDEST) if width not in found]
    if missing:
        raise BenchError(f"no pulse of {missing[0] / PS:g} ps was judged")
    return found


def next_width(found):
    """The next width of the bisection past the widest midpoint width, or None once the figure is known."""
    checked(found)
    if not all(found[width] for width in WIDTHS) or found[WIDEST]:
        return None
    if sum(1 for width in found if WIDTHS[-1] < width < WIDEST) >= BISECTIONS:
        return None
    failing = min(width for width, passed in found.items() if not passed)
    passing = max(width for width, passed in found.items() if passed and width < failing)
    return (passing + failing) / 2


def figure(found):
    """The widest tried width below the narrowest failing one, the widest tried when none fails, or 0."""
    checked(found)
    failing = [width for width, passed in found.items() if not passed]
    return max((width for width in found if not failing or width < min(failing)), default=0.0)


def search(samples, order, judge):
    """Every pulse tried, the first round and then the bisection's rounds, where judge(pulses, round) sets each
    pulse's right."""
    pulses = first_round(samples, order)
    judge(pulses, 0)
    rounds = 1
    while (width := next_width(results(pulses))) is not None:
        more = bisection(samples, order, width)
        judge(more, rounds)
        pulses += more
        rounds += 1
    return pulses


def label(pulse):
    return f"the {pulse.width / PS:.2f} ps pulse to {1 - pulse.base} at {pulse.offset / PS:+.2f} ps"


# TIMELINE

@dataclass
class Slot:
    edge: float
    judged: float


def timeline(pulses, samples, found):
    """CLK and D points (s, share of the rail) of one transient, each pulse's slot and the stop time.

    Two plain cycles store the base level. A plain edge after each pulse's cycle stores it again, so that a copy caught
    by one pulse holds the base level again before the next pulse's edge. Each clock phase lasts at least the CLK to Q
    delay and a guard, which in our Liberty files is longer than the least CLK pulse widths. A pulse starts after the
    hold window of the edge before it and ends the setup window, or the largest delay to a copy, ahead of the edge after
    it."""
    phase = found.clock_to_q + GUARD
    ahead = max(found.setup, max(-earliest for earliest, _ in samples.values()) + GUARD)
    behind = found.hold + GUARD
    base = pulses[0].base
    clocks, datas = [(0.0, 0)], [(0.0, base)]

    def cycle(edge):
        clocks.extend([(edge - RAMP / 2, 0), (edge + RAMP / 2, 1), (edge + phase - RAMP / 2, 1), (edge + phase + RAMP / 2, 0)])

    previous = START + phase
    cycle(previous)
    previous += 2 * phase
    cycle(previous)
    slots = []
    for pulse in pulses:
        if pulse.base != base:
            raise BenchError(f"{label(pulse)} stands on {pulse.base} in a transient that stands on {base}")
        early = pulse.offset - pulse.width / 2 - RAMP / 2
        late = pulse.offset + pulse.width / 2 + RAMP / 2
        edge = previous + max(2 * phase, behind - early)
        cycle(edge)
        datas.extend(pulse_points(edge + pulse.offset - pulse.width / 2, pulse.width, RAMP, base))
        previous = edge + max(2 * phase, late + ahead)
        cycle(previous)
        slots.append(Slot(edge, previous - RAMP / 2))
    return clocks, datas, slots, previous


# DECKS

def source(name, pin, points, vdd):
    for (before, _), (after, _) in zip(points, points[1:]):
        if after <= before:
            raise BenchError(f"the waveform of {pin} runs back in time at {after * 1e9:.4f} ns")
    pairs = [f"{time:.9e} {level * vdd:.6g}" for time, level in points]
    return [f"{name} {pin} 0 PWL(", *(f"+ {' '.join(pairs[start:start + 6])}" for start in range(0, len(pairs), 6)), "+ )"]


def probe(net, ports):
    """A port is a net of the bench's top level; any other net lies inside the instance."""
    return f"v({net.lower()})" if net.lower() in {port.lower() for port in ports} else f"v(xcell.{net.lower()})"


def deck(flop, ports, netlist, header, vdd, clocks, datas, stop, vectors, data, attempt):
    cell = flop.cell
    lines = [f"* D pulses on {cell.name}", f".include {header}", f".include {netlist}", f"Xcell {' '.join(ports)} {cell.name}",
             *source("Vclock", cell.clock, clocks, vdd), *source("Vdata", cell.data, datas, vdd)]
    for pin, port in cell.ports.items():
        if port.use == "power":
            lines.append(f"Vsupply_{pin} {pin} 0 {vdd}")
        elif port.use == "ground":
            lines.append(f"Vground_{pin} {pin} 0 0")
    lines += [f"Cload {flop.output} 0 {LOAD:.3e}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1e-12 {stop:.9e} 0 {STEP * STEP_CUT ** attempt:.3e}", f"wrdata {data} {' '.join(vectors)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def transient(folder, name, write):
    """Runs the deck that write(attempt) gives, again with a shorter maximum step while ngspice stops with a too small
    timestep, and returns the number of runs."""
    for attempt in range(ATTEMPTS):
        if not STALLED.search(run(write(attempt), folder, f"{name}{attempt}", tolerated=STALLED)):
            return attempt + 1
    raise BenchError(f"ngspice stopped with a too small timestep at each of {ATTEMPTS} maximum steps in {folder}, "
                     "and a stalled simulation fails the run")


# SAMPLING TIMES

def span(flop):
    """Time from each move of the sampling run to the next, twice the wait for D to reach every copy."""
    return 2 * flop.cell.wait


def sample(flop, ports, netlist, header, folder, vdd):
    """Each copy's earliest and latest sampling time from the clock edge, in D's frame, and the number of runs.

    With CLK held low D rises and falls, and a copy's delay is the mean of both edges' delays from D to its sampled net.
    CLK then rises. A master closes after the clock edge and no later than its closing net crosses half the rail, so a
    copy samples D between the edge less its delay and that crossing less its delay, and the pulses that two copies
    catch are centred between the earliest and the latest midpoint."""
    cell = flop.cell
    folder = Path(folder)
    wait = span(flop)
    rise = START
    fall = rise + RAMP + wait
    clock = fall + RAMP + wait
    stop = clock + RAMP + wait
    datas = [(0.0, 0), (rise, 0), (rise + RAMP, 1), (fall, 1), (fall + RAMP, 0)]
    clocks = [(0.0, 0), (clock, 0), (clock + RAMP, 1)]
    vectors = [probe(cell.data, ports), *(probe(flop.cell.sampled[copy], ports) for copy in cell.order),
               probe(cell.clock, ports), *(probe(flop.closing[copy], ports) for copy in cell.order)]
    data = folder / "sampling.txt"
    data.unlink(missing_ok=True)
    runs = transient(folder, "sampling", lambda attempt: deck(flop, ports, netlist, header, vdd, clocks, datas, stop, vectors,
                                                              data.name, attempt))
    times, moved, *columns = reading.read_data(data, 3 + 2 * len(cell.order))
    arrivals, (clocked, *closings) = columns[:len(cell.order)], columns[len(cell.order):]
    delays = {copy: [] for copy in cell.order}
    for start, rising in ((rise, True), (fall, False)):
        edge = "rising" if rising else "falling"
        moment = reading.crossing(times, moved, vdd / 2, rising, start, start + RAMP + wait)
        if moment is None:
            raise BenchError(f"{cell.data} does not cross half the rail {edge} in the sampling run")
        for copy, wave in zip(cell.order, arrivals):
            arrived = reading.crossing(times, wave, vdd / 2, rising, moment, start + RAMP + wait)
            if arrived is None:
                raise BenchError(f"the net {flop.cell.sampled[copy]} that copy {copy} samples does not cross half the rail within "
                                 f"{wait * 1e9:.2f} ns of {cell.data} {edge}")
            delays[copy].append(arrived - moment)
    edge = reading.crossing(times, clocked, vdd / 2, True, clock, stop)
    if edge is None:
        raise BenchError(f"{cell.clock} does not cross half the rail rising in the sampling run")
    closed = {}
    for copy, wave in zip(cell.order, closings):
        found = [moment for rising in (True, False) if (moment := reading.crossing(times, wave, vdd / 2, rising, edge, stop)) is not None]
        if not found:
            raise BenchError(f"the net {flop.closing[copy]} that closes the master of copy {copy} does not cross half the rail "
                             f"within {wait * 1e9:.2f} ns of {cell.clock} rising")
        closed[copy] = min(found) - edge
    return {copy: (-sum(found) / len(found), closed[copy] - sum(found) / len(found)) for copy, found in delays.items()}, runs


# JUDGING

def judge(pulse, slot, times, waves, vdd, flop):
    """Each copy's stored level and the output's at the end of the pulse's cycle, in share of the rail. The pulse is
    right when the output ends within RAIL of the base level and does not cross half the rail after the edge."""
    start = slot.edge - RAMP / 2
    for name, wave in waves.items():
        before = reading.level_at(times, wave, start) / vdd
        if abs(before - pulse.base) > RAIL:
            shown = f"copy {name}" if name in flop.cell.order else flop.output
            raise BenchError(f"{shown} is at {before * 100:.0f} % of the rail before the clock edge of {label(pulse)}, "
                             f"where it should hold {pulse.base}")
    pulse.levels = {copy: reading.level_at(times, waves[copy], slot.judged) / vdd for copy in flop.cell.order}
    pulse.output = reading.level_at(times, waves[flop.output], slot.judged) / vdd
    crossed = reading.crossing(times, waves[flop.output], vdd / 2, pulse.base == 0, start, slot.judged)
    pulse.right = abs(pulse.output - pulse.base) <= RAIL and crossed is None
    return pulse


# BENCH

def pieces(pulses, count):
    """The pulses of each polarity dealt into about count pieces in all, one transient each."""
    groups = {}
    for pulse in pulses:
        groups.setdefault(pulse.base, []).append(pulse)
    found = []
    for group in groups.values():
        parts = max(1, min(len(group), round(count / len(groups))))
        found += [group[part::parts] for part in range(parts)]
    return found


def simulate_pulses(flop, ports, netlist, header, folder, vdd, found, samples, pulses, name, count):
    """Judges every pulse, in pieces that run on count workers, each in its own sub-folder and ngspice process, and
    returns the number of runs."""
    cell = flop.cell
    vectors = [probe(cell.stored[copy], ports) for copy in cell.order] + [probe(flop.output, ports)]

    def work(piece, index):
        place = Path(folder) / f"{name}_{index}"
        clocks, datas, slots, stop = timeline(piece, samples, found)
        data = place / "pulses.txt"
        data.unlink(missing_ok=True)
        runs = transient(place, "pulses", lambda attempt: deck(flop, ports, netlist, header, vdd, clocks, datas, stop, vectors,
                                                               data.name, attempt))
        times, *columns = reading.read_data(data, 1 + len(vectors))
        waves = dict(zip([*cell.order, flop.output], columns))
        for pulse, slot in zip(piece, slots):
            judge(pulse, slot, times, waves, vdd, flop)
        return runs

    return each(work, pieces(pulses, count), count)


@dataclass
class Outcome:
    samples: dict
    pulses: list
    filtered: float
    runs: int


def bench(flop, netlist, header, lib, folder, vdd, count=None):
    count = count or workers()
    found = margins(lib, flop.cell)
    ports = reach(netlist, flop)
    common.read_header(header)
    netlist, header, folder = Path(netlist).resolve(), Path(header).resolve(), Path(folder)
    samples, runs = sample(flop, ports, netlist, header, folder / "sampling", vdd)

    def judged(pulses, number):
        nonlocal runs
        runs += simulate_pulses(flop, ports, netlist, header, folder, vdd, found, samples, pulses, f"round_{number}", count)

    pulses = search(samples, flop.cell.order, judged)
    return Outcome(samples, pulses, figure(results(pulses)), runs)


def percent(share):
    return f"{round(share * 100, 1) + 0.0:.1f}"


def table(pulses, flop):
    order = flop.cell.order
    columns = ["polarity", "set", "width_ps", "offset_ps", *(f"{copy}_pct" for copy in order), f"{flop.output.lower()}_pct", "right"]
    lines = [",".join(columns)]
    for pulse in pulses:
        lines.append(",".join([POLARITY[pulse.base], pulse.kind, f"{pulse.width / PS:.2f}", f"{pulse.offset / PS:.2f}",
                               *(percent(pulse.levels[copy]) for copy in order), percent(pulse.output), str(int(pulse.right))]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    try:
        args = common.library_settings("dpulse", "widest D pulse that a redundant flip-flop filters", argv)
        flop = describe(ROOT / "cells" / args.cell / f"{args.cell}.yaml")
        outcome = bench(flop, args.netlist, args.header, args.lib, args.dir, args.vdd)
    except (BenchError, DescriptionError, LibertyError, ReadError, RulesError, SpiceError) as error:
        print(f"dpulse: {error}", file=sys.stderr)
        return 1
    (Path(args.dir) / "dpulse.csv").write_text(table(outcome.pulses, flop))
    print(f"filtered_ps = {outcome.filtered / PS:.2f}")
    print(f"pulses = {len(outcome.pulses)}")
    print(f"failed = {sum(1 for pulse in outcome.pulses if not pulse.right)}")
    print(f"runs = {outcome.runs}")
    for copy in flop.cell.order:
        for end, name in enumerate(("earliest", "latest")):
            print(f"sample_{copy}_{name}_ps = {round(outcome.samples[copy][end] / PS, 2) + 0.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
