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


def drawn_layer(extraction, layout, cell, layers, key, required=True):
    """Layer of a KLayout extraction from the cell's drawn shapes, empty where an optional layer is not drawn."""
    index = layout.find_layer(*layers[key])
    if index is None:
        if required:
            raise MeasureError(f"{cell.name} has no {key} layer ({layers[key][0]}/{layers[key][1]})")
        return extraction.make_layer(key)
    return extraction.make_layer(index, key)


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


def least_area(shapes):
    """Area in um2 of the smallest merged polygon."""
    region = shapes.merged() if isinstance(shapes, db.Region) else region_of(shapes)
    areas = [polygon.area() for polygon in region.each()]
    if not areas:
        raise MeasureError("no shapes to measure an area of")
    return round(min(areas) * DBU * DBU, 8)


def least_enclosure(outer, inner, reach=REACH):
    """Least distance in um from the inner shapes to the edge of the outer ones around them.

    An inner shape that reaches past the outer edge is enclosed by 0.
    """
    outer = outer if isinstance(outer, db.Region) else region_of(outer)
    inner = inner if isinstance(inner, db.Region) else region_of(inner)
    if inner.is_empty():
        raise MeasureError("no inner shapes to measure an enclosure of")
    if not (inner - outer).is_empty():
        return 0.0
    return least_distance(outer.enclosing_check(inner, round(reach / DBU) + 1),
                          f"no inner shape lies within {reach} um of the outer edge")


def least_separation(first, second, reach=REACH):
    """Least distance in um between shapes of two layers; 0 where they touch or overlap."""
    first = first if isinstance(first, db.Region) else region_of(first)
    second = second if isinstance(second, db.Region) else region_of(second)
    if first.is_empty() or second.is_empty():
        raise MeasureError("no shapes on one side to measure a separation from")
    if not (first & second).is_empty() or first.interacting(second).count():
        return 0.0
    return least_distance(first.separation_check(second, round(reach / DBU) + 1),
                          f"no two shapes lie within {reach} um of each other")


def least_distance(pairs, nothing):
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        raise MeasureError(nothing)
    return round(min(distances) * DBU, 4)
