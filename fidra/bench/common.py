import argparse
import os
import re
from pathlib import Path

from fidra.rules import ROOT

DEVICES = re.compile(r"^(\.lib\s+(\S*cornerMOS(?:lv|hv)\.lib)\s+)mos_\w+[ \t]*$", re.I | re.M)
SETTINGS = ("netlist", "header", "dir", "vdd")


class BenchError(Exception):
    pass


# SETTINGS

def settings(name, description, argv=None):
    """The cell and the run settings, from the command line or else from signoff's environment."""
    parser = argparse.ArgumentParser(prog=f"python -m fidra.bench.{name}", description=description)
    parser.add_argument("cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    missing = [setting for setting in SETTINGS if getattr(args, setting) in (None, "")]
    if missing:
        raise BenchError(f"no {', '.join(missing)} given, and signoff set none")
    try:
        args.vdd = float(args.vdd)
    except ValueError:
        raise BenchError(f"the supply '{args.vdd}' is not a number") from None
    return args


def library_settings(name, description, argv=None):
    """settings() and the corner's Liberty, from --lib or else from signoff's corner."""
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--lib")
    known, rest = parser.parse_known_args(argv)
    args = settings(name, description, rest)
    args.lib = known.lib
    if not args.lib:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("no --lib given, and signoff set no SIGNOFF_CORNER")
        args.lib = ROOT / "lib" / f"fidra_{corner}.lib"
    return args


# INPUTS

def devices(header):
    """The header's MOS device section lines of the kit's corner libraries."""
    found = list(DEVICES.finditer(header))
    if not found:
        raise BenchError("the header has no MOS device section of the kit's cornerMOSlv.lib")
    return found


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the header {path} is missing")
    text = path.read_text()
    devices(text)
    return text


def subcircuit(netlist, cell, expected):
    """Port order and body lines of the cell's subcircuit, whose ports must be the expected set."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"the netlist {path} is missing")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not found:
        raise BenchError(f"{path} has no subcircuit {cell}")
    order = found.group(1).split()
    if set(order) != set(expected) or len(order) != len(expected):
        raise BenchError(f"{path}: {cell} has ports {' '.join(order)}, not {' '.join(sorted(expected))}")
    ends = re.search(r"^\.ends\b", text[found.end():], re.I | re.M)
    if not ends:
        raise BenchError(f"{path}: {cell} has no .ends")
    return order, text[found.end():found.end() + ends.start()].strip().splitlines()


def nodes(body):
    """Names of the nets that the body's element lines connect, in lower case."""
    found = set()
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            # A subcircuit call lists its nets, then the subcircuit's name, then any parameters.
            plain = [word for word in words[1:] if "=" not in word]
            found.update(word.lower() for word in plain[:-1])
        else:
            found.update(word.lower() for word in words[1:1 + (4 if kind == "m" else 2)])
    return found


# WAVEFORMS

def ramps(levels, vdd, slew, start, phase):
    """PWL points of an input that moves to levels[i] at start + i * phase, or stays where levels[i] is None, in straight
    ramps with 20 to 80 % in slew."""
    ramp = slew / 0.6
    level, points = 0, [(0.0, 0.0)]
    for index, value in enumerate(levels):
        if value is None:
            continue
        moment = start + index * phase
        points += [(moment, level * vdd), (moment + ramp, value * vdd)]
        level = value
    return " ".join(f"{time * 1e9:.5f}n {volts:.4f}" for time, volts in points)


def recording(data, vectors):
    """Control lines that run the analysis and write the vectors to data, one column each after time."""
    return [".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data} {' '.join(vectors)}", ".endc"]


def read_data(path, columns):
    """Columns of an ngspice wrdata file with a name row: time, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no waveform {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise BenchError(f"{path}:{number}: can't read '{line.strip()}'") from None
        if len(rows[-1]) != columns:
            raise BenchError(f"{path}:{number}: expected {columns} columns")
    if len(rows) < 2:
        raise BenchError(f"{path} holds no waveform")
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


def integral(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop], between the recorded time points."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (times[index] - times[index - 1])
        at_left = values[index - 1] + slope * (left - times[index - 1])
        at_right = values[index - 1] + slope * (right - times[index - 1])
        total += (right - left) * (at_left + at_right) / 2
    return total
