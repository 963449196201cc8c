import itertools
import math
import re
import threading
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from fidra import reading
from fidra.char import logic
from fidra.corners import Corner
from fidra.description import Description, read as read_description
from fidra.reading import crossing, integral, level_at, read_data
from fidra.spice import ATTEMPTS, STALLED, STEP_CUT, each, run, workers

# Input slews (ns, 20 to 80 %) and loads (pF) of every table.
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)
LOWER, UPPER = 0.2, 0.8
START = 0.5e-9
SETTLED = 0.05
HOLD = 2e-9
# A flip-flop's data goes through a chain of delay elements before it reaches the last copy, so a data move waits longer
# than a gate's input move: the chain's slow-corner delay that the cell's YAML states, CHAIN_LIMIT times over, and
# CHAIN_MARGIN for the last copy's master to take the value. A chain measured slower than CHAIN_LIMIT times the stated
# delay fails the run (fidra.char.chain).
CHAIN_LIMIT = 1.1
CHAIN_MARGIN = 0.3e-9
# A flip-flop's transients are long, so its maximum step is this many times a gate's, at most 20 ps.
FLOP_STEP = 4
MARK = "fidra.char point"


class CharError(Exception):
    pass


# GRID

def on_grid(slew, load):
    """The table indices of a point; a point off the grid is refused."""
    for value, axis, name in ((slew, SLEWS, "slew"), (load, LOADS, "load")):
        if not any(math.isclose(value, entry, rel_tol=1e-9) for entry in axis):
            raise CharError(f"the {name} {value:g} is not on the grid {', '.join(f'{entry:g}' for entry in axis)}")
    return SLEWS.index(next(entry for entry in SLEWS if math.isclose(slew, entry, rel_tol=1e-9))), \
        LOADS.index(next(entry for entry in LOADS if math.isclose(load, entry, rel_tol=1e-9)))


def chain_wait(chain):
    """The time after a data move in which D reaches every copy of a flip-flop whose chain takes `chain` at the slow corner."""
    return CHAIN_LIMIT * chain + CHAIN_MARGIN


def flop_wait(description):
    return chain_wait(description.chain) if description.ff else 0.0


def ramp(slew):
    """The full straight ramp, in s, whose 20 to 80 % time is the slew in ns."""
    return slew * 1e-9 / (UPPER - LOWER)


def phase(slew, load):
    """Time from one input move to the next: room for the delay and for the output to settle."""
    return 1e-9 + 1.5 * ramp(slew) + 15e-9 * load


# NETLISTS

def ports(netlist, cell, description):
    """The port order of the cell's subcircuit, its inner nets and its number of devices, once it is known to hold any."""
    found = reading.subcircuit(netlist, cell, [*description.inputs, *description.outputs, "VDD", "VSS"])
    devices = sum(1 for line in found.body if line.split()[0][0].lower() in "xm")
    if not devices:
        raise CharError(f"{netlist}: {cell} has no devices")
    return found.ports, sorted(found.nodes() - {port.lower() for port in found.ports}), devices


# TRIALS

@dataclass
class Trial:
    """One transient: the pins moved in turn from a start state, with the events measured on the way."""
    cell: str
    corner: Corner
    start: tuple
    moves: list
    measured: dict
    slew: float
    load: float
    side: int
    hold: float = 0.0
    waits: tuple = ()
    wait: float = 0.0
    devices: int = 1
    number: int = 0
    results: dict = field(default_factory=dict)

    def times(self):
        """The moment of each move and the time from it to the next."""
        if self.hold:
            return [(index + 1) * self.hold for index in range(len(self.moves))], [self.hold] * len(self.moves)
        windows = [phase(self.slew, self.load) + self.wait * (moved in self.waits) for moved in self.moves]
        return list(itertools.accumulate(windows[:-1], initial=START)), windows

    def measured_event(self, edge):
        return next(event for event in self.measured.values() if event.edge == edge)

    def stop(self):
        moments, windows = self.times()
        return moments[-1] + windows[-1] + 0.0013e-9


