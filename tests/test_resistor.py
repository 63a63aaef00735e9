import klayout.db as db
import pytest

from rotip import checks, devices, resistor, rppd, tech


@pytest.fixture(autouse=True)
def needs_kit(kit):
    return kit


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def chain(count, first="A", last="B"):
    """count units in series from first to last, turned so every node faces one side."""
    nodes = [first] + [f"N{index}" for index in range(count - 1)] + [last]
    units = {}
    for index in range(count):
        pair = (nodes[index], nodes[index + 1])
        units[f"U{index}"] = pair if index % 2 == 0 else pair[::-1]
    return units


def test_one_square_solves_within_tolerance_and_fails_without_the_head_term():
    width = 2.25
    length = resistor.unit_length(rppd.SQUARE_OHM, width)
    assert length == 1.99
    assert rppd.resistance(width, length) == pytest.approx(rppd.SQUARE_OHM, rel=0.002)
    # the plain sheet solve, with b left out, draws one square about 12 % high
    slope, _ = rppd.fit(width)
    plain = rppd.on_grid(rppd.SQUARE_OHM / slope)
    assert rppd.resistance(width, plain) / rppd.SQUARE_OHM - 1 > 0.1


@pytest.mark.parametrize("width, target, words", [
    (0.495, 2000, "0.495 um is below"),
    (2.25, 0, "above zero, got 0"),
    (2.25, -5, "above zero, got -5"),
    (2.25, 1.0, "shorter than the kit's minimum"),
])
def test_bad_unit_is_refused(width, target, words):
    with pytest.raises(resistor.ResistorError, match=words):
        resistor.unit_length(target, width)


# a sizes file may hold the unit one drawn step (10 nm) off the solve, and no more
@pytest.mark.parametrize("offset, accepted", [(0.01, True), (-0.01, True), (0.0101, False), (-0.0101, False),
                                              (0.17, False)])
def test_checked_length_allows_one_drawn_step(offset, accepted):
    solved = resistor.unit_length(2000, 2.25)
    if accepted:
        assert resistor.checked_length(2000, 2.25, solved + offset, "sizes [divider]") == solved
    else:
        with pytest.raises(resistor.ResistorError, match=r"sizes \[divider\]: the unit length is"):
            resistor.checked_length(2000, 2.25, solved + offset, "sizes [divider]")


def drawn_bodies(tmp_path, layout, array):
    path = tmp_path / "array.gds"
    layout.write(str(path))
    written = db.Layout()
    written.read(str(path))
    return checks.resistor_bodies(written, written.cell(array.cell.name))


@pytest.mark.parametrize("exact", [17.1251, 17.1349])
def test_solved_length_is_the_drawn_one(tmp_path, exact):
    # lengths on the old 5 nm step, 17.125 and 17.135 um, are drawn 17.13 and 17.14 um
    slope, head = rppd.fit(2.25)
    target = slope * exact + head
    length = resistor.unit_length(target, 2.25)
    assert length == 17.13
    assert abs(length - exact) <= 0.005
    layout = new_layout()
    array = resistor.resistor_array(layout, 2.25, target, [["U0"]], chain(1))
    assert array.length_um == 17.13
    assert [(width, length) for width, length, _ in drawn_bodies(tmp_path, layout, array)] == [(2.25, 17.13)] * 3


def test_given_length_is_snapped_to_the_drawn_step(tmp_path):
    layout = new_layout()
    array = resistor.resistor_array(layout, 2.25, 2000, [["U0"]], chain(1), length_um=17.127)
    assert (array.width_um, array.length_um) == (2.25, 17.13)
    assert [(width, length) for width, length, _ in drawn_bodies(tmp_path, layout, array)] == [(2.25, 17.13)] * 3


def test_unit_drawn_off_its_spec_is_refused(monkeypatch):
    # the cached 17.13 um unit stands in for a 17.12 um one that Magic would have drawn wrong
    source = new_layout()
    drawn = devices.instantiate(source, resistor.unit_spec(2.25, 17.13))

    def instantiate(layout, spec):
        copied = layout.create_cell(spec.cell_name())
        copied.copy_tree(drawn)
        return copied

    monkeypatch.setattr(resistor.devices, "instantiate", instantiate)
    with pytest.raises(resistor.ResistorError, match="drew the rppd body 2.250 x 17.130 um, not 2.25 x 17.12 um"):
        resistor.resistor_array(new_layout(), 2.25, 2000, [["U0"]], chain(1), length_um=17.12)


@pytest.mark.parametrize("rows, units, words", [
    ([["U0", "U1"]], chain(3), "U2 are missing"),
    ([["U0", "U1", "U2", "X"]], chain(3), "unknown unit.* X"),
    ([["U0", "U1", "U2", "U1"]], chain(3), "U1 stand more than once"),
    ([], chain(3), "list of rows"),
    ([["U0"], []], {"U0": ("A", "B")}, "list of rows"),
    ([["U0"]], {"U0": ("A",)}, "unit U0 must give"),
])
def test_bad_arrangement_is_refused(rows, units, words):
    with pytest.raises(resistor.ResistorError, match=words):
        resistor.resistor_array(new_layout(), 2.25, 2000, rows, units, length_um=17.13)


