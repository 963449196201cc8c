import sys
from pathlib import Path

from fidra.cdl import size
from fidra.layout import Cell

NAME = "fidra_celem_1"
HERE = Path(__file__).resolve().parent


def draw():
    cell = Cell(NAME, 10)
    r, t = cell.rules, cell.track
    schematic = HERE / f"{NAME}.cdl"
    wn, length = size(schematic, NAME, "MN0")
    wp, _ = size(schematic, NAME, "MP0")
    keeper_n, _ = size(schematic, NAME, "MN2")
    keeper_p, _ = size(schematic, NAME, "MP2")
    half = r["Cnt_a"] / 2
    endcap = half + r["M1_c1"]
    pin_half = r["V1_a"] / 2 + r["V1_c"]
    end = cell.diffusion_end()

    # ROWS
    # The keeper and its inverter sit in narrow rows against the outer edges of the wide ones, so that tracks 3 to 6 stay free above them.
    nmos_top = t(4) - half - r["Cnt_e"]
    pmos_bottom = t(5) + half + r["Cnt_e"]
    nmos, pmos = (nmos_top - wn, nmos_top), (pmos_bottom, pmos_bottom + wp)
    narrow_n = (nmos[0], nmos[0] + keeper_n)
    narrow_p = (pmos[1] - keeper_p, pmos[1])
    low = t(2)
    high = round((narrow_p[0] + narrow_p[1]) / 2, 3)
    if low + half + r["Cnt_c"] > narrow_n[1] + 1e-9:
        raise ValueError(f"{NAME}: the narrow NMOS row is too narrow for a contact on track 2")
    top_head = pmos[1] + r["Cnt_e"] + half

    # COLUMNS
    # A gate beside a wide-to-narrow step keeps Gat.d to the wide Activ, so it and everything after it move right.
    x = cell.columns("cgcgc|cgcgcgcgcgc", lengths=[length] * 7)
    step = max(0.0, r["Cnt_c"] + r["Gat_d"] - r["Cnt_f"])
    for first in (3, 10):
        x[first:] = [round(value + step, 3) for value in x[first:]]
    c0, g0, c1, g1, c2, c3, g2, c4, g3, c5, g4, c6, g5, c7, g6, c8 = x

    for rows in (nmos, pmos):
        cell.activ(c0 - end, c1 + end, *rows)
        cell.activ(c3 - end, c5 + end, *rows)
    for rows in (narrow_n, narrow_p):
        cell.activ(c1 - end, c2 + end, *rows)
        cell.activ(c5 - end, c8 + end, *rows)
    bottom, top = nmos[0] - r["Gat_c"], pmos[1] + r["Gat_c"]
    for gx in (g0, g1, g3, g4, g6):
        cell.gate(gx, bottom, top, length)
    for gx in (g2, g5):
        cell.gate(gx, bottom, top_head + half + r["Cnt_d"], length)

    # SUPPLIES
    for column, n_contact, p_contact in ((c1, low, high), (c3, low, t(7)), (c7, low, high)):
        cell.bar(column, [n_contact])
        cell.m1(column - half, r["ptap_contact_top"] - half, column + half, n_contact)
        cell.bar(column, [p_contact])
        cell.m1(column - half, p_contact, column + half, r["ntap_contact_bottom"] + half)

    # Y
    cell.bar(c0, [t(2), t(3), t(6), t(7)], net="Y")
    cell.m1(cell.grid_x(0) - pin_half, t(2) - endcap, max(c0 + half, cell.grid_x(0) + pin_half), t(7) + endcap, net="Y")
    cell.pin("Y", cell.grid_x(0), t(4))

    # STORE
    # store crosses between the rows on Metal2, under which hold and B run on tracks 4 and 5.
    jumper = cell.grid_x(5)
    cell.bar(c5, [t(3)])
    cell.bar(c5, [t(6)])
    cell.via_pad(jumper, t(3), right=c5 + half)
    cell.via_pad(jumper, t(6), right=c5 + half)
    cell.m2_jumper(jumper, t(3), t(6))
    output_head = cell.snap_up(max(g0, max(c0 + half, cell.grid_x(0) + pin_half) + r["M1_b"] + half))
    keeper_head = cell.snap_up(max(g1, output_head + 2 * (half + r["Cnt_d"]) + r["Gat_b"]))
    cell.head(output_head, t(5))
    cell.head(keeper_head, t(5))
    cell.m1(output_head, t(5) - half, keeper_head, t(5) + half)
    cell.m1(keeper_head - half, t(5), keeper_head + half, t(6) + half)
    cell.m1(keeper_head - half, t(6) - half, jumper, t(6) + half)

    # HOLD
    # hold crosses between the rows on Metal2 too, over the store wire on track 6.
    hold_jumper = cell.grid_x(2)
    cell.bar(c2, [low])
    cell.m1(c2 - half, low, c2 + half, t(4))
    cell.bar(c2, [high])
    cell.via_pad(hold_jumper, t(4), right=c2 + half)
    cell.via_pad(hold_jumper, high, right=c2 + half)
    # The upper pad meets hold's Metal1 only through Metal2, so it is drawn tall enough for M1.d.
    pad_left = hold_jumper - r["V1_a"] / 2 - r["V1_c1"]
    pad_half = cell.snap_up(r["M1_d"] / (c2 + half - pad_left) / 2)
    cell.m1(pad_left, high - pad_half, c2 + half, high + pad_half)
    cell.m2_jumper(hold_jumper, t(4), high)
    cell.head(g4, t(4))
    cell.m1(hold_jumper, t(4) - half, g4, t(4) + half)

    # N2 AND P2
    for column in (c6, c8):
        cell.bar(column, [low])
        cell.m1(column - half, low, column + half, t(3) + half)
        cell.bar(column, [high])
        cell.m1(column - half, t(6) - half, column + half, high)
    cell.m1(c6 - half, t(3) - half, c8 + half, t(3) + half)
    cell.m1(c6 - half, t(6) - half, c8 + half, t(6) + half)

    # A ABOVE THE PMOS ROW
    left_head = cell.snap_up(max(g2, c3 + half + r["M1_b"] + half))
    right_head = cell.snap_down(min(g5, c7 - half - r["M1_b"] - half))
    cell.head(left_head, top_head, net="A")
    cell.head(right_head, top_head, net="A")
    cell.m1(left_head, top_head - half, right_head, top_head + half, net="A")
    access = cell.grid_x(5)
    cell.m1(access - r["V1_a"] / 2 - r["V1_c1"], t(8) - pin_half, access + r["V1_a"] / 2 + r["V1_c1"], top_head, net="A")
    cell.pin("A", access, t(8))

    # A ON TRACK 4
    # The top of the cell holds no second via place, so A's right gate gets a head between the rows too. The two Metal1
    # pieces of A join through the gate line. The pad spans two sites for M1.d.
    cell.head(g5, t(4), net="A")
    cell.access(cell.grid_x(8), t(4), net="A", left=g5 - half)

    # B ON TRACK 5
    cell.head(g3, t(5), net="B")
    cell.head(g6, t(5), net="B")
    cell.m1(g3, t(5) - half, g6, t(5) + half, net="B")
    cell.access(cell.grid_x(6), t(5), net="B")
    cell.access(cell.grid_x(7), t(5), net="B")
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds")
