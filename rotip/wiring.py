"""Rectangles, via arrays and port labels."""

import klayout.db as db

from rotip import tech
from rotip.primitive import Port
from rotip.tech import RULES, um

GRID = 5

VIAS = {
    # cut layer: (lower metal, upper metal, size, space, lower enclosure, upper enclosure)
    "Cont": (None, "Metal1", RULES["Cnt.a"], RULES["Cnt.b"], 0.0, 0.0),
    "Via1": ("Metal1", "Metal2", RULES["V1.a"], RULES["V1.b"], RULES["V1.c"], RULES["V1.c"]),
    "Via2": ("Metal2", "Metal3", RULES["V2.a"], RULES["V2.b"], RULES["V2.c"], RULES["V2.c"]),
    "Via3": ("Metal3", "Metal4", RULES["V3.a"], RULES["V3.b"], RULES["V3.c"], RULES["V3.c"]),
}


def rect(cell, name, box):
    cell.shapes(tech.layer(cell.layout(), name)).insert(box)
    return box


def cut_array(cell, cut, box, pitch=None):
    """Fill box with as many cuts as fit, centred; returns the cut count."""
    size = um(VIAS[cut][2])
    space = um(VIAS[cut][3])
    step = max(size + space, um(pitch) if pitch else 0)
    columns = max(0, (box.width() - size) // step + 1)
    rows = max(0, (box.height() - size) // step + 1)
    if columns == 0 or rows == 0:
        raise ValueError(f"{cut} of {VIAS[cut][2]} um does not fit in {box}")
    # centred, then down onto the kit's 5 nm grid
    x0 = (box.left + (box.width() - (columns - 1) * step - size) // 2) // GRID * GRID
    y0 = (box.bottom + (box.height() - (rows - 1) * step - size) // 2) // GRID * GRID
    shapes = cell.shapes(tech.layer(cell.layout(), cut))
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * step
            y = y0 + row * step
            shapes.insert(db.Box(x, y, x + size, y + size))
    return columns * rows


def via(cell, cut, box):
    """Cuts in box, with the metals above and below enclosing them."""
    lower, upper, _, _, lower_enclosure, upper_enclosure = VIAS[cut]
    count = cut_array(cell, cut, box)
    if lower:
        rect(cell, lower, box.enlarged(um(lower_enclosure), um(lower_enclosure)))
    rect(cell, upper, box.enlarged(um(upper_enclosure), um(upper_enclosure)))
    return count


def label(cell, net, metal, box):
    """A port: pin shape and text on the metal, in this cell."""
    layout = cell.layout()
    cell.shapes(tech.layer(layout, f"{metal}.pin")).insert(box)
    centre = box.center()
    cell.shapes(tech.layer(layout, f"{metal}.text")).insert(db.Text(net, db.Trans(centre.x, centre.y)))
    return Port(net, metal, box)