def test_net_on_both_sides_is_refused():
    units = {"U0": ("A", "M"), "U1": ("B", "M"), "U2": ("M", "C")}
    with pytest.raises(resistor.ResistorError, match="net M has heads in 2 channels"):
        resistor.resistor_array(new_layout(), 2.25, 2000, [["U0", "U1", "U2"]], units, length_um=17.13)


def test_port_must_face_an_outer_side():
    # M joins the two rows in the channel between them
    units = {"U0": ("M", "A"), "U1": ("B", "M")}
    rows = [["U0"], ["U1"]]
    with pytest.raises(resistor.ResistorError, match="faces no outer side"):
        resistor.resistor_array(new_layout(), 2.25, 2000, rows, units, ports={"M": "U0"}, length_um=17.13)
    with pytest.raises(resistor.ResistorError, match="must leave under a unit that carries it"):
        resistor.resistor_array(new_layout(), 2.25, 2000, rows, units, ports={"A": "U1"}, length_um=17.13)
    layout = new_layout()
    array = resistor.resistor_array(layout, 2.25, 2000, rows, units, ports={"A": "U0", "B": "U1"}, length_um=17.13)
    bars = {port.net: port.box for port in array.ports if port.layer == "Metal3"}
    assert bars["A"].bottom == array.cell.bbox().bottom and bars["B"].top == array.cell.bbox().top


def test_array_reports_ports_area_and_bodies():
    layout = new_layout()
    array = resistor.resistor_array(layout, 2.25, 2000, [["U0", "U1", "U2"]], chain(3),
                                    ports={"A": "U0", "B": "U2"}, length_um=17.13)
    assert sorted(port.net for port in array.ports if port.layer == "Metal3") == ["A", "B"]
    # two dummies with two heads each
    assert [port.net for port in array.ports if port.layer == "Metal1"] == ["VSS"] * 4
    assert len(array.bodies) == 5
    assert array.body_area_um2 == pytest.approx(5 * 2.25 * 17.13, rel=1e-6)
    assert array.area_um2 > array.body_area_um2


def test_drawn_bodies_equal_the_solved_unit():
    layout = new_layout()
    length = resistor.unit_length(2000, 2.25)
    array = resistor.resistor_array(layout, 2.25, 2000, [["U0", "U1", "U2"]], chain(3), length_um=length)
    bodies = checks.resistor_bodies(layout, array.cell)
    assert len(bodies) == 5
    assert checks.body_errors(bodies, 2.25, length, checks.RPPD_GRID_UM) == []
    # one grid step either way passes, two do not, in width and in length
    step = checks.RPPD_GRID_UM
    assert checks.body_errors(bodies, 2.25, length + step, step) == []
    assert len(checks.body_errors(bodies, 2.25, length - 2 * step, step)) == 5
    assert len(checks.body_errors(bodies, 2.25 + 2 * step, length, step)) == 5


def test_series_chain_is_one_path(tmp_path):
    # the straps of a five-unit chain join A to B through every unit and nothing else
    layout = new_layout()
    array = resistor.resistor_array(layout, 2.25, 2000, [["U0", "U1", "U2", "U3", "U4"]], chain(5),
                                    ports={"A": "U0", "B": "U4"}, length_um=17.13)
    metal = {name: db.Region(array.cell.begin_shapes_rec(tech.layer(layout, name))).merged()
             for name in ("Metal1", "Metal2")}
    # neighbours that share a node are bridged, so the ten heads of the chain make four
    # bridged pieces and the lone heads of A and B, and each dummy keeps its two heads
    assert metal["Metal2"].count() == 4 + 2 + 2 * 2
    assert metal["Metal1"].count() == 4 + 2 + 2 * 2


def test_bodies_without_a_declared_unit_fail(tmp_path):
    layout = new_layout()
    top = layout.create_cell("dut")
    array = resistor.resistor_array(layout, 2.25, 2000, [["U0"]], chain(1), length_um=17.13)
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    top.shapes(tech.layer(layout, "Metal1.text")).insert(db.Text("VSS", db.Trans(0, 0)))
    path = tmp_path / "dut.gds"
    layout.write(str(path))
    with pytest.raises(checks.CheckError, match="names no resistor unit"):
        checks.measure(path, "dut", "VSS", [], {})
    figures = checks.measure(path, "dut", "VSS", [], {}, unit=(2.25, 17.13))
    assert (figures.resistor_units, figures.resistor_body_errors) == (3, 0)
    figures = checks.measure(path, "dut", "VSS", [], {}, unit=(2.25, 17.2))
    assert figures.resistor_body_errors == 3
