import argparse
import sys
from pathlib import Path

import klayout.db as db

from fidra.description import DescriptionError
from fidra.description import read as read_description
from fidra.layout.layers import LAYERS
from fidra.rules import ROOT, RulesError, load

METALS = {"Metal1": ("Metal1", "Metal1pin", "Metal1text"), "Metal2": ("Metal2", "Metal2pin", "Metal2text")}
CLASSES = {"core": "CORE", "spacer": "CORE SPACER", "welltap": "CORE WELLTAP", "tiehigh": "CORE TIEHIGH", "tielow": "CORE TIELOW"}


class LefError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rect(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def rectangles(region, owner):
    found = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            corner = polygon.bbox()
            raise LefError(f"{owner} at {um(corner.left)}, {um(corner.bottom)} is not Manhattan")
        found += [piece.bbox() for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return sorted(found, key=lambda box: (box.bottom, box.left, box.top, box.right))


def pin_shapes(name, layout, cell):
    """{net: {metal: Region}} of the pin layers, each merged piece named by the label it holds."""
    found = {}
    for metal, (_, pin, text) in METALS.items():
        pieces = db.Region(cell.shapes(layout.layer(*LAYERS[pin]))).merged()
        labels = [(shape.text.string, shape.text.trans.disp) for shape in cell.shapes(layout.layer(*LAYERS[text])).each() if shape.is_text()]
        for piece in pieces.each():
            names = {label for label, point in labels if piece.inside(point)}
            if len(names) != 1:
                nets = f"labels {', '.join(sorted(names))}" if names else "no label"
                raise LefError(f"{name}: the {pin} piece at {um(piece.bbox().left)}, {um(piece.bbox().bottom)} has {nets}")
            found.setdefault(names.pop(), {}).setdefault(metal, db.Region()).insert(piece)
    return found


def drawn(layout, cell, metal):
    """The drawn and pin shapes of a metal, merged."""
    drawing, pin, _ = METALS[metal]
    return (db.Region(cell.shapes(layout.layer(*LAYERS[drawing]))) + db.Region(cell.shapes(layout.layer(*LAYERS[pin])))).merged()


def connected(seeds, metals, vias):
    """{metal: Region} of the metal that the seeds reach through Metal1, Via1 and Metal2."""
    reached = {metal: metals[metal].interacting(seeds.get(metal, db.Region())) for metal in METALS}
    while True:
        joined = {"Metal1": metals["Metal1"].interacting(vias.interacting(reached["Metal2"])),
                  "Metal2": metals["Metal2"].interacting(vias.interacting(reached["Metal1"]))}
        grown = {metal: (reached[metal] + joined[metal]).merged() for metal in METALS}
        if all(grown[metal].area() == reached[metal].area() for metal in METALS):
            return grown
        reached = grown


def columns(shapes, box, site_width):
    """The sites that a pin's labelled pieces cover and one more site on each side, over the cell's height."""
    strip = db.Region()
    for region in shapes.values():
        for piece in region.each():
            left = (piece.bbox().left // site_width - 1) * site_width
            right = (-(-piece.bbox().right // site_width) + 1) * site_width
            strip.insert(db.Box(max(left, box.left), box.bottom, min(right, box.right), box.top))
    return strip.merged()


def signal_shapes(name, layout, cell, pins, ports, box, site_width):
    """The pins with the metal that a signal pin's labelled pieces reach through Via1 within the pin's columns, so that
    the pin's own wiring next to it and on its tracks is part of the pin. What they reach outside these columns is left
    to the obstructions. Power and ground pins keep their labelled pieces."""
    metals = {metal: drawn(layout, cell, metal) for metal in METALS}
    vias = db.Region(cell.shapes(layout.layer(*LAYERS["Via1"])))
    found, reached = dict(pins), {}
    for net, shapes in pins.items():
        if ports[net].use in ("power", "ground"):
            continue
        reached[net] = connected(shapes, metals, vias)

        # A pin keeps only its own columns, because D's Metal2 bus across fidra_dtmr_1 in its pin made OpenROAD's pin
        # access of a block take minutes instead of seconds (the design review's R34).
        strip = columns(shapes, box, site_width)
        near = {metal: ((reached[net][metal] & strip) + shapes.get(metal, db.Region())).merged() for metal in METALS}
        found[net] = {metal: region for metal, region in near.items() if not region.is_empty()}

    # Two pins are checked on all they reach, so that a short far from both pins is still found.
    signals = list(reached)
    for index, net in enumerate(signals):
        for other in signals[index + 1:]:
            for metal in METALS:
                if not (reached[net][metal] & reached[other][metal]).is_empty():
                    raise LefError(f"{name}: pins {net} and {other} share {metal}")
    return found


def macro(name, gds, description):
    if not Path(gds).is_file():
        raise LefError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"can't read {gds}: {error}") from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LefError(f"{gds} has a database unit of {layout.dbu:g} um, not 0.001 um")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} has no cell {name}")
    boundary = db.Region(cell.shapes(layout.layer(*LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise LefError(f"{name} has no boundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}'s boundary starts at {um(box.left)}, {um(box.bottom)}, not at the origin")
    rules = load()
    site, (site_width, site_height) = "FidraSite", (round(rules["site_width"] * 1000), round(rules["site_height"] * 1000))
    if box.height() != site_height:
        raise LefError(f"{name} is {um(box.height())} um tall, not the {um(site_height)} um of a {site} row")
    if box.width() % site_width:
        raise LefError(f"{name} is {um(box.width())} um wide, not a whole number of {um(site_width)} um {site} sites")

    ports = description.ports
    pins = pin_shapes(name, layout, cell)
    unknown = sorted(set(pins) - set(ports))
    if unknown:
        raise LefError(f"{name} has pin shapes of {', '.join(unknown)}, which its description does not list")
    pins = signal_shapes(name, layout, cell, pins, ports, box, site_width)
    kind = CLASSES[description.kind]
    lines = [f"MACRO {name}", f"  CLASS {kind} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for port, entry in ports.items():
        direction, use = entry.direction.upper(), entry.use.upper()
        if port not in pins:
            raise LefError(f"{name}: port {port} has no pin shape")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {rect(piece)}" for piece in rectangles(region, f"{name}: a {metal} shape of pin {port}")]
        lines += ["    END", f"  END {port}"]

    obstructions = []
    for metal, (drawing, pin, _) in METALS.items():
        owned = db.Region()
        for shapes in pins.values():
            owned += shapes.get(metal, db.Region())
        bare = db.Region(cell.shapes(layout.layer(*LAYERS[drawing]))) - db.Region(cell.shapes(layout.layer(*LAYERS[pin]))) - owned
        if not bare.is_empty():
            obstructions.append(f"    LAYER {metal} ;")
            obstructions += [f"      {rect(piece)}" for piece in rectangles(bare, f"{name}: a {metal} obstruction")]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def library(body, source="the cell's GDS and YAML"):
    return f"# Generated by python -m fidra.lef from {source}.\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n{body}\nEND LIBRARY\n"


def site():
    rules = load()
    return library(source="rules/fidra.yaml", body=f"SITE FidraSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {rules['site_width']:g} BY {rules['site_height']:g} ;\nEND FidraSite\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fidra.lef", description="write a cell's LEF abstract from its GDS")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--yaml", default=str(ROOT / "cells" / "{cell}" / "{cell}.yaml"))
    parser.add_argument("--out", default="build/lef/{cell}.lef")
    parser.add_argument("--site", help="write the site LEF to this file")
    args = parser.parse_args(argv)
    try:
        if args.site:
            Path(args.site).parent.mkdir(parents=True, exist_ok=True)
            Path(args.site).write_text(site())
        for name in args.cells:
            text = library(macro(name, args.gds.format(cell=name), read_description(args.yaml.format(cell=name))))
            target = Path(args.out.format(cell=name))
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
    except (DescriptionError, LefError, RulesError) as error:
        print(f"fidra.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
