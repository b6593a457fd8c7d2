# ------------------------------------------------------------------------------
# measure.py   distances between drawn shapes, from a GDS
# ------------------------------------------------------------------------------

import klayout.db as db

DBU = 0.001
REACH = 1.0


class MeasureError(Exception):
    pass


def read_cell(gds, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MeasureError(f"{gds} can't be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{gds} has no cell {cell_name}")
    return layout, cell


def shapes_on(gds, cell_name, layer):
    """Merged shapes of one layer in a cell, in a 1 nm grid."""
    layout, cell = read_cell(gds, cell_name)
    index = layout.find_layer(*layer)
    if index is None:
        raise MeasureError(f"{gds} has no shapes on layer {layer[0]}/{layer[1]}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise MeasureError(f"{gds} has a database unit of {layout.dbu} um, not {DBU}")
    return db.Region(cell.begin_shapes_rec(index)).merged()


def region_of(boxes):
    region = db.Region()
    for x0, y0, x1, y1 in boxes:
        region.insert(db.DBox(x0, y0, x1, y1).to_itype(DBU))
    return region.merged()


def least_gap(shapes, reach=REACH):
    """Least space or notch in um, between boxes or within a region, up to reach."""
    region = shapes if isinstance(shapes, db.Region) else region_of(shapes)
    pairs = region.space_check(round(reach / DBU) + 1)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        raise MeasureError(f"no two edges lie within {reach} um of each other")
    return round(min(distances) * DBU, 4)
