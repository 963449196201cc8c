import re
from decimal import Decimal

from fidra import reading

# Powers of ten from each SPICE scale to microns. A bare number is in metres.
SCALE = {"": 6, "m": 3, "u": 0, "n": -3, "p": -6, "f": -9}


class CdlError(Exception):
    pass


def microns(text):
    found = re.fullmatch(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?([a-z]*)", text.strip().lower())
    if not found:
        raise CdlError(f"can't read the size {text}")
    number, exponent, suffix = found.groups()
    if suffix not in SCALE:
        raise CdlError(f"the size {text} has the unknown suffix '{suffix}', where we read m, u, n, p, f or none for metres")

    # Scale in decimal so that 740.00n gives 0.74 and not 0.7400000000000001.
    value = Decimal(number + (exponent or "")).scaleb(SCALE[suffix])
    if not value:
        raise CdlError(f"the size {text} is zero")
    return float(value)


def mos(path, line):
    words = line.split()
    names = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if names != 6:
        raise CdlError(f"{path}: can't read the device line '{line}', which has {names - 1} words before its parameters "
                       "where a MOS device has 5, its drain, gate, source and bulk nets and its model")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise CdlError(f"{path}: can't read the device line '{line}', in which {word} stands among the parameters")
        key, value = word.lower().split("=", 1)
        params[key] = value
    try:
        sizes = {key: microns(value) for key, value in params.items() if key in ("w", "l")}
    except CdlError as error:
        raise CdlError(f"{path}: device {words[0]}: {error}") from None
    return words[1:5], words[5], sizes


def subcircuit(path, name):
    """(ports, {device: (nets, model, {w and l in um})}) of one subcircuit."""
    try:
        found = reading.subcircuit(path, name)
    except reading.ReadError as error:
        raise CdlError(str(error)) from None
    devices = {line.split()[0]: mos(path, line) for line in found.body if line[0].upper() == "M"}
    return found.ports, devices


def size(path, name, device):
    _, devices = subcircuit(path, name)
    if device not in devices:
        raise CdlError(f"{path}: {name} has no device {device}")
    params = devices[device][2]
    if "w" not in params or "l" not in params:
        raise CdlError(f"{path}: {name} device {device} has no w and l")
    return params["w"], params["l"]
