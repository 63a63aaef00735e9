"""Layout of the preamplifier's two input pairs."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rotip import devices, sizes, tech, wiring
from rotip.ccpair import ccpair, row_spec
from rotip.guard_ring import clearance_box, guard_ring
from rotip.tech import RULES, um

SIZES = Path("cells/preamp/sizes.toml")
ROWS = 2
MAX_FINGERS = 40

PAIRS = {
    "pair_p": ("INP", "INN", "SP", "DP1", "DP2"),
    "pair_f": ("VREF", "FB", "SF", "DF1", "DF2"),
}


def read_sizes(path):
    table = sizes.load(path)
    width = sizes.number(table, path, "input.width_um")
    length = sizes.number(table, path, "input.length_um", low=0.4)
    fingers = sizes.number(table, path, "input.fingers", kind=int)
    if fingers > MAX_FINGERS:
        raise sizes.SizesError(f"{path}: key input.fingers is {fingers}, above {MAX_FINGERS}")
    return width, length, fingers


def device_specs(size_path=SIZES):
    width, length, fingers = read_sizes(size_path)
    return [row_spec("sg13_hv_pmos", width / fingers, length, fingers, ROWS)]


def tie_well(cell, bus, bar):
    """Carry a source bus over the n-well ring's side and drop onto it."""
    wiring.rect(cell, "Metal2", db.Box(bar.left, bus.bottom, bus.left, bus.top))
    site = db.Box(bar.left, bus.bottom, bar.right, bus.top)
    wiring.cut_array(cell, "Via1", site.enlarged(-um(RULES["V1.c1"]), -um(RULES["M2.c1"])))


def port_labels(cell, ports, shift):
    """One label a net, on the highest metal that carries it."""
    chosen = {}
    for port in ports:
        if port.net not in chosen or port.layer > chosen[port.net].layer:
            chosen[port.net] = port
    return [wiring.label(cell, port.net, port.layer, port.box.transformed(shift)) for port in chosen.values()]


def build(size_path=SIZES):
    width, length, fingers = read_sizes(size_path)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("input_pairs")
    records = []
    ports = []
    wells = []
    y = 0
    for name, nets in PAIRS.items():
        pair = ccpair(layout, "sg13_hv_pmos", width / fingers, length, fingers, rows=ROWS, name=name, nets=nets)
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
        ports += port_labels(top, pair.ports, shift)
        wells.append(well.transformed(shift))
        records += [(f"{name}/row{row}", spec) for row, spec in enumerate(pair.devices)]
        y = well.transformed(shift).top + um(RULES["NW.b1"])

    substrate = clearance_box(top, substrate=True)
    ring = guard_ring(layout, substrate, "p", "VSS", name="substrate_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    bottom_bar = min(ring.ports, key=lambda port: port.box.bottom).box
    ports.append(wiring.label(top, "VSS", "Metal1", bottom_bar))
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
