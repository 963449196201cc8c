import re
from pathlib import Path

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class CdlError(Exception):
    pass


def microns(text):
    found = re.fullmatch(r"([0-9.eE+-]+?)([unpm]?)", text.strip().lower())
    try:
        return round(float(found.group(1)) * SCALE[found.group(2)], 6)
    except (AttributeError, ValueError):
        raise CdlError(f"can't read the size {text}") from None


def lines(path):
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path} is missing")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuit(path, name):
    """(ports, {device: (nets, model, {param: value})}) of one subcircuit."""
    ports, devices, inside = None, {}, False
    for line in lines(path):
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT" and inside:
            raise CdlError(f"{path}: subcircuit {name} is unclosed before {' '.join(words[:2])}")
        if head == ".SUBCKT" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif head == ".ENDS" and inside:
            return ports, devices
        elif inside and head.startswith("M"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) != 5:
                raise CdlError(f"{path}: can't read the device line '{line}'")
            devices[words[0]] = (plain[:4], plain[4], {key: microns(value) for key, value in params.items() if key in ("w", "l")})
    raise CdlError(f"{path} has no complete subcircuit {name}")


def size(path, name, device):
    _, devices = subcircuit(path, name)
    if device not in devices:
        raise CdlError(f"{path}: {name} has no device {device}")
    params = devices[device][2]
    if "w" not in params or "l" not in params:
        raise CdlError(f"{path}: {name} device {device} has no w and l")
    return params["w"], params["l"]
