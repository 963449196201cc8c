import sys
from pathlib import Path

from fidra.cdl import subcircuit
from fidra.layout import Block, Cell, delay, voter
from fidra.rules import load

NAME = "fidra_dtmr_1"
HERE = Path(__file__).resolve().parent
FLIP_FLOP_SITES = 15
GAP_SITES = 4


# WIRING

def via_m1(cell, x, y, tall=True, stretch=0):
    """A Via1 with its Metal1 enclosure, endcaps above and below (tall) or left and right.

    stretch of 1 or -1 lengthens a tall enclosure up or down to M1.d, for a pad that no other Metal1 joins."""
    r = cell.rules
    half = r["V1_a"] / 2
    side, end = half + r["V1_c"], half + r["V1_c1"]
    cell.via(x, y)
    if not tall:
        cell.m1(x - end, y - side, x + end, y + side)
        return
    low, high = y - end, y + end
    if stretch:
        extra = cell.snap_up(r["M1_d"] / (2 * side)) - 2 * end
        low, high = (low, high + extra) if stretch > 0 else (low - extra, high)
    cell.m1(x - side, low, x + side, high)


def m2_pad(cell, x, y, tall=True):
    """Metal2 over a Via1, with its endcaps above and below (tall) or left and right."""
    r = cell.rules
    half = r["V1_a"] / 2
    side, end = half + r["Mn_c"], half + r["V1_c1"]
    wire = r["Mn_a"] / 2
    if tall:
        cell.m2(x - max(side, wire), y - end, x + max(side, wire), y + end)
    else:
        cell.m2(x - end, y - max(side, wire), x + end, y + max(side, wire))


def m2_path(cell, points):
    """Metal2 of the least width along a path of horizontal and vertical steps."""
    wire = cell.rules["Mn_a"] / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{NAME}: the Metal2 step from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        cell.m2(min(x0, x1) - wire, min(y0, y1) - wire, max(x0, x1) + wire, max(y0, y1) + wire)


# FLIP-FLOP

# Columns from the clock end to the data end. A column is ("c", N net, P net), a gate ("g", device, heads) and an
# uncontacted stack node ("k", N net, P net); "|" breaks the Activ. A head is (part, track or "top", net, via):
# part "n" or "p" cuts the gate line there, so that the N and P gates of a transmission gate take opposite clocks.
SEQUENCE = [
    ("c", "clockp", "clockp"),
    ("g", "CP", [("full", 3, "clockn", False)]),
    ("c", "VSS", "VDD"),
    ("g", "CN", [("full", 5, "CLK", True)]),
    ("c", "clockn", "clockn"),
    "|",
    ("c", "slave", "slave"),
    ("g", "SI", [("full", 5, "slaven", False)]),
    ("c", "VSS", "VDD"),
    ("g", "SD", [("full", 4, "slave", False)]),
    ("k", "slavek_n", "slavek_p"),
    ("g", "SK", [("n", 3, "clockn", True), ("p", 6, "clockp", True)]),
    ("c", "slaven", "slaven"),
    ("g", "ST", [("n", 4, "clockp", True), ("p", "top", "clockn", True)]),
    ("c", "mastern", "mastern"),
    ("g", "MI", [("full", 5, "master", False)]),
    ("c", "VSS", "VDD"),
    ("g", "MD", [("full", 3, "mastern", False)]),
    ("k", "masterk_n", "masterk_p"),
    ("g", "MK", [("n", 4, "clockp", True), ("p", "top", "clockn", True)]),
    ("c", "master", "master"),
    ("g", "MT", [("n", 3, "clockn", True), ("p", 6, "clockp", True)]),
    ("c", "in", "in"),
]

# Via heads that no other Metal1 joins grow to M1.d away from the wires on the next track.
STRETCH = {3: 1, 4: -1, 5: -1, 6: 1, "top": -1}

# Metal1 from a gate head to the column of its net, on the head's track.
HEAD_WIRES = {"CP": "clockn", "SI": "slaven", "SD": "slave", "MI": "master", "MD": "mastern"}

# x of the vias on the voter's B and A pads, from the voter's left edge.
VOTER_VIAS = {"B": 1.92, "A": 2.36}

# Metal2 buses of the clocks, on the tracks (or the top head) of their heads.
BUSES = [("clockn", 3), ("clockp", 4), ("clockp", 6), ("clockn", "top")]


