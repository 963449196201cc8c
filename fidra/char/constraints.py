import itertools
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from fidra.char import simulate
from fidra.char.simulate import SLEWS, CharError, ramp
from fidra.corners import Corner
from fidra.spice import ATTEMPTS, STALLED, STEP_CUT, each, run, workers

# Clock and data slews (ns) of the 3 by 3 constraint tables and of the pulse width tables.
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
STEPS = 7
# A bracket whose ends judge alike is widened this many times at most, each time by its own span.
WIDENINGS = 2
JUDGED = 0.1
# Time from the deciding event to the judgement, long enough for the slowest copy at the slow corner.
SETTLE = 0.8e-9
# Time for the stored value and the clock to settle between the early events of a probe.
PAUSE = 1e-9
START = 0.5e-9
# Each limit is stated GUARD past the passing end of its bracket, because this maximum step can put a hold a little
# early against a finer one.
STEP = 10e-12
GUARD = 2e-12
MARK = "fidra.char probe"


# SEARCHES

@dataclass
class Search:
    """A bisection of one constraint at one table point. Larger offsets are easier, and the result is the passing end.

    kind is setup, hold, high or low; edge is the level D moves to at the constrained event (setup and hold), or the
    level stored (pulses). wait is the time D takes to reach every copy."""
    cell: str
    corner: Corner
    kind: str
    edge: int
    clock_slew: float
    data_slew: float
    low: float
    high: float
    wait: float
    steps: int = STEPS
    widened: int = 0
    done: int = 0
    low_checked: bool = False
    high_checked: bool = False
    runs: int = 0

    def offsets(self):
        """The offsets to simulate next: both ends first, then one midpoint a round."""
        if not self.low_checked or not self.high_checked:
            return [offset for offset, checked in ((self.low, self.low_checked), (self.high, self.high_checked)) if not checked]
        if self.done < self.steps:
            return [(self.low + self.high) / 2]
        return []

    def judge(self, results):
        """Takes {offset: passed} of the offsets asked for, and moves the bracket."""
        self.runs += len(results)
        if not self.low_checked or not self.high_checked:
            try:
                low_passed = results[self.low] if not self.low_checked else False
                high_passed = results[self.high] if not self.high_checked else True
            except KeyError:
                raise CharError(f"{self.cell} at {self.corner.name}: no result at an end of the {self.kind} search ({self.describe()})") from None
            self.low_checked = self.high_checked = True
            span = self.high - self.low
            if low_passed or not high_passed:
                if self.widened >= WIDENINGS:
                    which = "shortest" if low_passed else "longest"
                    raise CharError(f"{self.cell} at {self.corner.name}: the {self.kind} search ({self.describe()}) "
                                    f"{'passes' if low_passed else 'fails'} at its {which} offset "
                                    f"{(self.low if low_passed else self.high) * 1e12:.0f} ps after {WIDENINGS} widenings")
                self.widened += 1
                if low_passed:
                    self.high, self.low = self.low, self.low - span
                    self.high_checked, self.low_checked = True, False
                else:
                    self.low, self.high = self.high, self.high + span
                    self.low_checked, self.high_checked = True, False
            return
        middle = (self.low + self.high) / 2
        if middle not in results:
            raise CharError(f"{self.cell} at {self.corner.name}: no result for the {self.kind} probe at {middle * 1e12:.1f} ps")
        if results[middle]:
            self.high = middle
        else:
            self.low = middle
        self.done += 1

    def value(self):
        if self.offsets():
            raise CharError(f"{self.cell} at {self.corner.name}: the {self.kind} search ({self.describe()}) did not finish")
        return self.high + GUARD

    def describe(self):
        slews = f"CLK slew {self.clock_slew:g} ns" + (f", D slew {self.data_slew:g} ns" if self.kind in ("setup", "hold") else "")
        return f"{slews}, D {'rising' if self.edge else 'falling'}" if self.kind in ("setup", "hold") else f"{slews}, storing {self.edge}"


def bracket(kind, clock_slew, data_slew, chain):
    """The first bracket of a search, in s. The setup of the last copy follows the chain's delay at the corner, and the
    rest sits where the schematic of fidra_dtmr_1 put each constraint. A bracket that misses is widened, and a narrow
    one keeps the steps short."""
    clock, data = ramp(clock_slew), ramp(data_slew)
    if kind == "setup":
        middle = chain - 0.05e-9 - 0.08 * clock + 0.08 * data
        return middle - 0.4e-9, middle + 0.4e-9
    if kind == "hold":
        middle = 0.02e-9 + 0.1 * clock - 0.04 * data
        return middle - 0.1e-9, middle + 0.1e-9
    return 0.0, 0.3e-9 + 0.25 * clock


