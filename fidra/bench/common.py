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
