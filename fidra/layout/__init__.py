import math
from pathlib import Path

import klayout.db as db

from fidra.rules import load
from fidra.layout.layers import LAYERS

GRID = 5


def nm(um):
    value = round(um * 1000)
    if value % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return value


class Cell:
    """A row cell on the FIDRA template; coordinates in um, origin at the cell's lower left corner."""

    def __init__(self, name, sites, rules=None):
        self.rules = rules or load()
        self.name = name
        self.sites = sites
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.width = round(sites * self.rules["site_width"], 3)
        self.height = self.rules["site_height"]
        self.pins = {}
        self.template()

    # PRIMITIVES

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        if left == right or bottom == top:
            raise ValueError(f"empty {layer} box at ({x0}, {y0}) ({x1}, {y1}) in {self.name}")
        self.top.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))

    def track(self, number):
        return round(self.rules["track_offset"] + number * self.rules["track_pitch"], 3)

    def grid_x(self, number):
        return round((number + 0.5) * self.rules["site_width"], 3)

    # TEMPLATE

    def template(self):
        r, w, h = self.rules, self.width, self.height
        half_rail = r["rail_width"] / 2
        self.box("prBoundary", 0, 0, w, h)

        self.box("Activ", 0, r["ptap_bottom"], w, r["ptap_top"])
        self.box("pSD", -r["psd_overhang"], 0, w + r["psd_overhang"], r["ptap_psd_top"])
        self.box("Activ", 0, r["ntap_bottom"], w, r["ntap_top"])
        self.box("NWell", -r["nwell_overhang"], r["nwell_bottom"], w + r["nwell_overhang"], r["nwell_top"])
        self.box("pSD", -r["psd_overhang"], r["psd_bottom"], w + r["psd_overhang"], r["psd_top"])

        self.rail("VSS", -half_rail, r["ptap_contact_top"])
        self.rail("VDD", r["ntap_contact_bottom"], h + half_rail)
        pitch = r["tap_contact_pitch"]
        count = round(w / pitch)
        for index in range(count):
            x = (index + 0.5) * pitch
            self.cut("Cont", x, (r["ptap_contact_bottom"] + r["ptap_contact_top"]) / 2)
            self.cut("Cont", x, (r["ntap_contact_bottom"] + r["ntap_contact_top"]) / 2)

    def rail(self, net, y0, y1):
        self.box("Metal1", 0, y0, self.width, y1)
        self.box("Metal1pin", 0, y0, self.width, y1)
        self.pins[net] = "Metal1"
        self.label(net, self.width / 2, (y0 + y1) / 2)

    # DEVICES AND CONNECTIONS

    def cut(self, layer, x, y):
        half = (self.rules["Cnt_a"] if layer == "Cont" else self.rules["V1_a"]) / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def activ(self, x0, x1, y0, y1):
        self.box("Activ", x0, y0, x1, y1)

    def gate(self, x, y0, y1, length=None):
        half = (length or self.rules["Gat_a"]) / 2
        self.box("GatPoly", x - half, y0, x + half, y1)

    def poly_contact(self, x, y):
        """A contact head on a straight gate: the GatPoly pad and its Cont."""
        half = self.rules["Cnt_a"] / 2 + self.rules["Cnt_d"]
        self.box("GatPoly", x - half, y - half, x + half, y + half)
        self.cut("Cont", x, y)

    def contact(self, x, y):
        self.cut("Cont", x, y)

    def via(self, x, y):
        self.cut("Via1", x, y)

    def contacts(self, low, high):
        """Contact centres spread evenly from low to high at no less than the contact pitch."""
        r = self.rules
        if high < low - 1e-9:
            raise ValueError(f"{self.name}: no room for a contact between {low} and {high}")
        count = 1 + math.floor(round((high - low) / (r["Cnt_a"] + r["Cnt_b"]), 6))
        if count == 1:
            return [self.snap_down((low + high) / 2)]
        step = (high - low) / (count - 1)
        return [self.snap_up(low + index * step) if index < count - 1 else self.snap_down(high) for index in range(count)]

    def head(self, x, y, net=None):
        """A gate head with Metal1 endcaps above and below its contact."""
        half = self.rules["Cnt_a"] / 2
        self.poly_contact(x, y)
        self.m1(x - half, y - half - self.rules["M1_c1"], x + half, y + half + self.rules["M1_c1"], net)

    def bar(self, x, ys, net=None):
        """Diffusion contacts in one column under a vertical Metal1 bar."""
        half = self.rules["Cnt_a"] / 2
        for y in ys:
            self.contact(x, y)
        self.m1(x - half, min(ys) - half - self.rules["M1_c1"], x + half, max(ys) + half + self.rules["M1_c1"], net)

    def via_pad(self, x, y, left=None, right=None):
        """A Via1 with Metal1 endcaps left and right; left and right stretch the Metal1."""
        self.via(x, y)
        self.access(x, y, left=left, right=right)

    def access(self, x, y, net=None, left=None, right=None):
        """Metal1 that holds a Via1 at (x, y), for the router where net is a pin; left and right stretch it."""
        half, r = self.rules["V1_a"] / 2, self.rules
        x0, x1 = x - half - r["V1_c1"], x + half + r["V1_c1"]
        self.m1(min(x0, left if left is not None else x0), y - half - r["V1_c"], max(x1, right if right is not None else x1), y + half + r["V1_c"], net)
        if net:
            self.pin(net, x, y)

    def m2_jumper(self, x, y0, y1):
        """Vertical Metal2 between two Via1 pads. The kit's table has no M2.c1; its value equals V1.c1."""
        half, r = self.rules["V1_a"] / 2, self.rules
        self.m2(x - half - r["Mn_c"], y0 - half - r["V1_c1"], x + half + r["Mn_c"], y1 + half + r["V1_c1"])

    def m1(self, x0, y0, x1, y1, net=None):
        self.box("Metal1", x0, y0, x1, y1)
        if net:
            self.box("Metal1pin", x0, y0, x1, y1)
            self.pins[net] = "Metal1"

    def m2(self, x0, y0, x1, y1, net=None):
        self.box("Metal2", x0, y0, x1, y1)
        if net:
            self.box("Metal2pin", x0, y0, x1, y1)
            self.pins.setdefault(net, "Metal2")

    def label(self, net, x, y, layer="Metal1text"):
        self.top.shapes(self.layer(layer)).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def pin(self, net, x, y):
        """Labels the pin net at a point on its Metal1."""
        self.label(net, x, y)

    # COLUMNS

    def columns(self, kinds, start=None, lengths=None):
        """x of each column: 'c' a contacted source or drain, 'g' a gate, '|' a break in the Activ.

        lengths gives the channel length of each gate in turn (default Gat.a)."""
        r = self.rules
        lengths = list(lengths or [])
        x = start if start is not None else r["mos_side"] + self.diffusion_end()
        found, previous, length = [], None, r["Gat_a"]
        for kind in kinds:
            if kind == "|":
                x += 2 * self.diffusion_end() + r["Act_b"]
                previous = None
                continue
            if kind == "g":
                length = lengths.pop(0) if lengths else r["Gat_a"]
            if previous is not None:
                x += r["Cnt_a"] / 2 + r["Cnt_f"] + length / 2
            found.append(round(x, 3))
            previous = kind
        return found

    def snap_down(self, um):
        return math.floor(round(um * 1000, 6) / GRID) * GRID / 1000

    def snap_up(self, um):
        return math.ceil(round(um * 1000, 6) / GRID) * GRID / 1000

    def diffusion_end(self):
        return self.rules["Cnt_a"] / 2 + self.rules["Cnt_c"]

    # OUTPUT

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


