import os
import subprocess
import sys

import pytest

from rotip import checks, model_range

CASES = "tests/cases"


def passed(name, top=None):
    return {finding.device.path: finding.bounds for finding in model_range.out_of_range(f"{CASES}/{name}", top)}


def run(*netlists):
    return subprocess.run([sys.executable, "-m", "rotip.model_range", *netlists], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": "."})


# bounds
def test_every_bound_met_passes():
    assert passed("range_met.spice") == {}


def test_units_and_continuations_read_alike():
    found = {item.path: item for item in model_range.devices(f"{CASES}/range_met.spice")}
    assert found["range_met/MMETRES"].length_um == pytest.approx(0.45)
    assert found["range_met/MMETRES"].width_um == pytest.approx(0.30)
    assert found["range_met/MNANO"].length_um == pytest.approx(0.45)
    assert found["range_met/MNANO"].fingers == 1
    assert found["range_met/MMILLI"].length_um == pytest.approx(10.0)
    assert found["range_met/MCONTINUED"].finger_um == pytest.approx(10.0)
    assert found["range_met/MWIDE"].finger_um == pytest.approx(10.0)


def test_every_bound_passed_by_a_step_fails():
    found = passed("range_passed.spice")
    assert found == {
        "range_passed/MNLONG": ("length 10.01 um over 10 um",),
        "range_passed/MNSHORT": ("length 0.44 um under 0.45 um",),
        "range_passed/MPLONG": ("length 10.01 um over 10 um",),
        "range_passed/MPSHORT": ("length 0.39 um under 0.4 um",),
        "range_passed/MNARROW": ("finger width 0.29 um (w 0.29 um, ng 1) under 0.3 um",),
        "range_passed/MWIDE": ("finger width 10.01 um (w 40.04 um, ng 4) over 10 um",),
        "range_passed/MBOTH": ("length 0.44 um under 0.45 um",
                               "finger width 10.01 um (w 10.01 um, ng 1) over 10 um"),
        "range_passed/MCONTINUED": ("length 10.01 um over 10 um",),
    }


def test_pmos_takes_its_own_shortest_length():
    found = {item.path: item for item in model_range.devices(f"{CASES}/range_met.spice")}
    assert found["range_met/MPNMOSLENGTH"].length_um == pytest.approx(0.44)
    assert "range_met/MPNMOSLENGTH" not in passed("range_met.spice")


def test_missing_fingers_count_as_one():
    assert passed("range_no_fingers.spice") == {
        "range_no_fingers/MM1": ("finger width 12 um (w 12 um, ng 1) over 10 um",)}


# hierarchy
def test_device_below_placed_cells_is_named_by_its_path():
    assert sorted(passed("range_hierarchy.spice")) == ["range_hierarchy/XBOTTOM/XLEAF/MLONG",
                                                       "range_hierarchy/XTOP/XLEAF/MLONG"]


def test_named_top_walks_only_its_own_subcircuit():
    assert list(passed("range_hierarchy.spice", "range_middle")) == ["range_middle/XLEAF/MLONG"]
    with pytest.raises(model_range.NetlistError, match="no subcircuit range_absent"):
        passed("range_hierarchy.spice", "range_absent")
    with pytest.raises(model_range.NetlistError, match="range_cycle calls itself through XSELF"):
        passed("range_cycle.spice", "range_cycle")


# inputs that cannot be checked
@pytest.mark.parametrize("name, message", [
    ("range_unparsed.spice", r"MM1 has l=\{length\}, which is not a number"),
    ("range_no_length.spice", "MM1 has no l"),
    ("range_no_width.spice", "MM1 has no w"),
    ("range_multiplier.spice", "MM1 has m=2, and only m=1 is used here"),
    ("range_fingers_garbled.spice", "MM1 has ng=2.5, which is not a whole number"),
    ("range_no_subcircuit.spice", "no subcircuit"),
    ("range_unknown_model.spice", "MM1 is a sg13_hv_nmoss"),
    ("range_nodes.spice", "MM1 is not written as NAME D G S B MODEL"),
    ("range_absent.spice", "no such netlist"),
    ("range_cycle.spice", "every subcircuit is called by another"),
])
def test_unreadable_netlist_is_an_error(name, message):
    with pytest.raises(model_range.NetlistError, match=message):
        model_range.out_of_range(f"{CASES}/{name}")


# command line
def test_command_passes_a_clean_netlist():
    result = run(f"{CASES}/range_clean.spice", f"{CASES}/range_met.spice")
    assert result.returncode == 0
    assert result.stdout == "devices_out_of_range = 0\n"


def test_command_names_every_device_out_of_range():
    result = run(f"{CASES}/range_clean.spice", f"{CASES}/range_hierarchy.spice")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[-1] == "devices_out_of_range = 2"
    assert f"{CASES}/range_hierarchy.spice: range_hierarchy/XTOP/XLEAF/MLONG sg13_hv_nmos: length 12 um over 10 um" \
        in lines


@pytest.mark.parametrize("name", ["range_multiplier.spice", "range_absent.spice"])
def test_command_fails_on_a_netlist_it_cannot_check(name):
    result = run(f"{CASES}/range_clean.spice", f"{CASES}/{name}")
    assert result.returncode == 2
    assert "devices_out_of_range" not in result.stdout
    assert result.stderr.startswith("error: ")


# geometry bench
def test_geometry_counts_each_cell_from_its_own_subcircuit():
    found = checks.range_findings(["range_hierarchy", "range_leaf"], f"{CASES}/range_hierarchy.spice")
    assert [finding.device.path for finding in found] == ["range_hierarchy/XTOP/XLEAF/MLONG",
                                                          "range_hierarchy/XBOTTOM/XLEAF/MLONG",
                                                          "range_leaf/MLONG"]


def test_geometry_fails_on_a_cell_without_a_netlist(capsys):
    assert checks.main(["range_absent", "--netlist", f"{CASES}/{{cell}}.spice"]) == 1
    captured = capsys.readouterr()
    assert "range_absent.spice: no such netlist" in captured.err
    assert "devices_out_of_range" not in captured.out
