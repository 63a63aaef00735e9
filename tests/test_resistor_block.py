import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rotip import checks, resistor, rppd, sizes, tech

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases")
DECK = Path("benches/resistor/resistance.sp")
FAULTS = ROOT / "tests" / "faults"
SINGLE = {"res_1sq": 1, "res_4sq": 4, "res_23sq": 23}
CELLS = [*SINGLE, "res_ratio"]
EXACT = {"r_1sq": 260.0, "r_4sq": 1040.0, "r_23sq": 5980.0, "r1": 5980.0, "r2": 260.0}
ERRORS = ("error_1sq_pct", "error_4sq_pct", "error_23sq_pct", "ratio_error_pct")


@pytest.fixture(autouse=True)
def needs_kit(kit):
    return kit


def layout_module(cell, root=ROOT):
    loader = importlib.util.spec_from_file_location(f"{cell}_layout", root / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def unit_of(cell):
    table = sizes.load(f"cells/{cell}/sizes.toml")
    section = table["unit"] if cell == "res_ratio" else table["body"]
    return section["unit_ohm"], section["unit_width_um"]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    for cell in CELLS:
        result = subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(ROOT / "xschemrc"),
             "--tcl", "set undo_type memory", "-o", str(folder), str(ROOT / "cells" / cell / f"{cell}.sch")],
            cwd=ROOT, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    return folder


