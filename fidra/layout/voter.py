import math

SITES = 8


def draw(cell, wn, wp, length):
    """Draws the voter into cell, which may be a placed block of a larger cell.

    Every NMOS is wn wide, every PMOS wp wide and every gate length long."""
    r, t = cell.rules, cell.track
    half_cut = r["Cnt_a"] / 2
    endcap = half_cut + r["M1_c1"]

    # ROWS
    # Gate heads sit on track 4 and 5 between the rows and above the PMOS row for C.
    nmos_top = t(4) - half_cut - r["Cnt_e"]
    pmos_bottom = t(5) + half_cut + r["Cnt_e"]
    nmos = (nmos_top - wn, nmos_top)
    pmos = (pmos_bottom, pmos_bottom + wp)
    top_head = pmos[1] + r["Cnt_e"] + half_cut

    x = cell.columns("cgcgcgcgcgcgc", lengths=[length] * 6)
    c, g = x[0::2], x[1::2]
    left, right = c[0] - cell.diffusion_end(), c[-1] + cell.diffusion_end()
    cell.activ(left, right, *nmos)
    cell.activ(left, right, *pmos)
    for index, gx in enumerate(g):
        top = top_head + half_cut + r["Cnt_d"] if index == 3 else pmos[1] + r["Gat_c"]
        cell.gate(gx, nmos[0] - r["Gat_c"], top, length)

    # SUPPLIES
    for column in (c[1], c[5]):
        cell.contact(column, t(2))
        cell.m1(column - half_cut, r["ptap_contact_top"] - half_cut, column + half_cut, t(2) + endcap)
        cell.contact(column, t(7))
        cell.m1(column - half_cut, t(7) - endcap, column + half_cut, r["ntap_contact_bottom"] + half_cut)

    # Y
    for y in (t(2), t(3), t(6), t(7)):
        cell.contact(c[0], y)
    # The pad reaches a via's endcap above track 7, so that Y holds a via place there too.
    pin_half = r["V1_a"] / 2 + r["V1_c"]
    top = max(t(7) + endcap, t(7) + r["V1_a"] / 2 + r["V1_c1"])
    cell.m1(cell.grid_x(0) - pin_half, t(2) - endcap, max(c[0] + half_cut, cell.grid_x(0) + pin_half), top, net="Y")
    cell.pin("Y", c[0], t(4))

    # X
    # x crosses between the rows over the supply column c1, which is contacted only on tracks 2 and 7.
    for y in (t(3), t(6)):
        cell.contact(c[3], y)
        cell.m1(c[1] - half_cut, y - half_cut, c[3] + endcap, y + half_cut)
    cell.m1(c[1] - half_cut, t(3) - half_cut, c[1] + half_cut, t(6) + half_cut)
    head = g[1] - length / 2 - r["Gat_b"] - half_cut - r["Cnt_d"]
    cell.poly_contact(head, t(4))
    cell.m1(head - half_cut, t(4) - endcap, c[1] + half_cut, t(4) + endcap)

    # N2 AND P2
    for y in (t(3), t(6)):
        cell.contact(c[4], y)
        cell.contact(c[6], y)
        cell.m1(c[4] - endcap, y - half_cut, c[6] + endcap, y + half_cut)

    # A ON TRACK 4
    first = c[1] + half_cut + r["M1_b"] + half_cut
    cell.poly_contact(first, t(4))
    cell.poly_contact(g[4], t(4))
    cell.m1(first - half_cut, t(4) - endcap, first + half_cut, t(4) + endcap, net="A")
    cell.m1(first - half_cut, t(4) - pin_half, g[4] + endcap, t(4) + pin_half, net="A")
    cell.pin("A", cell.grid_x(3), t(4))

    # B ON TRACK 5
    # The head moves right to keep Gat.b to the A head diagonally below it.
    pad = r["Cnt_a"] + 2 * r["Cnt_d"]
    rise = t(5) - t(4) - pad
    second = cell.snap_up(first + pad + math.sqrt(max(r["Gat_b"] ** 2 - rise ** 2, 0)))
    second = max(second, g[2])
    cell.poly_contact(second, t(5))
    cell.poly_contact(g[5], t(5))
    cell.m1(second - endcap, t(5) - pin_half, g[5] + endcap, t(5) + pin_half, net="B")
    cell.pin("B", cell.grid_x(4), t(5))

    # C ABOVE THE PMOS ROW
    # The pad on track 8 spans two sites, so that C holds two via places.
    cell.poly_contact(g[3], top_head)
    access = cell.grid_x(4)
    pin_long = r["V1_a"] / 2 + r["V1_c1"]
    cell.m1(g[3] - half_cut, top_head - endcap, g[3] + half_cut, top_head + endcap, net="C")
    cell.m1(g[3] - half_cut, t(8) - pin_half, access + pin_long, top_head, net="C")
    cell.m1(cell.grid_x(3) - pin_long, t(8) - pin_half, access + pin_long, t(8) + pin_half, net="C")
    cell.pin("C", access, t(8))

