import klayout.db as db

from fidra.qa.hardening import LAYERS

HEIGHT = 5.04
GATE = 0.13
NMOS_BOTTOM, PMOS_TOP = 0.81, 3.8
CONTACT, PAD = 0.16, 0.3

# Each case is (schematic, width, strips, joins, nwell). A strip is (kind, x, w, [(net, length), ...]) with a gate of
# 0.13 um between each two pieces. A join ties the pads of a net with Metal1 at a height. The N gates are all net G and
# the P gates all net GP.
CASES = {
    "shared_1p9": ("shared", 5.0, [("n", 0.6, 1.0, [("x_a", 0.5), ("D", 0.5)]), ("n", 3.63, 0.8, [("y_b", 0.5), ("VSS", 0.5)])], [], True),
    "shared_2p1": ("shared", 5.0, [("n", 0.6, 1.0, [("x_a", 0.5), ("D", 0.5)]), ("n", 3.83, 0.8, [("y_b", 0.5), ("VSS", 0.5)])], [], True),
    "shared_no_nwell": ("shared", 5.0, [("n", 0.6, 1.0, [("x_a", 0.5), ("D", 0.5)]), ("n", 3.83, 0.8, [("y_b", 0.5), ("VSS", 0.5)])], [], False),
    "both_shared": ("both_shared", 6.5, [("n", 0.6, 1.0, [("x_a", 0.5), ("VSS", 0.5)]), ("n", 3.0, 0.9, [("D", 0.5), ("Q", 0.5)]),
                                         ("n", 4.63, 0.8, [("y_b", 0.5), ("VSS", 0.5)])], [], True),
    "transmission_gate": ("transmission_gate", 2.4, [("n", 0.6, 1.0, [("x_a", 0.5), ("y_b", 0.5)]),
                                                     ("p", 0.6, 1.0, [("x_a", 0.5), ("y_b", 0.5)])], [("x_a", 2.0), ("y_b", 2.0)], True),
    "two_pieces": ("two_pieces", 5.6, [("n", 0.6, 1.0, [("x_a", 0.5), ("D", 1.0)]), ("n", 3.23, 0.8, [("D", 1.0), ("y_b", 0.5)])],
                   [("D", 2.0)], True),
    "shared_vss": ("shared_vss", 4.0, [("n", 0.6, 1.0, [("x_a", 0.5), ("VSS", 2.0), ("y_b", 0.5)])], [], True),
}


def draw(case, path):
    """Writes the GDS of a case, with its cell named probe."""
    _, width, strips, joins, nwell = CASES[case]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(net, x, y):
        cell.shapes(layout.layer(*LAYERS["Metal1text"])).insert(db.DText(net, db.DTrans(x, y)))

    def contact_pad(net, x, y):
        box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        box("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        label(net, x, y)

    box("prBoundary", 0, 0, width, HEIGHT)

    # TAPS
    box("Activ", 0, 0.12, width, 0.48)
    box("pSD", 0, 0, width, 0.6)
    box("Metal1", 0, 0.12, width, 0.48)
    for index in range(int(width / 0.48)):
        contact_pad("VSS", 0.24 + 0.48 * index, 0.3)
    if nwell:
        box("NWell", 0, 2.2, width, 4.73)
        box("Activ", 0, 4.13, width, 4.49)
        box("Metal1", 0, 4.13, width, 4.49)
        for index in range(int(width / 0.48)):
            contact_pad("VDD", 0.24 + 0.48 * index, 4.31)
    else:
        box("Metal1", 0, 4.13, width, 4.49)
        label("VDD", 0.24, 4.31)

    # DEVICES
    pads, gates = {}, {"n": [], "p": []}
    for kind, x, w, pieces in strips:
        bottom, top = (NMOS_BOTTOM, NMOS_BOTTOM + w) if kind == "n" else (PMOS_TOP - w, PMOS_TOP)
        length = sum(piece for _, piece in pieces) + GATE * (len(pieces) - 1)
        box("Activ", x, bottom, x + length, top)
        if kind == "p":
            box("pSD", x - 0.3, bottom - 0.3, x + length + 0.3, top + 0.3)
        pad_y = bottom + 0.2 if kind == "n" else top - 0.2
        for index, (net, piece) in enumerate(pieces):
            centre = x + piece / 2
            contact_pad(net, centre, pad_y)
            pads.setdefault(net, []).append((centre, pad_y))
            if net in ("VSS", "VDD"):
                rail = 0.3 if net == "VSS" else 4.31
                box("Metal1", centre - PAD / 2, min(rail, pad_y), centre + PAD / 2, max(rail, pad_y))
            x += piece
            if index < len(pieces) - 1:
                gates[kind].append((x, bottom, top))
                x += GATE

    # GATES
    # The N gates meet in a poly bar at 2.05 um and the P gates in one at 2.45 um, each contacted beyond the strips.
    for kind, bar, net, contact_x in (("n", 2.05, "G", 0.2), ("p", 2.45, "GP", width - 0.2)):
        if not gates[kind]:
            continue
        for x, bottom, top in gates[kind]:
            low, high = (bottom - 0.18, bar + 0.2) if kind == "n" else (bar, top + 0.18)
            box("GatPoly", x, low, x + GATE, high)
        left, right = min(contact_x - 0.15, gates[kind][0][0]), max(contact_x + 0.15, gates[kind][-1][0] + GATE)
        box("GatPoly", left, bar, right, bar + 0.2)
        contact_pad(net, contact_x, bar + 0.1)

    # JOINS
    for net, y in joins:
        xs = [x for x, _ in pads[net]]
        for x, pad_y in pads[net]:
            box("Metal1", x - PAD / 2, min(y, pad_y), x + PAD / 2, max(y, pad_y))
        box("Metal1", min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2)
    layout.write(str(path))
    return path
