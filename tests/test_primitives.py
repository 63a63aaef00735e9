import itertools
import re

import klayout.db as db
import pytest

from rotip import checks, devices, wiring
from rotip.ccpair import PairError, ccpair, dummy_nets, finger_order, row_spec, strip_nets, unit_order
from rotip.guard_ring import guard_ring
from rotip.mosfet import mosfet, read_geometry

# generator geometry of the hv devices: diffusion between fingers, at the
# ends, poly past the active area, and thick oxide and n-well margins
INNER = 0.38
OUTER = 0.34
ENDCAP = 0.37
OXIDE = 0.27
WELL = 0.62


def layout():
    result = db.Layout()
    result.dbu = 0.001
    return result


def labelled(primitive, path, name="top"):
    """A top cell that labels one port a net, written to path."""
    top = primitive.cell.layout().create_cell(name)
    top.insert(db.CellInstArray(primitive.cell.cell_index(), db.Trans()))
    seen = set()
    for port in primitive.ports:
        if port.net not in seen:
            wiring.label(top, port.net, port.layer, port.box)
            seen.add(port.net)
    primitive.cell.layout().write(str(path))
    return path


def test_mosfet_counts(kit):
    target = layout()
    device = mosfet(target, "sg13_hv_nmos", 4.0, 0.5, 2)
    assert device.nets() == ["D", "G", "S"]
    assert all(port.layer == "Metal2" for port in device.ports)
    assert len(device.gates) == 2
    assert device.gate_area_um2 == pytest.approx(2 * 2.0 * 0.5)

    # four fingers, two of them dummies, under thick oxide
    width = 4 * 0.5 + 3 * INNER + 2 * OUTER + 2 * OXIDE
    gate_bus_top = 2.0 / 2 + 0.14 + 0.01 + 0.19 / 2 + 0.38 / 2
    height = 2.0 / 2 + ENDCAP + gate_bus_top
    assert device.area_um2 == pytest.approx(width * height, abs=1e-6)
    assert device.devices[0].nf == 4


def test_mosfet_dummies_at_both_ends(kit, tmp_path):
    target = layout()
    device = mosfet(target, "sg13_hv_pmos", 6.0, 0.5, 3)
    path = labelled(device, tmp_path / "mosfet.gds")
    found = checks.gates_by_net(*checks.read(path, "top"))
    nets = [net for net, polygon in sorted(found, key=lambda item: item[1].bbox().left)]
    # three fingers end on a drain, so the right dummy sits on the drain
    assert nets == ["S", "G", "G", "G", "D"]


def test_ccpair_counts(kit):
    target = layout()
    pair = ccpair(target, "sg13_hv_pmos", 2.0, 0.5, 2)
    assert pair.nets() == ["DA", "DB", "GA", "GB", "S"]
    # two fingers a side in one row are A BB A, with side A on its drain at both ends
    assert [gate.net for gate in pair.gates] == ["GA", "GB", "GB", "GA"]
    assert pair.gate_area_um2 == pytest.approx(4 * 2.0 * 0.5)
    width = 6 * 0.5 + 5 * INNER + 2 * OUTER + 2 * WELL
    height = 2.0 + 2 * WELL
    assert pair.area_um2 == pytest.approx(width * height, abs=1e-6)
    geometry = read_geometry(target.cell(pair.devices[0].cell_name()))
    assert len(geometry.gates) == 6


def test_ccpair_centroids_by_hand(kit, tmp_path):
    target = layout()
    pair = ccpair(target, "sg13_hv_pmos", 2.0, 0.5, 2)
    path = labelled(pair, tmp_path / "pair.gds")
    found = sorted(checks.gates_by_net(*checks.read(path, "top")), key=lambda item: item[1].bbox().left)

    # six fingers about a centred row: the dummies on DA, A at 1.5 pitches, B at 0.5
    pitch = 1000 * (0.5 + INNER)
    assert [net for net, _ in found] == ["DA", "GA", "GB", "GB", "GA", "DA"]
    centres = [polygon.bbox().center().x for _, polygon in found]
    for centre, steps in zip(centres, [-2.5, -1.5, -0.5, 0.5, 1.5, 2.5]):
        assert centre == pytest.approx(steps * pitch, abs=0.5)
    centroids = checks.gate_centroids(path, "top", ["GA", "GB"])
    for net in ("GA", "GB"):
        assert centroids[net] == (0, 0)


