import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fidra import reading
from fidra.description import DescriptionError
from fidra.description import read as read_description
from fidra.rules import ROOT, RulesError, load

# The kit's layer numbers, as the layer definitions of its KLayout LVS deck give them. fidra.layout.layers is not
# imported, because it loads ihp-gdsfactory, which takes seconds.
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal1text": (8, 25),
          "Metal2": (10, 0), "Metal2text": (10, 25), "pSD": (14, 0), "Via1": (19, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "RecogDiode": (99, 31), "prBoundary": (189, 4)}
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_REPORT = ROOT / "doc" / "qa_sg13g2_stdcell.rst"
SUPPLIES = {"VDD", "VSS"}
DATA_INPUTS = ("D",)
OUTPUTS = ("Q", "Q_N")


class QaError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    cell: str
    rule: str
    what: str
    value: float | None = None
    limit: float | None = None
    x: float | None = None
    y: float | None = None

    def __str__(self):
        if self.value is None:
            return f"{self.cell}: {self.rule}, {self.what}"
        return f"{self.cell}: {self.rule} {self.value:.3f} um against {self.limit} um, {self.what}, at ({self.x:.3f}, {self.y:.3f})"


# GEOMETRY

def point_to_segment(point, start, end):
    """(distance, nearest point) from point to the segment start-end, all as (x, y)."""
    (px, py), (ax, ay), (bx, by) = point, start, end
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    share = 0.0 if not length else min(1.0, max(0.0, ((px - ax) * dx + (py - ay) * dy) / length))
    nearest = (ax + share * dx, ay + share * dy)
    return math.hypot(px - nearest[0], py - nearest[1]), nearest


def edges(region):
    return [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for polygon in region.each_merged() for edge in polygon.each_edge()]


def least_distance(first, second, dbu):
    """(distance, x, y) in um between two regions, edge to edge, at the midpoint of the closest points."""
    if first.is_empty() or second.is_empty():
        raise QaError("a distance was asked between an empty region and another")
    overlap = first & second
    if not overlap.is_empty():
        centre = overlap.bbox().center()
        return 0.0, round(centre.x * dbu, 3), round(centre.y * dbu, 3)
    best = None
    for a, b in edges(first):
        for c, d in edges(second):
            for point, start, end in ((a, c, d), (b, c, d), (c, a, b), (d, a, b)):
                distance, nearest = point_to_segment(point, start, end)
                if best is None or distance < best[0]:
                    best = (distance, point, nearest)
    distance, p, q = best
    return round(distance * dbu, 6), round((p[0] + q[0]) / 2 * dbu, 3), round((p[1] + q[1]) / 2 * dbu, 3)


# EXTRACTION

@dataclass(eq=False)
class Terminal:
    kind: str
    gate: int | None
    own: int
    across: int
    shapes: db.Region


