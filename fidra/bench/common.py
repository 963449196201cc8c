import argparse
import os
import re
from pathlib import Path

from fidra import corners
from fidra.rules import ROOT

DEVICES = re.compile(r"^(\.lib\s+(\S*cornerMOS(?:lv|hv)\.lib)\s+)mos_\w+[ \t]*$", re.I | re.M)
ENVIRONMENT = {"netlist": "SIGNOFF_NETLIST", "header": "SIGNOFF_HEADER", "dir": "SIGNOFF_DIR", "vdd": "SIGNOFF_VDD"}
LIMITS = ROOT / "signoff" / "fidra.limits.toml"


class BenchError(Exception):
    pass


# SETTINGS

def settings(name, description, argv=None, temperature=False, library=False):
    """The cell and the run settings. Each comes from its option, else from signoff's environment, else from --corner."""
    parser = argparse.ArgumentParser(prog=f"python -m fidra.bench.{name}", description=description)
    parser.add_argument("cell")
    parser.add_argument("--corner", help="a corner of the limits file, which gives what signoff would set")
    parser.add_argument("--limits", default=str(LIMITS), help="the limits file with the corners (default: %(default)s)")
    for setting, variable in ENVIRONMENT.items():
        parser.add_argument(f"--{setting}", default=os.environ.get(variable))
    if temperature:
        parser.add_argument("--temp", help="the temperature in C (default: the header's)")
    if library:
        parser.add_argument("--lib", help="the corner's Liberty (default: lib/fidra_CORNER.lib)")
    parser.set_defaults(temp=None)
    args = parser.parse_args(argv)
    if args.temp is not None:
        args.temp = number(args.temp, "temperature")
    if args.corner:
        from_corner(name, args)
    missing = [setting for setting in ENVIRONMENT if getattr(args, setting) in (None, "")]
    if missing:
        raise BenchError(f"no {', '.join(missing)} given or set by signoff, and no --corner named")
    args.vdd = number(args.vdd, "supply")
    if library:
        args.lib = args.lib or liberty(args.corner)
    return args


def library_settings(name, description, argv=None):
    """settings() and the corner's Liberty."""
    return settings(name, description, argv, library=True)


def number(value, what):
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"the {what} '{value}' is not a number") from None


def liberty(corner):
    """The Liberty of signoff's corner, else of --corner."""
    corner = os.environ.get("SIGNOFF_CORNER") or corner
    if not corner:
        raise BenchError("no --lib given, and signoff set no SIGNOFF_CORNER, and no --corner named")
    return ROOT / "lib" / f"fidra_{corner}.lib"


def from_corner(name, args):
    """Fills the settings that no option gave and signoff did not set from the named corner of the limits file."""
    try:
        known = corners.read(args.limits)
    except corners.CornerError as error:
        raise BenchError(str(error)) from None
    corner = next((entry for entry in known if entry.name == args.corner), None)
    if corner is None:
        raise BenchError(f"{args.limits} has no corner {args.corner}, only {', '.join(entry.name for entry in known)}")
    if not args.netlist:
        netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"the extracted netlist {netlist} is missing, and make extracted writes it "
                             f"(signoff extract signoff/fidra.toml {args.cell})")
        args.netlist = str(netlist)

    if not args.dir:
        args.dir = str(ROOT / "build" / "bench" / name / args.cell / corner.name)
    Path(args.dir).mkdir(parents=True, exist_ok=True)

    if not args.header:
        header = Path(args.dir) / "header.spice"
        try:
            header.write_text(corner.header())
        except corners.CornerError as error:
            raise BenchError(str(error)) from None
        args.header = str(header)

    if not args.vdd:
        args.vdd = corner.vdd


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
