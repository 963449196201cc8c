import re
import sys
from pathlib import Path

from fidra.rules import load

NM = 1000


class AccessError(Exception):
    pass


def read_pins(path):
    """{pin: {"use": USE, "rects": [(x0, y0, x1, y1) in nm on Metal1]}} of the one MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path} is missing")
    pins, current, layer = {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "PIN" and len(words) == 2:
            current, layer = words[1], None
            pins[current] = {"use": "SIGNAL", "rects": []}
        elif current and words[0] == "USE":
            pins[current]["use"] = words[1]
        elif current and words[0] == "LAYER":
            layer = words[1]
        elif current and words[0] == "RECT":
            try:
                x0, y0, x1, y1 = (round(float(word) * NM) for word in words[1:5])
            except ValueError:
                raise AccessError(f"{path}:{number}: can't read '{line.strip()}'") from None
            if x1 <= x0 or y1 <= y0:
                raise AccessError(f"{path}:{number}: the rectangle '{line.strip()}' is empty")
            if layer == "Metal1":
                pins[current]["rects"].append((x0, y0, x1, y1))
        elif current and words[0] == "END" and words[1:2] == [current]:
            current = None
    if current:
        raise AccessError(f"{path}: PIN {current} has no END")
    if not pins:
        raise AccessError(f"{path} has no PIN")
    return pins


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


def points(rects, width, rules):
    """On-grid Via1 places whose Metal1 enclosure lies within the pin: x on the site centres, y on the tracks."""
    pitch, offset = round(rules["site_width"] * NM), round(rules["site_width"] * NM / 2)
    track, track_offset = round(rules["track_pitch"] * NM), round(rules["track_offset"] * NM)
    half = round(rules["V1_a"] * NM / 2)
    side, end = round(rules["V1_c"] * NM), round(rules["V1_c1"] * NM)
    height = round(rules["site_height"] * NM)
    found = []
    for x in range(offset, width, pitch):
        for y in range(track_offset, height, track):
            wide = (x - half - end, y - half - side, x + half + end, y + half + side)
            tall = (x - half - side, y - half - end, x + half + side, y + half + end)
            if covered(rects, *wide) or covered(rects, *tall):
                found.append((x / NM, y / NM))
    return found


def missing(path, rules=None):
    """Signal pins of a cell's LEF with no on-grid Via1 place."""
    rules = rules or load()
    text = Path(path).read_text() if Path(path).is_file() else ""
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.M)
    if not size:
        raise AccessError(f"{path} has no SIZE")
    width = round(float(size.group(1)) * NM)
    return [name for name, pin in read_pins(path).items()
            if pin["use"] in ("SIGNAL", "CLOCK") and not points(pin["rects"], width, rules)]


def main(argv=None):
    paths = argv if argv is not None else sys.argv[1:]
    failed = 0
    for path in paths:
        try:
            lacking = missing(path)
        except AccessError as error:
            print(f"fidra.access: {error}", file=sys.stderr)
            failed = 1
            continue
        for name in lacking:
            print(f"{path}: pin {name} has no Via1 place on the site and track grid")
        failed |= bool(lacking)
    return failed


if __name__ == "__main__":
    sys.exit(main())
