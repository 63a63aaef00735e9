"""The datasheet's table of every row, schematic and extracted side by side, from signoff's values.csv files."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rotip import revision  # noqa: E402
SCRIPT = "benches/preamp/rows.py"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
LIMITS = ["signoff/preamp.limits.toml", "signoff/preamp.toml"]


class RowsError(RuntimeError):
    pass


def read_values(paths, netlist):
    """(row, where) -> value of the runs on netlist ('layout' or 'schematic'), from values.csv files."""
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
                if record["netlist"] != netlist:
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    raise RowsError(f"{path}:{number}: value {record['value']!r} is not a number") from None
                values[(record["row"], record["where"].split(" vdd=")[0])] = value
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


def cell(schematic, extracted):
    left = figure(schematic) if schematic is not None else "-"
    right = figure(extracted) if extracted is not None else "-"
    return f"{left} / {right}"


def spread(extremes):
    return f"{figure(extremes[0])} to {figure(extremes[1])}" if extremes else "-"


def samples(values, name):
    found = [value for (row, where), value in values.items() if row == name and "sample" in where]
    return (min(found), max(found)) if found else None


def table(rows, schematic, extracted):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - 40 samples at tt, least to greatest"]
    for row in rows:
        name = row["name"]
        lines += [f"   * - {name}" + (f" ({row['unit']})" if row.get("unit") else ""), f"     - {limit(row)}"]
        if row.get("samples"):
            lines += ["     -"] * len(CORNERS)
            if row.get("statistic"):
                wanted = [key for key in extracted if key[0] == name] + [key for key in schematic if key[0] == name]
                key = wanted[0] if wanted else None
                lines.append(f"     - {row['statistic']}: " + cell(schematic.get(key), extracted.get(key)))
            else:
                lines.append(f"     - {spread(samples(schematic, name))} / {spread(samples(extracted, name))}")
        elif name == "area":
            key = next((key for key in extracted if key[0] == name), None)
            lines += [f"     - {figure(extracted[key]) if key else '-'} (layout)"] + ["     -"] * (len(CORNERS) - 1)
            lines.append("     -")
        else:
            for corner in CORNERS:
                lines.append(f"     - {cell(schematic.get((name, corner)), extracted.get((name, corner)))}")
            lines.append("     -")
    return lines


def commit():
    try:
        return revision.commit(ROOT)
    except revision.RevisionError as error:
        raise RowsError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default="build/signoff/preamp/spec/values.csv")
    parser.add_argument("--schematic", nargs="+", default=[f"build/signoff/preamp.sim.{bench}/spec/values.csv"
                                                            for bench in ("ac", "noise", "op", "step")])
    parser.add_argument("--out", default="doc/preamp_rows.rst")
    arguments = parser.parse_args(argv)
    try:
        extracted = read_values([arguments.extracted], "layout")
        schematic = read_values(arguments.schematic, "schematic")
        rows = [row for row in read_rows() if row["name"] not in ("guard_ring", "resistor_bodies")]
        name = commit()
    except (RowsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = [f".. generated by {SCRIPT} (make datasheet) at commit {name}, from {arguments.extracted} and "
             f"{', '.join(arguments.schematic)}; do not edit", ""] + table(rows, schematic, extracted)
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"{arguments.out}: {len(rows)} rows, written by {SCRIPT} at commit {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
