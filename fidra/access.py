import sys
from pathlib import Path

from fidra.rules import load

NM = 1000
OWN_LAYERS = ("Metal1", "Metal2", "Via1")
LEAST = 2


class AccessError(Exception):
    pass


# READING THE LEF

def read_rect(words, path, number, line):
    try:
        x0, y0, x1, y1 = (round(float(word) * NM) for word in words[1:5])
    except ValueError:
        raise AccessError(f"{path}:{number}: can't read '{line.strip()}'") from None
    if x1 <= x0 or y1 <= y0:
        raise AccessError(f"{path}:{number}: the rectangle '{line.strip()}' is empty")
    return x0, y0, x1, y1


def read_lef(path):
    """Width and height in nm, pins {pin: {"use": USE, "shapes": {layer: rects}}} and OBS {layer: rects} of the one MACRO
    in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path} is missing")
    width, height, pins, obstructions = None, None, {}, {}
    section, closing, pin, shapes, layer = None, None, None, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "SIZE" and not section:
            try:
                width, height = round(float(words[1]) * NM), round(float(words[3]) * NM)
            except (IndexError, ValueError):
                raise AccessError(f"{path}:{number}: can't read '{line.strip()}'") from None
        elif words[0] == "PIN" and len(words) == 2:
            pin = pins[words[1]] = {"use": "SIGNAL", "shapes": {}}
            section, closing, shapes, layer = f"PIN {words[1]}", ["END", words[1]], pin["shapes"], None
        elif words[0] == "OBS":
            section, closing, pin, shapes, layer = "OBS", ["END"], None, obstructions, None
        elif section and words == closing:
            section, closing, pin, shapes, layer = None, None, None, None, None
        elif pin and words[0] == "USE":
            pin["use"] = words[1]
        elif section and words[0] == "LAYER":
            layer = words[1]
        elif section and words[0] == "RECT":
            shapes.setdefault(layer, []).append(read_rect(words, path, number, line))
    if section:
        raise AccessError(f"{path}: {section} has no END")
    if width is None:
        raise AccessError(f"{path} has no SIZE")
    if not pins:
        raise AccessError(f"{path} has no PIN")
    return width, height, pins, obstructions


def blockers(pins, obstructions, name):
    """Own shapes a via on pin name must keep clear of: the OBS on Metal1, Metal2 and Via1, and the Metal2 and Via1 of every other pin."""
    found = {layer: list(obstructions.get(layer, [])) for layer in OWN_LAYERS}
    for other, pin in pins.items():
        if other != name:
            found["Metal2"] += pin["shapes"].get("Metal2", [])
            found["Via1"] += pin["shapes"].get("Via1", [])
    return found


# GEOMETRY

def covered(rects, x0, y0, x1, y1):
    """Whether the union of rects covers the box; rects and box in nm."""
    xs = sorted({x0, x1} | {x for r in rects for x in (r[0], r[2]) if x0 < x < x1})
    ys = sorted({y0, y1} | {y for r in rects for y in (r[1], r[3]) if y0 < y < y1})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            mx, my = (left + right) / 2, (bottom + top) / 2
            if not any(r[0] <= mx <= r[2] and r[1] <= my <= r[3] for r in rects):
                return False
    return True


def clashes(box, shapes, space):
    """Whether the box overlaps any shape or, for a space above zero, comes closer to one than space."""
    for shape in shapes:
        dx = max(box[0] - shape[2], shape[0] - box[2])
        dy = max(box[1] - shape[3], shape[1] - box[3])
        if dx < 0 and dy < 0:
            return True
        # Measure diagonal neighbours corner to corner, as the kit's deck does.
        if max(dx, 0) ** 2 + max(dy, 0) ** 2 < space ** 2:
            return True
    return False


# VIA PLACES

def points(rects, width, rules, blocking=None):
    """On-grid Via1 places whose Metal1 enclosure lies within the pin and whose via keeps clear of the cell's own shapes."""
    blocking = blocking or {}
    pitch, offset = round(rules["site_width"] * NM), round(rules["site_width"] * NM / 2)
    track, track_offset = round(rules["track_pitch"] * NM), round(rules["track_offset"] * NM)
    half = round(rules["V1_a"] * NM / 2)
    side, end = round(rules["V1_c"] * NM), round(rules["V1_c1"] * NM)
    height = round(rules["site_height"] * NM)
    metal2_space, via_space = round(rules["Mn_b"] * NM), round(rules["V1_b"] * NM)

    # We take the router's Metal2 pad as a square, the cut with Mn_c on every side but at least Mn_a wide.
    # The kit's Via1 cells add 0.05 um Metal2 endcaps on two sides in either orientation, so the square is optimistic
    # only toward a diagonal neighbour.
    pad = round(max(rules["V1_a"] + 2 * rules["Mn_c"], rules["Mn_a"]) * NM / 2)

    found = []
    for x in range(offset, width, pitch):
        for y in range(track_offset, height, track):
            cut = (x - half, y - half, x + half, y + half)
            metal2 = (x - pad, y - pad, x + pad, y + pad)
            if clashes(metal2, blocking.get("Metal2", []), metal2_space) or clashes(cut, blocking.get("Via1", []), via_space):
                continue
            wide = (x - half - end, y - half - side, x + half + end, y + half + side)
            tall = (x - half - side, y - half - end, x + half + side, y + half + end)
            if any(covered(rects, *box) and not clashes(box, blocking.get("Metal1", []), 0) for box in (wide, tall)):
                found.append((x / NM, y / NM))
    return found


# EXITS

def exits(places, height, rules, blocking=None):
    """Via places from which a Metal2 wire of the least width runs on its track to the cell's top or bottom edge and keeps
    the Metal2 space from the cell's own Metal2."""
    blocking = blocking or {}
    wire, space = round(rules["Mn_a"] * NM / 2), round(rules["Mn_b"] * NM)
    found = []
    for x, y in places:
        x, y = round(x * NM), round(y * NM)
        up = (x - wire, y, x + wire, height)
        down = (x - wire, 0, x + wire, y)
        if not clashes(up, blocking.get("Metal2", []), space) or not clashes(down, blocking.get("Metal2", []), space):
            found.append((x / NM, y / NM))
    return found


def counts(path, rules=None):
    """{pin: number of exits} of the signal and clock pins of a cell's LEF."""
    rules = rules or load()
    width, height, pins, obstructions = read_lef(path)
    found = {}
    for name, pin in pins.items():
        if pin["use"] not in ("SIGNAL", "CLOCK"):
            continue
        blocking = blockers(pins, obstructions, name)
        found[name] = len(exits(points(pin["shapes"].get("Metal1", []), width, rules, blocking), height, rules, blocking))
    return found


def missing(path, rules=None):
    """Signal pins of a cell's LEF with fewer than LEAST exits."""
    return [name for name, count in counts(path, rules).items() if count < LEAST]


def main(argv=None):
    paths = argv if argv is not None else sys.argv[1:]
    if not paths:
        print("fidra.access: no LEF given", file=sys.stderr)
        return 1
    failed = 0
    for path in paths:
        try:
            found = counts(path)
        except AccessError as error:
            print(f"fidra.access: {error}", file=sys.stderr)
            failed = 1
            continue
        print(f"{path}: " + (", ".join(f"{name} {count}" for name, count in found.items()) or "no signal pin"))
        for name, count in found.items():
            if count < LEAST:
                print(f"{path}: pin {name} has {count} Via1 exit{'' if count == 1 else 's'}, fewer than {LEAST}")
                failed = 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
