"""Layout of the preamplifier's compensation: the nulling resistor from Y to Z and the Miller capacitor from Z to O2."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import devices, rppd, sizes, tech, wiring  # noqa: E402
from rotip.capacitor import CapacitorError, capacitor_array  # noqa: E402
from rotip.guard_ring import drop_onto, guard_ring  # noqa: E402
from rotip.resistor import ResistorError, checked_length, resistor_array, tie_dummies, unit_spec  # noqa: E402
from rotip.tech import um  # noqa: E402

SIZES = Path("cells/preamp/sizes.toml")
CELL = "compensation"

# room between the resistor and the plates around its slot, and between the parts and the ring
SLOT_MARGIN = 1.0
RING_MARGIN = 1.0
VSS_LENGTH = 1.0
VSS_INSET = 1.0

# Z climbs from the resistor to a top plate: Metal3, Metal4, Metal5, TopMetal1
STACK = 1.2
TOP_VIA = 0.42
TOP_ENCLOSURE = 0.42
TOP_WIDTH = 2.0


def read_sizes(path):
    table = sizes.load(path)
    ohm = sizes.number(table, path, "divider.unit_ohm")
    width = sizes.number(table, path, "divider.unit_width_um", low=rppd.MIN_WIDTH)
    length = sizes.number(table, path, "divider.unit_length_um", low=rppd.MIN_LENGTH)
    nulling = sizes.number(table, path, "divider.nulling_units", kind=int, low=1)
    units = sizes.number(table, path, "miller.units", kind=int, low=1)
    unit_um = sizes.number(table, path, "miller.unit_um")
    return ohm, width, length, nulling, units, unit_um


def chain(count):
    """count units in series from Y to Z, turned so that every inner node faces one side."""
    nodes = ["Y"] + [f"ZN{index}" for index in range(count - 1)] + ["Z"]
    units = {}
    for index in range(count):
        pair = (nodes[index], nodes[index + 1])
        units[f"RZ.{index}"] = pair if index % 2 == 0 else pair[::-1]
    return units


def device_specs(size_path=SIZES):
    _, width, length, _, units, unit_um = read_sizes(size_path)
    return [unit_spec(width, length), devices.DeviceSpec("cap_cmim", unit_um, unit_um)]


def stack(cell, box, cuts):
    """Cut arrays of the named vias in box, with box drawn on the metals below and above each."""
    metals = {"Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}
    for cut in cuts:
        # arrays of more than three by three want 0.29 um between cuts (V3.b1, V4.b1)
        inner = box.enlarged(-um(0.05), -um(0.05))
        shapes = cell.shapes(tech.layer(cell.layout(), cut))
        size, step = um(0.19), um(0.19 + 0.29)
        columns = (inner.width() - size) // step + 1
        rows = (inner.height() - size) // step + 1
        x0 = inner.left + (inner.width() - (columns - 1) * step - size) // 2
        y0 = inner.bottom + (inner.height() - (rows - 1) * step - size) // 2
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * step, y0 + row * step
                shapes.insert(db.Box(x, y, x + size, y + size))
        for metal in metals[cut]:
            wiring.rect(cell, metal, box)


def build(size_path=SIZES):
    ohm, width, length, nulling, units, unit_um = read_sizes(size_path)
    solved = checked_length(ohm, width, length, f"{size_path} [divider]")

    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)
    capacitor = capacitor_array(layout, units, unit_um, nets=("Z", "O2"), name="miller")
    top.insert(db.CellInstArray(capacitor.cell.cell_index(), db.Trans()))

    # the resistor takes the free slots of the capacitor's top row, or a row above it
    resistor = resistor_array(layout, width, ohm, [list(chain(nulling))], chain(nulling), "VSS",
                              {"Y": "RZ.0", "Z": f"RZ.{nulling - 1}"}, name="nulling", length_um=solved)
    outline = resistor.cell.bbox()
    grid = capacitor.cell.bbox()
    slots = db.Box()
    for slot in capacitor.free_slots:
        slots += slot
    margin = um(SLOT_MARGIN)
    if not slots.empty() and outline.width() + 2 * margin <= slots.width() \
            and outline.height() + 2 * margin <= slots.height():
        # at the slot's top, which leaves room for Z's via stack above the plate below
        origin = db.Vector(slots.left + margin - outline.left, slots.top - um(0.3) - outline.top)
    else:
        origin = db.Vector(grid.right - outline.width() - outline.left, grid.top + 2 * margin - outline.bottom)
    top.insert(db.CellInstArray(resistor.cell.cell_index(), db.Trans(origin)))
    ports = {port.net: port.box.moved(origin) for port in resistor.ports if port.layer == "Metal3"}

    # Z from the resistor's last head down to the top plate under it
    bar = ports["Z"]
    plates = db.Region(capacitor.cell.begin_shapes_rec(tech.layer(layout, "TopMetal1")))
    below = [polygon.bbox() for polygon in plates.each()
             if polygon.bbox().left <= bar.center().x <= polygon.bbox().right and polygon.bbox().top <= bar.bottom]
    if not below:
        raise CapacitorError(f"no top plate lies under the nulling resistor's Z head at x = {bar.center().x * 0.001} um")
    plate = max(below, key=lambda box: box.top)
    pad = db.Box(bar.center().x - um(STACK) // 2, bar.bottom - um(STACK), bar.center().x + um(STACK) // 2, bar.bottom)
    wiring.rect(top, "Metal3", db.Box(bar.left, pad.bottom, bar.right, bar.top))
    stack(top, pad, ["Via3", "Via4"])
    via = db.Box(pad.center().x - um(TOP_VIA) // 2, pad.center().y - um(TOP_VIA) // 2,
                 pad.center().x + um(TOP_VIA) // 2, pad.center().y + um(TOP_VIA) // 2)
    wiring.rect(top, "TopVia1", via)
    half = max(um(TOP_WIDTH), via.width() + 2 * um(TOP_ENCLOSURE)) // 2
    wiring.rect(top, "TopMetal1", db.Box(via.center().x - half, plate.top - um(TOP_WIDTH),
                                         via.center().x + half, via.top + um(TOP_ENCLOSURE)))

    # O2 leaves the bottom plates' tab on Metal3
    tab = next(port.box for port in capacitor.ports if port.net == "O2")
    stack(top, tab, ["Via4", "Via3"])

    everything = top.bbox().enlarged(um(RING_MARGIN), um(RING_MARGIN))
    ring = guard_ring(layout, everything, "p", "VSS", name="substrate_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    outer = ring.cell.bbox()
    # the plates lie left of the resistor, and no wire may pass under them
    tie_dummies(top, resistor, ring, origin, up=True)

    # ports on Metal3 at the cell edge
    y_bar = db.Box(ports["Y"].left, ports["Y"].bottom, ports["Y"].right, outer.top)
    wiring.rect(top, "Metal3", y_bar)
    wiring.label(top, "Y", "Metal3", y_bar)
    o2_bar = db.Box(outer.left, tab.bottom, tab.right, tab.top)
    wiring.rect(top, "Metal3", o2_bar)
    wiring.label(top, "O2", "Metal3", o2_bar)

    # VSS on the right end of the ring's bottom bar, which the preamplifier turns away from its channel
    bottom_bar = min(ring.ports, key=lambda port: port.box.bottom).box
    right = bottom_bar.right - um(VSS_INSET)
    vss = wiring.rect(top, "Metal3", db.Box(right - um(VSS_LENGTH), outer.bottom, right, bottom_bar.top))
    drop_onto(top, vss, bottom_bar)
    wiring.label(top, "VSS", "Metal3", vss)

    records = resistor.records + [(f"CC.{index}", spec) for index, spec in enumerate(capacitor.devices)]
    return layout, top, records, capacitor, resistor


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, records, capacitor, resistor = build(Path(arguments.sizes))
    except (sizes.SizesError, devices.DeviceError, tech.KitError, ResistorError, CapacitorError,
            rppd.RppdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_csv(out.with_suffix(".devices.csv"), records)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"capacitor {capacitor.grid[0]} x {capacitor.grid[1]} units, resistor body {resistor.body_area_um2:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
