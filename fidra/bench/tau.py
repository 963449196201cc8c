import math
import sys
from pathlib import Path

from fidra import reading
from fidra.bench import common
from fidra.bench.common import BenchError
from fidra.reading import ReadError
from fidra.spice import SpiceError, run

PORTS = {"A", "Y", "VDD", "VSS"}
SLEW = 50e-12
LOAD = 5e-15
START = 1e-9
PHASE = 5e-9
STEP = 1e-12
# A rises, then falls.
EDGES = [1, 0]


# INPUTS

def waveform(vdd):
    return common.ramps(EDGES, vdd, SLEW, START, PHASE)


def deck(cell, order, netlist, header, vdd, data):
    stop = START + len(EDGES) * PHASE - 0.0037e-9
    return "\n".join([
        f"* A to Y delay of {cell}",
        f".include {header}",
        f".include {netlist}",
        f"Xcell {' '.join(order)} {cell}",
        f"Vsupply VDD 0 {vdd}",
        "Vground VSS 0 0",
        f"Va A 0 PWL({waveform(vdd)})",
        f"Cload Y 0 {LOAD * 1e15:g}f",
        f".tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p",
        *common.recording(data, ["v(a)", "v(y)"]),
        ".end",
        ""])


# MEASUREMENT

def measure(times, a, y, vdd):
    """A to Y delay of each edge at half the rail; Y must follow A and settle within 10 % of its rail."""
    found = []
    for index, value in enumerate(EDGES):
        start = START + index * PHASE
        stop = start + PHASE
        edge = "rises" if value else "falls"
        settled = reading.level_at(times, y, stop - STEP) / vdd
        if (settled < 0.9) if value else (settled > 0.1):
            raise BenchError(f"Y stalls at {settled * 100:.0f} % of the rail after A {edge} at {start * 1e9:.1f} ns")
        trigger = reading.crossing(times, a, vdd / 2, value == 1, start, stop)
        target = reading.crossing(times, y, vdd / 2, value == 1, start, stop)
        if trigger is None or target is None:
            late = "A" if trigger is None else "Y"
            raise BenchError(f"{late} never crosses half the rail after A {edge} at {start * 1e9:.1f} ns")
        found.append({"edge": "rise" if value else "fall", "delay": target - trigger})
    return found


def least(results):
    if not results:
        raise BenchError("no delay was measured")
    return min(results, key=lambda result: result["delay"])


def picoseconds(seconds):
    """Rounded down to 0.01 ps, so that a delay just under a limit is never printed at it."""
    return math.floor(round(seconds * 1e14, 6)) / 100


# BENCH

def bench(cell, netlist, header, folder, vdd):
    folder = Path(folder)
    order = reading.subcircuit(netlist, cell, PORTS).ports
    common.read_header(header)
    data = "tau.txt"
    run(deck(cell, order, Path(netlist).resolve(), Path(header).resolve(), vdd, data), folder, "tau")
    return measure(*reading.read_data(folder / data, 3), vdd)


def main(argv=None):
    try:
        args = common.settings("tau", "A to Y delay of the delay element", argv)
        results = bench(args.cell, args.netlist, args.header, args.dir, args.vdd)
        shortest = least(results)
    except (BenchError, ReadError, SpiceError) as error:
        print(f"tau: {error}", file=sys.stderr)
        return 1
    delays = {result["edge"]: result["delay"] for result in results}
    print(f"tau_ps = {picoseconds(shortest['delay']):.2f}")
    print(f"rise_ps = {picoseconds(delays['rise']):.2f}")
    print(f"fall_ps = {picoseconds(delays['fall']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
