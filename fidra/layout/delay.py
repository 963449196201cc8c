import math

SITES = 9


def draw(cell, stages):
    """Draws the delay element into cell, which may be a placed block of a larger cell.

    stages gives the (N width, P width, length) of each stage, from A to Y."""
    r, t = cell.rules, cell.track
    wn, wp, lengths = zip(*stages)
    half = r["Cnt_a"] / 2
    endcap = half + r["M1_c1"]
    pad_half = half + r["Cnt_d"]
    pin_half = r["V1_a"] / 2 + r["V1_c"]
    pin_long = r["V1_a"] / 2 + r["V1_c1"]
    end = cell.diffusion_end()

    # ROWS
    # The NMOS rows sit on the template's lowest edge, so that the supply contacts stay clear of the wires on track 4.
    # The PMOS rows start one gate head above track 5.
    nmos_bottom = r["nmos_bottom"]
    pmos_bottom = t(5) + half + r["Cnt_e"]
    nmos = [(nmos_bottom, round(nmos_bottom + width, 3)) for width in wn]
    pmos = [(pmos_bottom, round(pmos_bottom + width, 3)) for width in wp]
    if max(top for _, top in nmos) > t(4) - half - r["Cnt_e"] + 1e-9 or max(top for _, top in pmos) > r["pmos_top"] + 1e-9:
        raise ValueError(f"{cell.name}: the devices do not fit their rows")

    # COLUMNS
    # The stages run right to left, so that Y is the first column and its pin sits on the cell's first site.
    # Two islands of two stages each share a supply column: stages 3 and 2 on the left, 1 and 0 on the right.
    x = cell.columns("cgcgc|cgcgc", lengths=[lengths[3], lengths[2], lengths[1], lengths[0]])

    def shift(first, distance):
        x[first:] = [round(value + distance, 3) for value in x[first:]]

    # A gate beside a wide-to-narrow step keeps Gat.d to the wide Activ, so it and everything after it move right.
    step = max(0.0, r["Cnt_c"] + r["Gat_d"] - r["Cnt_f"])
    for supply_index, left_stage, right_stage in ((2, 3, 2), (7, 1, 0)):
        if wn[left_stage] > wn[right_stage] or wp[left_stage] > wp[right_stage]:
            shift(supply_index + 1, step)
        if wn[right_stage] > wn[left_stage] or wp[right_stage] > wp[left_stage]:
            shift(supply_index, step)

    # The heads of stages 3 and 1 sit on track 4 right of their gates and keep Gat.b to the next gate line.
    pin_right = max(x[0] + half, cell.grid_x(0) + pin_half)
    third_head = cell.snap_up(pin_right + r["M1_b"] + half)
    shift(3, max(0.0, third_head + pad_half + r["Gat_b"] + lengths[2] / 2 - x[3]))
    first_head = cell.snap_up(x[5] + half + r["M1_b"] + half)
    shift(8, max(0.0, first_head + pad_half + r["Gat_b"] + lengths[0] / 2 - x[8]))

    # The A head on gate 0 keeps M1.b to the d1 bar, which a short first gate would bring too close.
    shift(9, max(0.0, x[8] + 2 * half + r["M1_b"] - x[9]))
    output, g3, left_supply, g2, d3, d2, g1, right_supply, g0, d1 = x
    if d1 + end > cell.width - r["mos_side"] + 1e-9:
        raise ValueError(f"{cell.name}: the columns need more than {cell.sites} sites")
    if third_head - pad_half > g3 + lengths[3] / 2 or first_head - pad_half > g1 + lengths[1] / 2:
        raise ValueError(f"{cell.name}: a gate head misses its gate")

    stages = [(right_supply, d1), (d2, right_supply), (left_supply, d3), (output, left_supply)]
    for stage, (left, right) in enumerate(stages):
        cell.activ(left - end, right + end, *nmos[stage])
        cell.activ(left - end, right + end, *pmos[stage])

    # GATES
    # Stage 2 is contacted above the PMOS row, as high as Gat.d to the ntap1 strip lets its head go.
    top_head = cell.snap_down(r["ntap_bottom"] - r["Gat_d"] - pad_half)
    if top_head - half - r["Cnt_e"] < pmos[2][1] - 1e-9:
        raise ValueError(f"{cell.name}: no room for the head of stage 2 above its PMOS row")
    for stage, gx in enumerate((g0, g1, g2, g3)):
        top = top_head if stage == 2 else pmos[stage][1] + r["Gat_c"]
        cell.gate(gx, nmos[stage][0] - r["Gat_c"], top, lengths[stage])

    # SUPPLIES
    # Their Metal1 keeps M1.b below the heads on track 4 and above the A pad on track 5, which cross the columns.
    n_high = t(4) - 2 * endcap - r["M1_b"]
    p_low = t(5) + pin_half + r["M1_b"] + endcap
    for column, left_stage, right_stage in ((left_supply, 3, 2), (right_supply, 1, 0)):
        n_top = max(nmos[left_stage][1], nmos[right_stage][1])
        p_top = max(pmos[left_stage][1], pmos[right_stage][1])
        n_contacts = cell.contacts(nmos_bottom + end, min(n_top - end, n_high))
        p_contacts = cell.contacts(max(pmos_bottom + end, p_low), p_top - end)
        cell.bar(column, n_contacts)
        cell.m1(column - half, r["ptap_contact_top"] - half, column + half, min(n_contacts))
        cell.bar(column, p_contacts)
        cell.m1(column - half, max(p_contacts), column + half, r["ntap_contact_bottom"] + half)

    def drains(stage):
        return [y for bottom, top in (nmos[stage], pmos[stage]) for y in cell.contacts(bottom + end, top - end)]

    # Y
    output_drains = drains(3)
    cell.bar(output, output_drains, net="Y")
    cell.m1(cell.grid_x(0) - pin_half, min(output_drains) - endcap, pin_right, max(output_drains) + endcap, net="Y")
    cell.pin("Y", cell.grid_x(0), t(4))

    # D3 ON TRACK 4
    cell.bar(d3, drains(2))
    cell.head(third_head, t(4))
    cell.m1(third_head, t(4) - half, d3, t(4) + half)

    # D2 ABOVE THE PMOS ROW
    d2_drains = drains(1)
    cell.bar(d2, d2_drains)
    cell.m1(d2 - half, max(d2_drains), d2 + half, top_head + half)
    cell.poly_contact(g2, top_head)
    cell.m1(g2 - endcap, top_head - half, d2 + half, top_head + half)

    # D1 ON TRACK 4
    cell.bar(d1, drains(0))
    cell.head(first_head, t(4))
    cell.m1(first_head, t(4) - half, d1, t(4) + half)

    # A ON TRACK 5
    # The via takes the last site whose pad still ends within the head's Metal1. The pad reaches one site further left
    # over stage 1's gate, so that A holds a second via place.
    access = cell.grid_x(math.floor(round((g0 + half - pin_long) / r["site_width"] - 0.5, 6)))
    second = round(access - r["site_width"], 3)
    if second - pin_long < d2 + half + r["M1_b"] - 1e-9:
        raise ValueError(f"{cell.name}: the A pad at {second} comes closer than M1.b to the d2 bar")
    cell.head(g0, t(5), net="A")
    cell.m1(second - pin_long, t(5) - pin_half, g0, t(5) + pin_half, net="A")
    cell.pin("A", access, t(5))

