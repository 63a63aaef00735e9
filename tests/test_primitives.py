import klayout.db as db
import pytest

from rotip import checks, devices, wiring
from rotip.ccpair import ccpair, unit_order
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
    assert [gate.net for gate in pair.gates] == ["GA", "GA", "GB", "GB"]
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
    centroids = checks.gate_centroids(path, "top", ["GA", "GB"])

    # fingers 1 and 2 of six are side A, 3 and 4 side B, about a centred row
    pitch = 0.5 + INNER
    assert centroids["GA"][0] == pytest.approx(-1000 * pitch, abs=0.5)
    assert centroids["GB"][0] == pytest.approx(1000 * pitch, abs=0.5)
    assert centroids["GA"][1] == pytest.approx(0, abs=0.5)
    assert centroids["GB"][1] == pytest.approx(0, abs=0.5)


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
