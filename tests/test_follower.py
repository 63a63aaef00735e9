import importlib.util
import re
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
    layout, cell = checks.read(built, "follower")
    gates = checks.gates_by_net(layout, cell)
    fingers = [polygon.bbox().height() * layout.dbu for net, polygon in gates if net == "O2"]
    assert len(fingers) == layout_module().FINGERS
    assert len(fingers) <= 40 and len(fingers) % 2 == 0
    assert min(fingers) / sum(fingers) >= 0.025
    assert sum(1 for net, _ in gates if net == "OUT") == 2


def test_schematic_finger_count_follows_the_layout():
    text = Path("cells/follower/follower.sch").read_text()
    assert re.findall(r"^ng=(\d+)$", text, re.MULTILINE) == [str(layout_module().FINGERS)]


def test_gate_width_matches_sizes(kit, built):
    table = sizes.load(SIZES)
    assert table["follower"]["width_um"] == 330.5
    assert checks.gate_widths(built, "follower")["O2"] == pytest.approx(330.5, rel=1e-3)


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


@pytest.mark.parametrize("fingers, accepted", [(40, True), (42, False), (22, True), (21, False), (2, True), (0, False)])
def test_finger_count_limits(fingers, accepted):
    module = layout_module()
    if accepted:
        assert module.checked_fingers(fingers) == fingers
    else:
        with pytest.raises(ValueError, match=f"{fingers} fingers"):
            module.checked_fingers(fingers)


@pytest.mark.parametrize("line", ["width_um = 330.50\n", "length_um = 1.00\n"])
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
    assert spec.nf == layout_module().FINGERS + 2
