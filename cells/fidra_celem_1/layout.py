import math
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
    keeper, _ = size(schematic, NAME, "MN4")
    _, feedback = size(schematic, NAME, "MN5")
    half = r["Cnt_a"] / 2
    endcap = half + r["M1_c1"]
    clear = r["Cnt_a"] + r["M1_b"]
    via_half = r["V1_a"] / 2
    pad = r["Cnt_a"] + 2 * r["Cnt_d"]

    # ROWS
    # Inverters and the stack are wide; the keeper rows are narrow, on tracks 2 and 7 so that the gap stays free.
    nmos_top = t(4) - half - r["Cnt_e"]
    pmos_bottom = t(5) + half + r["Cnt_e"]
    nmos, pmos = (nmos_top - wn, nmos_top), (pmos_bottom, pmos_bottom + wp)
    keeper_n = (t(2) - half - r["Cnt_c"], t(2) - half - r["Cnt_c"] + keeper)
    keeper_p = (t(7) + half + r["Cnt_c"] - keeper, t(7) + half + r["Cnt_c"])
    top_head = pmos[1] + r["Cnt_e"] + half

    x = cell.columns("cgc|cgcgcgcgcgc", lengths=[length] * 4 + [feedback, length])
    c0, g0, c1, c2, g1, c3, g2, c4, g3, c5, g4, c6, g5, c7 = x
    end = cell.diffusion_end()
    notch = g3 + length / 2 + r["Act_c"]
    for rows in (nmos, pmos):
        cell.activ(c0 - end, c1 + end, *rows)
        cell.activ(c2 - end, notch, *rows)
    cell.activ(c5 - end, c7 + end, *keeper_n)
    cell.activ(c5 - end, c7 + end, *keeper_p)
    for gx in (g0, g2, g3):
        cell.gate(gx, nmos[0] - r["Gat_c"], pmos[1] + r["Gat_c"], length)
    cell.gate(g1, nmos[0] - r["Gat_c"], top_head + half + r["Cnt_d"], length)
    cell.gate(g4, keeper_n[0] - r["Gat_c"], keeper_p[1] + r["Gat_c"], feedback)
    cell.gate(g5, keeper_n[0] - r["Gat_c"], keeper_p[1] + r["Gat_c"], length)

    # SUPPLIES
    for column in (c1, c3, c6):
        cell.bar(column, [t(2)])
        cell.m1(column - half, r["ptap_contact_top"] - half, column + half, t(2))
        cell.bar(column, [t(7)])
        cell.m1(column - half, t(7), column + half, r["ntap_contact_bottom"] + half)

    # BN
    cell.bar(c0, [t(2), t(3), t(6), t(7)])
    bn_head = c5 - clear
    cell.head(bn_head, t(5))
    cell.m1(c0 - half, t(5) - half, bn_head + half, t(5) + half)

    # B
    b_head = c0 + clear
    cell.head(b_head, t(4), net="B")
    cell.access(cell.grid_x(1), t(4), net="B", left=b_head, right=c2 - via_half - r["V1_c1"] - r["M1_b"])

    # AN
    # an crosses between the rows on Metal2, under which bn runs on track 5.
    rise = t(5) - t(4) - pad
    an_head = cell.snap_down(min(g2, bn_head - pad - math.sqrt(max(r["Gat_b"] ** 2 - rise ** 2, 0))))
    # The jumper sits on a Metal2 track, so that it blocks one track of the router's.
    track = cell.grid_x(3)
    cell.bar(c2, [t(2), t(3)])
    cell.m1(c2 - half, t(3), c2 + half, t(4))
    cell.head(an_head, t(4))
    cell.via_pad(track, t(4), left=c2 - half, right=an_head + half)
    cell.bar(c2, [t(6), t(7)])
    cell.via_pad(track, t(6), left=c2 - half)
    cell.m2_jumper(track, t(4), t(6))

    # A ABOVE THE PMOS ROW
    a_head = c3 - clear
    access = cell.grid_x(2)
    cell.head(a_head, top_head, net="A")
    cell.m1(access - via_half - r["V1_c1"], t(8) - via_half - r["V1_c"], a_head + half, top_head, net="A")
    cell.pin("A", access, t(8))

    # Y
    y_head = c7 - clear
    cell.bar(c5, [t(2), t(7)], net="Y")
    cell.head(y_head, t(4), net="Y")
    cell.m1(c5, t(4) - half, y_head, t(4) + half, net="Y")
    cell.access(cell.grid_x(6), t(4), net="Y", left=c5 - half)

    # YN
    cell.bar(c7, [t(2), t(7)])
    cell.head(g4, t(5))
    cell.m1(g4, t(5) - half, c7, t(5) + half)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds")
