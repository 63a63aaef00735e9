"""Closed tap rings: p+ on the substrate, or n+ inside an n-well."""

import klayout.db as db

from rotip import tech, wiring
from rotip.primitive import Port, Primitive
from rotip.tech import RULES, um

WIDTH = 0.3
CONTACT_PITCH = 0.5

# spacing of the ring's active area to what it encloses
CLEARANCE = {
    "ThickGateOx": RULES["TGO.b"],
    "pSD": RULES["pSD.d1"],
    "Activ": RULES["Act.b"],
    "GatPoly": 0.07,
    "Metal1": RULES["M1.e"],
}


def clearance_box(cell, substrate=False):
    """The box that a ring must keep outside of, from what cell draws."""
    layout = cell.layout()
    box = db.Box()
    rules = dict(CLEARANCE)
    if substrate:
        rules["NWell"] = RULES["NW.f"]
    for name, space in rules.items():
        region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
        if not region.is_empty():
            box += region.bbox().enlarged(um(space), um(space))
    if box.empty():
        raise ValueError(f"{cell.name} draws nothing for a ring to enclose")
    return box


def bars(inner, width):
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def guard_ring(layout, inner, kind, net, name=None, width=WIDTH, pitch=CONTACT_PITCH, across=()):
    """A ring just outside inner; kind 'p' ties the substrate, 'n' an n-well it draws.

    across gives the centre heights of further bars that join the two sides,
    for taps between rows that the latch-up distance needs.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind must be 'p' or 'n', got {kind!r}")
    cell = layout.create_cell(name or f"ring_{kind}_{net}")
    size = um(width)
    enclosure = um(RULES["Cnt.c"])
    middle = [db.Box(inner.left, centre - size // 2, inner.right, centre - size // 2 + size) for centre in across]
    for bar in middle:
        if not inner.contains(bar.p1) or not inner.contains(bar.p2):
            raise ValueError(f"bar {bar} does not lie across {inner}")
    for index, bar in enumerate(bars(inner, size) + middle):
        wiring.rect(cell, "Activ", bar)
        wiring.rect(cell, "Metal1", bar)
        along = bar.enlarged(-enclosure, -enclosure)
        if index in (2, 3):
            # side bars stop short of the corners, where the end bars' contacts sit
            along = along.enlarged(0, -(enclosure + um(RULES["Cnt.b"])))
        elif index > 3:
            along = along.enlarged(-(enclosure + um(RULES["Cnt.b"])), 0)
        wiring.cut_array(cell, "Cont", along, pitch)
    outer = inner.enlarged(size, size)
    if kind == "p":
        implant = um(RULES["pSD.c1"])
        for bar in bars(inner.enlarged(-implant, -implant), size + 2 * implant):
            wiring.rect(cell, "pSD", bar)
        for bar in middle:
            wiring.rect(cell, "pSD", bar.enlarged(implant, implant))
    else:
        wiring.rect(cell, "NWell", outer.enlarged(um(RULES["NW.e"]), um(RULES["NW.e"])))
    ports = [Port(net, "Metal1", bar) for bar in bars(inner, size) + middle]
    return Primitive(cell, ports)


def drop_onto(cell, stub, bar):
    """Join a Metal3 port bar that runs down from stub over a ring's bottom bar to the ring, with Via2 and Via1."""
    site = db.Box(stub.left, bar.bottom, stub.right, bar.top)
    wiring.rect(cell, "Metal2", db.Box(site.left, site.bottom, site.right, stub.top))
    wiring.cut_array(cell, "Via1", site.enlarged(-um(RULES["V1.c"]), -um(RULES["V1.c1"])))
    wiring.cut_array(cell, "Via2", site.enlarged(-um(RULES["V2.c"]), -um(RULES["V2.c1"])))