def test_folded_pair_is_common_centroid(kit, tmp_path):
    target = layout()
    pair = ccpair(target, "sg13_hv_pmos", 2.0, 0.5, 4, rows=2)
    assert unit_order(2) == ["A", "B"]
    assert unit_order(2, exchanged=True) == ["B", "A"]
    path = labelled(pair, tmp_path / "folded.gds")
    centroids = checks.gate_centroids(path, "top", ["GA", "GB"])
    gates = db.Box()
    for gate in pair.gates:
        gates += gate.box
    centre = gates.center()
    for net in ("GA", "GB"):
        assert centroids[net][0] == pytest.approx(centre.x, abs=0.5)
        assert centroids[net][1] == pytest.approx(centre.y, abs=0.5)


@pytest.mark.parametrize("rows", [2, 4])
def test_eighty_fingers_folded_keep_the_centroid(kit, tmp_path, rows):
    target = layout()
    pair = ccpair(target, "sg13_hv_pmos", 2.0, 0.4, 80, rows=rows)
    assert [spec.nf for spec in pair.devices] == [160 // rows + 2] * rows
    assert [gate.net for gate in pair.gates].count("GA") == 80
    path = labelled(pair, tmp_path / "wide.gds")
    centroids = checks.gate_centroids(path, "top", ["GA", "GB"])
    gates = db.Box()
    for gate in pair.gates:
        gates += gate.box
    centre = gates.center()
    for net in ("GA", "GB"):
        assert centroids[net][0] == pytest.approx(centre.x, abs=0.5)
        assert centroids[net][1] == pytest.approx(centre.y, abs=0.5)


def test_fold_needs_whole_units_in_every_row(kit):
    with pytest.raises(ValueError, match="82 fingers a side do not fold into 4 rows"):
        ccpair(layout(), "sg13_hv_pmos", 2.0, 0.4, 82, rows=4)


def test_rows_of_whole_abba_groups_are_symmetric():
    for units in (4, 8, 20):
        order = unit_order(units)
        assert order == order[::-1]
        assert order.count("A") == order.count("B")
    assert unit_order(2) != unit_order(2)[::-1]


def test_pair_rejects_odd_folding(kit):
    with pytest.raises(ValueError, match="do not fold"):
        ccpair(layout(), "sg13_hv_pmos", 2.0, 0.5, 3, rows=2)


def row_ends(path, rows):
    """Per row, bottom first: the nets of the fingers, left to right, with each finger's diffusion nets."""
    target, cell = checks.read(path, "top")
    extraction = checks.Extraction(target, cell)
    found = {}
    for net, polygon in checks.gates_by_net(target, cell, extraction):
        neighbours = sorted(checks.diffusion_neighbours(extraction, polygon))
        found.setdefault(polygon.bbox().bottom, []).append((polygon.bbox().left, net, neighbours))
    assert len(found) == rows
    return [[item[1:] for item in sorted(found[bottom])] for bottom in sorted(found)]


SWEEP = [(fingers, rows) for rows in (1, 2, 4) for fingers in range(1, 41)]


@pytest.mark.parametrize("fingers, rows", SWEEP, ids=[f"n{fingers}_r{rows}" for fingers, rows in SWEEP])
def test_every_finger_count_is_centred_or_refused(kit, tmp_path, fingers, rows):
    target = layout()
    try:
        order = finger_order(fingers, rows)
    except PairError as error:
        # refused for exactly the counts that no row of one shared diffusion can centre
        assert re.search(rf"N = {fingers} finger.* {rows} row", str(error))
        assert fingers < 2 or (rows == 1 and fingers % 4 == 1) or (rows > 1 and fingers % rows)
        with pytest.raises(PairError, match=rf"N = {fingers} "):
            ccpair(target, "sg13_hv_nmos", 2.0, 0.45, fingers, rows=rows)
        return
    assert rows > 1 or fingers % 4 != 1
    pair = ccpair(target, "sg13_hv_nmos", 2.0, 0.45, fingers, rows=rows)
    assert [gate.net for gate in pair.gates].count("GA") == fingers
    assert [gate.net for gate in pair.gates].count("GB") == fingers
    assert [spec.nf for spec in pair.devices] == [len(order[0]) + 2] * rows
    path = labelled(pair, tmp_path / "pair.gds")
    gates = checks.gates_by_net(*checks.read(path, "top"))
    assert checks.centroid_offset(gates, ("GA", "GB"), "sweep") == 0

    # every row ends on a dummy whose gate and both diffusions lie on one net
    for row in row_ends(path, rows):
        for net, neighbours in (row[0], row[-1]):
            assert net not in ("GA", "GB")
            assert neighbours == [net, net]


def test_odd_counts_in_one_row_follow_the_centre_dummy():
    assert finger_order(3) == [list("ABBDAAB")]
    assert finger_order(7) == [list("ABBAABBDAABBAAB")]
    assert strip_nets(list("ABBDAAB")) == ["DA", "S", "DB", "S", "S", "DA", "S", "DB"]
    assert dummy_nets(3) == ["DA", "S", "DB"]
    assert dummy_nets(8) == ["S", "S"]
    assert dummy_nets(6, rows=2) == ["DA", "DB", "DB", "DA"]


@pytest.mark.parametrize("fingers", [5, 9])
def test_no_centre_dummy_row_centres_a_count_one_over_a_multiple_of_four(fingers):
    # every arrangement of 2N + 1 positions on one diffusion with a centre dummy, side A first
    positions = [place for place in range(-fingers, fingers + 1) if place]
    centred = []
    for chosen in itertools.combinations(range(2 * fingers), fingers):
        if 0 not in chosen or sum(positions[index] for index in chosen) != 0:
            continue
        sides = ["A" if index in chosen else "B" for index in range(2 * fingers)]
        order = sides[:fingers] + ["D"] + sides[fingers:]
        try:
            strip_nets(order)
        except PairError:
            continue
        centred.append("".join(order))
    assert centred == []
    with pytest.raises(PairError, match=f"N = {fingers} fingers a side in 1 row"):
        finger_order(fingers)


@pytest.mark.parametrize("device, width, length, accepted", [
    ("sg13_hv_nmos", 0.30, 0.45, True),
    ("sg13_hv_nmos", 0.29, 0.45, False),
    ("sg13_hv_nmos", 10.0, 10.0, True),
    ("sg13_hv_nmos", 10.01, 1.0, False),
    ("sg13_hv_nmos", 1.0, 0.44, False),
    ("sg13_hv_nmos", 1.0, 10.01, False),
    ("sg13_hv_pmos", 1.0, 0.40, True),
    ("sg13_hv_pmos", 1.0, 0.39, False),
    ("sg13_hv_pmos", 1.0, 10.01, False),
    ("sg13_hv_pmos", 0.29, 1.0, False),
])
def test_pair_keeps_to_the_model_range(device, width, length, accepted):
    if accepted:
        assert row_spec(device, width, length, 4).nf == 10
    else:
        with pytest.raises(PairError, match="outside the model range"):
            row_spec(device, width, length, 4)


@pytest.mark.parametrize("fingers, rows", [(2.0, 1), ("4", 1), (4, 3), (4, 0), (True, 1)])
def test_bad_counts_are_refused(fingers, rows):
    with pytest.raises(PairError):
        finger_order(fingers, rows)


def test_substrate_ring_is_closed(kit):
    target = layout()
    inner = db.Box(0, 0, 10000, 8000)
    ring = guard_ring(target, inner, "p", "VSS")
    active = db.Region(ring.cell.begin_shapes_rec(target.layer(1, 0))).merged()
    assert active.count() == 1
    holes = active.holes()
    assert holes.count() == 1 and holes.bbox() == inner
    assert {port.net for port in ring.ports} == {"VSS"}
    # 0.3 um of active and 0.03 um of p+ implant around it
    assert ring.area_um2 == pytest.approx((10 + 0.66) * (8 + 0.66))


def test_well_ring_with_bar_across(kit):
    target = layout()
    inner = db.Box(0, 0, 10000, 8000)
    ring = guard_ring(target, inner, "n", "SP", across=[4000])
    active = db.Region(ring.cell.begin_shapes_rec(target.layer(1, 0))).merged()
    assert active.holes().count() == 2
    well = db.Region(ring.cell.begin_shapes_rec(target.layer(31, 0)))
    assert well.bbox() == inner.enlarged(300 + 240, 300 + 240)
    with pytest.raises(ValueError, match="across"):
        guard_ring(target, inner, "n", "SP", across=[9000], name="outside")


def test_ring_kind_is_checked(kit):
    with pytest.raises(ValueError, match="kind"):
        guard_ring(layout(), db.Box(0, 0, 1000, 1000), "x", "VSS")
def test_fingers_too_short_for_the_buses_are_refused(kit):
    # three diffusion buses and their spacing need fingers of about 1.9 um
    assert ccpair(layout(), "sg13_hv_nmos", 1.9, 0.45, 2).gate_area_um2 == pytest.approx(4 * 1.9 * 0.45)
    with pytest.raises(PairError, match="fingers of 1.8 x 0.45 um: .* too short for 3 buses"):
        ccpair(layout(), "sg13_hv_nmos", 1.8, 0.45, 2)
