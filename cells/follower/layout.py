"""Layout of the preamplifier's PMOS source follower MPF, in its own n-well on OUT."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import devices, sizes, tech, wiring  # noqa: E402
from rotip.guard_ring import clearance_box, guard_ring  # noqa: E402
from rotip.mosfet import mosfet  # noqa: E402
from rotip.tech import RULES, um  # noqa: E402

SIZES = Path("cells/preamp/sizes.toml")
CELL = "follower"
DEVICE = "sg13_hv_pmos"
NETS = ("O2", "OUT", "VSS")

# an odd count would end the row on the drain, and one lost finger of 80 (1.25 %) is still
# over the 1 % width tolerance of netgen for sg13_hv_pmos
MAX_FINGERS = 80
FINGER_WIDTH = (0.30, 10.0)
MAX_LENGTH = 10.0


def read_sizes(path):
    table = sizes.load(path)
    width = sizes.number(table, path, "follower.width_um")
    length = sizes.number(table, path, "follower.length_um", low=0.4)
    fingers = sizes.number(table, path, "follower.fingers", kind=int)
    if fingers % 2 or fingers > MAX_FINGERS:
        raise sizes.SizesError(f"{path}: key follower.fingers is {fingers}, but the count must be even "
                               f"and at most {MAX_FINGERS}")
    if length > MAX_LENGTH:
        raise sizes.SizesError(f"{path}: key follower.length_um is {length}, above the {MAX_LENGTH:g} um "
                               f"that the {DEVICE} model allows")
    low, high = FINGER_WIDTH
    finger = round(width / fingers, 3)
    if not low <= finger <= high:
        bound = f"below the {low:.2f} um" if finger < low else f"above the {high:g} um"
        raise sizes.SizesError(f"{path}: keys follower.width_um and follower.fingers give {DEVICE} fingers of "
                               f"{finger} um, {bound} that the model allows")
    return width, length, fingers


def device_specs(size_path=SIZES):
    width, length, fingers = read_sizes(size_path)
    return [devices.DeviceSpec(DEVICE, width / fingers, length, fingers + 2)]


def sides(ring):
    """The ring's Metal1 bars by side."""
    across = [port.box for port in ring.ports if port.box.width() > port.box.height()]
    upright = [port.box for port in ring.ports if port.box.height() > port.box.width()]
    return {
        "bottom": min(across, key=lambda box: box.bottom),
        "top": max(across, key=lambda box: box.top),
        "left": min(upright, key=lambda box: box.left),
        "right": max(upright, key=lambda box: box.right),
    }


def drop_via1(cell, metal2, bar):
    """Via1 from a Metal2 run down onto a ring bar that it crosses."""
    site = metal2 & bar
    wiring.cut_array(cell, "Via1", site.enlarged(-um(RULES["V1.c1"]), -um(RULES["V1.c1"])))


def port_bar(cell, net, bar, landing):
    """A labelled Metal3 bar, with Via2 down to Metal2 where bar and landing overlap."""
    wiring.rect(cell, "Metal3", bar)
    site = bar & landing
    wiring.cut_array(cell, "Via2", site.enlarged(-um(RULES["V2.c1"]), -um(RULES["V2.c1"])))
    return wiring.label(cell, net, "Metal3", bar)


def build(size_path=SIZES):
    width, length, fingers = read_sizes(size_path)
    gate, source, drain = NETS

    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)
    device = mosfet(layout, DEVICE, width, length, fingers, name="mpf", nets=NETS)
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))

    # rings
    inner = clearance_box(device.cell)
    well_ring = guard_ring(layout, inner, "n", source, name="well_ring")
    top.insert(db.CellInstArray(well_ring.cell.cell_index(), db.Trans()))
    well_bars = sides(well_ring)
    substrate_ring = guard_ring(layout, clearance_box(top, substrate=True), "p", drain, name="substrate_ring")
    top.insert(db.CellInstArray(substrate_ring.cell.cell_index(), db.Trans()))
    substrate_bars = sides(substrate_ring)
    outer = top.bbox()

    # port bars start at the well ring's inner edge, so no Metal3 lies over the device,
    # and their Via2 sites stay clear of the Via1 drops onto the rings
    # source to the well ring and out on the right
    bus = device.port(source)[0].box
    run = wiring.rect(top, "Metal2", db.Box(bus.right, bus.bottom, outer.right, bus.top))
    drop_via1(top, run, well_bars["right"])
    bar = db.Box(inner.right, bus.bottom, outer.right, bus.top)
    port_bar(top, source, bar, db.Box(well_bars["right"].right, bus.bottom, outer.right, bus.top))

    # drain onto the substrate ring and out on the left; the drain joins VSS at the ring, so the
    # Metal1 and Metal3 labels of VSS are one net without help from the level above
    bus = device.port(drain)[0].box
    run = wiring.rect(top, "Metal2", db.Box(outer.left, bus.bottom, bus.left, bus.top))
    drop_via1(top, run, substrate_bars["left"])
    bar = db.Box(outer.left, bus.bottom, inner.left, bus.top)
    port_bar(top, drain, bar, db.Box(substrate_bars["left"].right, bus.bottom, inner.left, bus.top))

    # gate out on the left, beside the drain, so that the turned cell has its gate and source on opposite edges
    bus = device.port(gate)[0].box
    wiring.rect(top, "Metal2", db.Box(outer.left, bus.bottom, bus.left, bus.top))
    bar = db.Box(outer.left, bus.bottom, inner.left, bus.top)
    port_bar(top, gate, bar, db.Box(substrate_bars["left"].right, bus.bottom, inner.left, bus.top))

    wiring.label(top, drain, "Metal1", substrate_bars["bottom"])
    records = [("MPF", spec) for spec in device.devices]
    return layout, top, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, records = build(Path(arguments.sizes))
    except (sizes.SizesError, devices.DeviceError, tech.KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_csv(out.with_suffix(".devices.csv"), records)
    box = top.dbbox()
    print(f"{CELL}: {box.left:.2f} {box.bottom:.2f} {box.right:.2f} {box.top:.2f} um, "
          f"{box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
