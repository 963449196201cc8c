import klayout.db as db

NWELL = (31, 0)
BOUNDARY = (189, 4)
METAL1 = (8, 0)
HEIGHT = 5.04
WIDTH = 4.8
DBU = 0.001


def box(x0, y0, x1, y1):
    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def write(path, wells, cells=3, boundary=True, top_well=None):
    """A block of len(wells) rows, each of cells abutted cells whose NWell spans wells[row] in the row's own um, N and
    FS in turn as a flow places them. top_well adds an NWell box in um to the top cell itself."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("block")
    for row, well in enumerate(wells):
        cell = layout.create_cell(f"row{row}_cell")
        if boundary:
            cell.shapes(layout.layer(*BOUNDARY)).insert(box(0, 0, WIDTH, HEIGHT))
        cell.shapes(layout.layer(*METAL1)).insert(box(0, -0.24, WIDTH, 0.24))
        if well is not None:
            cell.shapes(layout.layer(*NWELL)).insert(box(-0.24, well[0], WIDTH + 0.24, well[1]))
        for column in range(cells):
            if row % 2:
                place = db.Trans(db.Trans.M0, round(column * WIDTH / DBU), round((row + 1) * HEIGHT / DBU))
            else:
                place = db.Trans(round(column * WIDTH / DBU), round(row * HEIGHT / DBU))
            top.insert(db.CellInstArray(cell.cell_index(), place))
    if top_well is not None:
        top.shapes(layout.layer(*NWELL)).insert(box(*top_well))
    layout.write(str(path))
    return path
