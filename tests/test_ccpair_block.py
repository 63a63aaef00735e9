import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from rotip import ccpair, checks, tech
from rotip.ccpair import dummy_nets

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff/ccpair.toml").read_text())
CELLS = CONFIG["library"]["cells"]
PORTS = ["GA", "GB", "DA", "DB", "S", "VSS"]
FAULTS = ROOT / "tests" / "faults"

sys.path.insert(0, str(ROOT / "cells" / "cc_block"))
import schematics  # noqa: E402


def sizes_of(cell):
    return tomllib.loads((ROOT / "cells" / cell / "sizes.toml").read_text())["pair"]


def layout_module(path, name):
    loader = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def netlist(cell, folder):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(ROOT / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(folder), str(ROOT / "cells" / cell / f"{cell}.sch")]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / f"{cell}.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    folder = tmp_path_factory.mktemp("ccpair")
    for cell in CELLS:
        module = layout_module(ROOT / "cells" / cell / "layout.py", f"{cell}_layout")
        assert module.main(["--out", str(folder / f"{cell}.gds")]) == 0
        netlist(cell, folder)
    return folder


def geometry(built, cells, capsys):
    arguments = cells + ["--gds", str(built / "{cell}.gds"), "--netlist", str(built / "{cell}.spice"), "--each-cell"]
    assert checks.main(arguments) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed}


def test_block_lists_agree():
    makefile = (ROOT / "Makefile").read_text()
    listed = re.search(r"^CCPAIR_CELLS := (.*)$", makefile, re.M).group(1).split()
    assert listed == CELLS
    folders = sorted(path.parent.name for path in (ROOT / "cells").glob("cc_*/layout.py"))
    assert folders == sorted(CELLS)
    bench = next(bench for bench in CONFIG["bench"] if bench["name"] == "geometry")
    assert bench["command"].split("rotip.checks ")[1].split(" --")[0].split() == CELLS
    rows = {spec["figure"] for spec in CONFIG["spec"]}
    assert {f"offset.vos_{cell}_mv" for cell in CELLS} <= rows


def test_block_covers_both_devices_and_the_folded_forms():
    found = {(sizes_of(cell)["device"], sizes_of(cell)["fingers"], sizes_of(cell)["rows"]) for cell in CELLS}
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        assert {(device, fingers, 1) for fingers in (2, 4, 8, 16)} <= found
        assert {(device, 16, 2), (device, 16, 4)} <= found