def sizes(folder, name):
    """{device: (w, l)} of a cell's schematic, in um."""
    path = folder / f"{name}.cdl"
    _, devices = subcircuit(path, name)
    found = {}
    for device, (_, _, params) in devices.items():
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: {name} device {device} has no w and l")
        found[device] = (params["w"], params["l"])
    return found


def gate_line(schematic, code):
    """(N width, P width, length) of the gate line that MN{code} and MP{code} share, from the schematic's {device: (w, l)}."""
    if f"MN{code}" not in schematic or f"MP{code}" not in schematic:
        raise ValueError(f"{NAME}: the schematic has no MN{code} or MP{code}")
    wn, length = schematic[f"MN{code}"]
    wp, p_length = schematic[f"MP{code}"]
    if p_length != length:
        raise ValueError(f"{NAME}: MN{code} and MP{code} share a gate line but differ in length")
    return wn, wp, length


def flip_flop_devices(schematic, copy):
    """{gate: (N width, P width, length)} of one copy's flip-flop."""
    return {item[1]: gate_line(schematic, f"{copy.upper()}{item[1]}") for item in SEQUENCE if item != "|" and item[0] == "g"}


def gate_device(devices, index):
    """(N width, P width, length) of the gate at index of SEQUENCE, None for anything else."""
    item = SEQUENCE[index] if 0 <= index < len(SEQUENCE) else "|"
    return devices[item[1]] if item != "|" and item[0] == "g" else None


def flip_flop_columns(rules, devices):
    """x of each item of SEQUENCE, None for a break, from the first column at 0."""
    r = rules
    half = r["Cnt_a"] / 2
    end = half + r["Cnt_c"]
    via_side = r["V1_a"] / 2 + r["V1_c"]

    def device(index):
        return gate_device(devices, index)

    # A column whose Metal1 crosses between the rows keeps M1.b to the head next to it, the wider Metal1 of a via
    # where the head has one. A supply column keeps Cnt.f, or Gat.d from the wider Activ of its other side.
    def pitch(column, gate):
        wn, wp, length = device(gate)
        if SEQUENCE[column][1] != "VSS":
            vias = any(via for *_, via in SEQUENCE[gate][2])
            return (via_side if vias else half) + r["M1_b"] + half
        plain = half + r["Cnt_f"] + length / 2
        other = device(2 * column - gate)
        if other and (other[0] > wn or other[1] > wp):
            return max(plain, end + r["Gat_d"] + length / 2)
        return plain

    found, position = [], 0.0
    for index, item in enumerate(SEQUENCE):
        previous = SEQUENCE[index - 1] if index else None
        if item == "|":
            found.append(None)
            continue
        if previous == "|":
            position += 2 * end + r["Act_b"]
        elif item[0] == "k" or (previous and previous[0] == "k"):
            position += r["Cnt_a"] / 2 + r["Cnt_d"] + r["Gat_b"] / 2
        elif item[0] == "g":
            position += pitch(index - 1, index)
        elif previous:
            position += pitch(index, index - 1)
        found.append(round(position, 3))
    return found


