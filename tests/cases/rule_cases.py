# Layouts for the rule check tests

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "TopMetal2": (134, 0),
}


def n_plus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("nSD", (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def wide_pair(layer, x, y, width, space, neighbour_width, run):
    return [
        (layer, (x, y, x + width, y + run)),
        (layer, (x + width + space, y, x + width + space + neighbour_width, y + run)),
    ]


def write(path, top_shapes, device_shapes=(), device_origins=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)

    # Draw the top-level shapes
    for layer, box in top_shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))

    # Place the device cell so that the check has to flatten
    if device_shapes:
        device = layout.create_cell("device")
        for layer, box in device_shapes:
            device.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        for x, y in device_origins:
            top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))

    layout.write(str(path))
    return path


def one_of_each(folder):
    shapes = tie(27, 0, 29, 2)
    shapes += wide_pair("Metal1", 0, 100, 0.5, 0.20, 0.2, 2)
    shapes += wide_pair("Metal2", 100, 100, 0.5, 0.23, 0.2, 2)
    shapes += wide_pair("Metal3", 200, 100, 12, 0.5, 0.5, 12)
    shapes += wide_pair("TopMetal2", 300, 100, 6, 4, 2, 60)
    return write(folder / "one_of_each.gds", shapes, n_plus(0, 0, 2, 2), [(0, 0)])


def at_limits(folder):
    # Place the tie so that the far side of the N+ area is 19 um away
    shapes = n_plus(0, 0, 1, 2) + tie(19, 0, 21, 2)
    shapes += wide_pair("Metal1", 0, 100, 0.5, 0.22, 0.2, 2)
    shapes += wide_pair("Metal2", 100, 100, 0.5, 0.24, 0.2, 2)
    shapes += wide_pair("Metal3", 200, 100, 12, 0.6, 0.5, 12)
    shapes += wide_pair("TopMetal2", 300, 100, 6, 5, 2, 60)
    return write(folder / "at_limits.gds", shapes)


def far_end(folder):
    # Reach only the near end of a long N+ strip
    shapes = n_plus(0, 0, 30, 1) + tie(-3, 0, -1, 1)
    return write(folder / "far_end.gds", shapes)


def clean(folder):
    # Draw a well tap, narrow and short-run metal and runs of exactly the limit
    shapes = [("NWell", (50, 0, 60, 10))] + n_plus(52, 2, 58, 8)
    shapes += wide_pair("Metal1", 0, 100, 0.2, 0.18, 0.2, 10)
    shapes += [("Metal2", (100, 100, 100.5, 110)), ("Metal2", (100.71, 104, 100.91, 105))]
    shapes += wide_pair("Metal3", 200, 100, 12, 0.5, 0.5, 10)
    shapes += wide_pair("TopMetal2", 300, 100, 6, 4, 2, 50)

    # Place two transistor-like N+ areas with their ties
    device = n_plus(0, 0, 4, 2) + tie(6, 0, 8, 2)
    return write(folder / "clean.gds", shapes, device, [(0, 0), (0, 40)])
