"""Damaged copies of the built input_pairs cell, for the cases of the ring check.

    python tests/damage.py --gds build/gds/input_pairs.gds --out build/damaged

writes one GDS a case into the out folder, from the built cell, and nothing
else; the copies are never committed.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotip import tech  # noqa: E402
from rotip.tech import um  # noqa: E402

CELL = "input_pairs"


def load(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(CELL)


def instance_box(layout, top, name):
    """The box of the instance of cell name in top, in top's units."""
    for instance in top.each_inst():
        if layout.cell(instance.cell_index).name == name:
            return instance.bbox()
    raise KeyError(f"{CELL} has no instance of {name}")


def cut(layout, top, box, layers):
    """Take box out of every named layer of the flattened top cell."""
    for name in layers:
        shapes = top.shapes(tech.layer(layout, name))
        remaining = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(remaining)


def ring_label_only(layout, top):
    """The Metal3 VSS port label taken off, and VSS written on the p+ ring's bottom Metal1 bar instead."""
    texts = top.shapes(tech.layer(layout, "Metal3.text"))
    labels = [shape for shape in texts.each() if shape.text_string == "VSS"]
    if len(labels) != 1:
        raise RuntimeError(f"{CELL} has {len(labels)} Metal3 VSS labels, not 1")
    texts.erase(labels[0])
    ring = ring_activ(layout, top, "substrate_ring")
    top.shapes(tech.layer(layout, "Metal1.text")).insert(
        db.Text("VSS", db.Trans(ring.center().x, ring.bottom + um(0.15))))


def stray_diffusion(layout, top):
    """An n-well with a 1 um p+ diffusion and a contact, 2 um right of the p+ ring."""
    ring = instance_box(layout, top, "substrate_ring")
    diffusion = db.Box(ring.right + um(2), ring.center().y, ring.right + um(3), ring.center().y + um(1))
    for name, box in (("NWell", diffusion.enlarged(um(0.5), um(0.5))), ("Activ", diffusion),
                      ("pSD", diffusion.enlarged(um(0.1), um(0.1))), ("Metal1", diffusion)):
        top.shapes(tech.layer(layout, name)).insert(box)
    centre = diffusion.center()
    top.shapes(tech.layer(layout, "Cont")).insert(db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80))


def no_well(layout, top, pair="pair_f"):
    """Every n-well shape of one pair's well deleted."""
    well = instance_box(layout, top, f"{pair}_ring")
    top.flatten(-1, True)
    shapes = top.shapes(tech.layer(layout, "NWell"))
    for shape in [shape for shape in shapes.each() if shape.bbox().inside(well)]:
        shapes.erase(shape)


def ring_activ(layout, top, name):
    """The box of the Activ of one ring cell, in top's units."""
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name == name:
            return db.Region(cell.begin_shapes_rec(tech.layer(layout, "Activ"))).bbox().transformed(instance.trans)
    raise KeyError(f"{CELL} has no instance of {name}")


def corner_touch(layout, top):
    """0.3 x 0.3 um of Activ, Cont and Metal1 out of the p+ ring's lower left corner."""
    ring = ring_activ(layout, top, "substrate_ring")
    top.flatten(-1, True)
    cut(layout, top, db.Box(ring.left, ring.bottom, ring.left + um(0.3), ring.bottom + um(0.3)),
        ("Activ", "Cont", "Metal1"))


def strapped_wells(layout, top):
    """pair_p's two source ties removed and its n+ ring strapped on Metal2 to pair_f's ring."""
    lower = instance_box(layout, top, "pair_p_ring")
    upper = instance_box(layout, top, "pair_f_ring")
    removed = 0
    for name in ("Metal2", "Via1"):
        shapes = top.shapes(tech.layer(layout, name))
        ties = [shape for shape in shapes.each() if shape.bbox().inside(lower)]
        removed += len(ties)
        for shape in ties:
            shapes.erase(shape)
    if removed != 4:
        raise RuntimeError(f"expected two ties of Metal2 and Via1 in pair_p, found {removed} shapes")

    # the right bars of both rings lie on one column, clear of the buses that run out left
    bar = db.Box(lower.right - um(0.54), 0, lower.right - um(0.24), 0)
    low_via = db.Box(bar.left + 55, lower.bottom + um(0.6), bar.left + 245, lower.bottom + um(0.79))
    high_via = db.Box(bar.left + 55, upper.bottom + um(0.6), bar.left + 245, upper.bottom + um(0.79))
    strap = db.Box(bar.left, low_via.bottom - 100, bar.right, high_via.top + 100)
    top.shapes(tech.layer(layout, "Metal2")).insert(strap)
    for via in (low_via, high_via):
        top.shapes(tech.layer(layout, "Via1")).insert(via)


def two_cuts(layout, top):
    """Two 0.5 um cuts through the top bar of the p+ ring."""
    ring = ring_activ(layout, top, "substrate_ring")
    top.flatten(-1, True)
    for x in (ring.left + ring.width() // 3, ring.left + 2 * ring.width() // 3):
        cut(layout, top, db.Box(x, ring.top - um(0.4), x + um(0.5), ring.top + um(0.1)),
            ("Activ", "pSD", "Cont", "Metal1"))


CASES = {
    "stray_diffusion": stray_diffusion,
    "no_well": no_well,
    "corner_touch": corner_touch,
    "strapped_wells": strapped_wells,
    "two_cuts": two_cuts,
    "ring_label_only": ring_label_only,
}


def damaged(gds, case, out):
    layout, top = load(gds)
    CASES[case](layout, top)
    path = Path(out) / f"{CELL}_{case}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="damaged copies of the built input_pairs cell")
    parser.add_argument("--gds", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--out", default="build/damaged")
    parser.add_argument("cases", nargs="*", default=list(CASES))
    arguments = parser.parse_args(argv)
    if not Path(arguments.gds).is_file():
        print(f"error: {arguments.gds}: no such GDS; run make gds first", file=sys.stderr)
        return 1
    unknown = [case for case in arguments.cases if case not in CASES]
    if unknown:
        print(f"error: no case {', '.join(unknown)}; cases are {', '.join(CASES)}", file=sys.stderr)
        return 1
    for case in arguments.cases:
        print(damaged(arguments.gds, case, arguments.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
