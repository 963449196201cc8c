from dataclasses import dataclass
from pathlib import Path


class ReadError(Exception):
    pass


# NETLISTS

def lines(path):
    """The netlist's lines with each `+` continuation joined to the line before, and comments and blank lines left out."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"the netlist {path} is missing")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list

    def nodes(self):
        return nodes(self.body)


def subcircuit(path, name, expected=None):
    """One subcircuit of a netlist, found by its name in any case. With expected given, its ports must be that set."""
    inside = None
    for line in lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and inside is not None:
            raise ReadError(f"{path}: subcircuit {name} is unclosed before {' '.join(words[:2])}")
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = Subcircuit(words[1], words[2:], [])
        elif head == ".ends" and inside is not None:
            break
        elif inside is not None:
            inside.body.append(line)
    else:
        raise ReadError(f"{path} has no subcircuit {name}" if inside is None else f"{path}: {name} has no .ends")
    if expected is not None and (set(inside.ports) != set(expected) or len(inside.ports) != len(expected)):
        raise ReadError(f"{path}: {name} has ports {' '.join(inside.ports)}, not {' '.join(sorted(expected))}")
    return inside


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

def read_data(path, columns):
    """Columns of an ngspice wrdata file with a name row: time, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"ngspice wrote no waveform {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise ReadError(f"{path}:{number}: can't read '{line.strip()}'") from None
        if len(rows[-1]) != columns:
            raise ReadError(f"{path}:{number}: expected {columns} columns")
    if len(rows) < 2:
        raise ReadError(f"{path} holds no waveform")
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

