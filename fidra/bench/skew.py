import argparse
import math
import os
import re
import sys
from pathlib import Path

from fidra.spice import SpiceError, run

SECTIONS = ("fs", "sf")
PORTS = {"A", "B", "Y", "VDD", "VSS"}
SLEW = 1e-9
LOAD = 10e-15
START = 1e-9
PHASE = 4e-9
STEP = 5e-12
# Each input edge, and whether it completes the agreement and so moves Y.
EDGES = [("A", 1, False), ("B", 1, True), ("A", 0, False), ("B", 0, True),
         ("B", 1, False), ("A", 1, True), ("B", 0, False), ("A", 0, True)]
DEVICES = re.compile(r"^(\.lib\s+(\S*cornerMOS(?:lv|hv)\.lib)\s+)mos_\w+[ \t]*$", re.I | re.M)


class SkewError(Exception):
    pass


# INPUTS

def swap(header, section):
    """The header with its MOS device sections replaced by the kit's section mos_<section>."""
    found = list(DEVICES.finditer(header))
    if not found:
        raise SkewError("the header has no MOS device section of the kit's cornerMOSlv.lib")
    for match in found:
        library = Path(match.group(2))
        if not library.is_file():
            raise SkewError(f"the header's device library {library} is missing")
        if not re.search(rf"^\s*\.lib\s+mos_{section}\s*$", library.read_text(), re.I | re.M):
            raise SkewError(f"{library} has no section mos_{section}")
    return DEVICES.sub(lambda match: f"{match.group(1)}mos_{section}", header)


def ports(netlist, cell):
    """The port order of the cell's subcircuit in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise SkewError(f"the netlist {path} is missing")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not found:
        raise SkewError(f"{path} has no subcircuit {cell}")
    order = found.group(1).split()
    if set(order) != PORTS or len(order) != len(PORTS):
        raise SkewError(f"{path}: {cell} has ports {' '.join(order)}, not {' '.join(sorted(PORTS))}")
    if not re.search(rf"^\.ends\b", text[found.end():], re.I | re.M):
        raise SkewError(f"{path}: {cell} has no .ends")
    return order


def waveform(pin, vdd):
    """PWL points of one input: straight ramps with 20 to 80 % in SLEW."""
    ramp = SLEW / 0.6
    level, points = 0, [(0.0, 0.0)]
    for index, (name, value, _) in enumerate(EDGES):
        if name != pin:
            continue
        start = START + index * PHASE
        points += [(start, level * vdd), (start + ramp, value * vdd)]
        level = value
    return " ".join(f"{time * 1e9:.4f}n {volts:.4f}" for time, volts in points)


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
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data} v(a) v(b) v(y)",
        ".endc",
        ".end",
        ""])


# MEASUREMENT

def read_data(path, columns=4):
    """Columns of an ngspice wrdata file with a name row: time, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise SkewError(f"ngspice wrote no waveform {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SkewError(f"{path}:{number}: can't read '{line.strip()}'") from None
        if len(rows[-1]) != columns:
            raise SkewError(f"{path}:{number}: expected {columns} columns")
    if len(rows) < 2:
        raise SkewError(f"{path} holds no waveform")
    return [list(column) for column in zip(*rows)]


def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop) at which values cross level in the given direction."""
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] >= stop:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
    return None


def level_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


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

def bench(cell, netlist, header, folder, vdd, sections=SECTIONS):
    folder = Path(folder)
    order = ports(netlist, cell)
    header_path = Path(header)
    if not header_path.is_file():
        raise SkewError(f"the header {header_path} is missing")
    results = []
    folder.mkdir(parents=True, exist_ok=True)
    for section in sections:
        swapped = folder / f"header_{section}.spice"
        swapped.write_text(swap(header_path.read_text(), section))
        data = f"skew_{section}.txt"
        run(deck(cell, order, Path(netlist).resolve(), swapped.resolve(), vdd, data), folder, f"skew_{section}")
        for result in measure(*read_data(folder / data), vdd):
            results.append(dict(result, section=section))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fidra.bench.skew", description="keeper skew bench at the kit's fs and sf devices")
    parser.add_argument("cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    missing = [name for name in ("netlist", "header", "dir", "vdd") if getattr(args, name) in (None, "")]
    if missing:
        print(f"keeper_skew: no {', '.join(missing)} given, and signoff set none", file=sys.stderr)
        return 1
    try:
        results = bench(args.cell, args.netlist, args.header, args.dir, float(args.vdd))
        slowest = worst(results)
    except (SkewError, SpiceError) as error:
        print(f"keeper_skew: {error}", file=sys.stderr)
        return 1
    lines = ["section,edge,input,delay_ps"] + [f"{r['section']},{r['edge']},{r['input']},{picoseconds(r['delay']):.2f}" for r in results]
    (Path(args.dir) / "skew.csv").write_text("\n".join(lines) + "\n")
    print(f"worst_ps = {picoseconds(slowest['delay']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