def test_offset_deck_runs_every_pair_at_one_microampere_a_finger():
    deck = (ROOT / "benches/ccpair/offset.sp").read_text()
    for cell in CELLS:
        instances = re.findall(rf"^(x\S+) (.*) {cell}$", deck, re.M)
        assert len(instances) == 1, cell
        nets = instances[0][1].split()
        assert len(nets) == len(PORTS) and nets[5] == "0"
        tail = re.search(rf"^itail\S* \S+ \S+ dc (\d+)u$", deck[deck.index(instances[0][0]):], re.M)
        assert int(tail.group(1)) == 2 * sizes_of(cell)["fingers"]
        assert f'echo "vos_{cell}_mv = ' in deck


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_generated_from_sizes(cell):
    for path, text in schematics.texts_of(cell, ROOT / "cells").items():
        assert path.read_text() == text, f"{path} is stale: run python cells/cc_block/schematics.py"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_follows_sizes(cell, tmp_path):
    pair = sizes_of(cell)
    lines = [line.split() for line in netlist(cell, tmp_path).read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    assert lines[0] == [".subckt", cell, *PORTS]
    assert lines[-1] == [".ends"]
    bulk = "S" if pair["device"] == "sg13_hv_pmos" else "VSS"
    devices = {line[0]: line for line in lines[1:-1]}
    fingers = pair["fingers"]
    width = pair["finger_width_um"]
    for name, nets in (("MMA", ["DA", "GA", "S", bulk]), ("MMB", ["DB", "GB", "S", bulk])):
        line = devices.pop(name)
        assert line[1:6] == nets + [pair["device"]]
        values = dict(token.split("=", 1) for token in line[6:])
        assert float(values["w"].removesuffix("u")) == pytest.approx(fingers * width)
        assert float(values["l"].removesuffix("u")) == pair["length_um"]
        assert int(values["ng"]) == fingers and values["m"] == "1"

    # a dummy whose bulk is its own net is dropped by lvs and stays out
    kept = sorted(net for net in dummy_nets(fingers, pair["rows"]) if net != bulk)
    assert sorted(line[1] for line in devices.values()) == kept
    for line in devices.values():
        assert line[1:4] == [line[1]] * 3 and line[4] == bulk
        assert "w=" + schematics.um(width) in line and "ng=1" in line


def test_every_cell_is_centred_ringed_and_in_range(built, capsys):
    figures = geometry(built, CELLS, capsys)
    assert figures["ring_defects"] == 0
    assert figures["centroid_offset_nm"] == 0
    assert figures["devices_out_of_range"] == 0
    ratios = {cell: figures[f"gate_area_ratio_{cell}"] for cell in CELLS}
    assert figures["gate_area_ratio"] == min(ratios.values())
    for cell in CELLS:
        assert figures[f"centroid_{cell}_ga_nm"] == 0
        assert figures[f"centroid_{cell}_gb_nm"] == 0


def test_gate_area_ratio_by_hand(built, capsys):
    # cc_n2: four 10 x 2 um gates; the row is 6 fingers of 2 um, 5 gaps of 0.38 um, 0.34 um of
    # diffusion at each end and 0.27 um of thick oxide beyond, inside 0.27 um of clearance and the
    # 0.3 um ring, so 16.26 um wide; the height comes from the drawn cell
    figures = geometry(built, ["cc_n2"], capsys)
    layout = db.Layout()
    layout.read(str(built / "cc_n2.gds"))
    height = layout.cell("cc_n2").dbbox().height()
    width = 6 * 2 + 5 * 0.38 + 2 * 0.34 + 2 * 0.27 + 2 * (0.27 + 0.3)
    assert figures["gate_area_ratio_cc_n2"] == pytest.approx(4 * 10 * 2 / (width * height), rel=0.01)


@pytest.mark.parametrize("order", [["cc_p2", "cc_n16"], ["cc_n16", "cc_p2"]])
def test_least_ratio_in_both_orders(built, capsys, order):
    figures = geometry(built, order, capsys)
    assert figures["gate_area_ratio"] == figures["gate_area_ratio_cc_p2"] < figures["gate_area_ratio_cc_n16"]


# the kit's KLayout deck reports no M1.e or Mn.e error even for two wide lines 0.21 um apart,
# so these rules are measured here: layer, least width of a wide line, its space, least run
WIDE_LINE_RULES = {"Metal1": (0.30, tech.RULES["M1.e"], 1.0), "Metal2": (0.39, tech.RULES["M2.e"], 1.0),
                   "Metal3": (0.39, tech.RULES["M3.e"], 1.0)}


def wide_line_spaces(region, width, space, run, dbu=0.001):
    """Spaces under space beside a line wider than width, over a parallel run of more than run."""
    merged = region.merged()
    half = round(width / 2 / dbu)
    wide_edges = merged.sized(-half).sized(half).edges()
    pairs = merged.space_check(round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None)
    return [pair for pair in pairs.each()
            if any((db.Edges(edge) & wide_edges).length() > 0 for edge in (pair.first, pair.second))]


def wide_line_errors(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path}: no cell {cell}")
    errors = []
    for name, (width, space, run) in WIDE_LINE_RULES.items():
        region = db.Region(top.begin_shapes_rec(tech.layer(layout, name)))
        if name == "Metal2" and region.is_empty():
            raise ValueError(f"{path}: {cell} has no Metal2")
        errors += [f"{name} {pair.to_dtype(layout.dbu)}" for pair in wide_line_spaces(region, width, space, run,
                                                                                      layout.dbu)]
    return errors


def lines(*boxes):
    return db.Region([db.DBox(*box).to_itype(0.001) for box in boxes])


@pytest.mark.parametrize("layer, boxes, found", [
    ("Metal2", [(0, 0, 20, 0.5), (0, 0.735, 20, 1.235)], 1),
    ("Metal2", [(0, 0, 20, 0.5), (0, 0.74, 20, 1.24)], 0),
    ("Metal2", [(0, 0, 20, 0.39), (0, 0.6, 20, 0.99)], 0),
    ("Metal2", [(0, 0, 20, 0.4), (0, 0.61, 20, 0.81)], 1),
    ("Metal2", [(0, 0.61, 20, 0.81), (0, 0, 20, 0.4)], 1),
    ("Metal2", [(0, 0, 20, 0.5), (19, 0.71, 30, 1.21)], 0),
    ("Metal2", [(0, 0, 20, 0.5), (18.99, 0.71, 30, 1.21)], 1),
    ("Metal1", [(0, 0, 20, 0.5), (0, 0.715, 20, 1.215)], 1),
    ("Metal1", [(0, 0, 20, 0.5), (0, 0.72, 20, 1.22)], 0),
    ("Metal1", [(0, 0, 20, 0.3), (0, 0.5, 20, 0.8)], 0),
    ("Metal1", [(0, 0, 20, 0.31), (0, 0.51, 20, 0.71)], 1),
], ids=["just under", "at the space", "both at the width", "one just over the width", "in the other order",
        "run of 1 um", "run just over 1 um", "metal1 just under", "metal1 at the space", "metal1 both at the width",
        "metal1 one just over the width"])
def test_wide_line_space_by_hand(layer, boxes, found):
    assert len(wide_line_spaces(lines(*boxes), *WIDE_LINE_RULES[layer])) == found


def test_wide_line_space_refuses_a_missing_or_garbled_layout(tmp_path):
    with pytest.raises(RuntimeError):
        wide_line_errors(tmp_path / "none.gds", "cc_n2")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout")
    with pytest.raises(RuntimeError):
        wide_line_errors(garbled, "cc_n2")
    layout = db.Layout()
    layout.create_cell("cc_n2")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="no Metal2"):
        wide_line_errors(tmp_path / "empty.gds", "cc_n2")
    with pytest.raises(ValueError, match="no cell cc_n4"):
        wide_line_errors(tmp_path / "empty.gds", "cc_n4")