def elements(path):
    """Element lines of a netlist with their continuations joined, as word lists."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


# sizes

def test_single_bodies_ask_for_their_squares():
    for cell, squares in SINGLE.items():
        assert unit_of(cell) == (squares * rppd.SQUARE_OHM, 1.0)
    assert unit_of("res_ratio") == (rppd.SQUARE_OHM, 4.0)
    assert sizes.load("cells/res_ratio/sizes.toml")["unit"]["r1_units"] == 23


@pytest.mark.parametrize("cell", CELLS)
def test_bad_sizes_stop_the_layout_and_write_nothing(tmp_path, cell, capsys):
    table = "unit" if cell == "res_ratio" else "body"
    broken = tmp_path / "sizes.toml"
    broken.write_text(f"[{table}]\nunit_ohm = 260.0\n")
    out = tmp_path / f"{cell}.gds"
    assert layout_module(cell).main(["--sizes", str(broken), "--out", str(out)]) == 1
    assert f"key {table}.unit_width_um is missing" in capsys.readouterr().err
    broken.write_text(f"[{table}]\nunit_ohm = 260.0\nunit_width_um = 1.0 um\n")
    assert layout_module(cell).main(["--sizes", str(broken), "--out", str(out)]) == 1
    assert "cannot be read as TOML" in capsys.readouterr().err
    assert not out.exists()


# schematics

@pytest.mark.parametrize("cell", CELLS)
def test_netlist_ports_follow_symbol(netlists, cell):
    pins = re.findall(r"^B 5 .*\{name=(\S+)", (ROOT / "cells" / cell / f"{cell}.sym").read_text(), re.M)
    lines = elements(netlists / f"{cell}.spice")
    assert lines[0] == [".subckt", cell, *pins]
    assert lines[-1] == [".ends"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_bodies_are_the_solved_ones(netlists, cell):
    ohm, width = unit_of(cell)
    length = resistor.unit_length(ohm, width)
    bodies = elements(netlists / f"{cell}.spice")[1:-1]
    for line in bodies:
        values = dict(word.split("=", 1) for word in line if re.match(r"^[wlmb]=", word))
        assert line[line.index("$[rppd]") - 1] == "$SUB=VSS"
        assert float(values["w"].removesuffix("u")) == width
        assert float(values["l"].removesuffix("u")) == length
        assert values["m"] == "1"
    assert len(bodies) == (1 if cell in SINGLE else 27)


def test_ratio_schematic_chains_the_units(netlists):
    lines = elements(netlists / "res_ratio.spice")[1:-1]
    ends = [tuple(line[1:3]) for line in lines]
    r1 = [pair for line, pair in zip(lines, ends) if "R1" in line[0]]
    r2 = [pair for line, pair in zip(lines, ends) if "R2" in line[0]]
    assert len(r1) == 23 and len(r2) == 4
    nodes = [node for pair in r1 for node in pair]
    assert nodes.count("A") == 1 and nodes.count("M") == 1
    assert sorted(node for pair in r2 for node in pair if node in ("M", "B")) == ["B", "B", "M", "M"]


# layouts

def test_arrangement_puts_r2_at_the_row_centre():
    rows, units, ports = layout_module("res_ratio").arrangement(23)
    assert len(rows) == 1 and len(rows[0]) == 27
    assert rows[0][12:15] == ["R2B.0", "R2A.0", "R2A.1"] and rows[0][15] == "R2B.1"
    assert ports == {"A": "R1.0", "M": "R2A.0", "B": "R2B.0"}
    assert units["R1.22"][1] == "M"


def test_even_r1_is_refused():
    with pytest.raises(resistor.ResistorError, match="R1 of 22 units ends on M above the row"):
        layout_module("res_ratio").arrangement(22)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for cell in CELLS:
        assert layout_module(cell).main(["--out", str(folder / f"{cell}.gds")]) == 0
    return folder


@pytest.mark.parametrize("cell", CELLS)
def test_every_body_is_the_solved_one(built, cell):
    ohm, width = unit_of(cell)
    layout = db.Layout()
    layout.read(str(built / f"{cell}.gds"))
    bodies = checks.resistor_bodies(layout, layout.cell(cell))
    expected = (width, resistor.unit_length(ohm, width))
    assert [(round(w, 3), round(l, 3)) for w, l, _ in bodies] == [expected] * (3 if cell in SINGLE else 29)


def test_every_ring_is_whole(built, netlists, capsys):
    assert checks.main([*CELLS, "--gds", str(built / "{cell}.gds"), "--netlist", str(netlists / "{cell}.spice")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["ring_defects"] == "0"
    assert figures["resistor_units"] == str(3 * 3 + 29)
    assert figures["resistor_body_errors"] == "0"


@pytest.mark.parametrize("cell", CELLS)
def test_ports_reach_the_cell_edge(built, cell):
    layout = db.Layout()
    layout.read(str(built / f"{cell}.gds"))
    top = layout.cell(cell)
    edge = top.bbox()
    labels = {}
    for shape in top.shapes(tech.layer(layout, "Metal3.text")).each():
        labels[shape.text.string] = shape.text
    pins = list(db.Region(top.shapes(tech.layer(layout, "Metal3.pin"))).each())
    assert set(labels) == ({"A", "B", "VSS"} if cell in SINGLE else {"A", "M", "B", "VSS"})
    assert len(pins) == len(labels)
    assert all(pin.bbox().bottom == edge.bottom or pin.bbox().top == edge.top for pin in pins)


def test_vss_port_on_a_signal_port_is_refused(monkeypatch):
    # an inset of 2.5 um moves the VSS bar over B at the bottom of a 1 um body's cell
    monkeypatch.setattr(resistor, "VSS_INSET", 2.5)
    layout = db.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(resistor.ResistorError, match="res_1sq: the VSS port on the ring would touch port B"):
        resistor.body_cell(layout, "res_1sq", 260.0, 1.0)


# bench

def run_deck(tmp_path, standin, values=EXACT, vdd=3.3):
    """The resistance deck on stand-in cells, with the header that signoff would give it."""
    title, body = DECK.read_text().split("\n", 1)
    params = " ".join(f"{name}={value!r}" for name, value in values.items())
    header = [f".include {(CASES / standin).resolve()}", f".param vdd={vdd} {params}"]
    path = tmp_path / "resistance.sp"
    path.write_text(title + "\n" + "\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, HOME=str(tmp_path)))
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    return result.returncode, figures, output


@pytest.mark.parametrize("vdd", [3.3, 2.97])
def test_exact_cells_read_no_error(tmp_path, vdd):
    code, figures, output = run_deck(tmp_path, "resistor_cells.spice", vdd=vdd)
    assert code == 0, output
    for name in ERRORS + ("single_ratio_error_pct",):
        assert figures[name] == pytest.approx(0, abs=1e-9)
    assert figures["r1_ohm"] == pytest.approx(5980, rel=1e-9)
    assert figures["r2_ohm"] == pytest.approx(260, rel=1e-9)
    assert figures["ratio"] == pytest.approx(23, rel=1e-9)
    assert figures["gain"] == pytest.approx(24, rel=1e-9)


# each value a hair past its row's limit, high and low, reads exactly that error and moves no other
@pytest.mark.parametrize("name, value, figure, expected", [
    ("r_1sq", 260 * 1.0201, "error_1sq_pct", 2.01),
    ("r_1sq", 260 * 0.9799, "error_1sq_pct", -2.01),
    ("r_4sq", 1040 * 1.0201, "error_4sq_pct", 2.01),
    ("r_4sq", 1040 * 0.9799, "error_4sq_pct", -2.01),
    ("r_23sq", 5980 * 1.0201, "error_23sq_pct", 2.01),
    ("r_23sq", 5980 * 0.9799, "error_23sq_pct", -2.01),
    ("r1", 5980 * 1.0101, "ratio_error_pct", 1.01),
    ("r1", 5980 * 0.9899, "ratio_error_pct", -1.01),
    ("r2", 260 / 1.0101, "ratio_error_pct", 1.01),
    ("r2", 260 / 0.9899, "ratio_error_pct", -1.01),
])
def test_just_past_each_limit(tmp_path, name, value, figure, expected):
    code, figures, output = run_deck(tmp_path, "resistor_cells.spice", {**EXACT, name: value})
    assert code == 0, output
    assert figures[figure] == pytest.approx(expected, abs=1e-6)
    for other in ERRORS:
        if other != figure:
            assert figures[other] == pytest.approx(0, abs=1e-9)


def test_single_bodies_give_their_own_ratio(tmp_path):
    code, figures, output = run_deck(tmp_path, "resistor_cells.spice", {**EXACT, "r_1sq": 280.0})
    assert code == 0, output
    # echo prints six digits
    assert figures["single_ratio_error_pct"] == pytest.approx(100 * (5980 / 280 / 23 - 1), rel=1e-5)
    assert figures["single_gain"] == pytest.approx(1 + 5980 / 280, rel=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("standin", ["resistor_cells_missing.spice", "resistor_cells_garbled.spice"])
def test_missing_or_garbled_cell_fails(tmp_path, standin):
    code, figures, output = run_deck(tmp_path, standin)
    assert code != 0
    assert not set(ERRORS) & set(figures), output


# model figures of the datasheet

A_TYPICAL = 260 / 1.012


def test_uncorrected_gain_matches_hand_calculation():
    # one square of 1 um with its 70 ohm of heads is 0.27 square long
    hand = 1 + (A_TYPICAL * 23 + 70) / (A_TYPICAL + 70)
    assert resistor.pair_gain(23.0, 1.0, 1.0) == pytest.approx(hand, rel=1e-3)
    assert resistor.pair_gain(23.0, 1.0, 1.0) == pytest.approx(19.29, abs=0.01)
    hot = 286 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2) / 1.012
    head = 70 * (1 - 950e-6 * 58)
    assert resistor.pair_gain(23.0, 1.0, 1.0, "wcs", 85) == pytest.approx(1 + (hot * 23 + head) / (hot + head),
                                                                         rel=1e-3)


def test_solved_lengths_match_hand_calculation():
    for squares, length in ((1, 0.74), (4, 3.78), (23, 23.0)):
        exact = (squares * 260 - 70) / A_TYPICAL
        assert abs(exact - length) <= rppd.GRID / 2
        assert resistor.unit_length(squares * rppd.SQUARE_OHM, 1.0) == length


def test_corners_of_the_locked_file():
    corners = resistor.corners_of("signoff/resistor.limits.toml")
    assert [(corner.name, corner.res, corner.temp) for corner in corners] == [
        ("tt", "typ", 27.0), ("ss_hot", "wcs", 85.0), ("ff_cold", "bcs", -40.0)]


@pytest.mark.parametrize("case, words", [
    ("resistor_limits_missing.toml", "no such limits file"),
    ("resistor_limits_garbled.toml", "cannot be read as TOML"),
    ("resistor_limits_no_corners.toml", r"has no \[\[corner\]\] entries"),
    ("resistor_limits_no_temp.toml", r"corner 2 \(ss_hot\) has no temperature"),
    ("resistor_limits_bad_corner.toml", r"corner 1 \(ss_hot\) names rppd corner 'slow'"),
])
def test_bad_limits_fail(case, words, capsys):
    with pytest.raises(resistor.ResistorError, match=words):
        resistor.corners_of(CASES / case)
    assert resistor.main(["--limits", str(CASES / case)]) == 1
    assert re.search(words, capsys.readouterr().err)


def test_datasheet_figures_print(capsys):
    assert resistor.main(["--widths", "1.0"]) == 0
    printed = capsys.readouterr().out
    assert "1 um tt: a 256.92 ohm/um, b 70.00 ohm, 0.272 of the corner's square" in printed
    assert "narrowest width that draws 260 ohm: 0.76 um" in printed
    assert "1 um, 1 sq: 0.74 um" in printed


# faults

def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rotip", copy / "rotip", ignore=shutil.ignore_patterns("__pycache__"))
    for cell in CELLS:
        shutil.copytree(ROOT / "cells" / cell, copy / "cells" / cell)
    (copy / "build").mkdir()
    (copy / "build" / "devices").symlink_to(ROOT / "build" / "devices")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_head_term_fault_draws_one_square_a_quarter_high(tmp_path):
    copy = patched_copy(tmp_path, "head_term.patch")
    result = subprocess.run([sys.executable, "-c", "from rotip import rppd; print(rppd.length_for(260, 1.0))"], cwd=copy,
                            env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    length = float(result.stdout)
    assert length == rppd.on_grid(260 / A_TYPICAL)
    error = rppd.resistance(1.0, length) / 260 - 1
    assert error == pytest.approx((A_TYPICAL * 1.01 + 70) / 260 - 1, abs=1e-3)
    assert error > 0.25


def test_ring_segment_fault_leaves_one_defect(tmp_path, netlists, capsys):
    copy = patched_copy(tmp_path, "ring_segment_resistor.patch")
    gds = {}
    for tree, name in ((ROOT, "good"), (copy, "cut")):
        gds[name] = tmp_path / f"{name}.gds"
        build = subprocess.run([sys.executable, "cells/res_23sq/layout.py", "--out", str(gds[name])], cwd=tree,
                               env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True,
                               stdin=subprocess.DEVNULL)
        assert build.returncode == 0, build.stderr
    for name, expected in (("good", "0"), ("cut", "1")):
        netlist = str(netlists / "{cell}.spice")
        assert checks.main(["res_23sq", "--gds", str(gds[name]), "--netlist", netlist]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert figures["ring_defects"] == expected
