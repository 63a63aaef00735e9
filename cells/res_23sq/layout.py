"""Layout of a 23-square rppd resistor, its body solved with the kit model's head term."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import devices, rppd, sizes, tech  # noqa: E402
from rotip.resistor import ResistorError, body_cell  # noqa: E402

CELL = "res_23sq"
SIZES = Path(f"cells/{CELL}/sizes.toml")


def read_sizes(path):
    table = sizes.load(path)
    ohm = sizes.number(table, path, "body.unit_ohm")
    width = sizes.number(table, path, "body.unit_width_um", low=rppd.MIN_WIDTH)
    return ohm, width


def build(size_path=SIZES):
    ohm, width = read_sizes(size_path)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, array = body_cell(layout, CELL, ohm, width)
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
          f"body {array.width_um} x {array.length_um} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