def test_every_cell_keeps_the_wide_line_space(built):
    errors = {cell: wide_line_errors(built / f"{cell}.gds", cell) for cell in CELLS}
    assert not any(errors.values()), {cell: found for cell, found in errors.items() if found}


def test_pair_figures_refuse_a_clash():
    one = checks.CellFigures(0, 1.0, 0.5, [], sides={"GA": 1.0, "ga": 0.5})
    with pytest.raises(checks.CheckError, match="centroid_cell_ga_nm"):
        checks.pair_figures([("cell", one)])
    plain = checks.CellFigures(0, 2.0, 0.4, [], sides={"GA": 2.0, "GB": 1.0})
    none = checks.CellFigures(0, None, None, [])
    assert checks.pair_figures([("x", plain), ("y", none)]) == {
        "centroid_x_ga_nm": 2.0, "centroid_x_gb_nm": 1.0, "gate_area_ratio_x": 0.4}


def patched(tmp_path, cell, patch):
    copy = tmp_path / cell
    (copy / "cells" / cell).mkdir(parents=True)
    (copy / "cells" / cell / "layout.py").write_text((ROOT / "cells" / cell / "layout.py").read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return layout_module(copy / "cells" / cell / "layout.py", f"patched_{cell}")


def test_swapped_fingers_move_each_side_by_a_quarter_pitch(built, tmp_path, capsys, monkeypatch):
    # the patch replaces rotip.ccpair.row_nets for the rest of the process, so it is put back after
    monkeypatch.setattr(ccpair, "row_nets", ccpair.row_nets)
    module = patched(tmp_path, "cc_n8", "swapped_fingers.patch")
    assert module.main(["--out", str(tmp_path / "cc_n8.gds")]) == 0
    (tmp_path / "cc_n8.spice").write_text((built / "cc_n8.spice").read_text())
    arguments = ["cc_n8", "--gds", str(tmp_path / "{cell}.gds"), "--netlist", str(tmp_path / "{cell}.spice"),
                 "--each-cell"]
    assert checks.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # one finger of eight moves two pitches of 2.38 um
    assert float(figures["centroid_cc_n8_ga_nm"]) == pytest.approx(2 * 2380 / 8, abs=0.1)
    assert float(figures["centroid_cc_n8_gb_nm"]) == pytest.approx(2 * 2380 / 8, abs=0.1)
    assert float(figures["centroid_offset_nm"]) > 0


def test_ring_segment_opens_the_substrate_ring(built, tmp_path, capsys):
    module = patched(tmp_path, "cc_p8", "ring_segment_ccpair.patch")
    assert module.main(["--out", str(tmp_path / "cc_p8.gds")]) == 0
    (tmp_path / "cc_p8.spice").write_text((built / "cc_p8.spice").read_text())
    arguments = ["cc_p8", "--gds", str(tmp_path / "{cell}.gds"), "--netlist", str(tmp_path / "{cell}.spice")]
    assert checks.main(arguments) == 0
    captured = capsys.readouterr()
    assert "ring_defects = 1" in captured.out.splitlines()
    assert "substrate: ring open, 1 gap(s)" in captured.err


@pytest.mark.parametrize("text, key", [
    ("", "pair.device"),
    ('[pair]\ndevice = "sg13_hv_nmos"\nfingers = 4\nrows = 1\nlength_um = 2.0\n', "pair.finger_width_um"),
    ('[pair]\ndevice = "sg13_hv_nmos"\nfingers = "four"\nrows = 1\nfinger_width_um = 10.0\nlength_um = 2.0\n',
     "pair.fingers"),
    ('[pair]\ndevice = "nfet"\nfingers = 4\nrows = 1\nfinger_width_um = 10.0\nlength_um = 2.0\n', "pair.device"),
    ("[pair\n", "cannot be read"),
], ids=["empty", "missing key", "garbled number", "unknown device", "not toml"])
def test_bad_sizes_stop_the_layout_and_keep_the_old_gds(tmp_path, capsys, text, key):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text)
    out = tmp_path / "cc_n4.gds"
    out.write_text("earlier build")
    module = layout_module(ROOT / "cells/cc_n4/layout.py", "cc_n4_layout")
    assert module.main(["--sizes", str(sizes), "--out", str(out)]) == 1
    assert key in capsys.readouterr().err
    assert out.read_text() == "earlier build"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("fingers = 4", "fingers = 5"), "N = 5 fingers a side in 1 row"),
    (lambda text: text.replace("length_um = 2.0", "length_um = 0.4"), "outside the model range"),
    (lambda text: text.replace("rows = 1", "rows = 3"), "3 rows"),
    (lambda text: text.replace("fingers = 4\n", ""), "pair.fingers"),
    (lambda text: text + "[pair\n", "cannot be read"),
], ids=["odd count", "short nmos", "odd rows", "missing key", "garbled"])
def test_bad_sizes_stop_the_schematics_and_write_nothing(tmp_path, capsys, edit, message):
    cells = tmp_path / "cells"
    for cell in ("cc_n2", "cc_n4"):
        (cells / cell).mkdir(parents=True)
        (cells / cell / "sizes.toml").write_text((ROOT / "cells" / cell / "sizes.toml").read_text())
    original = (cells / "cc_n4" / "sizes.toml").read_text()
    (cells / "cc_n4" / "sizes.toml").write_text(edit(original))
    assert schematics.main(["--folder", str(cells)]) == 1
    assert message in capsys.readouterr().err
    assert not list(cells.glob("*/*.sch")) and not list(cells.glob("*/*.sym"))
    assert schematics.main(["--folder", str(tmp_path / "none")]) == 1
