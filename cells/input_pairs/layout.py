"""Layout of the preamplifier's two input pairs."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rotip import devices, sizes, tech, wiring
from rotip.ccpair import ccpair, row_spec
from rotip.guard_ring import clearance_box, drop_onto, guard_ring
from rotip.tech import RULES, um

SIZES = Path("cells/preamp/sizes.toml")
DEVICE = "sg13_hv_pmos"

# at 80 fingers of 9.375 um, two rows a pair take less area than one, four or eight
ROWS = 2

# one lost finger of 80 is 1.25 %, still over the 1 % width tolerance of netgen for sg13_hv_pmos
MAX_FINGERS = 80
FINGER_WIDTH = (0.30, 10.0)
MAX_LENGTH = 10.0

PAIRS = {
    "pair_p": ("INP", "INN", "SP", "Y", "X"),
    "pair_f": ("VREF", "FB", "SF", "Y", "X"),
}

# the channel left of the wells, from the wells outwards; the drains of both pairs on one
# side of the mirror share a riser, and X lies right of Y as it does on the turned nmos_load
CHANNEL = ["SF", "SP", "X", "Y", "INN", "INP", "FB", "VREF"]
RISER_WIDTH = 0.6
RISER_SPACE = 0.6
CHANNEL_CLEARANCE = 1.0
VSS_LENGTH = 1.0
VSS_INSET = 1.0


def read_sizes(path):
    table = sizes.load(path)
    width = sizes.number(table, path, "input.width_um")
    length = sizes.number(table, path, "input.length_um", low=0.4)
    fingers = sizes.number(table, path, "input.fingers", kind=int)
    if fingers > MAX_FINGERS:
        raise sizes.SizesError(f"{path}: key input.fingers is {fingers}, above {MAX_FINGERS}")
    if fingers % (2 * ROWS):
        raise sizes.SizesError(f"{path}: key input.fingers is {fingers}, which does not fold into {ROWS} rows "
                               f"of two-finger units a side (a multiple of {2 * ROWS})")
    if length > MAX_LENGTH:
        raise sizes.SizesError(f"{path}: key input.length_um is {length}, above the {MAX_LENGTH:g} um "
                               f"that the {DEVICE} model allows")
    low, high = FINGER_WIDTH
    finger = round(width / fingers, 3)
    if not low <= finger <= high:
        bound = f"below the {low:.2f} um" if finger < low else f"above the {high:g} um"
        raise sizes.SizesError(f"{path}: keys input.width_um and input.fingers give {DEVICE} fingers of "
                               f"{finger} um, {bound} that the model allows")
    return width, length, fingers


def device_specs(size_path=SIZES):
    width, length, fingers = read_sizes(size_path)
    return [row_spec(DEVICE, width / fingers, length, fingers, ROWS)]


def tie_well(cell, bus, bar):
    """Carry a source bus over the n-well ring's side and drop onto it."""
    wiring.rect(cell, "Metal2", db.Box(bar.left, bus.bottom, bus.left, bus.top))
    site = db.Box(bar.left, bus.bottom, bar.right, bus.top)
    wiring.cut_array(cell, "Via1", site.enlarged(-um(RULES["V1.c1"]), -um(RULES["M2.c1"])))


def channel_risers(cell, buses, right, bottom, top):
    """A Metal3 riser a net in the channel left of the wells, each bus run out to its riser."""
    step = um(RISER_WIDTH + RISER_SPACE)
    columns = {}
    for index, net in enumerate(CHANNEL):
        x = right - (index + 1) * step
        columns[net] = db.Box(x, bottom, x + um(RISER_WIDTH), top)
    for net, bus in buses:
        column = columns[net]
        wiring.rect(cell, "Metal2", db.Box(column.left, bus.bottom, bus.left, bus.top))
        site = db.Box(column.left, bus.bottom, column.right, bus.top)
        wiring.cut_array(cell, "Via2", site.enlarged(-um(RULES["V2.c1"]), -um(RULES["V2.c"])))
    return columns


def build(size_path=SIZES):
    width, length, fingers = read_sizes(size_path)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("input_pairs")
    records = []
    buses = []
    wells = []
    y = 0
    for name, nets in PAIRS.items():
        pair = ccpair(layout, DEVICE, width / fingers, length, fingers, rows=ROWS, name=name, nets=nets,
                      join_rows=False)
        inner = clearance_box(pair.cell)
        # an n+ tap between the rows keeps every p+ point within the latch-up distance
        across = [(below.top + above.bottom) // 2 for below, above in zip(pair.rows, pair.rows[1:])]
        ring = guard_ring(layout, inner, "n", nets[2], name=f"{name}_ring", across=across)
        well = ring.cell.bbox()
        shift = db.Trans(db.Vector(-well.left, y - well.bottom))
        top.insert(db.CellInstArray(pair.cell.cell_index(), shift))
        top.insert(db.CellInstArray(ring.cell.cell_index(), shift))
        sides = [port.box.transformed(shift) for port in ring.ports if port.box.height() > port.box.width()]
        left_bar = min(sides, key=lambda box: box.left)
        for port in pair.ports:
            if port.net == nets[2] and port.layer == "Metal2":
                tie_well(top, port.box.transformed(shift), left_bar)
        buses += [(port.net, port.box.transformed(shift)) for port in pair.ports if port.layer == "Metal2"]
        wells.append(well.transformed(shift))
        records += [(f"{name}/row{row}", spec) for row, spec in enumerate(pair.devices)]
        y = well.transformed(shift).top + um(RULES["NW.b1"])

    # the channel lies inside the p+ ring, and its risers run over the ring to the cell edge
    substrate = clearance_box(top, substrate=True)
    right = min(well.left for well in wells) - um(CHANNEL_CLEARANCE)
    left = right - len(CHANNEL) * um(RISER_WIDTH + RISER_SPACE) - um(CHANNEL_CLEARANCE)
    substrate = db.Box(left, substrate.bottom, substrate.right, substrate.top)
    ring = guard_ring(layout, substrate, "p", "VSS", name="substrate_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    outer = ring.cell.bbox()
    columns = channel_risers(top, buses, right, outer.bottom, outer.top)
    for net, column in columns.items():
        wiring.rect(top, "Metal3", column)
        wiring.label(top, net, "Metal3", column)

    # VSS on the right end of the ring's top bar
    top_bar = max(ring.ports, key=lambda port: port.box.top).box
    right = top_bar.right - um(VSS_INSET)
    vss = wiring.rect(top, "Metal3", db.Box(right - um(VSS_LENGTH), top_bar.bottom, right, outer.top))
    drop_onto(top, vss, top_bar)
    wiring.label(top, "VSS", "Metal3", vss)
    return layout, top, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default="build/gds/input_pairs.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, records = build(Path(arguments.sizes))
    except (sizes.SizesError, devices.DeviceError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_csv(out.with_suffix(".devices.csv"), records)
    box = top.dbbox()
    print(f"input_pairs: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
