import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from rotip import checks, sizes, tech

LAYOUT = Path("cells/follower/layout.py")
SIZES = Path("cells/preamp/sizes.toml")


def layout_module():
    loader = importlib.util.spec_from_file_location("follower_layout", LAYOUT)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("follower") / "follower.gds"
    assert layout_module().main(["--out", str(out)]) == 0
    return out


def test_fingers_are_even_and_each_visible_to_lvs(kit, built):
    # one finger of 80 is 1.25 %, beyond the 1 % that lvs forgives
    table = sizes.load(SIZES)
    layout, cell = checks.read(built, "follower")
    gates = checks.gates_by_net(layout, cell)
    fingers = [polygon.bbox().height() for net, polygon in gates if net == "O2"]
    assert len(fingers) == table["follower"]["fingers"]
    assert len(fingers) <= 80 and len(fingers) % 2 == 0
    assert min(fingers) * 80 >= sum(fingers)
    assert max(fingers) * layout.dbu <= 10.0
    assert sum(1 for net, _ in gates if net == "OUT") == 2


def test_schematic_reads_the_finger_count(kit, tmp_path):
    text = Path("cells/follower/follower.sch").read_text()
    assert re.findall(r"^ng=(.*)$", text, re.MULTILINE) == ['"tcleval([size_of follower fingers])"']

    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", "xschemrc", "--tcl", "set undo_type memory",
               "-o", str(tmp_path), "cells/follower/follower.sch"]
    result = subprocess.run(command, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    device = next(line.split() for line in (tmp_path / "follower.spice").read_text().splitlines()
                  if line.startswith("MMPF "))
    values = dict(word.split("=", 1) for word in device[6:])
    table = sizes.load(SIZES)["follower"]
    assert int(values["ng"]) == table["fingers"]
    assert float(values["w"].removesuffix("u")) == table["width_um"]


def test_gate_width_matches_sizes(kit, built):
    # magic draws each finger on the 10 nm grid
    table = sizes.load(SIZES)["follower"]
    assert checks.gate_widths(built, "follower")["O2"] == pytest.approx(table["width_um"], abs=0.005 * table["fingers"])


def test_ports_are_labelled_at_the_cell_edge(kit, built):
    layout, cell = checks.read(built, "follower")
    found = set()
    for metal in ("Metal1", "Metal3"):
        for shape in cell.shapes(tech.layer(layout, f"{metal}.text")).each():
            found.add((shape.text_string, metal))
    assert {("O2", "Metal3"), ("OUT", "Metal3"), ("VSS", "Metal3"), ("VSS", "Metal1")} <= found
    edge = cell.bbox()
    pins = list(cell.shapes(tech.layer(layout, "Metal3.pin")).each())
    assert len(pins) == 3
    for pin in pins:
        box = pin.box
        assert box.left == edge.left or box.right == edge.right or box.top == edge.top or box.bottom == edge.bottom


def test_no_metal3_over_the_device(kit, built):
    layout, cell = checks.read(built, "follower")
    extraction = checks.Extraction(layout, cell)
    metal3 = checks.flat(layout, cell, "Metal3")
    assert not metal3.is_empty()
    assert (metal3 & extraction.gates).is_empty()
    assert (metal3 & extraction.devices).is_empty()
    # the check itself sees Metal3 laid over a gate
    cell.shapes(tech.layer(layout, "Metal3")).insert(next(extraction.gates.each()).bbox())
    assert not (checks.flat(layout, cell, "Metal3") & extraction.gates).is_empty()


def sizes_file(tmp_path, width, length, fingers):
    path = tmp_path / "sizes.toml"
    path.write_text(f"[follower]\nwidth_um = {width}\nlength_um = {length}\nfingers = {fingers}\n")
    return path


@pytest.mark.parametrize("fingers, accepted", [(80, True), (82, False), (34, True), (33, False), (2, True), (1, False),
                                               (0, False)])
def test_finger_count_limits(tmp_path, fingers, accepted):
    path = sizes_file(tmp_path, 5.0 * max(fingers, 1), 1.0, fingers)
    if accepted:
        assert layout_module().read_sizes(path) == (5.0 * fingers, 1.0, fingers)
    else:
        with pytest.raises(sizes.SizesError, match="key follower.fingers") as error:
            layout_module().read_sizes(path)
        assert str(path) in str(error.value)


@pytest.mark.parametrize("width, accepted, bound", [(340.0, True, ""), (340.34, False, "above the 10 um"),
                                                    (10.2, True, ""), (10.166, False, "below the 0.30 um")])
def test_finger_width_limits(tmp_path, width, accepted, bound):
    path = sizes_file(tmp_path, width, 1.0, 34)
    if accepted:
        assert layout_module().read_sizes(path)[0] == width
    else:
        with pytest.raises(sizes.SizesError, match=f"sg13_hv_pmos fingers of .* um, {bound}") as error:
            layout_module().read_sizes(path)
        assert str(path) in str(error.value) and "follower.fingers" in str(error.value)


@pytest.mark.parametrize("length, accepted", [(10.0, True), (10.01, False), (0.4, True), (0.39, False)])
def test_length_limits(tmp_path, length, accepted):
    path = sizes_file(tmp_path, 330.5, length, 34)
    if accepted:
        assert layout_module().read_sizes(path)[1] == length
    else:
        with pytest.raises(sizes.SizesError, match="key follower.length_um"):
            layout_module().read_sizes(path)


@pytest.mark.parametrize("line", ["width_um = 330.50\n", "length_um = 1.00\n", "fingers = 34\n"])
def test_missing_key_is_refused_by_name(tmp_path, capsys, line):
    text = SIZES.read_text()
    section = text.index("[follower]")
    assert line in text[section:]
    short = tmp_path / "short.toml"
    short.write_text(text[:section] + text[section:].replace(line, "", 1))
    out = tmp_path / "follower.gds"
    assert layout_module().main(["--sizes", str(short), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert f"key follower.{line.split()[0]} is missing" in error and str(short) in error
    assert not out.exists()


def test_missing_and_garbled_sizes_stop_the_build(tmp_path, capsys):
    module = layout_module()
    out = tmp_path / "follower.gds"
    assert module.main(["--sizes", str(tmp_path / "absent.toml"), "--out", str(out)]) == 1
    assert "absent.toml" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[follower\nwidth_um = = 3\n")
    assert module.main(["--sizes", str(garbled), "--out", str(out)]) == 1
    assert "garbled.toml" in capsys.readouterr().err
    assert not out.exists()


def test_device_specs_match_the_drawn_device(kit, built):
    spec = layout_module().device_specs(SIZES)[0]
    layout, cell = checks.read(built, "follower")
    assert layout.cell(spec.cell_name()) is not None
    assert spec.nf == sizes.load(SIZES)["follower"]["fingers"] + 2
