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

RING_MARGIN = 1.0
MAX_COLUMNS = 4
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
    """count units in series from Y to Z in one row, each node's two heads side by side on one side.

    Returns the row, left to right, and each unit's (top, bottom) nets. Z ends at the left end
    on the top side, and Y at the right end, on the top side too when count is even.
    """
    nodes = ["Y"] + [f"ZN{index}" for index in range(count - 1)] + ["Z"]
    units = {}
    for index in range(count):
        pair = (nodes[index], nodes[index + 1])
        from_below = (index % 2 == 0) != (count % 2 == 0)
        units[f"RZ.{index}"] = pair[::-1] if from_below else pair
    return [f"RZ.{index}" for index in reversed(range(count))], units


def grid_columns(units):
    """Two rows of units up to MAX_COLUMNS a row, else the squarest grid that choose_columns picks.

    The preamplifier places the cell in its middle row beside the input pairs, and two rows of
    20 um units stay within that row's height.
    """
    if units <= 2 * MAX_COLUMNS:
        return max(1, -(-units // 2))
    return None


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
    order, units_of = chain(nulling)
    resistor = resistor_array(layout, width, ohm, [order], units_of, "VSS", {"Y": "RZ.0", "Z": order[0]},
                              name="nulling", length_um=solved)
    outline = resistor.cell.bbox()

    # the resistor lies under the plates' first row, which takes a column more while it is narrower
    columns = grid_columns(units)
    while True:
        capacitor = capacitor_array(layout, units, unit_um, nets=("Z", "O2"), columns=columns, name="miller")
        # the grid's lower left plate corner is at the origin, and the tabs lie left of it
        grid = capacitor.cell.bbox()
        footprint = db.Box(0, grid.bottom, grid.right, grid.top)
        if outline.width() <= footprint.width() and outline.height() <= footprint.height():
            break
        columns = capacitor.grid[0] + 1
        if columns > units:
            raise CapacitorError(f"{size_path}: a row of {nulling} nulling units is wider than {units} capacitor "
                                 f"units of {unit_um:g} um side by side")
        layout.delete_cell(capacitor.cell.cell_index())
    top.insert(db.CellInstArray(capacitor.cell.cell_index(), db.Trans()))
    origin = db.Vector(footprint.left - outline.left, footprint.bottom - outline.bottom)
    top.insert(db.CellInstArray(resistor.cell.cell_index(), db.Trans(origin)))
    ports = {port.net: port.box.moved(origin) for port in resistor.ports if port.layer == "Metal3"}

    # Z climbs to TopMetal1 left of the plates, beside the top plates' tab
    head = ports["Z"]
    tab = next(port.box for port in capacitor.ports if port.net == "Z")
    top_plates = [polygon.bbox() for polygon in
                  db.Region(capacitor.cell.begin_shapes_rec(tech.layer(layout, "TopMetal1"))).each()]
    pad_y = head.top - um(STACK)
    # inset from the tab's end so that TopMetal1 keeps its 0.42 um enclosure of TopVia1 (TV1.d)
    inset = um(TOP_ENCLOSURE) + um(TOP_VIA) // 2 - um(STACK) // 2 + um(0.05)
    pad = db.Box(tab.left + inset, pad_y, tab.left + inset + um(STACK), pad_y + um(STACK))
    wiring.rect(top, "Metal3", db.Box(pad.left, pad.bottom, head.right, pad.top))
    stack(top, pad, ["Via3", "Via4"])
    via = db.Box(pad.center().x - um(TOP_VIA) // 2, pad.center().y - um(TOP_VIA) // 2,
                 pad.center().x + um(TOP_VIA) // 2, pad.center().y + um(TOP_VIA) // 2)
    wiring.rect(top, "TopVia1", via)
    plate = next((box for box in top_plates if box.left <= footprint.left + um(TOP_WIDTH) <= box.right
                  and box.bottom <= pad.bottom and pad.top <= box.top), None)
    if plate is None:
        raise CapacitorError(f"no top plate lies beside Z's via stack at y = {pad.center().y * tech.DBU} um")
    half = max(um(TOP_WIDTH), via.width() + 2 * um(TOP_ENCLOSURE)) // 2
    wiring.rect(top, "TopMetal1", db.Box(tab.left, via.center().y - half, plate.left + um(TOP_WIDTH),
                                         via.center().y + half))

    # O2 leaves the bottom plates' tab on Metal3
    o2_tab = next(port.box for port in capacitor.ports if port.net == "O2")
    stack(top, o2_tab, ["Via4", "Via3"])

    everything = top.bbox().enlarged(um(RING_MARGIN), um(RING_MARGIN))
    ring = guard_ring(layout, everything, "p", "VSS", name="substrate_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    outer = ring.cell.bbox()
    tie_dummies(top, resistor, ring, origin)

    # ports on Metal3 at the bottom edge; Y runs down over its own unit when its head faces up
    y_head = ports["Y"]
    y_bar = db.Box(y_head.left, outer.bottom, y_head.right, y_head.top)
    wiring.rect(top, "Metal3", y_bar)
    wiring.label(top, "Y", "Metal3", y_bar)
    o2_bar = db.Box(o2_tab.left, outer.bottom, o2_tab.right, o2_tab.top)
    wiring.rect(top, "Metal3", o2_bar)
    wiring.label(top, "O2", "Metal3", o2_bar)

    # VSS on the right end of the ring's bottom bar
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
