import importlib.util
import os
import sys
from pathlib import Path

import pytest

from rotip import checks

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS))

import damage  # noqa: E402
from test_netlist import run_netlist  # noqa: E402

LAYOUT = Path("cells/input_pairs/layout.py")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    loader = importlib.util.spec_from_file_location("input_pairs_layout", LAYOUT)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    out = tmp_path_factory.mktemp("built") / "input_pairs.gds"
    assert module.main(["--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def bulks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    result = run_netlist(folder)
    assert result.returncode == 0, result.stderr
    return checks.pmos_bulks(folder / "netlist" / "input_pairs.spice", "input_pairs")


def ring_report(gds, bulks):
    layout, cell = checks.read(gds, "input_pairs")
    return checks.ring_defects(checks.Extraction(layout, cell), "VSS", bulks)


def test_built_cell_is_clean(built, bulks):
    assert bulks == {"INP": {"SP"}, "INN": {"SP"}, "VREF": {"SF"}, "FB": {"SF"}}
    report = ring_report(built, bulks)
    assert report.defects == 0, report.notes


@pytest.mark.parametrize("case, count, words", [
    # the diffusion lies outside the p+ ring, and its new well has no n+ ring
    ("stray_diffusion", 2, ["outside the ring", "no ring"]),
    # each of pair F's two rows is a p+ diffusion left in the substrate
    ("no_well", 2, ["in no n-well"]),
    ("corner_touch", 1, ["ring open, 1 gap"]),
    ("strapped_wells", 1, ["ring on net 'SF', not SP"]),
    ("two_cuts", 2, ["ring open, 2 gap"]),
    # a label on the ring itself names no port
    ("ring_label_only", 1, ["ring reaches no port, and its own label VSS is no port"]),
])
def test_damaged_copy(built, bulks, tmp_path, case, count, words):
    report = ring_report(damage.damaged(built, case, tmp_path), bulks)
    assert report.defects == count, report.notes
    for word in words:
        assert any(word in note for note in report.notes), report.notes


def test_swapped_well_nets(built, bulks):
    swapped = {net: {"SF" if bulk == {"SP"} else "SP"} for net, bulk in bulks.items()}
    report = ring_report(built, swapped)
    assert report.defects == 2, report.notes


def test_damage_script_refuses_bad_input(tmp_path, capsys):
    assert damage.main(["--gds", str(tmp_path / "absent.gds"), "--out", str(tmp_path)]) == 1
    assert "no such GDS" in capsys.readouterr().err
    gds = tmp_path / "input_pairs.gds"
    gds.write_bytes(b"")
    assert damage.main(["--gds", str(gds), "--out", str(tmp_path), "no_case"]) == 1
    assert "no case no_case" in capsys.readouterr().err