def data_pins(description):
    """The inputs after whose moves a flip-flop waits for its data to reach every copy."""
    return tuple(pin for pin in description.inputs if description.ff and pin != description.ff.clocked_on)


def origin(description, goal):
    """The state, set by its inputs alone, from which the goal is reached in the fewest moves."""
    distances = {}
    for start in logic.starts(description):
        try:
            distances[start] = len(logic.path(description, start, goal))
        except logic.LogicError:
            continue
    if not distances:
        raise CharError(f"{description.name}: no input vector leads to {goal}")
    return min(distances, key=distances.get)


def trials(description, corner, slews=SLEWS, loads=LOADS):
    """For each arc, one transient per side state, slew and load, making the rise and the fall of that side in turn."""
    found = logic.events(description)
    made = []
    for pin, output in itertools.product(description.inputs, description.outputs):
        rises, falls = found.get((pin, output, 1), []), found.get((pin, output, 0), [])
        for side, (rise, fall) in enumerate(itertools.zip_longest(rises, falls)):
            plan = [event for event in (rise, fall) if event]
            start = origin(description, (plan[0].vector, plan[0].state))
            moves, measured, here = [], {}, start
            for event in plan:
                for moved in logic.path(description, here, (event.vector, event.state)):
                    here = logic.step(description, *here, moved)
                    moves.append(moved)
                measured[len(moves)] = event
                here = logic.step(description, *here, event.pin)
                moves.append(event.pin)
            # A flip-flop's clock also runs one cycle that switches nothing, at the lightest load, for its own energy.
            idle = quiet_cycle(description, here)
            for slew, load in itertools.product(slews, loads):
                on_grid(slew, load)
                made.append(Trial(description.name, corner, start, moves + idle * (load == loads[0]), measured, slew, load, side,
                                  waits=data_pins(description), wait=flop_wait(description)))
    return made


def quiet_cycle(description, here):
    """Clock moves that take a flip-flop through one whole cycle from here and switch no output."""
    if not description.ff:
        return []
    clock = description.ff.clocked_on
    moves = [clock, clock]
    for moved in moves:
        after = logic.step(description, *here, moved)
        if description.shown(*after) != description.shown(*here):
            raise CharError(f"{description.name}: the clock cycle after the measured edges switches an output")
        here = after
    return moves


def states(description, trial):
    """The (vector, stored value) after each move, from the start."""
    found = [trial.start]
    for moved in trial.moves:
        found.append(logic.step(description, *found[-1], moved))
    return found


def levels(description, trial):
    """The input and output levels after each move, from the start."""
    return [(vector, description.shown(vector, state)) for vector, state in states(description, trial)]


def waveform(description, trial, pin):
    vdd, index = trial.corner.vdd, description.inputs.index(pin)
    moments, _ = trial.times()
    steps = levels(description, trial)
    points = [(0.0, steps[0][0][index] * vdd)]
    for at, moved in enumerate(trial.moves):
        if moved == pin:
            points += [(moments[at], steps[at][0][index] * vdd), (moments[at] + ramp(trial.slew), steps[at + 1][0][index] * vdd)]
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


# DECKS

def probes(description, inner=()):
    return ([f"v({pin.lower()})" for pin in description.inputs + description.outputs] + ["i(vvdd)", "i(vvss)"]
            + [f"i(v{pin.lower()})" for pin in description.inputs] + [f"v(xdut.{node.lower()})" for node in inner])


def maximum_step(trial, attempt):
    """Short enough for the input ramp and for the output edge, which is fast at a light load. The walk through the
    standing states only has to settle."""
    if trial.hold:
        return 20e-12 * STEP_CUT ** attempt
    step = min(20e-12, max(1e-12, ramp(trial.slew) / 20), 2e-12 + 60e-12 * trial.load)
    if trial.waits:
        step = min(20e-12, FLOP_STEP * step)
    return step * STEP_CUT ** attempt