def searches(description, corner, chain, slews=CONSTRAINT_SLEWS):
    """Every search of a flip-flop at a corner, where D reaches the last copy in chain and every copy within the wait
    that the YAML's stated chain gives."""
    wait, found = simulate.flop_wait(description), []
    for kind in ("setup", "hold"):
        for edge, clock_slew, data_slew in itertools.product((1, 0), slews, slews):
            found.append(Search(description.name, corner, kind, edge, clock_slew, data_slew,
                                *bracket(kind, clock_slew, data_slew, chain), wait))
    for kind in ("high", "low"):
        for edge, clock_slew in itertools.product((1, 0), slews):
            found.append(Search(description.name, corner, kind, edge, clock_slew, slews[0], *bracket(kind, clock_slew, slews[0], chain), wait))
    return found


# PROBES

@dataclass
class Probe:
    search: Search
    offset: float
    number: int = 0
    passed: bool = None
    levels: dict = field(default_factory=dict)


def pulse_points(middle, width, clock, base):
    """PWL points of a clock pulse from base to the other rail whose 50 % points are middle and middle + width."""
    top = 1 - base
    if width >= clock:
        return [(middle - clock / 2, base), (middle + clock / 2, top), (middle + width - clock / 2, top), (middle + width + clock / 2, base)]
    # A pulse shorter than its ramps turns back before it reaches the other rail.
    peak = 0.5 + width / (2 * clock)
    return [(middle - clock / 2, base), (middle + width / 2, base + (top - base) * peak), (middle + width + clock / 2, base)]


def plan(probe):
    """{pin: [(time, level 0..1)]} of the clock and data, the judging time, and the level every copy must hold."""
    search = probe.search
    return stimulus(search.kind, search.edge, search.clock_slew, search.data_slew, (search.low, search.high), probe.offset,
                    search.wait)


def stimulus(kind, edge, clock_slew, data_slew, bracket, offset, wait):
    """plan() of one probe of a search whose bracket runs between two offsets, on a cell whose D reaches every copy
    within wait. The bracket sets the timeline, so that every probe of a search fits it.

    Only the constrained events take the table's slews; the moves that set the cell up take the fastest slew."""
    clock, data, quick = ramp(clock_slew), ramp(data_slew), ramp(SLEWS[0])
    old = 1 - edge
    points = {"CLK": [(0.0, 0), (START, 0), (START + quick, 1)], "D": [(0.0, old)]}
    risen = START + quick
    fallen = risen + PAUSE + quick
    later = max(*bracket, 0.0)
    earlier = min(*bracket, 0.0)

    def move(pin, start, level, length):
        points[pin] += [(start, 1 - level), (start + length, level)]
        return start + length

    if kind == "setup":
        # Stores the old level, then D moves to the new one offset before the edge.
        points["CLK"] += [(risen + PAUSE, 1), (fallen, 0)]
        edge_time = fallen + PAUSE / 2 + max(clock / 2, later + data / 2)
        move("D", edge_time - offset - data / 2, edge, data)
        move("CLK", edge_time - clock / 2, 1, clock)
        return points, edge_time + max(clock / 2, data / 2 - offset) + SETTLE, edge
    if kind == "hold":
        # Stores D's new level, sets D to the old one long before the edge, and moves it back offset after the edge.
        points["CLK"] += [(risen + PAUSE, 1), (fallen, 0)]
        points["D"] = [(0.0, edge)]
        away = move("D", fallen + PAUSE / 2, old, quick)
        edge_time = away + max(wait + clock / 2, data / 2 - earlier + PAUSE / 2)
        move("CLK", edge_time - clock / 2, 1, clock)
        move("D", edge_time + offset - data / 2, edge, data)
        return points, edge_time + max(clock / 2, offset + data / 2) + SETTLE, old
    if kind == "high":
        # Stores the old level, sets D to the new one, and gives the clock one high pulse.
        points["CLK"] += [(risen + PAUSE, 1), (fallen, 0)]
        arrived = move("D", fallen + PAUSE / 2, edge, quick)
        middle = arrived + wait + clock / 2
        points["CLK"] += pulse_points(middle, offset, clock, 0)
        return points, middle + offset + clock / 2 + SETTLE, edge
    # Stores the old level and keeps the clock high while D moves, then gives it one low pulse.
    arrived = move("D", risen + PAUSE / 2, edge, quick)
    middle = arrived + wait + clock / 2
    points["CLK"] += pulse_points(middle, offset, clock, 1)
    return points, middle + offset + clock / 2 + SETTLE, edge


def wave(points, vdd):
    for (before, _), (after, _) in zip(points, points[1:]):
        if after < before:
            raise CharError("a probe's waveform runs back in time")
    return " ".join(f"{time:.6e} {level * vdd:.6g}" for time, level in points)


def maximum_step(attempt):
    return STEP * STEP_CUT ** attempt


