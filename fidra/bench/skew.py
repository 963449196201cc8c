import math
import re
import sys
from pathlib import Path

from fidra import reading
from fidra.bench import common
from fidra.bench.common import BenchError as SkewError
from fidra.reading import ReadError, crossing, level_at
from fidra.spice import SpiceError, run

SECTIONS = ("fs", "sf")
PORTS = {"A", "B", "Y", "VDD", "VSS"}
SLEW = 1e-9
LOAD = 10e-15
START = 1e-9
PHASE = 4e-9
STEP = 5e-12
TEMPERATURE = re.compile(r"^\.temp\b.*\n?", re.I | re.M)
# Each input edge, and whether it completes the agreement and so moves Y.
EDGES = [("A", 1, False), ("B", 1, True), ("A", 0, False), ("B", 0, True),
         ("B", 1, False), ("A", 1, True), ("B", 0, False), ("A", 0, True)]

# INPUTS

def swap(header, section, temp=None):
    """The header with its MOS device sections replaced by the kit's section mos_<section>, and at temp if given."""
    for match in common.devices(header):
        library = Path(match.group(2))
        if not library.is_file():
            raise SkewError(f"the header's device library {library} is missing")
        if not re.search(rf"^\s*\.lib\s+mos_{section}\s*$", library.read_text(), re.I | re.M):
            raise SkewError(f"{library} has no section mos_{section}")
    swapped = common.DEVICES.sub(lambda match: f"{match.group(1)}mos_{section}", header)
    if temp is None:
        return swapped
    return TEMPERATURE.sub("", swapped).rstrip("\n") + f"\n.temp {temp:g}\n"


def ports(netlist, cell):
    """The port order of the cell's subcircuit in an extracted netlist."""
    return reading.subcircuit(netlist, cell, PORTS).ports


def waveform(pin, vdd):
    return common.ramps([value if name == pin else None for name, value, _ in EDGES], vdd, SLEW, START, PHASE)


def deck(cell, order, netlist, header, vdd, data):
    stop = START + len(EDGES) * PHASE - 0.0037e-9
    return "\n".join([
        f"* keeper skew of {cell}",
        f".include {header}",
        f".include {netlist}",
        f"Xcell {' '.join(order)} {cell}",
        f"Vsupply VDD 0 {vdd}",
        "Vground VSS 0 0",
        f"Va A 0 PWL({waveform('A', vdd)})",
        f"Vb B 0 PWL({waveform('B', vdd)})",
        f"Cload Y 0 {LOAD * 1e15:g}f",
        f".tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p",
        *common.recording(data, ["v(a)", "v(b)", "v(y)"]),
        ".end",
        ""])


# MEASUREMENT

def measure(times, a, b, y, vdd):
    """Input to Y delays of the edges that complete the agreement; Y must settle within 10 % of its rail after every edge."""
    inputs = {"A": a, "B": b}
    state, found = 0, []
    for index, (pin, value, completes) in enumerate(EDGES):
        start = START + index * PHASE
        stop = start + PHASE if index + 1 < len(EDGES) else times[-1]
        edge = "rises" if value else "falls"
        if completes:
            state = value
        settled = level_at(times, y, stop - STEP) / vdd
        if (settled < 0.9) if state else (settled > 0.1):
            raise SkewError(f"Y stalls at {settled * 100:.0f} % of the rail after {pin} {edge} at {start * 1e9:.1f} ns")
        if not completes:
            continue
        trigger = crossing(times, inputs[pin], vdd / 2, value == 1, start, stop)
        target = crossing(times, y, vdd / 2, value == 1, start, stop)
        if trigger is None or target is None:
            late = pin if trigger is None else "Y"
            raise SkewError(f"{late} never crosses half the rail after {pin} {edge} at {start * 1e9:.1f} ns")
        found.append({"edge": "rise" if value else "fall", "input": pin, "delay": target - trigger})
    return found


def worst(results):
    if not results:
        raise SkewError("no delay was measured")
    return max(results, key=lambda result: result["delay"])


def picoseconds(seconds):
    """Rounded up to 0.01 ps, so that a delay just over a limit is never printed at it."""
    return math.ceil(round(seconds * 1e14, 6)) / 100


# BENCH

def bench(cell, netlist, header, folder, vdd, sections=SECTIONS, temp=None):
    folder = Path(folder)
    order = ports(netlist, cell)
    text = common.read_header(header)
    results = []
    folder.mkdir(parents=True, exist_ok=True)
    for section in sections:
        swapped = folder / f"header_{section}.spice"
        swapped.write_text(swap(text, section, temp))
        data = f"skew_{section}.txt"
        run(deck(cell, order, Path(netlist).resolve(), swapped.resolve(), vdd, data), folder, f"skew_{section}")
        for result in measure(*reading.read_data(folder / data, 4), vdd):
            results.append(dict(result, section=section))
    return results


def main(argv=None):
    try:
        args = common.settings("skew", "keeper skew bench at the kit's fs and sf devices", argv, temperature=True)
        results = bench(args.cell, args.netlist, args.header, args.dir, args.vdd, temp=args.temp)
        slowest = worst(results)
    except (SkewError, ReadError, SpiceError) as error:
        print(f"keeper_skew: {error}", file=sys.stderr)
        return 1
    lines = ["section,edge,input,delay_ps"] + [f"{r['section']},{r['edge']},{r['input']},{picoseconds(r['delay']):.2f}" for r in results]
    (Path(args.dir) / "skew.csv").write_text("\n".join(lines) + "\n")
    print(f"worst_ps = {picoseconds(slowest['delay']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
