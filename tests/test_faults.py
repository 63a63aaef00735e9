import importlib.util
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from rotip import sizes, tech

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def patched_layout(tmp_path, patch=None):
    """cells/input_pairs/layout.py, with patch applied in a copy."""
    copy = tmp_path / "copy"
    (copy / "cells" / "input_pairs").mkdir(parents=True)
    (copy / "cells" / "input_pairs" / "layout.py").write_text((ROOT / "cells/input_pairs/layout.py").read_text())
    if patch:
        result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
        assert result.returncode == 0, result.stdout + result.stderr
    loader = importlib.util.spec_from_file_location(f"patched_{patch}", copy / "cells/input_pairs/layout.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def column(layout, cell, name, box):
    return db.Region(cell.begin_shapes_rec(tech.layer(layout, name))) & db.Region(box)


def test_every_fault_starts_by_saying_so():
    for path in sorted(FAULTS.glob("*.patch")):
        assert path.read_text().startswith("Deliberate test bug"), path


def test_input_finger_takes_what_its_comment_says(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    layout, _, _ = patched_layout(tmp_path / "good").build()
    broken_layout, _, _ = patched_layout(tmp_path / "broken", "input_finger.patch").build()

    # the first INP finger of pair P's bottom row, in the pair's own units
    pair = layout.cell("pair_p")
    gates = db.Region(pair.begin_shapes_rec(tech.layer(layout, "GatPoly"))) \
        & db.Region(pair.begin_shapes_rec(tech.layer(layout, "Activ")))
    bottom = min(polygon.bbox().bottom for polygon in gates.each())
    row = sorted((polygon.bbox() for polygon in gates.each() if polygon.bbox().bottom == bottom),
                 key=lambda box: box.left)
    finger = row[1]
    strip = db.Box(finger.left, finger.bottom - 600, finger.right, finger.top + 600)

    # the strip is the gate length wide and runs 0.37 um past the channel at each end
    table = sizes.load(ROOT / "cells/preamp/sizes.toml")
    length = round(table["input"]["length_um"] * 1000)
    # the generator draws finger widths on a 10 nm step
    finger_width = round(table["input"]["width_um"] / table["input"]["fingers"] * 100) * 10
    broken = broken_layout.cell("pair_p")
    assert column(layout, pair, "GatPoly", strip).area() == length * (finger_width + 2 * 370)
    assert column(broken_layout, broken, "GatPoly", strip).is_empty()
    # one row of contacts across the gate length at each end of the strip
    contacts = [polygon.bbox() for polygon in column(layout, pair, "Cont", strip).each()]
    upper = [box for box in contacts if box.bottom > finger.top]
    lower = [box for box in contacts if box.top < finger.bottom]
    assert len(upper) == len(lower) > 0 and len(upper) + len(lower) == len(contacts)
    assert column(broken_layout, broken, "Cont", strip).is_empty()
    assert column(broken_layout, broken, "Activ", finger).is_empty()
    assert column(broken_layout, broken, "Metal1", strip).area() == column(layout, pair, "Metal1", strip).area()


def copy_of_project(tmp_path):
    """The tracked files of the project in tmp_path, with the device cache shared."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    copy = tmp_path / "project"
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((ROOT / name).read_bytes())
    (copy / "build").mkdir()
    (copy / "build" / "devices").symlink_to(ROOT / "build" / "devices")
    return copy


def test_long_unit_is_refused(tmp_path, capsys):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    from rotip import checks

    copy = copy_of_project(tmp_path)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "long_unit.patch")], cwd=copy, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = {}
    for tree, name in ((ROOT, "good"), (copy, "long")):
        gds[name] = tmp_path / f"{name}.gds"
        build = subprocess.run(["python3", "cells/feedback/layout.py", "--out", str(gds[name])], cwd=tree,
                               env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True,
                               stdin=subprocess.DEVNULL)
        assert build.returncode == 0, build.stderr

    netlist = tmp_path / "feedback.spice"
    netlist.write_text(".subckt feedback OUT FB VREF VSS\n.ends\n")
    figures = {}
    for name, path in gds.items():
        assert checks.main(["feedback", "--gds", str(path), "--netlist", str(netlist)]) == 0
        printed = capsys.readouterr().out
        figures[name] = dict(line.split(" = ") for line in printed.splitlines())
    assert figures["good"]["resistor_body_errors"] == "0"
    assert figures["long"]["resistor_body_errors"] == "1"
    assert figures["long"]["resistor_units"] == figures["good"]["resistor_units"] == "45"
