"""The datasheet's table of every mirror cell, from the run folders of signoff run signoff/mirror.toml."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "mirror"))
sys.path.insert(0, str(ROOT / "cells" / "mir_block"))

import hand  # noqa: E402
import mir_cells  # noqa: E402
from rotip import revision, sizes, tech  # noqa: E402
from rotip.gmid import TableError  # noqa: E402

SCRIPT = "benches/mirror/figures.py"
RUN = Path("build/signoff/mirror")
CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = 40
LOCKED_ROW = "ratio_mismatch"
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
SAMPLE = re.compile(r"tt_sample_(\d+)")
# signoff and this script round the same statistic differently in the last digits
AGREE = 1e-6


class FiguresError(RuntimeError):
    pass


def read_log(path):
    """{name: value} of the 'name = number' lines of one run's log; a name printed twice is refused."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: no such run log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise FiguresError(f"{path}:{number}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise FiguresError(f"{path}:{number}: {name} = {text} is not a finite number")
        if name in found:
            raise FiguresError(f"{path}:{number}: {name} is printed twice")
        found[name] = value
    return found


def figure_of(values, name, where):
    if name not in values:
        raise FiguresError(f"{where}: no figure {name}")
    return values[name]


def sample_logs(folder, count=SAMPLES):
    """Every sample's figures, which must number exactly count."""
    folder = Path(folder)
    found = {}
    if folder.is_dir():
        for path in folder.iterdir():
            match = SAMPLE.fullmatch(path.name)
            if match:
                found[int(match[1])] = read_log(path / "run.log")
    if sorted(found) != list(range(1, count + 1)):
        raise FiguresError(f"{folder}: {len(found)} sample runs, not the {count} of tt_sample_1 to tt_sample_{count}")
    return [found[index] for index in sorted(found)]


def spread(numbers):
    """(mean, sigma, low, high) with the sample sigma and low, high at three sigma, as signoff takes them."""
    if len(numbers) < 2:
        raise FiguresError(f"a spread needs 2 samples or more, got {len(numbers)}")
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def locked_bounds(path):
    """The two bounds of the locked mismatch row, as signoff wrote them in values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: no values of the run")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise FiguresError(f"{path}: columns {reader.fieldnames}, not row, where, value, unit, netlist")
        try:
            found = [float(record["value"]) for record in reader if record["row"] == LOCKED_ROW]
        except (TypeError, ValueError):
            raise FiguresError(f"{path}: a value of row {LOCKED_ROW} is not a number") from None
    if len(found) != 2:
        raise FiguresError(f"{path}: {len(found)} values of row {LOCKED_ROW}, not its two bounds")
    return min(found), max(found)


def same(left, right):
    return abs(left - right) <= AGREE * max(1.0, abs(left), abs(right))


def read_run(run=RUN):
    run = Path(run)
    report_path = run / "report.json"
    if not report_path.is_file():
        raise FiguresError(f"{report_path}: no report; run signoff run signoff/mirror.toml first")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise FiguresError(f"{report_path}: cannot be read ({error})") from None
    if report.get("verdict") != "PASS":
        raise FiguresError(f"{report_path}: the run ended {report.get('verdict')}, and only a passed run is quoted")
    figures = report.get("figures", {})
    areas = {}
    for name in mir_cells.CELLS:
        value = figures.get(f"{name}.area_um2")
        if isinstance(value, dict):
            value = value.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise FiguresError(f"{report_path}: no area of {name}")
        areas[name] = value

    corners = {corner: read_log(run / "spec/mirror" / corner / "run.log") for corner in CORNERS}
    compliance = {corner: read_log(run / "spec/compliance" / corner / "run.log") for corner in CORNERS}
    samples = sample_logs(run / "spec/mirror")

    # the statistic of the locked row, from the logs, must be the one that signoff judged
    low, high = spread([figure_of(values, "ratio_error_pct", "a sample") for values in samples])[2:]
    judged = locked_bounds(run / "spec/values.csv")
    if not (same(low, judged[0]) and same(high, judged[1])):
        raise FiguresError(f"the samples in {run} give {low:.6g} to {high:.6g} %, but signoff judged "
                           f"{judged[0]:.6g} to {judged[1]:.6g} %: the logs are not of that run")
    return areas, corners, compliance, samples, (low, high)


def cells_table(areas, corners, compliance, samples, expected):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Area (um2)",
             *[f"     - Error at {corner} (%)" for corner in CORNERS],
             "     - Mean and sigma, 40 samples (%)", "     - Three sigma (%)", "     - Hand sigma (%)",
             "     - Compliance, least to greatest (V)"]
    for name in mir_cells.CELLS:
        errors = [figure_of(corners[corner], f"ratio_error_{name}_pct", f"{name} at {corner}") for corner in CORNERS]
        mean, sigma, low, high = spread([figure_of(values, f"ratio_error_{name}_pct", f"{name} in a sample")
                                         for values in samples])
        volts = [figure_of(compliance[corner], f"compliance_{name}_v", f"{name} at {corner}") for corner in CORNERS]
        lines += [f"   * - {name}", f"     - {areas[name]:.0f}", *[f"     - {error:+.3f}" for error in errors],
                  f"     - {mean:+.3f}, {sigma:.3f}", f"     - {low:+.2f} to {high:+.2f}",
                  f"     - {expected[name].sigma_pct:.3f}", f"     - {min(volts):.2f} to {max(volts):.2f}"]
    return lines


def rout_table(corners, expected):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Output resistance at tt (Mohm)", "     - From the tables (Mohm)",
             "     - Drain under the cascode at tt (V)"]
    for name, cell in mir_cells.CELLS.items():
        rout = figure_of(corners["tt"], f"rout_{name}_mohm", f"{name} at tt")
        drain = f"{figure_of(corners['tt'], f'vds_{name}_v', f'{name} at tt'):.2f}" if cell.cascoded else ""
        lines += [f"   * - {name}", f"     - {rout:.4g}", f"     - {expected[name].rout_mohm:.4g}", f"     - {drain}"]
    return lines


def commit():
    try:
        return revision.commit(ROOT)
    except revision.RevisionError as error:
        raise FiguresError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--out", default="doc/mirror_figures.rst")
    arguments = parser.parse_args(argv)
    try:
        areas, corners, compliance, samples, bounds = read_run(arguments.run)
        expected = hand.every_cell(mir_cells.SIZES, Path(arguments.tables))
        lines = cells_table(areas, corners, compliance, samples, expected)
        lines += ["", f"The locked row's figure, the worst mirror of each sample, spans {bounds[0]:+.2f} to "
                      f"{bounds[1]:+.2f} % at three sigma.", ""]
        lines += rout_table(corners, expected)
        name = commit()
        out = Path(arguments.out)
        if not out.parent.is_dir():
            raise FiguresError(f"{out.parent}: no such folder")
    except (FiguresError, hand.HandError, TableError, sizes.SizesError, tech.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = [f".. generated by {SCRIPT} at commit {name}, from {arguments.run} of signoff run "
              f"signoff/mirror.toml; do not edit", ""]
    out.write_text("\n".join(header + lines) + "\n")
    print(f"{out}: {len(mir_cells.CELLS)} cells, written by {SCRIPT} at commit {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
