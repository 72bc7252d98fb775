import klayout.db as db

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, snap(x), snap(y)))


def cuts(cell, name, size, space, x1, y1, x2, y2):
    """Fill a rectangle with a centred array of square cuts."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            box(cell, name, x, y, x + size, y + size)


def tap(cell, kind, x1, y1, x2, y2):
    """A p-tap (vss) or n-tap (vdd) strip with contacts up to met1."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(cell, "licon", 0.17, 0.17, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    box(cell, "li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    cuts(cell, "mcon", 0.17, 0.19, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    box(cell, "m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