class Block(Cell):
    """A block drawn in its own coordinates into parent at x, mirrored if asked.

    nets renames the block's pin nets, and a net renamed to None is drawn as plain metal with no pin.
    points keeps the place of every pin in the parent's coordinates. The rules, layout, name and pins are the parent's."""

    def __init__(self, parent, x, sites, nets, mirror=False):
        self.parent, self.x, self.sites, self.nets, self.mirror = parent, x, sites, nets, mirror
        self.width = round(sites * parent.rules["site_width"], 3)
        self.points = {}

    def __getattr__(self, name):
        return getattr(self.parent, name)

    def place(self, x):
        return round(self.x + (self.width - x if self.mirror else x), 3)

    def box(self, layer, x0, y0, x1, y1):
        self.parent.box(layer, self.place(x0), y0, self.place(x1), y1)

    def label(self, net, x, y, layer="Metal1text"):
        self.parent.label(net, self.place(x), y, layer)

    def m1(self, x0, y0, x1, y1, net=None):
        super().m1(x0, y0, x1, y1, self.nets[net] if net else None)

    def m2(self, x0, y0, x1, y1, net=None):
        super().m2(x0, y0, x1, y1, self.nets[net] if net else None)

    def pin(self, net, x, y):
        self.points[net] = (self.place(x), y)
        if self.nets[net]:
            self.label(self.nets[net], x, y)
