"""Layout of the preamplifier's feedback divider, R1 from OUT to FB and R2 from FB to VREF."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import devices, rppd, sizes, tech, wiring  # noqa: E402
from rotip.guard_ring import clearance_box, drop_onto, guard_ring  # noqa: E402
from rotip.resistor import ResistorError, checked_length, resistor_array, tie_dummies, unit_spec  # noqa: E402
from rotip.tech import um  # noqa: E402

SIZES = Path("cells/preamp/sizes.toml")
CELL = "feedback"
R2_STRINGS = 2
R2_SERIES = 2

# room between the units' SalBlock and the ring
RING_MARGIN = 0.5

VSS_LENGTH = 1.0
VSS_INSET = 1.0


def read_sizes(path):
    table = sizes.load(path)
    ohm = sizes.number(table, path, "divider.unit_ohm")
    width = sizes.number(table, path, "divider.unit_width_um", low=rppd.MIN_WIDTH)
    length = sizes.number(table, path, "divider.unit_length_um", low=rppd.MIN_LENGTH)
    r1_units = sizes.number(table, path, "divider.r1_units", kind=int, low=1)
    r2_units = sizes.number(table, path, "divider.r2_units", kind=int, low=1)
    if r2_units != R2_STRINGS * R2_SERIES:
        raise sizes.SizesError(f"{path}: key divider.r2_units is {r2_units}, but R2 is drawn as "
                               f"{R2_STRINGS} strings of {R2_SERIES} units")
    return ohm, width, length, r1_units


def arrangement(r1_units):
    """One row: the R1 chain in two halves around R2's four units at the row centre.

    Units are turned so that every internal node of R1 faces one side, and both
    strings of R2 meet FB below the row, where FB leaves the array next to R2.
    """
    r1 = [f"R1.{index}" for index in range(r1_units)]
    nodes = ["OUT"] + [f"R1N{index}" for index in range(r1_units - 1)] + ["FB"]
    units = {}
    for index, name in enumerate(r1):
        first, second = nodes[index], nodes[index + 1]
        units[name] = (first, second) if index % 2 == 0 else (second, first)
    if units[r1[-1]][1] != "FB":
        raise ResistorError(f"R1 of {r1_units} units ends on FB above the row; draw an odd count")
    units["R2A.0"] = ("R2N0", "FB")
    units["R2B.0"] = ("R2N0", "VREF")
    units["R2A.1"] = ("R2N1", "FB")
    units["R2B.1"] = ("R2N1", "VREF")
    half = (r1_units + 1) // 2
    row = r1[:half] + ["R2B.0", "R2A.0", "R2A.1", "R2B.1"] + r1[half:]
    ports = {"OUT": r1[0], "FB": "R2A.0", "VREF": "R2B.0"}
    return [row], units, ports


def device_specs(size_path=SIZES):
    _, width, length, _ = read_sizes(size_path)
    return [unit_spec(width, length)]


def build(size_path=SIZES):
    ohm, width, length, r1_units = read_sizes(size_path)
    length = checked_length(ohm, width, length, f"{size_path} [divider]")
    rows, units, ports = arrangement(r1_units)

    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)
    array = resistor_array(layout, width, ohm, rows, units, "VSS", ports, name="divider", length_um=length)
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))

    inner = clearance_box(top, substrate=True).enlarged(um(RING_MARGIN), um(RING_MARGIN))
    ring = guard_ring(layout, inner, "p", "VSS", name="substrate_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    outer = ring.cell.bbox()
    tie_dummies(top, array, ring)

    # ports run on over the ring to the cell edge
    for port in array.ports:
        if port.layer == "Metal3":
            bar = port.box
            if bar.center().y < inner.center().y:
                bar = db.Box(bar.left, outer.bottom, bar.right, bar.top)
            else:
                bar = db.Box(bar.left, bar.bottom, bar.right, outer.top)
            wiring.rect(top, "Metal3", bar)
            wiring.label(top, port.net, "Metal3", bar)

    # VSS on the right end of the ring's bottom bar, which the preamplifier turns away from its channel
    bottom_bar = min(ring.ports, key=lambda port: port.box.bottom).box
    right = bottom_bar.right - um(VSS_INSET)
    vss = wiring.rect(top, "Metal3", db.Box(right - um(VSS_LENGTH), outer.bottom, right, bottom_bar.top))
    drop_onto(top, vss, bottom_bar)
    wiring.label(top, "VSS", "Metal3", vss)
    return layout, top, array


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, array = build(Path(arguments.sizes))
    except (sizes.SizesError, devices.DeviceError, tech.KitError, ResistorError, rppd.RppdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_csv(out.with_suffix(".devices.csv"), array.records)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"resistor body {array.body_area_um2:.0f} um2, unit {array.width_um} x {array.length_um} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
