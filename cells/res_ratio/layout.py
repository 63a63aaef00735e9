"""Layout of the ratio pair, R1 of 23 units from A to M and R2 of one unit's value from M to B."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import devices, rppd, sizes, tech  # noqa: E402
from rotip.resistor import ResistorError, resistor_array, ringed_cell  # noqa: E402

CELL = "res_ratio"
SIZES = Path(f"cells/{CELL}/sizes.toml")


def read_sizes(path):
    table = sizes.load(path)
    ohm = sizes.number(table, path, "unit.unit_ohm")
    width = sizes.number(table, path, "unit.unit_width_um", low=rppd.MIN_WIDTH)
    r1_units = sizes.number(table, path, "unit.r1_units", kind=int, low=1)
    return ohm, width, r1_units


def arrangement(r1_units):
    """One row, R1's chain in two halves around R2's four units at the row centre.

    R2 is two parallel strings of two units, one unit's value from four. R1's units are
    turned so that each inner node faces one side, and R1 must be an odd count so that
    it ends on M below the row, where both strings of R2 meet it.
    """
    if r1_units % 2 == 0:
        raise ResistorError(f"R1 of {r1_units} units ends on M above the row; draw an odd count")
    r1 = [f"R1.{index}" for index in range(r1_units)]
    nodes = ["A"] + [f"R1N{index}" for index in range(r1_units - 1)] + ["M"]
    units = {}
    for index, name in enumerate(r1):
        first, second = nodes[index], nodes[index + 1]
        units[name] = (first, second) if index % 2 == 0 else (second, first)
    for string in range(2):
        units[f"R2A.{string}"] = (f"R2N{string}", "M")
        units[f"R2B.{string}"] = (f"R2N{string}", "B")
    r2 = ["R2B.0", "R2A.0", "R2A.1", "R2B.1"]
    half = (r1_units + 1) // 2
    row = r1[:half] + r2 + r1[half:]
    ports = {"A": r1[0], "M": "R2A.0", "B": "R2B.0"}
    return [row], units, ports


def build(size_path=SIZES):
    ohm, width, r1_units = read_sizes(size_path)
    rows, units, ports = arrangement(r1_units)
    layout = db.Layout()
    layout.dbu = tech.DBU
    array = resistor_array(layout, width, ohm, rows, units, "VSS", ports, name="pair")
    top, _ = ringed_cell(layout, CELL, array)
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
          f"{len(array.units)} units of {array.width_um} x {array.length_um} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
