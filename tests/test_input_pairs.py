import csv
import importlib.util
from pathlib import Path

import pytest

from rotip import checks, sizes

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
    table = sizes.load("cells/preamp/sizes.toml")
    widths = checks.gate_widths(built, "input_pairs")
    for net in INPUTS:
        assert widths[net] == pytest.approx(table["input"]["width_um"])


def test_deleted_end_finger_is_visible_to_lvs(kit, built):
    # one finger of forty is 2.5 %, beyond the 1 % that lvs forgives
    table = sizes.load("cells/preamp/sizes.toml")
    layout, cell = checks.read(built, "input_pairs")
    for net in INPUTS:
        fingers = [polygon.bbox().height() * layout.dbu for name, polygon in checks.gates_by_net(layout, cell) if name == net]
        assert len(fingers) == table["input"]["fingers"] <= 40
        assert min(fingers) / sum(fingers) >= 0.025


def test_pairs_are_common_centroid(kit, built):
    centroids = checks.gate_centroids(built, "input_pairs", INPUTS)
    assert centroids["INP"] == pytest.approx(centroids["INN"], abs=0.5)
    assert centroids["VREF"] == pytest.approx(centroids["FB"], abs=0.5)


def test_forty_one_fingers_are_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[input]\nwidth_um = 1000.0\nlength_um = 2.0\nfingers = 41\n")
    with pytest.raises(sizes.SizesError, match="input.fingers"):
        layout_module().read_sizes(path)
    path.write_text("[input]\nwidth_um = 1000.0\nlength_um = 2.0\nfingers = 40\n")
    assert layout_module().read_sizes(path) == (1000.0, 2.0, 40)


@pytest.mark.parametrize("text, key", [
    ("[input]\nwidth_um = 1000.0\nfingers = 40\n", "input.length_um"),
    ("[input]\nwidth_um = 1000.0\nlength_um = 2.0\nfingers = 40.5\n", "input.fingers"),
    ("[input]\nwidth_um = \"wide\"\nlength_um = 2.0\nfingers = 40\n", "input.width_um"),
    ("[input]\nwidth_um = 1000.0\nlength_um = 0.3\nfingers = 40\n", "input.length_um"),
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
