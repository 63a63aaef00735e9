"""The datasheet's table of every row, schematic and extracted side by side, from signoff's values.csv files."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rotip import revision  # noqa: E402
SCRIPT = "benches/preamp/rows.py"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
LIMITS = ["signoff/preamp.limits.toml", "signoff/preamp.toml"]
BENCHES = ("ac", "noise", "op", "step", "divider")

# the area is a figure of the drawn cell, and the schematic has none
LAYOUT_ONLY = ("area",)
# defect counts of the geometry bench, zero on every passing run
LEFT_OUT = ("guard_ring", "resistor_bodies", "model_range")

SUPPLY = re.compile(r" vdd=[^ ,]+")
SAMPLE = re.compile(r"\S+ sample \d+")


class RowsError(RuntimeError):
    pass


def read_values(paths, netlist):
    """(row, where) -> every value of the runs on netlist ('layout' or 'schematic'), where without its supply."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise RowsError(f"{path}: no values; run the signoff run or make datasheet first")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise RowsError(f"{path}: columns {reader.fieldnames}, not row, where, value, unit, netlist")
            for number, record in enumerate(reader, 2):
                if None in record.values() or None in record:
                    raise RowsError(f"{path}:{number}: not five columns")
                if record["netlist"] != netlist:
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    raise RowsError(f"{path}:{number}: value {record['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise RowsError(f"{path}:{number}: value {record['value']!r} is not a finite number")
                values.setdefault((record["row"], SUPPLY.sub("", record["where"])), []).append(value)
    if not values:
        raise RowsError(f"no {netlist} values in {', '.join(str(path) for path in paths)}")
    return values


def read_rows():
    rows = []
    for name in LIMITS:
        table = tomllib.loads((ROOT / name).read_text())
        rows += table.get("spec", [])
    return rows


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return text + (" (stretch)" if row.get("stretch") else "")


def figure(value):
    return f"{value:.5g}"


def span(low, high):
    return f"{figure(low)} to {figure(high)}"


def at_corner(values, name, corner, netlist):
    found = values.get((name, corner), [])
    if not found:
        raise RowsError(f"{name}: no {netlist} figure at {corner}")
    if len(found) > 1:
        raise RowsError(f"{name}: {len(found)} {netlist} figures at {corner}, not one")
    return found[0]


def samples(values, row, netlist):
    """Least and greatest of the row's mismatch samples, which must all be there."""
    name = row["name"]
    found = {where: entries for (key, where), entries in values.items() if key == name and SAMPLE.fullmatch(where)}
    twice = sorted(where for where, entries in found.items() if len(entries) > 1)
    if twice:
        raise RowsError(f"{name}: {netlist} figure of {twice[0]} given {len(found[twice[0]])} times")
    if len(found) != row["samples"]:
        raise RowsError(f"{name}: {len(found)} {netlist} samples, not {row['samples']}")
    return min(entries[0] for entries in found.values()), max(entries[0] for entries in found.values())


def bounds(values, row, netlist):
    """Low and high bound of a statistic row, which signoff writes as two lines of one place."""
    name = row["name"]
    found = [value for (key, _), entries in values.items() if key == name for value in entries]
    if len(found) != 2:
        raise RowsError(f"{name}: {len(found)} {netlist} bounds of {row['statistic']} over the samples, not two")
    return min(found), max(found)


def layout_figure(values, name):
    found = [value for (key, _), entries in values.items() if key == name for value in entries]
    if len(found) != 1:
        raise RowsError(f"{name}: {len(found)} layout figures, not one")
    return found[0]


def table(rows, schematic, extracted):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - 40 samples at tt, least to greatest"]
    for row in rows:
        name = row["name"]
        lines += [f"   * - {name}" + (f" ({row['unit']})" if row.get("unit") else ""), f"     - {limit(row)}"]
        if name in LAYOUT_ONLY:
            lines += [f"     - {figure(layout_figure(extracted, name))} (layout)"] + ["     -"] * len(CORNERS)
        elif row.get("statistic"):
            left, right = bounds(schematic, row, "schematic"), bounds(extracted, row, "layout")
            lines += ["     -"] * len(CORNERS) + [f"     - {row['statistic']}: {span(*left)} / {span(*right)}"]
        elif row.get("samples"):
            left, right = samples(schematic, row, "schematic"), samples(extracted, row, "layout")
            lines += ["     -"] * len(CORNERS) + [f"     - {span(*left)} / {span(*right)}"]
        else:
            for corner in CORNERS:
                left = at_corner(schematic, name, corner, "schematic")
                right = at_corner(extracted, name, corner, "layout")
                lines.append(f"     - {figure(left)} / {figure(right)}")
            lines.append("     -")
    return lines


def commit():
    try:
        return revision.commit(ROOT)
    except revision.RevisionError as error:
        raise RowsError(str(error)) from None


def target():
    # make exports MAKELEVEL to its recipes, and only the datasheet target runs this script
    return "make datasheet" if "MAKELEVEL" in os.environ else "run outside make"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default="build/signoff/preamp/spec/values.csv")
    parser.add_argument("--schematic", nargs="+", default=[f"build/signoff/preamp.sim.{bench}/spec/values.csv"
                                                            for bench in BENCHES])
    parser.add_argument("--out", default="doc/preamp_rows.rst")
    arguments = parser.parse_args(argv)
    try:
        extracted = read_values([arguments.extracted], "layout")
        schematic = read_values(arguments.schematic, "schematic")
        rows = [row for row in read_rows() if row["name"] not in LEFT_OUT]
        lines = table(rows, schematic, extracted)
        name = commit()
        out = Path(arguments.out)
        if not out.parent.is_dir():
            raise RowsError(f"{out.parent}: no such folder")
    except (RowsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = [f".. generated by {SCRIPT} ({target()}) at commit {name}, from {arguments.extracted} and "
             f"{', '.join(arguments.schematic)}; do not edit", ""] + lines
    out.write_text("\n".join(lines) + "\n")
    print(f"{out}: {len(rows)} rows, written by {SCRIPT} ({target()}) at commit {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