def deck(description, order, netlist, header, probes, nets, attempt=0):
    first = probes[0].search
    lines = [f"* fidra.char constraints {first.cell} {first.corner.name}", f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(order)} {first.cell}", f"Vvdd VDD 0 {first.corner.vdd:g}", "Vvss VSS 0 0"]
    lines += [f"V{pin} {pin} 0 PWL(0 0 1e-9 0)" for pin in description.inputs]
    lines += [f"Cload{pin} {pin} 0 {simulate.LOADS[0] * 1e-12:.6e}" for pin in description.outputs]
    lines += [".control"]
    pins = {"CLK": description.ff.clocked_on, "D": simulate.data_pins(description)[0]}
    for probe in probes:
        points, judged, _ = plan(probe)
        lines += [f"alter @v{pins[pin].lower()}[pwl] = [ {wave(levels, first.corner.vdd)} ]" for pin, levels in points.items()]
        lines += [f"echo {MARK} {probe.number}", f"tran 1e-12 {judged + 0.0013e-9:.6e} 0 {maximum_step(attempt):.3e}"]
        lines += [f"meas tran level_{index} find {net} at={judged:.6e}" for index, net in enumerate(nets)]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_levels(log, probes, nets):
    """{probe number: [volts of each net]} from the measures that follow each probe's marker."""
    parts = re.split(rf"^{re.escape(MARK)} (\d+)\s*$", log, flags=re.M)
    found = {}
    for number, text in zip(parts[1::2], parts[2::2]):
        values = dict(re.findall(r"^level_(\d+)\s*=\s*(\S+)", text, re.M))
        try:
            found[int(number)] = [float(values[str(index)]) for index in range(len(nets))]
        except (KeyError, ValueError):
            if not STALLED.search(text):
                raise CharError(f"ngspice gave no level of {nets[len(values)] if len(values) < len(nets) else 'a net'} "
                                f"for constraint probe {number}; see its log") from None
    if len(parts) // 2 != len(probes):
        raise CharError("ngspice stopped before a constraint probe or left probes out; see its log")
    return found


def judge(probe, volts, nets, vdd):
    """Whether every copy's stored net and the output hold the level that the probe must store."""
    _, _, level = plan(probe)
    probe.levels = dict(zip(nets, volts))
    return all(abs(value - level * vdd) <= JUDGED * vdd for value in probe.levels.values())


# RUNS

def characterise(jobs, all_searches, folder, count=None, report=None):
    """Runs every search to its end, a round of probes at a time, on jobs {cell: Job}, and returns the numbers of ngspice
    processes, rounds and probes."""
    folder = Path(folder)
    count = count or workers()
    headers = simulate.write_headers(list(dict.fromkeys(search.corner for search in all_searches)), folder)
    processes, rounds, number = 0, 0, 0
    progress = simulate.Progress("constraints", "searches", Counter((search.cell, search.corner.name) for search in all_searches), report)

    def simulate_piece(piece, index):
        search = piece[0].search
        job = jobs[search.cell]
        nets = [f"v(xdut.{net.lower()})" for net in job.description.stored.values()] + [f"v({pin.lower()})" for pin in job.description.outputs]
        place = folder / f"{search.cell}_{search.corner.name}_{index}"
        waiting, runs = list(piece), 0
        for attempt in range(ATTEMPTS):
            text = deck(job.description, job.order, job.netlist.resolve(), headers[search.corner.name].resolve(),
                        waiting, nets, attempt)
            log = run(text, place, f"round{rounds}_{attempt}", tolerated=STALLED)
            runs += 1
            levels = read_levels(log, waiting, nets)
            for probe in waiting:
                if probe.number in levels:
                    probe.passed = judge(probe, levels[probe.number], nets, search.corner.vdd)
            waiting = [probe for probe in waiting if probe.passed is None]
            if not waiting:
                return runs
        raise CharError(f"ngspice stopped with a too small timestep at every one of {ATTEMPTS} maximum steps, at the "
                        f"{waiting[0].search.kind} probe of {search.cell} {search.corner.name}; see {place}")

    while True:
        probes = []
        for search in all_searches:
            for offset in search.offsets():
                probes.append(Probe(search, offset, number))
                number += 1
        if not probes:
            break
        groups = {}
        for probe in probes:
            groups.setdefault((probe.search.cell, probe.search.corner.name), []).append(probe)
        share = max(1, -(-len(probes) // count))
        pieces = [group[start:start + share] for group in groups.values() for start in range(0, len(group), share)]
        processes += each(simulate_piece, pieces, count)
        for search in all_searches:
            results = {probe.offset: probe.passed for probe in probes if probe.search is search}
            if results:
                search.judge(results)
                if not search.offsets():
                    progress.done((search.cell, search.corner.name), detail=f" in {rounds + 1} rounds")
        rounds += 1
    return processes, rounds, number
