import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from rotip import checks, mirror, tech

from test_feedback import extracted

ROOT = Path(__file__).resolve().parent.parent
BIAS = [("IBIAS", 1), ("NB", 1), ("TP", 6), ("TF", 6), ("O2", 2), ("OUT", 2)]


@pytest.mark.parametrize("branches, words", [
    ([("A", 0)], "1 to 7 whole units, got 0"),
    ([("A", 8)], "1 to 7 whole units, got 8"),
    ([("A", 2.5)], "1 to 7 whole units, got 2.5"),
    ([("A", True)], "1 to 7 whole units, got True"),
    ([], "needs a list"),
    ([("A", 1), ("A", 2)], "A is listed more than once"),
    ([("A",)], "is .drain net, units."),
])
def test_bad_branches_are_refused(branches, words):
    with pytest.raises(mirror.MirrorError, match=words):
        mirror.check_branches(branches)


def test_ratios_from_one_to_seven_are_taken():
    for units in range(1, 8):
        mirror.check_branches([("REF", 1), ("OUT", units)])


def test_one_row_is_a_palindrome_with_the_odd_units_in_the_middle():
    pattern, = mirror.unit_patterns(BIAS)
    assert len(pattern) == 18
    middle = pattern[8:10]
    assert sorted(middle) == ["IBIAS", "NB"]
    outer = pattern[:8] + pattern[10:]
    assert outer == outer[::-1]
    offsets = mirror.centroid_offsets([pattern])
    assert all(offsets[net] == (0, 0) for net in ("TP", "TF", "O2", "OUT"))
    # the two odd units sit half a pitch either side of the centre
    assert sorted(offsets[net][0] for net in ("IBIAS", "NB")) == [-0.5, 0.5]


@pytest.mark.parametrize("branches", [BIAS, BIAS[::-1]])
def test_two_rows_centre_every_even_branch_in_both_orders(branches):
    lower, upper = mirror.unit_patterns(branches, rows=2)
    assert len(lower) == len(upper) == 9
    offsets = mirror.centroid_offsets([lower, upper])
    for net in ("TP", "TF", "O2", "OUT"):
        assert offsets[net] == (0, 0), net
    # the reference and the NB unit take the middle of one row each
    assert offsets["IBIAS"][0] == offsets["NB"][0] == 0
    assert abs(offsets["IBIAS"][1]) == abs(offsets["NB"][1]) == 0.5


def test_abba_of_the_load():
    assert mirror.unit_patterns([("X", 2), ("Y", 2)]) == [["X", "Y", "Y", "X"]]


def test_too_many_odd_branches_for_two_rows_are_refused():
    with pytest.raises(mirror.MirrorError, match="at most two odd branches"):
        mirror.unit_patterns([("A", 1), ("B", 1), ("C", 1)], rows=2)
    with pytest.raises(mirror.MirrorError, match="1 or 2 rows"):
        mirror.unit_patterns([("A", 2)], rows=3)


def test_primitive_reports_ports_area_and_gate_area(kit):
    layout = db.Layout()
    layout.dbu = tech.DBU
    built = mirror.mirror(layout, "sg13_hv_nmos", 7.19, 3.0, [("NB", 1), ("PC", 1)], "NB", "VSS")
    assert {port.net for port in built.ports if port.layer == "Metal3"} == {"NB", "PC", "VSS"}
    # two units of 7.19 by 3 um as four fingers of 3.595 um, which Magic's generator draws
    # on its 10 nm step of width as 3.6 um, 0.14 % wide
    assert built.gate_area_um2 == pytest.approx(4 * 3.6 * 3.0, rel=1e-9)
    assert built.gate_area_um2 == pytest.approx(2 * 7.19 * 3.0, rel=2e-3)
    assert built.area_um2 > built.gate_area_um2
    with pytest.raises(mirror.MirrorError, match="even number of fingers"):
        mirror.mirror(layout, "sg13_hv_nmos", 7.19, 3.0, [("NB", 1)], "NB", "VSS", fingers=3)
    with pytest.raises(mirror.MirrorError, match="left or right"):
        mirror.mirror(layout, "sg13_hv_nmos", 7.19, 3.0, [("NB", 1)], "NB", "VSS", side="up")


def devices_of(netlist):
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith(("X", "M")) and words[5].startswith("sg13_hv_"):
            found.append(tuple(words[1:5]))
    return found


@pytest.mark.parametrize("cell, dummies", [("pmos_bias", 2 * 2 + 2 + 1), ("nmos_load", 6), ("follower", 2)])
def test_every_end_dummy_has_one_net(kit, cell, dummies):
    # a device of the extracted cell that no schematic device explains must have its drain,
    # gate, source and bulk on one net, so that LVS drops it
    schematic = devices_of((ROOT / f"build/netlist/{cell}.spice").read_text())
    wanted = {terminals for terminals in schematic}
    layout = devices_of(extracted(cell, kit))
    spare = [terminals for terminals in layout if terminals not in wanted
             and (terminals[2], terminals[1], terminals[0], terminals[3]) not in wanted]
    assert all(len(set(terminals)) == 1 for terminals in spare), spare
    assert len(spare) == dummies


def test_pmos_bias_gate_area_against_the_schematic(kit):
    # sum of w l over the schematic's devices, against the drawn gates on its gate nets
    netlist = (ROOT / "build/netlist/pmos_bias.spice").read_text()
    expected = 0.0
    gate_nets = set()
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_hv_pmos":
            values = dict(word.split("=") for word in words[6:])
            expected += float(values["w"].rstrip("u")) * float(values["l"].rstrip("u"))
            gate_nets.add(words[2])
    layout, cell = checks.read(ROOT / "build/gds/pmos_bias.gds", "pmos_bias")
    drawn = sum(polygon.area() for net, polygon in checks.gates_by_net(layout, cell) if net in gate_nets)
    assert drawn * layout.dbu ** 2 == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(18 * 24.29 * 3 + 12 * 41.51 * 1 + 2.29 * 1, rel=1e-9)


def test_ports_leave_at_the_bottom_edge_over_no_device(kit):
    for cell_name in ("pmos_bias", "nmos_load"):
        layout, cell = checks.read(ROOT / f"build/gds/{cell_name}.gds", cell_name)
        gates = db.Region(cell.begin_shapes_rec(tech.layer(layout, "GatPoly"))) \
            & db.Region(cell.begin_shapes_rec(tech.layer(layout, "Activ")))
        metal3 = db.Region(cell.begin_shapes_rec(tech.layer(layout, "Metal3")))
        assert (metal3 & gates).is_empty(), cell_name
        pins = [shape.bbox() for shape in cell.shapes(tech.layer(layout, "Metal3.pin")).each()]
        assert pins and all(box.bottom == cell.bbox().bottom for box in pins), cell_name