def flip_flop(cell, copy, schematic):
    """Draws one copy's master-slave flip-flop into the block cell, and returns the parent's x of each net's column and of the CLK head."""
    r, t = cell.rules, cell.track
    devices = flip_flop_devices(schematic, copy)
    half = r["Cnt_a"] / 2
    pad_half = half + r["Cnt_d"]
    end = cell.diffusion_end()
    top_head = cell.snap_down(r["ntap_bottom"] - r["Gat_d"] - pad_half)
    pmos_top = round(top_head - half - r["Cnt_e"], 3)
    nmos_bottom = r["nmos_bottom"]

    def level(track):
        return top_head if track == "top" else t(track)

    # COLUMNS
    x = flip_flop_columns(r, devices)
    length = x[-1] + 2 * end
    if length > cell.width - 2 * r["mos_side"] + 1e-9:
        raise ValueError(f"{NAME}: the flip-flop needs {length:.3f} um of Activ, more than its {cell.sites} sites hold")
    offset = cell.snap_down((cell.width - length) / 2) + end
    x = [None if value is None else round(value + offset, 3) for value in x]

    # ACTIV
    for index, item in enumerate(SEQUENCE):
        if item == "|" or item[0] != "g":
            continue
        wn, wp, length = devices[item[1]]
        left = x[index - 1] - end if SEQUENCE[index - 1][0] == "c" else x[index - 1]
        right = x[index + 1] + end if SEQUENCE[index + 1][0] == "c" else x[index + 1]
        nmos, pmos = (nmos_bottom, round(nmos_bottom + wn, 3)), (round(pmos_top - wp, 3), pmos_top)
        cell.activ(left, right, *nmos)
        cell.activ(left, right, *pmos)

    # GATES
    heads = {}
    for index, item in enumerate(SEQUENCE):
        if item == "|" or item[0] != "g":
            continue
        wn, wp, length = devices[item[1]]
        gx = x[index]
        low, high = nmos_bottom - r["Gat_c"], pmos_top + r["Gat_c"]
        cuts = {part: level(track) for part, track, *_ in item[2]}
        if "n" in cuts:
            cell.gate(gx, low, cuts["n"] + pad_half, length)
            cell.gate(gx, min(cuts["p"] - pad_half, pmos_top - wp - r["Gat_c"]), max(high, cuts["p"] + pad_half), length)
        else:
            cell.gate(gx, low, high, length)
        for part, track, net, via in item[2]:
            if via:
                cell.poly_contact(gx, level(track))
                via_m1(cell, gx, level(track), stretch=STRETCH[track])
            else:
                cell.head(gx, level(track))
            heads.setdefault(net, []).append((gx, track))

    # COLUMN METAL
    columns = {}
    for index, item in enumerate(SEQUENCE):
        if item == "|" or item[0] != "c":
            continue
        cx = x[index]
        around = [found for found in (gate_device(devices, index - 1), gate_device(devices, index + 1)) if found]
        wn, wp = max(found[0] for found in around), max(found[1] for found in around)
        n_contacts = cell.contacts(nmos_bottom + end, nmos_bottom + wn - end)
        p_contacts = cell.contacts(pmos_top - wp + end, pmos_top - end)
        cell.bar(cx, n_contacts)
        cell.bar(cx, p_contacts)
        if item[1] == "VSS":
            cell.m1(cx - half, r["ptap_contact_top"] - half, cx + half, min(n_contacts))
            cell.m1(cx - half, max(p_contacts), cx + half, r["ntap_contact_bottom"] + half)
        else:
            cell.m1(cx - half, min(n_contacts), cx + half, max(p_contacts))
            columns[item[1]] = cx

    # HEAD WIRES
    for index, item in enumerate(SEQUENCE):
        if item != "|" and item[0] == "g" and item[1] in HEAD_WIRES:
            gx, y, cx = x[index], t(item[2][0][1]), columns[HEAD_WIRES[item[1]]]
            cell.m1(min(gx, cx), y - half, max(gx, cx), y + half)

    # CLOCK BUSES
    for net, track in BUSES:
        y = level(track)
        via_m1(cell, columns[net], y)
        cell.m1(columns[net] - half, min(y, r["nmos_bottom"] + end), columns[net] + half, max(y, pmos_top - end))
        stops = [gx for gx, head_track in heads[net] if head_track == track] + [columns[net]]
        m2_path(cell, [(min(stops), y), (max(stops), y)])
        for stop in (min(stops), max(stops)):
            m2_pad(cell, stop, y, tall=False)

    places = {net: cell.place(cx) for net, cx in columns.items()}
    places["CLK"] = cell.place(heads["CLK"][0][0])
    return places


# CELL

