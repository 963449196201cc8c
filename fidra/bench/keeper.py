import math
import sys
from pathlib import Path

from fidra import reading
from fidra.bench import common
from fidra.bench.common import BenchError
from fidra.description import DescriptionError
from fidra.description import read as read_description
from fidra.reading import ReadError
from fidra.rules import ROOT
from fidra.spice import SpiceError, run

PORTS = {"A", "B", "Y", "VDD", "VSS"}
CHARGE = 1e-15
KICK = 2e-9
EDGE = 5e-12
TOP = 20e-12
SETTLE = 5e-9
STEP = 5e-12
# Each case's stored value, then A and B after they part.
CASES = [(1, 1, 0), (1, 0, 1), (0, 1, 0), (0, 0, 1)]


# INPUTS

def storage(description):
    """The storage node that the cell's YAML names."""
    node = read_description(description).storage
    if not node:
        raise BenchError(f"{description} names no storage node")
    return node


def reach(netlist, cell, node):
    """The cell's port order, once its subcircuit is known to connect the node."""
    found = reading.subcircuit(netlist, cell, PORTS)
    if node.lower() not in found.nodes():
        raise BenchError(f"{netlist}: {cell} has no node {node}")
    return found.ports


def kick():
    """PWL points of the kick current, a trapezoid of area CHARGE."""
    current = CHARGE / (TOP + EDGE)
    points = [(0, 0), (KICK, 0), (KICK + EDGE, current), (KICK + EDGE + TOP, current), (KICK + 2 * EDGE + TOP, 0)]
    return " ".join(f"{time * 1e9:.4f}n {amps * 1e6:.4f}u" for time, amps in points)


def deck(cell, order, node, netlist, header, vdd, data):
    lines = [f"* keeper restore of {cell}", f".include {header}", f".include {netlist}",
             f"Vsupply VDD 0 {vdd}", "Vground VSS 0 0"]
    for index, (stored, a, b) in enumerate(CASES, 1):
        pins = {"A": f"a{index}", "B": f"b{index}", "Y": f"y{index}", "VDD": "VDD", "VSS": "VSS"}
        ends = f"kick{index} 0" if stored else f"0 kick{index}"
        # The inputs disagree from the start and .ic picks the stored value, so that no input edge couples onto the node
        # before the kick. ngspice names the expanded inner net xcase1.store, and a top-level element on that name connects to it.
        lines += [f"Xcase{index} {' '.join(pins[port] for port in order)} {cell}",
                  f"Va{index} a{index} 0 {a * vdd}", f"Vb{index} b{index} 0 {b * vdd}",
                  f".ic v(xcase{index}.{node})={stored * vdd}",
                  f"Vkick{index} xcase{index}.{node} kick{index} 0", f"Ikick{index} {ends} PWL({kick()})"]
    vectors = [f"v(xcase{index}.{node})" for index in range(1, len(CASES) + 1)]
    vectors += [f"i(vkick{index})" for index in range(1, len(CASES) + 1)]
    stop = KICK + SETTLE + 0.1e-9
    lines += [f".tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p", *common.recording(data, vectors), ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def measure(times, levels, currents, vdd, node="store"):
    """Per case: the kick's charge against the stored value, the node's greatest excursion and its restored share of the rail."""
    found = []
    for (stored, a, b), level, current in zip(CASES, levels, currents, strict=True):
        label = f"{node} at {stored} with A={a} B={b}"
        before = reading.level_at(times, level, KICK) / vdd
        if (before < 0.9) if stored else (before > 0.1):
            raise BenchError(f"{label} is at {before * 100:.0f} % of the rail before the kick")
        charge = reading.integral(times, current, 0, times[-1]) * (1 if stored else -1)
        if abs(charge - CHARGE) > 0.01 * CHARGE:
            raise BenchError(f"the kick on {label} carried {charge * 1e15:.3f} fC, not {CHARGE * 1e15:g} fC")
        later = [value for time, value in zip(times, level) if time >= KICK]
        excursion = before - min(later) / vdd if stored else max(later) / vdd - before
        # A kick on a net of another name would leave the node still, so too small an excursion fails the run.
        if excursion < 0.01:
            raise BenchError(f"the kick moved {label} by {excursion * 100:.2f} % of the rail only")
        after = reading.level_at(times, level, KICK + SETTLE) / vdd
        found.append({"stored": stored, "a": a, "b": b, "charge": charge, "excursion": excursion,
                      "restore": after if stored else 1 - after})
    return found


def worst(results):
    if not results:
        raise BenchError("no case was measured")
    return min(results, key=lambda result: result["restore"])


def percent(share):
    """Rounded down to 0.01 %, so that a level just under a limit is never printed at it."""
    return math.floor(round(share * 1e4, 6)) / 100


# BENCH

def bench(cell, netlist, header, folder, vdd, node):
    folder = Path(folder)
    order = reach(netlist, cell, node)
    common.read_header(header)
    data = "keeper.txt"
    run(deck(cell, order, node, Path(netlist).resolve(), Path(header).resolve(), vdd, data), folder, "keeper")
    times, *columns = reading.read_data(folder / data, 1 + 2 * len(CASES))
    return measure(times, columns[:len(CASES)], columns[len(CASES):], vdd, node)


def main(argv=None):
    try:
        args = common.settings("keeper", "keeper restore bench on the cell's storage node", argv)
        node = storage(ROOT / "cells" / args.cell / f"{args.cell}.yaml")
        results = bench(args.cell, args.netlist, args.header, args.dir, args.vdd, node)
        weakest = worst(results)
    except (BenchError, DescriptionError, ReadError, SpiceError) as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1
    lines = ["stored,a,b,charge_fc,excursion_pct,restore_pct"]
    lines += [f"{r['stored']},{r['a']},{r['b']},{r['charge'] * 1e15:.4f},{r['excursion'] * 100:.2f},{percent(r['restore']):.2f}"
              for r in results]
    (Path(args.dir) / "keeper.csv").write_text("\n".join(lines) + "\n")
    print(f"restore_pct = {percent(weakest['restore']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
