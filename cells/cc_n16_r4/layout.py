"""Layout of the cc_n16_r4 common-centroid pair."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import devices, sizes, tech  # noqa: E402
from rotip.ccpair import PairError, pair_cell  # noqa: E402

CELL = "cc_n16_r4"
SIZES = Path(f"cells/{CELL}/sizes.toml")
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


def read_sizes(path):
    table = sizes.load(path)
    device = table.get("pair", {}).get("device")
    if device not in DEVICES:
        raise sizes.SizesError(f"{path}: key pair.device must be one of {', '.join(DEVICES)}, got {device!r}")
    return (device,
            sizes.number(table, path, "pair.finger_width_um"),
            sizes.number(table, path, "pair.length_um"),
            sizes.number(table, path, "pair.fingers", kind=int),
            sizes.number(table, path, "pair.rows", kind=int))


def build(size_path=SIZES):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, pair, records = pair_cell(layout, CELL, *read_sizes(size_path))
    return layout, top, pair, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, pair, records = build(Path(arguments.sizes))
    except (sizes.SizesError, PairError, devices.DeviceError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_csv(out.with_suffix(".devices.csv"), records)
    box = top.dbbox()
    area = box.width() * box.height()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {area:.0f} um2, "
          f"gate area {pair.gate_area_um2:.1f} um2, ratio {pair.gate_area_um2 / area:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