def transient_deck(description, order, netlist, header, chunk, inner=(), attempt=0):
    first = chunk[0]
    lines = [f"* fidra.char {first.cell} {first.corner.name}", f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(order)} {first.cell}", f"Vvdd VDD 0 {first.corner.vdd:g}", "Vvss VSS 0 0"]
    lines += [f"V{pin} {pin} 0 PWL(0 0 1e-9 0)" for pin in description.inputs]
    lines += [f"Cload{pin} {pin} 0 1e-15" for pin in description.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for trial in chunk:
        lines += [f"alter @v{pin.lower()}[pwl] = [ {waveform(description, trial, pin)} ]" for pin in description.inputs]
        lines += [f"alter cload{pin.lower()} = {trial.load * 1e-12:.6e}" for pin in description.outputs]
        lines += [f"echo {MARK} {trial.number}", f"tran 1e-12 {trial.stop():.6e} 0 {maximum_step(trial, attempt):.3e}", f"wrdata point_{trial.number}.txt {' '.join(probes(description, inner if trial.hold else ()))}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def measure(description, trial, data):
    """Delay, transition and energy from the supplies of each measured event of one transient, and the input charges."""
    names = probes(description)
    wave = dict(zip(["time"] + names, data))
    times, vdd = wave["time"], trial.corner.vdd
    moments, windows = trial.times()
    passed = states(description, trial)
    steps = [(vector, description.shown(vector, state)) for vector, state in passed]

    # SETTLING
    for at in range(len(trial.moves)):
        end = moments[at] + windows[at]
        for output, expected in steps[at + 1][1].items():
            volts = level_at(times, wave[f"v({output.lower()})"], end - 1e-12)
            if expected is not None and abs(volts - expected * vdd) > SETTLED * vdd:
                raise CharError(f"{trial.cell} at {trial.corner.name}: {output} is at {volts:.3f} V, not within {SETTLED:.0%} of "
                                f"{expected * vdd:g} V, {windows[at] * 1e9:.2f} ns after {trial.moves[at]} moves (slew {trial.slew:g} ns, "
                                f"load {trial.load:g} pF)")

    # EVENTS
    found = {}
    for at, event in trial.measured.items():
        start, stop = moments[at], moments[at] + windows[at]
        pin, output, rising = event.pin, event.output, event.edge == 1
        source = wave[f"v({pin.lower()})"]
        target = wave[f"v({output.lower()})"]
        trigger = crossing(times, source, vdd / 2, event.vector[description.inputs.index(pin)] == 0, start, stop)
        middle = crossing(times, target, vdd / 2, rising, start, stop)
        low = crossing(times, target, LOWER * vdd, rising, start, stop)
        high = crossing(times, target, UPPER * vdd, rising, start, stop)
        if None in (trigger, middle, low, high):
            raise CharError(f"{trial.cell} at {trial.corner.name}: {output} does not cross its thresholds after {pin} moves")
        supplied = -integral(times, wave["i(vvdd)"], start, stop)
        returned = integral(times, wave["i(vvss)"], start, stop)
        found[event.edge] = {
            "delay": middle - trigger,
            "transition": abs(high - low),
            "drawn": vdd * (supplied + returned) / 2,
            "window": stop - start,
            "swing": abs(level_at(times, target, stop - 1e-12) - level_at(times, target, start)),
            "states": (passed[at], passed[at + 1]),
        }

    # INPUT CHARGE
    charges = []
    for at, moved in enumerate(trial.moves):
        index = description.inputs.index(moved)
        charge = abs(integral(times, wave[f"i(v{moved.lower()})"], moments[at], moments[at] + windows[at]))
        charges.append((moved, steps[at + 1][0][index], charge / vdd))

    # QUIET MOVES
    # An input move that switches no output from a known state, with the supplies' energy over its window.
    quiet = []
    for at, moved in enumerate(trial.moves):
        before, after = steps[at][1], steps[at + 1][1]
        if None in before.values() or before != after:
            continue
        start, stop = moments[at], moments[at] + windows[at]
        drawn = vdd * (-integral(times, wave["i(vvdd)"], start, stop) + integral(times, wave["i(vvss)"], start, stop)) / 2
        quiet.append({"pin": moved, "edge": steps[at + 1][0][description.inputs.index(moved)], "drawn": drawn,
                      "window": stop - start, "states": (passed[at], passed[at + 1])})
    return {"events": found, "charges": charges, "quiet": quiet}


# LEAKAGE

def walk(description, corner, hold=HOLD):
    """One transient through every state that the cell reaches, holding each until its inner nets settle."""
    states = logic.reachable(description)
    start = origin(description, states[0])
    moves, here = [], start
    for state in states:
        for moved in logic.path(description, here, state):
            here = logic.step(description, *here, moved)
            moves.append(moved)
    return Trial(description.name, corner, start, moves, {}, SLEWS[1], LOADS[0], 0, hold=hold)


def held_levels(description, trial, data, inner):
    """[((vector, stored value), {inner net: volts})] at the end of each hold of the walk."""
    wave = dict(zip(["time"] + probes(description, inner), data))
    times, vdd = wave["time"], trial.corner.vdd
    moments, windows = trial.times()
    found = {}
    vector, state = trial.start
    for at, end in enumerate(moments + [moments[-1] + windows[-1]] if moments else [trial.hold]):
        if at:
            vector, state = logic.step(description, vector, state, trial.moves[at - 1])
        if description.ff and state is None:
            continue
        for output, expected in description.shown(vector, state).items():
            volts = level_at(times, wave[f"v({output.lower()})"], end - 1e-12)
            if abs(volts - expected * vdd) > SETTLED * vdd:
                raise CharError(f"{trial.cell} at {trial.corner.name}: {output} is at {volts:.3f} V in the state {vector} {state}")
        found[vector, state] = {node: level_at(times, wave[f"v(xdut.{node.lower()})"], end - 1e-12) for node in inner}
    return list(found.items())


def leakage_deck(description, order, netlist, header, corner, held):
    """One instance a state, each with its own sources, and every inner net set near its level from the walk."""
    lines = [f"* fidra.char leakage {description.name} {corner.name}", f".include {header}", f".include {netlist}"]
    for index, ((vector, state), volts) in enumerate(held):
        nodes = {name: f"{name.lower()}_{index}" for name in order}
        lines.append(f"Xstate{index} {' '.join(nodes[name] for name in order)} {description.name}")
        lines.append(f"Vsupply{index} {nodes['VDD']} 0 {corner.vdd:g}")
        lines.append(f"Vground{index} {nodes['VSS']} 0 0")
        lines += [f"Vin{index}{pin} {nodes[pin]} 0 {level * corner.vdd:g}" for pin, level in zip(description.inputs, vector)]
        lines += [f".nodeset v({nodes[pin]})={level * corner.vdd:g}" for pin, level in description.shown(vector, state).items()]
        lines += [f".nodeset v(xstate{index}.{node})={value:.4f}" for node, value in volts.items()]
    lines += [".control", "option gmin=1e-15", "op"]
    for index, _ in enumerate(held):
        lines += [f"let leak{index} = -{corner.vdd:g} * i(vsupply{index})", f"print leak{index}"]
        for pin in description.outputs:
            lines += [f"let out{index}{pin.lower()} = v({pin.lower()}_{index})", f"print out{index}{pin.lower()}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_leakage(description, corner, held, log):
    values = {name.lower(): float(number) for name, number in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)
              if re.fullmatch(r"[-+0-9.eE]+", number)}
    found = []
    for index, ((vector, state), _) in enumerate(held):
        if f"leak{index}" not in values:
            raise CharError(f"{description.name} at {corner.name}: ngspice printed no leakage for the state {vector} {state}")
        for pin, level in description.shown(vector, state).items():
            volts = values.get(f"out{index}{pin.lower()}")
            if volts is None or abs(volts - level * corner.vdd) > SETTLED * corner.vdd:
                raise CharError(f"{description.name} at {corner.name}: the operating point lost the state {vector} {state} on {pin}")
        found.append((vector, state, values[f"leak{index}"]))
    return found


# RUNS

def cost(trial):
    """The number of maximum steps in a transient, which sets its run time more than its length does, times the cell's
    devices."""
    return trial.stop() / maximum_step(trial, 0) * trial.devices


def chunks(made, count):
    """Each cell and corner's trials cut into pieces of about equal cost, about count pieces in all, so that each worker
    runs about one piece in one ngspice process."""
    groups = {}
    for trial in made:
        groups.setdefault((trial.cell, trial.corner.name), []).append(trial)
    share = sum(map(cost, made)) / max(1, count)
    pieces = []
    for group in groups.values():
        parts = max(1, min(len(group), round(sum(map(cost, group)) / share)))
        pieces += [group[part::parts] for part in range(parts)]
    return sorted(pieces, key=lambda piece: -sum(map(cost, piece)))


@dataclass
class Job:
    description: Description
    netlist: Path
    order: list
    inner: list = field(default_factory=list)
    devices: int = 1


def internal_energy(trial, leakage):
    """Each event's energy from the supplies, less the leakage of the states before and after it over its window, and
    less the load's share."""
    watts = {(vector, state): power for vector, state, power in leakage}

    def leaking(result):
        missing = [state for state in result["states"] if state not in watts]
        if missing:
            raise CharError(f"{trial.cell} at {trial.corner.name}: no leakage was measured in the state {missing[0]}")
        return sum(watts[state] for state in result["states"]) / 2 * result["window"]

    for result in trial.results["events"].values():
        # The load's share is taken from the output's own swing within the window, since a heavy load is still a few
        # percent short of its rail when the next move starts, and half its CV2 would then count that charge twice.
        result["energy"] = result["drawn"] - leaking(result) - trial.load * 1e-12 * trial.corner.vdd * result["swing"] / 2
    for result in trial.results.get("quiet", []):
        result["energy"] = result["drawn"] - leaking(result)


def stalled(log, trials):
    """The trials whose transient stopped with a too small timestep."""
    parts = re.split(rf"^{re.escape(MARK)} (\d+)\s*$", log, flags=re.M)
    failed = {int(number) for number, text in zip(parts[1::2], parts[2::2]) if STALLED.search(text)}
    if STALLED.search(parts[0]) or len(parts) // 2 != len(trials):
        raise CharError("ngspice stopped before the first point or left points out; see its log")
    return [trial for trial in trials if trial.number in failed]


def write_headers(corner_list, folder):
    """{corner name: path} of each corner's model header, written into folder."""
    headers = {}
    for corner in corner_list:
        headers[corner.name] = Path(folder) / f"header_{corner.name}.spice"
        headers[corner.name].parent.mkdir(parents=True, exist_ok=True)
        headers[corner.name].write_text(corner.header())
    return headers


class Progress:
    """Counts the work left of each cell and corner, and reports one line as each is done."""

    def __init__(self, stage, unit, totals, report=None):
        self.stage, self.unit, self.totals, self.report = stage, unit, dict(totals), report
        self.left = dict(totals)
        self.lock = threading.Lock()

    def done(self, key, count=1, detail=""):
        with self.lock:
            self.left[key] -= count
            if self.left[key] or not self.report:
                return
            finished = sum(1 for left in self.left.values() if not left)
            total = sum(self.totals.values())
            self.report(f"{self.stage} of {key[0]} at {key[1]} done{detail}, {finished} of {len(self.totals)} cells and corners, "
                        f"{total - sum(self.left.values())} of {total} {self.unit}")


def characterise(jobs, corner_list, folder, slews=SLEWS, loads=LOADS, count=None, report=None):
    """{(cell, corner): {"trials": [...], "leakage": [(vector, state, watts)]}}, and the numbers of ngspice processes started and of
    transients run."""
    folder = Path(folder)
    count = count or workers()
    headers = write_headers(corner_list, folder)

    made, walks = [], []
    for job, corner in itertools.product(jobs, corner_list):
        found = trials(job.description, corner, slews, loads)
        for trial in found:
            trial.devices = job.devices
        made += found
        walks.append(walk(job.description, corner))
    for number, trial in enumerate(made + walks):
        trial.number = number
    by_cell = {job.description.name: job for job in jobs}

    # The walk through the standing states goes first in the first piece of its cell and corner.
    pieces = chunks(made, count)
    for trial in walks:
        first = next(piece for piece in pieces if (piece[0].cell, piece[0].corner.name) == (trial.cell, trial.corner.name))
        first.insert(0, trial)

    progress = Progress("transients", "transients", Counter((trial.cell, trial.corner.name) for trial in made + walks), report)

    def simulate(piece, index):
        job, corner = by_cell[piece[0].cell], piece[0].corner
        place = folder / f"{piece[0].cell}_{corner.name}_{index}"
        waiting = list(piece)
        for stale in place.glob("point_*.txt"):
            stale.unlink()
        runs = 0
        for attempt in range(ATTEMPTS):
            deck = transient_deck(job.description, job.order, job.netlist.resolve(), headers[corner.name].resolve(), waiting, job.inner, attempt)
            waiting = stalled(run(deck, place, f"char{attempt}", tolerated=STALLED), waiting)
            runs += 1
            if not waiting:
                break
        if waiting:
            raise CharError(f"ngspice stopped with a too small timestep at every one of {ATTEMPTS} maximum steps, at {waiting[0].cell} "
                            f"{corner.name} slew {waiting[0].slew:g} ns load {waiting[0].load:g} pF; see {place}")
        for trial in piece:
            if trial.hold:
                data = read_data(place / f"point_{trial.number}.txt", len(probes(job.description, job.inner)) + 1)
                held = held_levels(job.description, trial, data, job.inner)
                log = run(leakage_deck(job.description, job.order, job.netlist.resolve(), headers[corner.name].resolve(), corner, held),
                          place / "leakage", "leakage")
                runs += 1
                trial.results = {"leakage": read_leakage(job.description, corner, held, log)}
            else:
                data = read_data(place / f"point_{trial.number}.txt", len(probes(job.description)) + 1)
                trial.results = measure(job.description, trial, data)
        progress.done((piece[0].cell, corner.name), len(piece))
        return runs

    processes = each(simulate, pieces, count)

    results = {(job.description.name, corner.name): {"trials": [], "leakage": []} for job, corner in itertools.product(jobs, corner_list)}
    for trial in walks:
        results[trial.cell, trial.corner.name]["leakage"] = trial.results["leakage"]
    for trial in made:
        results[trial.cell, trial.corner.name]["trials"].append(trial)
        internal_energy(trial, results[trial.cell, trial.corner.name]["leakage"])
    return results, processes, len(made) + len(walks)


def describe(cell, root):
    """The cell's description, once every output has a function to measure against."""
    path = Path(root) / "cells" / cell / f"{cell}.yaml"
    if not path.is_file():
        raise CharError(f"the cell {cell} has no description {path}")
    found = read_description(path)
    for output in found.outputs:
        if output not in found.functions:
            raise CharError(f"{path}: output {output} has no function")
    return found


def job(description, netlist):
    order, inner, devices = ports(netlist, description.name, description)
    return Job(description, Path(netlist), order, inner, devices)