def draw():
    schematic = sizes(HERE, NAME)
    rules = load()
    plan = [("delay_b", delay.SITES), ("flip_flop_b", FLIP_FLOP_SITES), ("voter", voter.SITES), ("flip_flop_a", FLIP_FLOP_SITES),
            ("gap", GAP_SITES), ("flip_flop_c", FLIP_FLOP_SITES), ("delay_c2", delay.SITES), ("delay_c1", delay.SITES)]
    starts, sites = {}, 0
    for name, width in plan:
        starts[name] = round(sites * rules["site_width"], 3)
        sites += width
    cell = Cell(NAME, sites, rules)
    r, t = rules, cell.track
    half = r["Cnt_a"] / 2
    via_side, via_end = r["V1_a"] / 2 + r["V1_c"], r["V1_a"] / 2 + r["V1_c1"]

    # BLOCKS
    # Copy b runs mirrored from the left into the voter, copies a and c from the right, with the gap between a and c.
    # The chain of copy c starts at the right edge, so that each delay element's Y meets the next block's input.
    delays = {}
    for name, copy, first, mirror in (("delay_b", "B", 0, True), ("delay_c1", "C", 0, False), ("delay_c2", "C", 4, False)):
        stages = [gate_line(schematic, f"{copy}D{first + stage}") for stage in range(4)]
        block = Block(cell, starts[name], delay.SITES, {"A": None, "Y": None}, mirror)
        delay.draw(block, stages)
        delays[name] = block
    majority = Block(cell, starts["voter"], voter.SITES, {"A": None, "B": None, "C": None, "Y": "Q"})
    voter.draw(majority, *gate_line(schematic, "V0"))
    flops = {}
    for copy, mirror in (("a", False), ("b", True), ("c", False)):
        block = Block(cell, starts[f"flip_flop_{copy}"], FLIP_FLOP_SITES, {}, mirror)
        flops[copy] = flip_flop(block, copy, schematic)

    # PLACES
    delay_a = {name: block.points["A"][0] for name, block in delays.items()}
    delay_y = {name: block.points["Y"][0] for name, block in delays.items()}
    left, gap = starts["voter"], starts["gap"]

    # D
    # D runs on Metal2 along track 1, under every bus, to both chains, to the data column of copy a and to its pin in the gap.
    d_pin = gap + cell.grid_x(0)
    m2_path(cell, [(delay_a["delay_b"], t(1)), (delay_a["delay_c1"], t(1))])
    for x, track in ((delay_a["delay_b"], 5), (delay_a["delay_c1"], 5), (flops["a"]["in"], 2), (d_pin, 3)):
        m2_path(cell, [(x, t(1)), (x, t(track))])
        m2_pad(cell, x, t(track))
        via_m1(cell, x, t(track), tall=track != 5)
    cell.m1(d_pin - via_side, t(3) - via_end, d_pin + via_side, t(8) + via_end, "D")
    cell.pin("D", d_pin, t(8))

    # CLK
    # CLK runs on track 5 through the flip-flops and steps up to track 6 over the voter, whose B pad takes track 5. The
    # steps stand one site inside the voter, so that Q's column stays free above track 5.
    clk_pin = gap + cell.grid_x(2)
    up, down = left + cell.grid_x(1), left + cell.grid_x(voter.SITES - 2)
    m2_path(cell, [(flops["b"]["CLK"], t(5)), (up, t(5)), (up, t(6)), (down, t(6)), (down, t(5)), (flops["c"]["CLK"], t(5))])
    for x in (flops["b"]["CLK"], flops["c"]["CLK"]):
        m2_pad(cell, x, t(5), tall=False)
    via_m1(cell, clk_pin, t(5))

    # The pin reaches track 8 over slave_c's bar and spans two sites there, so that it holds two via places with
    # nothing above them.
    cell.m1(clk_pin - via_side, t(2) - via_end, clk_pin + via_side, t(8) + via_side, "CLK")
    cell.m1(gap + cell.grid_x(1) - via_end, t(8) - via_side, clk_pin + via_end, t(8) + via_side, "CLK")
    cell.pin("CLK", clk_pin, t(3))

    # VOTER INPUTS
    # slave_b comes from the left and slave_a from the right on track 2, slave_c on track 7 from beyond the gap.
    # C takes its via at the voter's own access point. The vias on B and A sit left and right of the A drop's Metal2
    # and keep off the gate contacts under those pads.
    c_via = majority.points["C"]
    for copy, track, (x, y), tall in (("b", 2, (left + VOTER_VIAS["B"], t(5)), False), ("a", 2, (left + VOTER_VIAS["A"], t(4)), True),
                                      ("c", 7, c_via, True)):
        start = flops[copy]["slave"]
        via_m1(cell, start, t(track))
        m2_pad(cell, start, t(track), tall=False)
        m2_path(cell, [(start, t(track)), (x, t(track)), (x, y)])
        m2_pad(cell, x, y, tall=tall)
        via_m1(cell, x, y, tall=False)

    # DATA
    for name, copy in (("delay_b", "b"), ("delay_c2", "c")):
        cell.m1(min(delay_y[name], flops[copy]["in"]), t(4) - half, max(delay_y[name], flops[copy]["in"]), t(4) + half)

    # MID_C
    # The second element's A pad takes mid_c from the first element's Y bar on track 5 of Metal2.
    via_m1(cell, delay_a["delay_c2"], t(5), tall=False)
    via_m1(cell, delay_y["delay_c1"], t(5))
    m2_path(cell, [(delay_a["delay_c2"], t(5)), (delay_y["delay_c1"], t(5))])
    for x in (delay_a["delay_c2"], delay_y["delay_c1"]):
        m2_pad(cell, x, t(5), tall=False)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds")
