import csv
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from rotip import checks, sizes, tech

LAYOUT = Path("cells/input_pairs/layout.py")
INPUTS = ["INP", "INN", "VREF", "FB"]


def layout_module():
    loader = importlib.util.spec_from_file_location("input_pairs_layout", LAYOUT)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("input_pairs") / "input_pairs.gds"
    assert layout_module().main(["--out", str(out)]) == 0
    return out


def test_every_device_names_its_generator(kit, built):
    with open(built.with_suffix(".devices.csv")) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 4
    assert all(row["generator"] == "magic sg13g2::sg13_hv_pmos" for row in rows)


def test_input_widths_match_sizes(kit, built):
    # magic draws each finger on the 10 nm grid
    table = sizes.load("cells/preamp/sizes.toml")
    widths = checks.gate_widths(built, "input_pairs")
    for net in INPUTS:
        assert widths[net] == pytest.approx(table["input"]["width_um"], abs=0.005 * table["input"]["fingers"])


def test_deleted_end_finger_is_visible_to_lvs(kit, built):
    # one finger of 80 is 1.25 %, beyond the 1 % that lvs forgives
    table = sizes.load("cells/preamp/sizes.toml")
    layout, cell = checks.read(built, "input_pairs")
    for net in INPUTS:
        fingers = [polygon.bbox().height() for name, polygon in checks.gates_by_net(layout, cell) if name == net]
        assert len(fingers) == table["input"]["fingers"] <= 80
        assert min(fingers) * 80 >= sum(fingers)
        assert max(fingers) * layout.dbu <= 10.0


def test_finger_width_follows_sizes(kit, built):
    table = sizes.load("cells/preamp/sizes.toml")["input"]
    layout, cell = checks.read(built, "input_pairs")
    heights = {polygon.bbox().height() for name, polygon in checks.gates_by_net(layout, cell) if name in INPUTS}
    assert len(heights) == 1
    assert abs(heights.pop() - table["width_um"] / table["fingers"] / layout.dbu) <= 5


def test_pairs_are_common_centroid(kit, built):
    centroids = checks.gate_centroids(built, "input_pairs", INPUTS)
    assert centroids["INP"] == pytest.approx(centroids["INN"], abs=0.5)
    assert centroids["VREF"] == pytest.approx(centroids["FB"], abs=0.5)


def test_ports_are_risers_left_of_the_wells(kit, built):
    layout, cell = checks.read(built, "input_pairs")
    edge = cell.bbox()
    wells = checks.flat(layout, cell, "NWell").bbox()
    texts = {}
    for shape in cell.shapes(tech.layer(layout, "Metal3.text")).each():
        texts[shape.text_string] = db.Point(shape.text_pos.x, shape.text_pos.y)
    pins = [shape.bbox() for shape in cell.shapes(tech.layer(layout, "Metal3.pin")).each()]
    assert set(texts) == set(INPUTS) | {"X", "Y", "SP", "SF", "VSS"}
    for net, point in texts.items():
        if net == "VSS":
            continue
        pin = next(box for box in pins if box.contains(point))
        assert (pin.bottom, pin.top) == (edge.bottom, edge.top), net
        assert pin.right < wells.left, net


def sizes_file(tmp_path, width, length, fingers):
    path = tmp_path / "sizes.toml"
    path.write_text(f"[input]\nwidth_um = {width}\nlength_um = {length}\nfingers = {fingers}\n")
    return path


@pytest.mark.parametrize("fingers, accepted", [(80, True), (81, False), (84, False), (76, True), (78, False), (4, True),
                                               (2, False)])
def test_finger_count_limits(tmp_path, fingers, accepted):
    path = sizes_file(tmp_path, 5.0 * fingers, 2.0, fingers)
    if accepted:
        assert layout_module().read_sizes(path) == (5.0 * fingers, 2.0, fingers)
    else:
        with pytest.raises(sizes.SizesError, match="input.fingers") as error:
            layout_module().read_sizes(path)
        assert str(path) in str(error.value)


@pytest.mark.parametrize("width, accepted, bound", [(800.0, True, ""), (800.8, False, "above the 10 um"),
                                                    (24.0, True, ""), (23.92, False, "below the 0.30 um")])
def test_finger_width_limits(tmp_path, width, accepted, bound):
    path = sizes_file(tmp_path, width, 2.0, 80)
    if accepted:
        assert layout_module().read_sizes(path)[0] == width
    else:
        with pytest.raises(sizes.SizesError, match=f"sg13_hv_pmos fingers of .* um, {bound}") as error:
            layout_module().read_sizes(path)
        assert str(path) in str(error.value) and "input.fingers" in str(error.value)


def test_length_limits(tmp_path):
    assert layout_module().read_sizes(sizes_file(tmp_path, 750.0, 10.0, 80))[1] == 10.0
    with pytest.raises(sizes.SizesError, match="input.length_um is 10.01, above the 10 um"):
        layout_module().read_sizes(sizes_file(tmp_path, 750.0, 10.01, 80))


@pytest.mark.parametrize("text, key", [
    ("[input]\nwidth_um = 750.0\nfingers = 80\n", "input.length_um"),
    ("[input]\nwidth_um = 750.0\nlength_um = 2.0\n", "input.fingers"),
    ("[input]\nwidth_um = 750.0\nlength_um = 2.0\nfingers = 80.5\n", "input.fingers"),
    ("[input]\nwidth_um = \"wide\"\nlength_um = 2.0\nfingers = 80\n", "input.width_um"),
    ("[input]\nwidth_um = 750.0\nlength_um = 0.3\nfingers = 80\n", "input.length_um"),
])
def test_bad_sizes_name_file_and_key(tmp_path, text, key):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(sizes.SizesError, match=key) as error:
        layout_module().read_sizes(path)
    assert str(path) in str(error.value)


def test_missing_and_garbled_sizes_stop_the_build(tmp_path, capsys):
    module = layout_module()
    out = tmp_path / "never.gds"
    assert module.main(["--sizes", str(tmp_path / "absent.toml"), "--out", str(out)]) == 1
    assert "absent.toml" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[input\nwidth_um = = 3\n")
    assert module.main(["--sizes", str(garbled), "--out", str(out)]) == 1
    assert "garbled.toml" in capsys.readouterr().err
    assert not out.exists()