class Extraction:
    """A cell's devices and nets, with the regions that the hardening rules are measured on."""

    def __init__(self, layout, name):
        top = layout.cell(name)
        if top is None:
            raise QaError(f"the layout holds no cell {name}")
        self.name, self.dbu = name, layout.dbu
        self.lvs = lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))

        def polygons(layer):
            return lvs.make_polygon_layer(layout.layer(*LAYERS[layer]), layer)

        def texts(layer):
            return lvs.make_text_layer(layout.layer(*LAYERS[layer]), layer)

        activ, gatpoly, cont, nsd = polygons("Activ"), polygons("GatPoly"), polygons("Cont"), polygons("nSD")
        psd, metal1, via1, metal2 = polygons("pSD"), polygons("Metal1"), polygons("Via1"), polygons("Metal2")
        nwell, thick, diode = polygons("NWell"), polygons("ThickGateOx"), polygons("RecogDiode")
        metal1_text, metal2_text = texts("Metal1text"), texts("Metal2text")
        boundary = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"])))
        self.boundary = boundary.bbox() if not boundary.is_empty() else top.bbox()

        # DERIVATIONS
        # As the kit's LVS deck derives them, for the low-voltage MOS devices and the antenna diodes alone.
        pwell = db.Region(top.bbox()) - nwell
        nactiv, pactiv = activ - psd - nsd, activ & psd
        gate = gatpoly & activ
        ngate, pgate = nactiv & gate, pactiv & gate
        self.nsd, self.psd = (nactiv - nwell).interacting(ngate) - ngate, (pactiv & nwell).interacting(pgate) - pgate
        self.ntap = (nactiv & nwell) - diode - gatpoly
        self.ptap = (pactiv - nwell) - diode - gatpoly
        self.nmos, self.pmos = (nactiv - nwell).interacting(ngate), (pactiv & nwell).interacting(pgate)
        self.nwell, self.contacts = nwell, cont
        n_antenna = (diode & activ) - psd - nwell
        p_antenna = diode & pactiv & nwell
        n_butted = (self.nsd.edges() & self.ptap.edges()).extended(0, 0, 1, 1, False)
        p_butted = (self.psd.edges() & self.ntap.edges()).extended(0, 0, 1, 1, False)
        for region, name in ((pwell, "pwell"), (self.nsd, "nsd"), (self.psd, "psd"), (self.ntap, "ntap"), (self.ptap, "ptap"),
                             (n_antenna, "n_antenna"), (p_antenna, "p_antenna"), (n_butted, "n_butted"), (p_butted, "p_butted")):
            lvs.register(region, name)

        # DEVICES
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"), {"SD": self.nsd, "G": ngate - thick, "P": gatpoly, "W": pwell})
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"), {"SD": self.psd, "G": pgate - thick, "P": gatpoly, "W": nwell})
        lvs.extract_devices(db.DeviceExtractorDiode("dantenna"), {"P": pwell, "N": n_antenna})
        lvs.extract_devices(db.DeviceExtractorDiode("dpantenna"), {"P": p_antenna, "N": nwell})

        # CONNECTIVITY
        for layer in (pwell, nwell, self.ntap, self.ptap, gatpoly, self.nsd, self.psd, n_antenna, p_antenna, n_butted, p_butted,
                      cont, metal1, via1, metal2):
            lvs.connect(layer)
        for first, second in ((pwell, self.ptap), (nwell, self.ntap), (self.ntap, cont), (self.ptap, cont), (gatpoly, cont),
                              (self.nsd, cont), (self.psd, cont), (self.nsd, n_butted), (n_butted, self.ptap), (self.psd, p_butted),
                              (p_butted, self.ntap), (n_antenna, cont), (p_antenna, cont), (cont, metal1),
                              (metal1, via1), (via1, metal2), (metal1, metal1_text), (metal2, metal2_text)):
            lvs.connect(first, second)
        lvs.extract_netlist()

        # TERMINALS
        # Taken before the netlist is compared, because combining parallel devices keeps the shapes of one finger only.
        self.terminals = []
        for circuit in lvs.netlist().each_circuit():
            for device in circuit.each_device():
                terminals = {terminal.name: terminal.id() for terminal in device.device_class().terminal_definitions()}
                if not {"S", "G", "D"} <= set(terminals):
                    continue
                net = {name: device.net_for_terminal(index) for name, index in terminals.items()}
                gate = net["G"].cluster_id if net["G"] else None
                for own, across in (("S", "D"), ("D", "S")):
                    shapes = db.Region()
                    for region in lvs.shapes_of_terminal(device.terminal_ref(terminals[own])).values():
                        shapes += region
                    if net[own] and net[across]:
                        self.terminals.append(Terminal(device.device_class().name, gate, net[own].cluster_id, net[across].cluster_id, shapes))

    def drains(self, net):
        """The source and drain Activ of a layout net."""
        return self.lvs.shapes_of_net(net, self.nsd, True) + self.lvs.shapes_of_net(net, self.psd, True)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise QaError(f"the layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise QaError(f"can't read the layout {path}: {error}") from None
    return layout


# SCHEMATIC

class Schematic:
    """The subcircuits of a CDL file, as KLayout reads them, and the spelling of each net as the file gives it."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise QaError(f"the schematic {path} is missing")
        self.path = path
        self.netlist = db.Netlist()
        try:
            self.netlist.read(str(path), db.NetlistSpiceReader())
        except RuntimeError as error:
            raise QaError(f"can't read the schematic {path}: {error}") from None
        self.pins = {circuit.name.upper(): [pin.name().upper() for pin in circuit.each_pin()] for circuit in self.netlist.each_circuit()}
        self.netlist.combine_devices()
        self.netlist.purge_nets()
        self.spelling = {}
        for line in reading.lines(path):
            for word in line.split():
                self.spelling.setdefault(word.upper(), word)

    def circuit(self, name):
        """A netlist that holds the subcircuit name alone, once KLayout has read its ports as our reader does."""
        try:
            ports = reading.subcircuit(self.path, name).ports
        except reading.ReadError as error:
            raise QaError(str(error)) from None
        if self.pins.get(name.upper()) != [port.upper() for port in ports]:
            raise QaError(f"KLayout reads the subcircuit {name} of {self.path} otherwise than our netlist reader")
        single = self.netlist.dup()
        for circuit in list(single.each_circuit()):
            if circuit.name.upper() != name.upper():
                single.remove(circuit)
        return single


def devices(circuit, spelling=None):
    """(name, class, drain, gate, source) of each MOS device of a schematic circuit, nets in capitals. KLayout's reader
    drops the element letter of a device name, so the name is given back as the file spells it where spelling holds it."""
    spelling = spelling or {}
    found = []
    for device in circuit.each_device():
        terminals = [terminal.name for terminal in device.device_class().terminal_definitions()]
        if terminals[:3] != ["S", "G", "D"]:
            continue
        net = {name: device.net_for_terminal(index) for index, name in enumerate(terminals)}
        name = spelling.get(f"M{device.name}".upper(), device.name)
        found.append((name, device.device_class().name, *(net[terminal].name.upper() if net[terminal] else "" for terminal in ("D", "G", "S"))))
    return found


def name_nets(extraction, schematic, reference, cell):
    """{schematic net name in capitals: layout net}, after the layout is matched against reference, the schematic's
    netlist of the cell alone."""
    netlist = extraction.lvs.netlist()
    if not any(True for _ in reference.circuit_by_name(cell).each_device()):
        drawn = sum(1 for circuit in netlist.each_circuit() for _ in circuit.each_device())
        if drawn:
            raise QaError(f"{cell}: the layout holds {drawn} devices, where its schematic {schematic.path} has none")
        return {}
    netlist.make_top_level_pins()
    netlist.purge()
    netlist.combine_devices()
    netlist.purge_nets()
    extraction.lvs.reference = reference
    matched = extraction.lvs.compare(db.NetlistComparer())
    cross = extraction.lvs.xref()
    named, unmatched = {}, []
    for pair in cross.each_circuit_pair():
        for nets in cross.each_net_pair(pair):
            layout, reference_net = nets.first(), nets.second()
            if nets.status() in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning) and layout and reference_net:
                named[reference_net.name.upper()] = layout
            else:
                unmatched.append(schematic.spelling.get(reference_net.name.upper(), reference_net.name) if reference_net else "a layout net")
    if not matched:
        shown = ", ".join(sorted(set(unmatched))[:6]) or "its devices"
        raise QaError(f"{cell}: the layout does not match its schematic {schematic.path}: {shown} differ")
    return named


# NODE SPACING

@dataclass(eq=False)
class Junction:
    """A piece of source and drain Activ, its schematic net in capitals and the (device, net across) of each device it
    serves."""
    net: str
    region: db.Region
    devices: list

    def groups(self, group_of):
        """The groups of a junction: its net's group, or for a net of no group the groups of the nets across its devices.
        Rails belong to no group."""
        if self.net in SUPPLIES:
            return frozenset()
        if self.net in group_of:
            return frozenset({group_of[self.net]})
        return frozenset(group_of[across] for _, across in self.devices if across in group_of)

    def describe(self, spelling):
        served = ", ".join(sorted({device for device, _ in self.devices})) or "no device"
        return f"{spelling.get(self.net, self.net)} at {served}"


def junctions(extraction, named, schematic_devices):
    """The junctions of a cell's named nets, each merged piece of source and drain Activ of a net on its own.

    named maps schematic nets in capitals to layout nets, and schematic_devices are devices() of the schematic circuit."""
    name_of = {net.cluster_id: name for name, net in named.items()}
    found = []
    for name, net in named.items():
        served = [terminal for terminal in extraction.terminals if terminal.own == net.cluster_id]
        for polygon in extraction.drains(net).each_merged():
            piece = db.Region(polygon)
            devices = []
            for terminal in served:
                if piece.interacting(terminal.shapes).is_empty():
                    continue
                gate, across = name_of.get(terminal.gate, ""), name_of.get(terminal.across, "")
                matches = sorted(device for device, kind, drain, device_gate, source in schematic_devices
                                 if kind.upper() == terminal.kind.upper() and device_gate == gate and {drain, source} == {name, across})
                devices.append((matches[0] if matches else "an unnamed device", across))
            found.append(Junction(name, piece, devices))
    return found


def groups_of(description, cell):
    """{net in capitals: group} of a cell's YAML, from its copies, and the nets in capitals listed as shared or ports."""
    if description.copies is None:
        raise QaError(f"{cell}: the YAML has no copies mapping")
    group_of = {}
    for group, nets in description.copies.items():
        if not nets:
            raise QaError(f"{cell}: copy {group} of the YAML lists no nets")
        group_of.update({net.upper(): group for net in nets})
    free = {net.upper() for net in description.shared} | {port.upper() for port in description.ports}
    return group_of, free


def named_groups(groups):
    ordered = sorted(groups)
    return f"group {ordered[0]}" if len(ordered) == 1 else f"groups {', '.join(ordered[:-1])} and {ordered[-1]}"


def box_gap(first, second):
    """A lower bound of the distance between two boxes, in database units."""
    dx = max(second.left - first.right, first.left - second.right, 0)
    dy = max(second.bottom - first.top, first.bottom - second.top, 0)
    return math.hypot(dx, dy)


def junction_spacing(cell, found, group_of, limit, dbu, spelling=None):
    """The least pair of junctions of different groups as (distance, junction, junction, x, y), and a finding for each
    pair below limit.

    Junctions of one net are never measured against each other, nor two junctions whose nets are the two sides of one
    device. The N and P devices of a transmission gate count as one device here, because their junctions on the two
    sides can be no further apart than the gate's own devices allow."""
    spelling = spelling or {}
    grouped = [(junction, junction.groups(group_of), junction.region.bbox()) for junction in found]
    grouped = [entry for entry in grouped if entry[1]]
    least, findings = None, []
    for index, (first, first_groups, first_box) in enumerate(grouped):
        for second, second_groups, second_box in grouped[index + 1:]:
            if first.net == second.net or len(first_groups | second_groups) < 2:
                continue
            if any(across == second.net for _, across in first.devices) or any(across == first.net for _, across in second.devices):
                continue
            bound = box_gap(first_box, second_box) * dbu
            if bound >= limit and least is not None and bound >= least[0]:
                continue
            distance, x, y = least_distance(first.region, second.region, dbu)
            if least is None or distance < least[0]:
                least = (distance, first, second, x, y)
            if distance < limit - 1e-9:
                what = f"{first.describe(spelling)} of {named_groups(first_groups)} and {second.describe(spelling)} of {named_groups(second_groups)}"
                findings.append(Finding(cell, "node spacing", what, distance, limit, x, y))
    return least, findings


def node_spacing(cell, found, description, limit, dbu, spelling=None):
    """junction_spacing over the groups of a cell's YAML, after its nets are checked against the junctions drawn."""
    group_of, free = groups_of(description, cell)
    if len(set(group_of.values())) < 2:
        raise QaError(f"{cell}: the YAML lists fewer than two copies")
    drawn = {junction.net for junction in found}
    for net in group_of:
        if net not in drawn:
            raise QaError(f"{cell}: the YAML lists the net {net.lower()}, which has no source or drain in the layout")
    stray = sorted(net for net in drawn if net not in group_of and net not in free and net not in SUPPLIES)
    if stray:
        raise QaError(f"{cell}: the net {stray[0].lower()} is in no copy, and neither shared nor a port")
    return junction_spacing(cell, found, group_of, limit, dbu, spelling)


# GUARD STRIPS AND WELLS

@dataclass
class Strip:
    kind: str
    spans: bool
    width: float
    enclosure: float | None
    pitch: float | None


def least_width(polygon):
    box = polygon.bbox()
    if polygon.is_box():
        return min(box.width(), box.height())
    pairs = db.Region(polygon).width_check(max(box.width(), box.height()) + 1)
    return min(pair.distance() for pair in pairs.each())


def contact_pitch(strip, contacts, boundary):
    """(pitch, x, y): the largest spacing of contact centres along a strip, where each end counts twice its distance to
    the first contact, so that two abutted cells together keep the pitch. None for a strip without contacts."""
    box = strip.bbox()
    along = 0 if box.width() >= box.height() else 1
    low = max(box.left, boundary.left) if along == 0 else max(box.bottom, boundary.bottom)
    high = min(box.right, boundary.right) if along == 0 else min(box.top, boundary.top)
    centres = sorted((c.bbox().center().x if along == 0 else c.bbox().center().y, c.bbox().center())
                     for c in contacts.inside(db.Region(strip)).each())
    if not centres:
        return None
    gaps = [(2 * (centres[0][0] - low), centres[0][1]), (2 * (high - centres[-1][0]), centres[-1][1])]
    gaps += [(b[0] - a[0], a[1]) for a, b in zip(centres, centres[1:])]
    return max(gaps, key=lambda gap: gap[0])


def guard_strips(extraction, rules, findings=None):
    """{"ptap": Strip, "ntap": Strip} of a cell, with a finding for each hardening rule broken when findings is a list."""
    cell, dbu, boundary = extraction.name, extraction.dbu, extraction.boundary
    found = {}
    for kind, region, mos in (("ptap", extraction.ptap, extraction.nmos), ("ntap", extraction.ntap, extraction.pmos)):
        strips = list(region.each_merged())
        if not strips:
            found[kind] = None
            if findings is not None:
                findings.append(Finding(cell, "guard width", f"no {kind} strip", 0.0, rules["guard_width"], 0.0, 0.0))
            continue
        spans = any(s.bbox().left <= boundary.left and s.bbox().right >= boundary.right for s in strips)
        if findings is not None and not spans:
            findings.append(Finding(cell, "guard width", f"no {kind} strip spans the cell", 0.0, rules["guard_width"], 0.0, 0.0))
        narrowest = min(strips, key=least_width)
        width = round(least_width(narrowest) * dbu, 6)
        centre = narrowest.bbox().center()
        if findings is not None and width < rules["guard_width"] - 1e-9:
            findings.append(Finding(cell, "guard width", f"the {kind} strip", width, rules["guard_width"], centre.x * dbu, centre.y * dbu))
        enclosure = None
        if not mos.is_empty():
            enclosure, x, y = least_distance(region, mos, dbu)
            if findings is not None and enclosure < rules["guard_enclosure"] - 1e-9:
                findings.append(Finding(cell, "guard enclosure", f"the {kind} strip to the MOS Activ of its well", enclosure,
                                        rules["guard_enclosure"], x, y))
        pitch = None
        for strip in strips:
            measured = contact_pitch(strip, extraction.contacts, boundary)
            if measured is None:
                if findings is not None:
                    middle = strip.bbox().center()
                    findings.append(Finding(cell, "tap pitch", f"{kind} strip without contacts", 0.0, rules["tap_pitch"],
                                            middle.x * dbu, middle.y * dbu))
                continue
            value, place = round(measured[0] * dbu, 6), measured[1]
            pitch = value if pitch is None else max(pitch, value)
            if findings is not None and value > rules["tap_pitch"] + 1e-9:
                findings.append(Finding(cell, "tap pitch", f"contacts along the {kind} strip", value, rules["tap_pitch"],
                                        place.x * dbu, place.y * dbu))
        found[kind] = Strip(kind, spans, width, enclosure, pitch)
    return found


def row_well(extraction, rules, findings=None):
    """(margin, x, y): the least distance in um from an NWell island to the top or bottom edge of the cell's row, negative
    where it crosses, with a finding below half of NW.b when findings is a list. Half of NW.b keeps the wells of two
    mirrored rows apart. None for a cell without NWell."""
    dbu, boundary = extraction.dbu, extraction.boundary
    least = None
    for island in extraction.nwell.each_merged():
        box = island.bbox()
        for margin, y in ((boundary.top - box.top, box.top), (box.bottom - boundary.bottom, box.bottom)):
            if least is None or margin < least[0]:
                least = (margin, box.center().x, y)
    if least is None:
        return None
    margin, x, y = round(least[0] * dbu, 6), least[1] * dbu, least[2] * dbu
    if findings is not None and margin < rules["NW_b"] / 2 - 1e-9:
        findings.append(Finding(extraction.name, "row well", "NWell to the edge of its row", margin, rules["NW_b"] / 2, x, y))
    return margin, x, y


# ROUTED BLOCK

@dataclass
class Block:
    name: str
    rows: int
    islands: int
    gap: tuple | None
    findings: list


def block_rows(layout, top):
    """The rows of a placed block as (bottom, top) in dbu, one for each height at which its cells' boundaries lie."""
    rows = set()
    boundary = layout.find_layer(*LAYERS["prBoundary"])
    if boundary is None:
        return rows
    for instance in top.each_inst():
        box = instance.cell.bbox(boundary)
        if box.empty():
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            placed = box.transformed(trans)
            rows.add((placed.bottom, placed.top))
    return rows


def block_wells(layout, rules):
    """Invariant (c) on a placed block: every merged NWell island lies within one row, and the wells of neighbouring
    rows keep NW.b apart. gap is the least (distance, x, y) in um between the wells of two neighbouring rows."""
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise QaError(f"the block's layout has {len(tops)} top cells")
    top = layout.cell(tops[0])
    rows = block_rows(layout, top)
    if not rows:
        raise QaError(f"{top.name} places no cell with a boundary, so its rows are unknown")
    layer = layout.find_layer(*LAYERS["NWell"])
    wells = db.Region() if layer is None else db.Region(top.begin_shapes_rec(layer))
    if wells.is_empty():
        raise QaError(f"{top.name} has no NWell")
    dbu, findings, islands = layout.dbu, [], 0
    in_row = {row: db.Region() for row in rows}
    for island in wells.each_merged():
        islands += 1
        box = island.bbox()
        home = [row for row in sorted(rows) if row[0] <= box.bottom and box.top <= row[1]]
        if home:
            in_row[home[0]].insert(island)
            continue
        findings.append(Finding(top.name, "row wells", f"an NWell island from y = {box.bottom * dbu:.3f} to {box.top * dbu:.3f} um "
                                f"lies in no one row, at x = {box.center().x * dbu:.3f} um"))

    # NEIGHBOURING ROWS
    gap = None
    ordered = [in_row[row] for row in sorted(rows) if not in_row[row].is_empty()]
    for lower, upper in zip(ordered, ordered[1:]):
        found = least_distance(lower, upper, dbu)
        if gap is None or found[0] < gap[0]:
            gap = found
    if gap is not None and gap[0] < rules["NW_b"] - 1e-9:
        findings.append(Finding(top.name, "row wells", "the wells of two neighbouring rows", gap[0], rules["NW_b"], gap[1], gap[2]))
    return Block(top.name, len(rows), islands, gap, findings)


def block(path, rules):
    found = block_wells(read_layout(path), rules)
    gap = "no two rows with wells" if found.gap is None else f"wells of neighbouring rows {found.gap[0]:.3f} um apart at the least"
    print(f"{found.name}: {found.rows} rows, {found.islands} NWell islands; {gap}")
    for finding in found.findings:
        print(f"qa: {finding}")
    print(f"qa: block {found.name}, {len(found.findings)} findings")
    return 1 if found.findings else 0


# FLIP-FLOPS

def storage_loops(devices, inputs, outputs):
    """(master, slave) storage nodes of a flip-flop from its (drain, gate, source) devices, each a sorted list, or None.

    Two nets store a bit when each gates a device on the other's channel-connected stage. The master is the loop nearest
    the data inputs, the slave the loop nearest the outputs."""
    channels = {}
    for drain, gate, source in devices:
        for one, other in ((drain, source), (source, drain)):
            if one not in SUPPLIES:
                channels.setdefault(one, set()).add(other)
    gates = {}
    for drain, gate, source in devices:
        gates.setdefault(gate, set()).update({drain, source} - SUPPLIES)

    def stage(net):
        seen, todo = {net}, [net]
        while todo:
            for other in channels.get(todo.pop(), ()):
                if other not in seen and other not in SUPPLIES:
                    seen.add(other)
                    todo.append(other)
        return seen

    nets = sorted(channels)
    stages = {net: stage(net) for net in nets}
    drives = {net: {other for other in nets if other != net and gates.get(net, set()) & stages[other]} for net in set(nets) | set(gates)}
    pairs = [(a, b) for a in nets for b in nets if a < b and b in drives.get(a, ()) and a in drives.get(b, ())]
    loops = []
    for a, b in pairs:
        joined = [loop for loop in loops if a in loop or b in loop]
        merged = set().union({a, b}, *joined)
        loops = [loop for loop in loops if loop not in joined] + [merged]
    if len(loops) < 2:
        return None

    # A data input or an output behind a transmission gate shares its stage with the nets it reaches.
    def distances(ports, forward):
        starts = sorted(set(ports).union(*(stages.get(port, set()) for port in ports)))
        found, todo = {net: 0 for net in starts}, list(starts)
        while todo:
            net = todo.pop(0)
            following = drives.get(net, ()) if forward else [other for other, driven in drives.items() if net in driven]
            for other in following:
                if other not in found:
                    found[other] = found[net] + 1
                    todo.append(other)
        return found

    def nearest(found):
        reached = [(min(found[net] for net in loop if net in found), sorted(loop)) for loop in loops if loop & set(found)]
        return min(reached)[1] if reached else None

    master, slave = nearest(distances(inputs, True)), nearest(distances(outputs, False))
    if master is None or slave is None or master == slave:
        return None
    return master, slave


# CELLS

@dataclass
class Report:
    cell: str
    matched: bool
    spacing: tuple | None
    strips: dict
    well: tuple | None
    well_in_row: bool | None
    loops: tuple | None
    closest: tuple | None
    findings: list


def check(cell, layout, schematic, rules, description=None):
    """A cell's report. Findings are collected when description, its YAML, is given."""
    extraction = Extraction(layout, cell)
    reference = schematic.circuit(cell)
    named = name_nets(extraction, schematic, reference, cell)
    circuit = reference.circuit_by_name(cell)
    schematic_devices = devices(circuit, schematic.spelling)
    found = junctions(extraction, named, schematic_devices)
    findings = [] if description is not None else None
    strips = guard_strips(extraction, rules, findings)
    well = row_well(extraction, rules, findings)
    if well is None and findings is not None:
        findings.append(Finding(cell, "row well", "no NWell drawn"))
    in_row = None if well is None else well[0] >= rules["NW_b"] / 2 - 1e-9
    spacing = None
    if description is not None:
        group_of, _ = groups_of(description, cell)
        if description.clocked() and len(set(group_of.values())) < 2:
            findings.append(Finding(cell, "groups", "a clock pin and fewer than two groups listed under copies in the YAML"))
        elif group_of:
            spacing, measured = node_spacing(cell, found, description, rules["node_spacing"], extraction.dbu, schematic.spelling)
            findings += measured
    loops = closest = None
    pins = {pin.name().upper() for pin in circuit.each_pin()}
    if "CLK" in pins and named:
        loops = storage_loops([device[2:] for device in schematic_devices], [net for net in DATA_INPUTS if net in pins],
                              [net for net in OUTPUTS if net in pins])
        if loops:
            group_of = {net: "master" for net in loops[0]} | {net: "slave" for net in loops[1]}
            closest = junction_spacing(cell, found, group_of, 0.0, extraction.dbu)[0]
            if closest:
                distance, first, second, x, y = closest
                if "master" not in first.groups(group_of):
                    first, second = second, first
                closest = (distance, schematic.spelling.get(first.net, first.net), schematic.spelling.get(second.net, second.net), x, y)
            loops = tuple([schematic.spelling.get(net, net) for net in loop] for loop in loops)
    return Report(cell, bool(named), spacing, strips, well, in_row, loops, closest, findings or [])


# REPORTS

def um(value, none=""):
    return none if value is None else f"{value:.3f}"


def summary(report):
    parts = []
    if report.spacing:
        distance, first, second, *_ = report.spacing
        parts.append(f"groups {distance:.3f} um apart at the least, {first.net.lower()} and {second.net.lower()}")
    for kind, strip in report.strips.items():
        if strip:
            parts.append(f"{kind} width {um(strip.width)}, enclosure {um(strip.enclosure, 'none')}, pitch {um(strip.pitch, 'none')}")
    if report.well:
        parts.append(f"well margin {um(report.well[0])}")
    return f"{report.cell}: " + "; ".join(parts)


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return text + [rule]


def kit_report(reports):
    """The report on the kit's library in reStructuredText."""
    lines = [
        "QA of sg13g2_stdcell",
        "====================",
        "",
        "Generated by ``make qa-kit`` (``python -m fidra.qa.hardening --kit``) from ``sg13g2_stdcell.gds`` and",
        "``sg13g2_stdcell.cdl`` of the kit under ``$PDK_ROOT``. Do not edit.",
        "",
        f"The hardening QA script extracted all {len(reports)} cells of the kit's library and matched each one with devices",
        "against its schematic. FIDRA's hardening rules are measured here and not judged, because the kit's cells are not",
        "drawn to them. Distances are edge to edge, in um.",
        "",
        "Flip-flops",
        "----------",
        "",
        "The master and slave storage nodes are found from the schematic. Two nets store a bit when each gates a device",
        "on the other's stage. The master is the loop nearest D and the slave the loop nearest Q or Q_N. The closest pair",
        "is the least distance between a junction (source or drain Activ) of the master and one of the slave, the master's",
        "first. A junction on a net of neither loop takes the loops of the nets across the devices it serves, and rails",
        "take none. The two sides of one device, or of a transmission gate, and two pieces of one net are not measured",
        "against each other.",
        "",
    ]
    rows = [["cell", "master nodes", "slave nodes", "closest pair", "distance"]]
    for report in reports:
        if report.loops:
            master, slave = report.loops
            pair, distance = (f"{report.closest[1]} and {report.closest[2]}", um(report.closest[0])) if report.closest else ("none drawn", "none")
            rows.append([report.cell, ", ".join(master), ", ".join(slave), pair, distance])
    lines += table(rows)
    lines += [
        "",
        "Cells",
        "-----",
        "",
        "A strip spans the cell when one ptap or ntap Activ runs over its whole width. Its width is the least width of",
        "its kind, its enclosure the least distance to the MOS Activ of its well, and its pitch the largest spacing of",
        "contact centres along a strip, where each end counts twice its distance to the first contact. The well margin",
        "is the least distance from an NWell island to the top or bottom edge of the row, negative where the well",
        "crosses it. A well stays in its row when the margin is at least half of NW.b.",
        "",
    ]
    rows = [["cell", "devices", "ptap spans", "width", "enclosure", "pitch", "ntap spans", "width", "enclosure", "pitch",
             "well margin", "well in row"]]
    for report in reports:
        row = [report.cell, "matched" if report.matched else "none"]
        for kind in ("ptap", "ntap"):
            strip = report.strips.get(kind)
            if strip:
                row += ["yes" if strip.spans else "no", um(strip.width), um(strip.enclosure, "no MOS"), um(strip.pitch, "no contact")]
            else:
                row += ["no strip", "none", "none", "none"]
        row += [um(report.well[0]), "yes" if report.well_in_row else "no"] if report.well else ["no well", "none"]
        rows.append(row)
    lines += table(rows)
    return "\n".join(lines) + "\n"


# COMMAND

def own_cells(cells, gds, cdl, yaml_path, rules):
    reports, failed = [], False
    for cell in cells:
        try:
            layout = read_layout(gds.format(cell=cell))
            description = read_description(yaml_path.format(cell=cell))
            report = check(cell, layout, Schematic(cdl.format(cell=cell)), rules, description)
        except (DescriptionError, QaError, RulesError) as error:
            print(f"qa: {error}")
            failed = True
            continue
        print(summary(report))
        for finding in report.findings:
            print(f"qa: {finding}")
        reports.append(report)
    count = sum(len(report.findings) for report in reports)
    print(f"qa: {len(cells)} cells, {count} findings" + (", and cells that could not be measured" if failed else ""))
    return 1 if failed or count else 0


def kit(pdk_root, out, rules):
    if not pdk_root:
        raise QaError("PDK_ROOT is not set, so the kit's library can't be found")
    layout = read_layout(Path(pdk_root) / KIT_GDS)
    schematic = Schematic(Path(pdk_root) / KIT_CDL)
    names = sorted(circuit.name.lower() for circuit in schematic.netlist.each_circuit())
    reports = [check(name, layout, schematic, rules) for name in names]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(kit_report(reports))
    flops = [report for report in reports if report.loops]
    print(f"qa-kit: {len(reports)} cells, {len(flops)} flip-flops, written to {out}")
    return reports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fidra.qa.hardening")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "{cell}.gds"))
    parser.add_argument("--cdl", default=str(ROOT / "cells" / "{cell}" / "{cell}.cdl"))
    parser.add_argument("--yaml", default=str(ROOT / "cells" / "{cell}" / "{cell}.yaml"))
    parser.add_argument("--block")
    parser.add_argument("--kit", action="store_true")
    parser.add_argument("--out", default=str(KIT_REPORT))
    arguments = parser.parse_args(argv)
    try:
        rules = load()
        if arguments.kit:
            kit(os.environ.get("PDK_ROOT"), arguments.out, rules)
            return 0
        if not arguments.cells and not arguments.block:
            raise QaError("no cell or block named")
        status = own_cells(arguments.cells, arguments.gds, arguments.cdl, arguments.yaml, rules) if arguments.cells else 0
        return block(arguments.block, rules) or status if arguments.block else status
    except (QaError, RulesError) as error:
        print(f"qa: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
