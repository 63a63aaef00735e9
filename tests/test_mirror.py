import importlib.util
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from rotip import checks, mirror, sizes, tech, wiring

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


def devices_of(netlist, ports=None):
    """Terminals of every hv device; with ports, a net inside the cell reads as *."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith(("X", "M")) and words[5].startswith("sg13_hv_"):
            found.append(tuple(net if ports is None or net in ports else "*" for net in words[1:5]))
    return found


def ports_of(netlist, cell):
    header = next(line.split() for line in netlist.splitlines() if line.lower().startswith(f".subckt {cell} "))
    return set(header[2:])


@pytest.mark.parametrize("cell, dummies", [("pmos_bias", 2 * 2 + 2 + 1), ("nmos_load", 6), ("follower", 2)])
def test_every_end_dummy_has_one_net(kit, cell, dummies):
    # a device of the extracted cell that no schematic device explains must have its drain,
    # gate, source and bulk on one net, so that LVS drops it
    # the inner nodes of a stack carry the extractor's names, so both sides compare them as *
    netlist = (ROOT / f"build/netlist/{cell}.spice").read_text()
    ports = ports_of(netlist, cell)
    schematic = devices_of(netlist, ports)
    wanted = {terminals for terminals in schematic}
    layout = devices_of(extracted(cell, kit), ports)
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


@pytest.mark.parametrize("device, length, good", [
    ("sg13_hv_nmos", 0.449, False), ("sg13_hv_nmos", 0.45, True),
    ("sg13_hv_pmos", 0.399, False), ("sg13_hv_pmos", 0.40, True),
    ("sg13_hv_nmos", 10.0, True), ("sg13_hv_nmos", 10.001, False),
    ("sg13_hv_pmos", 10.0, True), ("sg13_hv_pmos", 10.001, False),
])
def test_unit_length_in_the_model_range(device, length, good):
    if good:
        assert mirror.check_unit(device, 4.0, length, 2, 2) == 2.0
    else:
        low = "0.45" if device == "sg13_hv_nmos" else "0.4"
        bound = f"below the model range's {low} um" if length < 1 else "above the model range's 10 um"
        with pytest.raises(mirror.MirrorError, match=f"{device}: length {length:g} um is {bound}"):
            mirror.check_unit(device, 4.0, length, 2, 2)


@pytest.mark.parametrize("unit_width, fingers, good", [
    (0.60, 2, True), (0.598, 2, False), (1.2, 4, True), (1.196, 4, False),
    (20.0, 2, True), (20.002, 2, False), (40.0, 4, True), (40.004, 4, False),
])
def test_unit_finger_width_in_the_model_range(unit_width, fingers, good):
    if good:
        assert mirror.check_unit("sg13_hv_nmos", unit_width, 1.0, fingers) == pytest.approx(unit_width / fingers)
    else:
        bound = "below the model range's 0.3 um" if unit_width < 2 else "above the model range's 10 um"
        with pytest.raises(mirror.MirrorError, match=f"sg13_hv_nmos: finger width .* um is {bound}"):
            mirror.check_unit("sg13_hv_nmos", unit_width, 1.0, fingers)


@pytest.mark.parametrize("arguments, words", [
    (("sg13_hv_nmos", 4.0, 1.0, 2, 0), "stack is a whole number of devices, 1 or more, got 0"),
    (("sg13_hv_nmos", 4.0, 1.0, 2, 1.5), "got 1.5"),
    (("sg13_hv_nmos", 4.0, 1.0, 2, True), "got True"),
    (("sg13_hv_nmos", 4.0, 1.0, 2, "2"), "got '2'"),
    (("sg13_hv_nmos", 4.0, 1.0, 3, 2), "even number of fingers"),
    (("sg13_hv_nmos", "4", 1.0, 2, 2), "unit width must be a positive number"),
    (("sg13_hv_nmos", 4.0, None, 2, 2), "length must be a positive number"),
    (("sg13_hv_nmos", 4.0, -1.0, 2, 2), "length must be a positive number"),
    (("sg13_lv_nmos", 4.0, 1.0, 2, 2), "no model range is known for 'sg13_lv_nmos'"),
])
def test_garbled_units_are_refused(arguments, words):
    with pytest.raises(mirror.MirrorError, match=words):
        mirror.check_unit(*arguments)


def test_stacked_strips_run_from_source_to_drain_and_back():
    assert mirror.unit_strips(["A", "B"], "VSS", 2, 2) == ["VSS", "AS1", "A", "AS1", "VSS", "BS1", "B", "BS1", "VSS"]
    assert mirror.unit_strips(["A"], "VSS", 4, 3) == ["VSS", "AS1", "AS2", "A", "AS2", "AS1", "VSS",
                                                      "AS1", "AS2", "A", "AS2", "AS1", "VSS"]
    assert mirror.unit_strips(["A", "B"], "VSS", 2) == ["VSS", "A", "VSS", "B", "VSS"]


def test_stacks_that_cannot_be_drawn_are_refused():
    layout = db.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(mirror.MirrorError, match="stacked units are drawn in one row"):
        mirror.mirror(layout, "sg13_hv_nmos", 4.0, 1.0, [("A", 2), ("B", 2)], "A", "VSS", rows=2, stack=2)
    with pytest.raises(mirror.MirrorError, match="inner net AS1 of the stacks is also a net of the mirror"):
        mirror.mirror(layout, "sg13_hv_nmos", 4.0, 1.0, [("A", 1), ("AS1", 1)], "A", "VSS", stack=2)
    with pytest.raises(mirror.MirrorError, match="above the model range's 10 um, and a longer device is drawn as a stack"):
        mirror.mirror(layout, "sg13_hv_nmos", 4.0, 20.0, [("A", 1)], "A", "VSS", stack=2)
    with pytest.raises(mirror.MirrorError, match="10 units of 4 gates has 42 fingers, above 40"):
        mirror.mirror(layout, "sg13_hv_nmos", 4.0, 1.0, [("A", 5), ("B", 5)], "A", "VSS", stack=2)


def labelled(built):
    for port in built.ports:
        if port.layer == "Metal3":
            wiring.label(built.cell, port.net, "Metal3", port.box)
    return checks.Extraction(built.cell.layout(), built.cell)


@pytest.mark.parametrize("branches, stack", [
    ([("A", 1), ("B", 1)], 2), ([("B", 1), ("A", 1)], 2),
    ([("A", 1), ("B", 3)], 2), ([("B", 3), ("A", 1)], 2),
    ([("X", 2), ("Y", 2)], 2), ([("Y", 2), ("X", 2)], 2),
    ([("A", 1), ("B", 1)], 3),
])
def test_stacked_centroids_follow_the_unit_pattern(kit, branches, stack):
    layout = db.Layout()
    layout.dbu = tech.DBU
    gate = branches[0][0]
    built = mirror.mirror(layout, "sg13_hv_nmos", 10.0, 1.0, branches, gate, "VSS", stack=stack)
    assert built.stack == stack

    # every unit is stack times its fingers, so its pitch is that many gate pitches
    lefts = sorted(finger.box.left for finger in built.gates)
    unit_pitch = (lefts[1] - lefts[0]) * 2 * stack
    assert set(steps(lefts)) == {lefts[1] - lefts[0]}
    expected = mirror.centroid_offsets(built.patterns)
    for net, (dx, dy) in built.offsets.items():
        assert dx == pytest.approx(expected[net][0] * unit_pitch, abs=1), net
        assert dy == pytest.approx(0, abs=1), net

    # the GDS, read back, puts every stacked gate in its branch at the same place
    extraction = labelled(built)
    measured = checks.mirror_offsets(extraction, gate, "VSS", [net for net, _ in branches], "case")
    for net, (dx, dy) in built.offsets.items():
        assert measured[net] == pytest.approx(abs(dx), abs=1), net

    # the inner strips of a branch at one stack position are one net
    inner = {net for _, polygon in checks.gates_by_net(layout, built.cell, extraction)
             for net in checks.diffusion_neighbours(extraction, polygon) if net.startswith("$")}
    assert len(inner) == len(branches) * (stack - 1)

    # units of 10 um as fingers of 5 um, in the model range
    units = sum(count for _, count in branches)
    assert {spec.w for spec in built.devices} == {5.0}
    assert built.gate_area_um2 == pytest.approx(units * 2 * stack * 5.0 * 1.0, rel=1e-9)


def steps(values):
    return [second - first for first, second in zip(values, values[1:])]


def nmos_load():
    loader = importlib.util.spec_from_file_location("nmos_load_layout", ROOT / "cells/nmos_load/layout.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def test_nmos_load_units_from_the_sizes_file():
    table = sizes.load(ROOT / "cells/preamp/sizes.toml")
    device = nmos_load().read_sizes(ROOT / "cells/preamp/sizes.toml")
    for name, units in (("mirror", 2), ("second", 1), ("sink", 1)):
        width, length, fingers, stack = device[name]
        assert width * units == pytest.approx(table[name]["width_um"])
        assert length == table[name]["length_um"] <= 10.0
        assert fingers * units == table[name]["fingers"]
        assert 0.30 <= width / fingers <= 10.0
        assert stack == table[name].get("stack", 1)


def set_key(text, table, key, value=None):
    """text with key of [table] set to value, or dropped for None."""
    pattern = rf"(\[{table}\][^[]*?)^{key} = .*\n"
    line = "" if value is None else f"{key} = {value}\n"
    changed, count = re.subn(pattern, lambda match: match[1] + line, text, flags=re.M)
    assert count == 1, (table, key)
    return changed


@pytest.mark.parametrize("changes, words", [
    ([("mirror", "stack", 3)], "key mirror.stack is 3, but nmos_load.sch draws stacks of 2"),
    ([("second", "stack", 1)], "key second.stack is 1, but nmos_load.sch draws stacks of 2"),
    ([("second", "stack", None)], "key second.stack is missing"),
    ([("sink", "fingers", None)], "key sink.fingers is missing"),
    ([("mirror", "stack", 2.5)], "key mirror.stack must be a whole number"),
    ([("mirror", "fingers", '"four"')], "key mirror.fingers is not a number"),
    ([("mirror", "fingers", 6)], "key mirror.fingers is 6, but the layout needs an even count in each of its 2 groups"),
    ([("sink", "fingers", 1)], "key sink.fingers is 1, but the layout needs an even count"),
    ([("mirror", "length_um", 20.0)], r"\[mirror\] sg13_hv_nmos: length 20 um is above the model range's 10 um"),
    ([("second", "length_um", 10.01)], r"\[second\] sg13_hv_nmos: length 10.01 um is above"),
    ([("sink", "width_um", 20.02), ("sink", "fingers", 2)], r"\[sink\] sg13_hv_nmos: finger width 10.01 um is above"),
    ([("sink", "width_um", 0.58), ("sink", "fingers", 2)], r"\[sink\] sg13_hv_nmos: finger width 0.29 um is below"),
])
def test_nmos_load_refuses_sizes_it_cannot_draw(tmp_path, capsys, changes, words):
    broken = (ROOT / "cells/preamp/sizes.toml").read_text()
    for table, key, value in changes:
        broken = set_key(broken, table, key, value)
    path = tmp_path / "sizes.toml"
    path.write_text(broken)
    out = tmp_path / "nmos_load.gds"
    assert nmos_load().main(["--sizes", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert str(path) in error and re.search(words, error), error
    assert not out.exists()


def test_nmos_load_schematic_stacks_follow_the_layout():
    # two devices in series a stack, gates joined, inner node named, as the layout draws them
    text = (ROOT / "cells/nmos_load/nmos_load.sch").read_text()
    tables = re.findall(r"size_of (\w+) fingers", text)
    assert tables.count("mirror") == 2 * nmos_load().SCHEMATIC_STACK
    assert tables.count("second") == nmos_load().SCHEMATIC_STACK
    assert tables.count("sink") == 2
    assert len(re.findall(r"^ng=", text, re.M)) == len(re.findall(r"^ng=\"tcleval", text, re.M)) == 8
    assert {"XS", "YS", "O2S"} <= set(re.findall(r"lab=(\w+)", text))


def test_nmos_load_gate_area_against_the_schematic(kit):
    netlist = (ROOT / "build/netlist/nmos_load.spice").read_text()
    expected = 0.0
    gate_nets = set()
    lengths = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_hv_nmos":
            values = dict(word.split("=") for word in words[6:])
            length = float(values["l"].rstrip("u"))
            expected += float(values["w"].rstrip("u")) * length
            lengths.append(length)
            gate_nets.add(words[2])
    assert max(lengths) <= 10.0
    layout, cell = checks.read(ROOT / "build/gds/nmos_load.gds", "nmos_load")
    drawn = sum(polygon.area() for net, polygon in checks.gates_by_net(layout, cell) if net in gate_nets)
    # Magic draws widths on a 10 nm step, so 4.735 um fingers of the second stage come out 4.74 um
    assert drawn * layout.dbu ** 2 == pytest.approx(expected, rel=2e-3)


# halves, which centre every ratio

RATIOS = range(1, 8)


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("ratio", RATIOS)
def test_halves_centre_every_ratio_in_both_orders(ratio, rows):
    for branches in ([("IN", 1), ("OUT", ratio)], [("OUT", ratio), ("IN", 1)]):
        patterns = mirror.unit_patterns(branches, rows, halves=True)
        assert sum(len(row) for row in patterns) == 2 * (ratio + 1)
        assert all(len(row) == len(patterns[0]) for row in patterns)
        offsets = mirror.centroid_offsets(patterns)
        assert offsets == {"IN": (0, 0), "OUT": (0, 0)}, patterns


@pytest.mark.parametrize("ratio", [1, 3, 5, 7])
def test_whole_units_leave_odd_ratios_off_centre(ratio):
    # ratio + 1 units put an even count in one row, so the single reference unit sits half a
    # pitch beside the centre; the output's odd unit sits on the other side
    offsets = mirror.centroid_offsets(mirror.unit_patterns([("IN", 1), ("OUT", ratio)]))
    print(f"1:{ratio} in whole units: IN {offsets['IN'][0]:+.3f} pitch, OUT {offsets['OUT'][0]:+.4f} pitch")
    assert abs(offsets["IN"][0]) == 0.5
    assert offsets["OUT"][0] == pytest.approx(-offsets["IN"][0] / ratio)


def test_even_ratios_are_centred_in_whole_units():
    for ratio in (2, 4, 6):
        pattern, = mirror.unit_patterns([("IN", 1), ("OUT", ratio)])
        assert mirror.centroid_offsets([pattern])["OUT"] == (0, 0)
        assert pattern == pattern[::-1]


@pytest.mark.parametrize("fingers, good", [(2, False), (4, True), (6, False), (8, True)])
def test_halves_need_a_finger_count_divisible_by_four(fingers, good):
    layout = db.Layout()
    layout.dbu = tech.DBU
    if good:
        built = mirror.mirror(layout, "sg13_hv_nmos", 4.0 * fingers, 1.0, [("A", 1), ("B", 3)], "A", "VSS",
                              fingers=fingers, halves=True)
        assert built.halves and len(built.patterns[0]) == 8
    else:
        with pytest.raises(mirror.MirrorError, match=f"divisible by 4, got {fingers}"):
            mirror.mirror(layout, "sg13_hv_nmos", 4.0 * fingers, 1.0, [("A", 1), ("B", 3)], "A", "VSS",
                          fingers=fingers, halves=True)


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("ratio", RATIOS)
def test_drawn_halves_put_every_gate_centroid_on_the_centre(kit, ratio, rows):
    layout = db.Layout()
    layout.dbu = tech.DBU
    built = mirror.mirror(layout, "sg13_hv_nmos", 8.0, 2.0, [("IN", 1), ("OUT", ratio)], "IN", "VSS", rows=rows,
                          fingers=4, halves=True)
    assert built.offsets == {"IN": (0, 0), "OUT": (0, 0)}
    # the GDS read back agrees, in database units
    measured = checks.mirror_offsets(labelled(built), "IN", "VSS", ["IN", "OUT"], "case")
    assert measured == {"IN": 0, "OUT": 0}
    assert built.gate_area_um2 == pytest.approx((ratio + 1) * 8.0 * 2.0, rel=1e-9)


# metal2 wires to the jogs

def box_um(left, bottom, right, top):
    return db.Box(*(round(value * 1000) for value in (left, bottom, right, top)))


@pytest.mark.parametrize("gap, good", [(0.21, True), (0.205, False), (-0.1, False), (1.0, True)])
def test_a_wire_to_a_jog_keeps_the_metal2_space(gap, good):
    other = box_um(0, 0, 10, 0.5)
    span = box_um(-5, 0.5 + gap, 5, 1.0 + gap)
    if good:
        mirror.check_crossing([("B", other)], "A", span)
    else:
        with pytest.raises(mirror.MirrorError, match="wire of A to its jog runs within 0.21 um of B"):
            mirror.check_crossing([("B", other)], "A", span)
    # its own net may touch or overlap
    mirror.check_crossing([("A", other)], "A", span)


def test_crossing_over_a_narrow_diode_is_refused(kit):
    # a diode of 3.5 um puts its VC bus at the height of the left cascode's IN bus, which shorted them
    layout = db.Layout()
    layout.dbu = tech.DBU
    cascode = mirror.Cascode(10.0, 1.0, "VC", {"DIN": "IN", "DOUT": "OUT"})
    with pytest.raises(mirror.MirrorError, match="Metal2 wire of .* to its jog runs within"):
        mirror.mirror(layout, "sg13_hv_nmos", 8.0, 10.0, [("DIN", 1), ("DOUT", 1)], "IN", "VSS", fingers=4,
                      halves=True, cascode=cascode, extras=[mirror.diode("sg13_hv_nmos", 3.5, 5.0, "VSS", "VC")])
    built = mirror.mirror(layout, "sg13_hv_nmos", 8.0, 10.0, [("DIN", 1), ("DOUT", 1)], "IN", "VSS", fingers=4,
                          halves=True, cascode=cascode, extras=[mirror.diode("sg13_hv_nmos", 1.6, 5.0, "VSS", "VC")],
                          name="fits")
    assert {port.net for port in built.ports} == {"IN", "OUT", "VC", "DIN", "DOUT", "VSS"}


@pytest.mark.parametrize("width, length, words", [
    (0.29, 5.0, "finger width 0.29 um is below"), (10.01, 5.0, "finger width 10.01 um is above"),
    (1.6, 0.44, "length 0.44 um is below"), (1.6, 10.01, "length 10.01 um is above"),
])
def test_diode_in_the_model_range(width, length, words):
    with pytest.raises(mirror.MirrorError, match=words):
        mirror.diode("sg13_hv_nmos", width, length, "VSS", "VC")
    assert mirror.diode("sg13_hv_nmos", 1.6, 5.0, "VSS", "VC")[1:3] == (["VSS", "VC"], ["VSS", "VSS", "VC"])


# the cell around a mirror

def test_mirror_cell_refuses_what_it_cannot_draw():
    layout = db.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(mirror.MirrorError, match="source on the substrate VSS, got VDD"):
        mirror.mirror_cell(layout, "case", "sg13_hv_nmos", 8.0, 2.0, [("IN", 1), ("OUT", 1)], "IN", "VDD",
                           ["IN", "OUT", "VSS"])
    with pytest.raises(mirror.MirrorError, match="case: port X is no net of the mirror"):
        mirror.mirror_cell(layout, "case", "sg13_hv_nmos", 8.0, 2.0, [("IN", 1), ("OUT", 1)], "IN", "VSS",
                           ["IN", "OUT", "X", "VSS"])


def merged_spacing_errors(layout, cell, name, space):
    region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()
    return region.space_check(tech.um(space)).count()


def test_pmos_cell_in_two_rows_has_its_rings_taps_and_closed_oxide(kit):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, built = mirror.mirror_cell(layout, "case", "sg13_hv_pmos", 8.0, 4.0, [("IN", 1), ("OUT", 5)], "IN", "VDD",
                                    ["IN", "OUT", "VDD", "VSS"], rows=2, fingers=4, halves=True)
    labels = {shape.text.string for shape in top.shapes(tech.layer(layout, "Metal3.pin")).each() if shape.is_text()}
    labels |= {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
               if shape.is_text()}
    assert {"IN", "OUT", "VDD", "VSS"} <= labels
    assert layout.cell("case_well_ring") and layout.cell("case_ring")

    # the taps between the rows keep the two rows' thick oxide apart by more than rule TGO.e
    assert merged_spacing_errors(layout, top, "ThickGateOx", 0.86) == 0

    # every contact of the n+ tap between the rows is under Metal1, though VDD has a jog on one side only
    assert sorted(side for net, side in built.jogs if net == "VDD") == ["left"]
    contacts = db.Region(built.cell.begin_shapes_rec(tech.layer(layout, "Cont")))
    metal1 = db.Region(built.cell.begin_shapes_rec(tech.layer(layout, "Metal1")))
    assert not contacts.is_empty()
    assert (contacts - metal1).is_empty()


def test_nmos_rows_share_their_thick_oxide(kit):
    # 0.3 um between the rows is under the 0.86 um of rule TGO.e, so the cell fills the gap
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, built = mirror.mirror_cell(layout, "case", "sg13_hv_nmos", 8.0, 4.0, [("IN", 1), ("OUT", 5)], "IN", "VSS",
                                    ["IN", "OUT", "VSS"], rows=2, fingers=4, halves=True)
    alone = db.Region(built.cell.begin_shapes_rec(tech.layer(layout, "ThickGateOx"))).merged()
    assert alone.count() == 2 and merged_spacing_errors(layout, built.cell, "ThickGateOx", 0.86) > 0
    assert db.Region(top.begin_shapes_rec(tech.layer(layout, "ThickGateOx"))).merged().count() == 1
    assert merged_spacing_errors(layout, top, "ThickGateOx", 0.86) == 0
