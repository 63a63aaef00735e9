"""Layout of the preamplifier's NMOS devices: the mirror load, the second stage and the cascode-bias sink."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import devices, sizes, tech, wiring  # noqa: E402
from rotip.guard_ring import clearance_box, drop_onto, guard_ring  # noqa: E402
from rotip.mirror import MirrorError, check_unit, mirror  # noqa: E402
from rotip.tech import RULES, um  # noqa: E402

SIZES = Path("cells/preamp/sizes.toml")
CELL = "nmos_load"
DEVICE = "sg13_hv_nmos"
PORTS = ["X", "Y", "NB", "PC", "O2", "VSS"]
GAP = 2.0
LINK_SPACE = 1.0

# groups each device is drawn in, two for a load device (A2 B2 B2 A2)
UNITS = {"mirror": 2, "second": 1, "sink": 1}

# nmos_load.sch draws these devices as series stacks of exactly this many
STACKED = ("mirror", "second")
SCHEMATIC_STACK = 2


def read_sizes(path):
    """(unit width, length, unit fingers, stack) of the load, the second stage and the sink."""
    table = sizes.load(path)
    device = {}
    for name, units in UNITS.items():
        width = sizes.number(table, path, f"{name}.width_um")
        length = sizes.number(table, path, f"{name}.length_um", low=0.45)
        fingers = sizes.number(table, path, f"{name}.fingers", kind=int)
        stack = sizes.number(table, path, f"{name}.stack", kind=int) if name in STACKED else 1
        if name in STACKED and stack != SCHEMATIC_STACK:
            raise sizes.SizesError(f"{path}: key {name}.stack is {stack}, but nmos_load.sch draws stacks of "
                                   f"{SCHEMATIC_STACK}, and the two must change together")
        if fingers % (2 * units):
            groups = "an even count" if units == 1 else f"an even count in each of its {units} groups"
            raise sizes.SizesError(f"{path}: key {name}.fingers is {fingers}, but the layout needs {groups}")
        unit = (width / units, length, fingers // units, stack)
        try:
            check_unit(DEVICE, *unit)
        except MirrorError as error:
            raise sizes.SizesError(f"{path}: [{name}] {error}") from None
        device[name] = unit
    return device


def draw_parts(layout, device):
    """The three mirrors: the load's jogs face the second stage, whose gate is the load's output Y."""
    def unit(name):
        width, length, fingers, stack = device[name]
        return {"unit_width": width, "length": length, "fingers": fingers, "stack": stack}

    load = mirror(layout, DEVICE, branches=[("X", 2), ("Y", 2)], gate="X", source="VSS", side="right",
                  name="load", **unit("mirror"))
    second = mirror(layout, DEVICE, branches=[("O2", 1)], gate="Y", source="VSS", name="second_stage",
                    **unit("second"))
    sink = mirror(layout, DEVICE, branches=[("NB", 1), ("PC", 1)], gate="NB", source="VSS", name="sink",
                  **unit("sink"))
    return load, second, sink


def device_specs(size_path=SIZES):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return [spec for part in draw_parts(layout, read_sizes(size_path)) for spec in part.devices]


def build(size_path=SIZES):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)
    parts = draw_parts(layout, read_sizes(size_path))

    # side by side, bottoms aligned
    x = 0
    shifts = []
    for part in parts:
        box = part.cell.bbox()
        shift = db.Vector((x - box.left) // 10 * 10, -box.bottom // 10 * 10)
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(shift)))
        shifts.append(shift)
        x = shift.x + box.right + um(GAP)
    load, second, sink = parts

    # Y joins the load's output jog to the second stage's gate jog above the rows
    link = top.bbox().top + um(LINK_SPACE)
    ends = [load.jogs[("Y", "right")].moved(shifts[0]), second.jogs[("Y", "left")].moved(shifts[1])]
    for jog in ends:
        wiring.rect(top, "Metal1", db.Box(jog.left, jog.top - um(0.4), jog.right, link + um(0.4)))
        site = db.Box(jog.left, link, jog.right, link + um(0.4))
        wiring.cut_array(top, "Via1", site.enlarged(-um(RULES["V1.c1"]), -um(RULES["V1.c"])))
    wiring.rect(top, "Metal2", db.Box(ends[0].left, link, ends[1].right, link + um(0.4)))

    ring = guard_ring(layout, clearance_box(top, substrate=True), "p", "VSS", name="substrate_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    edge = ring.cell.bbox().bottom
    ring_bottom = min((port.box for port in ring.ports), key=lambda box: box.bottom)

    stubs = {}
    for part, shift in zip(parts, shifts):
        for port in part.ports:
            if port.layer != "Metal3":
                continue
            stub = port.box.moved(shift)
            bar = wiring.rect(top, "Metal3", db.Box(stub.left, edge, stub.right, stub.top))
            if port.net == "VSS":
                # each part's source drops onto the ring where its bar crosses the ring's bottom side
                drop_onto(top, stub, ring_bottom)
            stubs.setdefault(port.net, bar)
    missing = [net for net in PORTS if net not in stubs]
    if missing:
        raise MirrorError(f"{CELL}: no part brings out {', '.join(missing)}")
    for net in PORTS:
        wiring.label(top, net, "Metal3", stubs[net])

    records = []
    for part in parts:
        records += [(f"{part.cell.name}/{name}", spec) for name, spec in part.records]
    return layout, top, parts, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, parts, records = build(Path(arguments.sizes))
    except (sizes.SizesError, devices.DeviceError, tech.KitError, MirrorError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_csv(out.with_suffix(".devices.csv"), records)
    box = top.dbbox()
    gate = sum(part.gate_area_um2 for part in parts)
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, gate {gate:.0f} um2")
    for part in parts:
        for net, (dx, dy) in sorted(part.offsets.items()):
            if dx or dy:
                print(f"{CELL}: {part.cell.name} branch {net} centroid {dx * tech.DBU:+.2f}, {dy * tech.DBU:+.2f} um "
                      f"off its centre")
    return 0


if __name__ == "__main__":
    sys.exit(main())
