# ------------------------------------------------------------------------------
# writer.py   template shapes, pins and the GDS file
# ------------------------------------------------------------------------------

import datetime

import gdstk

# fixed timestamp, so a rebuilt GDS is byte for byte the same
EPOCH = datetime.datetime(2000, 1, 1)


def template_boxes(row, width):
    """Rails, taps, implant, well and boundary of a cell width steps wide."""
    template = row.template
    width_um = row.um(width)
    boxes = []

    def add(layer, shapes, net=None):
        for box in shapes:
            edges = [row.units(value, f"{layer} of the row template") for value in (box.x0, box.y0, box.x1, box.y1)]
            boxes.append((layer, *edges, net))

    for net, box in template.rails(width_um).items():
        add("Metal1", [box], net)
    add("Activ", template.taps(width_um).values())
    add("Cont", template.tap_contacts(width_um))
    add("pSD", template.psd(width_um))
    add("NWell", [template.nwell(width_um)])
    add("prBoundary", [template.boundary(width_um)])
    return boxes


def write(name, row, boxes, labels, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        number, datatype = row.layers[layer]
        top.add(gdstk.rectangle((row.um(x0), row.um(y0)), (row.um(x1), row.um(y1)), layer=number, datatype=datatype))
    number, datatype = row.layers["Metal1.text"]
    for text, x, y in labels:
        top.add(gdstk.Label(text, (row.um(x), row.um(y)), layer=number, texttype=datatype))
    library.write_gds(str(path), timestamp=EPOCH)
