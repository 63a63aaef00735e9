from pathlib import Path

import klayout.db as db
import pytest

from rotip import checks, tech

UM = 1000


def draw(cell, name, box):
    cell.shapes(tech.layer(cell.layout(), name)).insert(box)


def ring(cell, inner, kind, net, width=300, cut=None, port=True):
    """A tap ring of four bars; cut is an x span taken out of the top bar."""
    outer = inner.enlarged(width, width)
    bars = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    region = db.Region()
    for bar in bars:
        region.insert(bar)
    if cut:
        region -= db.Region(db.Box(cut[0], inner.top - 10, cut[1], outer.top + 10))
    layers = ["Activ", "Metal1"] + (["pSD"] if kind == "p" else [])
    for name in layers:
        cell.shapes(tech.layer(cell.layout(), name)).insert(region)
    for bar in bars[:1] + bars[2:]:
        centre = bar.center()
        draw(cell, "Cont", db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80))
    if kind == "n":
        draw(cell, "NWell", outer.enlarged(240, 240))
    if port:
        tail(cell, bars[0], net)


def tail(cell, bar, net, metal="Metal2", length=600):
    """A port: a wire up from the middle of a ring's bottom bar, through Via1, labelled at its end."""
    middle = bar.center().x
    draw(cell, "Via1", db.Box(middle - 95, bar.center().y - 95, middle + 95, bar.center().y + 95))
    draw(cell, "Metal2", db.Box(middle - 150, bar.bottom, middle + 150, bar.top + length))
    end = db.Box(middle - 150, bar.top + length - 300, middle + 150, bar.top + length)
    for lower, cut, upper in STACK:
        if lower == metal:
            break
        draw(cell, cut, end.enlarged(-55, -55))
        draw(cell, upper, end)
    cell.shapes(tech.layer(cell.layout(), f"{metal}.text")).insert(
        db.Text(net, db.Trans(end.center().x, end.center().y)))


STACK = [("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5"),
         ("Metal5", "TopVia1", "TopMetal1"), ("TopMetal1", None, None)]


def transistor(cell, centre, net, pmos=False, width=2 * UM, length=500):
    x, y = centre
    draw(cell, "Activ", db.Box(x - 1 * UM, y - width // 2, x + 1 * UM, y + width // 2))
    draw(cell, "GatPoly", db.Box(x - length // 2, y - width // 2 - 400, x + length // 2, y + width // 2 + 400))
    if pmos:
        draw(cell, "pSD", db.Box(x - 1200, y - width // 2 - 200, x + 1200, y + width // 2 + 200))
    pad = db.Box(x - length // 2, y + width // 2 + 200, x + length // 2, y + width // 2 + 400)
    draw(cell, "Cont", pad.enlarged(-170, -20))
    draw(cell, "Metal1", pad)
    cell.shapes(tech.layer(cell.layout(), "Metal1.text")).insert(db.Text(net, db.Trans(pad.center().x, pad.center().y)))


def new_cell(name="dut"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def save(layout, tmp_path, name="dut.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def substrate_case(tmp_path, **options):
    layout, cell = new_cell()
    transistor(cell, (5 * UM, 5 * UM), "G")
    ring(cell, db.Box(1 * UM, 1 * UM, 9 * UM, 9 * UM), "p", options.pop("net", "VSS"), **options)
    return save(layout, tmp_path)


def defects(path, bulks=None):
    return checks.measure(path, "dut", "VSS", [], bulks or {}).ring_defects


def test_closed_ring_has_no_defect(tmp_path):
    assert defects(substrate_case(tmp_path)) == 0


def test_one_database_unit_gap_is_one_defect(tmp_path):
    assert defects(substrate_case(tmp_path, cut=(5000, 5001))) == 1


def test_two_gaps_are_two_defects(tmp_path):
    layout, cell = new_cell()
    transistor(cell, (5 * UM, 5 * UM), "G")
    ring(cell, db.Box(1 * UM, 1 * UM, 9 * UM, 9 * UM), "p", "VSS", cut=(3000, 4000))
    draw(cell, "Activ", db.Box(0, 0, 0, 0))
    extra = db.Region(db.Box(1 * UM - 300, 1 * UM - 300, 9 * UM + 300, 9 * UM + 300))
    cut = db.Box(6000, 0, 7000, 1000)
    for name in ("Activ", "pSD", "Metal1"):
        index = tech.layer(layout, name)
        remaining = db.Region(cell.begin_shapes_rec(index)) - db.Region(cut)
        cell.shapes(index).clear()
        cell.shapes(index).insert(remaining)
    assert not extra.is_empty()
    path = save(layout, tmp_path)
    assert defects(path) == 2


def test_corner_touch_is_a_gap(tmp_path):
    # two L-shaped halves meeting only at two corners; KLayout connects shapes that touch
    # at a point, but the ring is open there, so each touch is one gap
    layout, cell = new_cell()
    transistor(cell, (5 * UM, 5 * UM), "G")
    halves = [
        [db.Box(700, 700, 9000, 1000), db.Box(700, 1000, 1000, 9000)],
        [db.Box(1000, 9000, 9300, 9300), db.Box(9000, 1000, 9300, 9000)],
    ]
    for half in halves:
        for box in half:
            for name in ("Activ", "pSD", "Metal1"):
                draw(cell, name, box)
        centre = half[0].center()
        draw(cell, "Cont", db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80))
    cell.shapes(tech.layer(layout, "Metal1.text")).insert(db.Text("VSS", db.Trans(2000, 850)))
    assert defects(save(layout, tmp_path)) == 2


def test_ring_on_wrong_net(tmp_path):
    layout, cell = new_cell()
    transistor(cell, (5 * UM, 5 * UM), "G")
    ring(cell, db.Box(1 * UM, 1 * UM, 9 * UM, 9 * UM), "p", "VDD")
    cell.shapes(tech.layer(layout, "Metal2.text")).insert(db.Text("VSS", db.Trans(0, 20 * UM)))
    assert defects(save(layout, tmp_path)) == 1


def test_missing_ring(tmp_path):
    layout, cell = new_cell()
    transistor(cell, (5 * UM, 5 * UM), "G")
    cell.shapes(tech.layer(layout, "Metal1.text")).insert(db.Text("VSS", db.Trans(0, 0)))
    draw(cell, "Metal1", db.Box(-100, -100, 100, 100))
    assert defects(save(layout, tmp_path)) == 1


def two_wells(tmp_path, ring_second, nets=("SP", "SF")):
    layout, cell = new_cell()
    for index, net in enumerate(nets):
        x = 5 * UM + index * 20 * UM
        transistor(cell, (x, 5 * UM), f"G{index}", pmos=True)
        inner = db.Box(x - 3 * UM, 2 * UM, x + 3 * UM, 8 * UM)
        if index == 0 or ring_second:
            ring(cell, inner, "n", net)
        else:
            draw(cell, "NWell", inner.enlarged(540, 540))
    ring(cell, db.Box(-500, 0, 30 * UM + 500, 10 * UM), "p", "VSS")
    if not ring_second:
        cell.shapes(tech.layer(layout, "Metal2.text")).insert(db.Text("SF", db.Trans(0, 30 * UM)))
    return save(layout, tmp_path)


BULKS = {"G0": {"SP"}, "G1": {"SF"}}


def test_two_wells_both_ringed(tmp_path):
    assert defects(two_wells(tmp_path, True), BULKS) == 0


def test_two_wells_one_unringed(tmp_path):
    assert defects(two_wells(tmp_path, False), BULKS) == 1


def test_well_ring_on_another_net(tmp_path):
    path = two_wells(tmp_path, True, nets=("SP", "VSS"))
    assert defects(path, BULKS) == 1
    assert defects(path, {"G0": {"SP"}, "G1": {"VSS"}}) == 0


def test_swapped_well_nets_are_two_defects(tmp_path):
    path = two_wells(tmp_path, True)
    assert defects(path, {"G0": {"SF"}, "G1": {"SP"}}) == 2


def test_well_of_unknown_or_mixed_bulk_is_a_defect(tmp_path):
    path = two_wells(tmp_path, True)
    assert defects(path, {"G0": {"SP"}}) == 1
    assert defects(path, {"G0": {"SP"}, "G1": {"SF", "SP"}}) == 1


def pixels(region, step, box):
    """Tap coverage on a grid of step-sized cells over box."""
    columns = box.width() // step
    rows = box.height() // step
    grid = [[False] * columns for _ in range(rows)]
    for row in range(rows):
        for column in range(columns):
            x = box.left + column * step + step // 2
            y = box.bottom + row * step + step // 2
            probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            grid[row][column] = not (probe & region).is_empty()
    return grid


def flood_count(grid):
    """Four-connected groups of covered cells."""
    rows, columns = len(grid), len(grid[0])
    seen = set()
    groups = 0
    for start in ((r, c) for r in range(rows) for c in range(columns)):
        if not grid[start[0]][start[1]] or start in seen:
            continue
        groups += 1
        stack = [start]
        while stack:
            r, c = stack.pop()
            if (r, c) in seen or not (0 <= r < rows and 0 <= c < columns) or not grid[r][c]:
                continue
            seen.add((r, c))
            stack += [(r + 1, c), (r - 1, c), (r, c + 1), (r, c - 1)]
    return groups


def test_gap_count_against_a_raster(tmp_path):
    path = substrate_case(tmp_path, cut=(4000, 5000))
    layout, cell = checks.read(path, "dut")
    tap = (db.Region(cell.begin_shapes_rec(tech.layer(layout, "Activ")))
           & db.Region(cell.begin_shapes_rec(tech.layer(layout, "pSD")))).merged()
    grid = pixels(tap, 100, db.Box(0, 0, 10 * UM, 10 * UM))
    # the raster sees one piece, open at the cut, so one gap; the closed case is one piece too
    assert flood_count(grid) == defects(path) == 1
    top_row = [grid[-4][column] for column in range(len(grid[0]))]
    assert not all(top_row[7:93])


def gate_list(entries):
    return [(net, db.Polygon(db.Box(x, 0, x + width, 1000))) for net, x, width in entries]


def test_centroid_of_abba_is_zero_and_swapped_is_not():
    good = gate_list([("A", 0, 100), ("B", 1000, 100), ("B", 2000, 100), ("A", 3000, 100)])
    assert checks.centroid_offset(good, ["A", "B"], "case") == pytest.approx(0)
    # A B A B: A at 50 and 2050, B at 1050 and 3050, about a centre of 1550
    swapped = gate_list([("A", 0, 100), ("B", 1000, 100), ("A", 2000, 100), ("B", 3000, 100)])
    assert checks.centroid_offset(swapped, ["A", "B"], "case") == pytest.approx(500)


def test_greatest_side_offset_in_both_orders():
    # A's centroid is 550, B's 2150, the spread 0 to 2300 centred on 1150
    gates = gate_list([("A", 0, 100), ("A", 1000, 100), ("B", 2000, 300)])
    assert checks.centroid_offset(gates, ["A", "B"], "case") == pytest.approx(1000)
    assert checks.centroid_offset(gates, ["B", "A"], "case") == pytest.approx(1000)
    assert checks.centroid_offset(list(reversed(gates)), ["A", "B"], "case") == pytest.approx(1000)


def test_missing_side_fails():
    with pytest.raises(checks.CheckError, match="C"):
        checks.centroid_offset(gate_list([("A", 0, 100)]), ["A", "C"], "case")


def test_gate_area_ratio_by_hand(tmp_path):
    layout, cell = new_cell()
    transistor(cell, (3 * UM, 5 * UM), "A")
    transistor(cell, (7 * UM, 5 * UM), "B")
    ring(cell, db.Box(1 * UM, 1 * UM, 9 * UM, 9 * UM), "p", "VSS")
    path = save(layout, tmp_path)
    figures = checks.measure(path, "dut", "VSS", [["A", "B"]], {})
    # two gates of 0.5 x 2 um in the 8.6 um square of the ring
    assert figures.gate_area_ratio == pytest.approx(2 * 0.5 * 2 / 8.6 ** 2, rel=1e-6)
    assert figures.ring_defects == 0
    assert figures.centroid_offset_nm == pytest.approx(2000)


def test_centroid_one_database_unit_off_zero():
    # B drawn one unit wider to the right moves its centroid by half a unit, and the
    # spread centre by half a unit too, so A lies one unit from the centre
    good = gate_list([("A", 0, 100), ("B", 1000, 100), ("B", 2000, 100), ("A", 3000, 100)])
    shifted = gate_list([("A", 0, 100), ("B", 1000, 100), ("B", 2000, 100), ("A", 3001, 100)])
    assert checks.centroid_offset(good, ["A", "B"], "case") == 0
    assert checks.centroid_offset(shifted, ["A", "B"], "case") == pytest.approx(0.5)


def two_pair_cell(tmp_path, order):
    """Pair A/B in ABBA (offset 0) and pair C/D as C D (offset 1 um), drawn in order."""
    layout, cell = new_cell()
    places = {"A": [2, 8], "B": [4, 6], "C": [12], "D": [14]}
    for net in order:
        for x in places[net]:
            transistor(cell, (x * UM, 5 * UM), net)
    ring(cell, db.Box(1 * UM, 1 * UM, 15 * UM, 9 * UM), "p", "VSS")
    return save(layout, tmp_path)


@pytest.mark.parametrize("pairs", [[["A", "B"], ["C", "D"]], [["C", "D"], ["A", "B"]]])
@pytest.mark.parametrize("order", ["ABCD", "DCBA"])
def test_measure_takes_the_worse_of_two_pairs_in_both_orders(tmp_path, pairs, order):
    figures = checks.measure(two_pair_cell(tmp_path, order), "dut", "VSS", pairs, {})
    assert figures.centroid_offset_nm == pytest.approx(1000)
    # six gates of 0.5 x 2 um in a ring of 14.6 by 8.6 um
    assert figures.gate_area_ratio == pytest.approx(6 * 0.5 * 2 / (14.6 * 8.6), rel=1e-6)


def figures(defects, offset, ratio):
    return checks.CellFigures(defects, offset, ratio, [])


def test_combine_takes_sum_worst_and_least_in_both_orders():
    first = figures(1, 10.0, 0.5)
    second = figures(2, 30.0, 0.2)
    assert checks.combine([first, second]) == (3, 30.0, 0.2)
    assert checks.combine([second, first]) == (3, 30.0, 0.2)
    with pytest.raises(checks.CheckError):
        checks.combine([])


def test_combine_leaves_out_cells_without_pairs():
    unpaired = figures(4, None, None)
    assert checks.combine([unpaired, figures(1, 10.0, 0.5)]) == (5, 10.0, 0.5)
    assert checks.combine([unpaired]) == (4, None, None)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no such GDS"):
        checks.read(tmp_path / "absent.gds", "dut")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(checks.CheckError, match="cannot be read"):
        checks.read(path, "dut")


def test_empty_and_absent_cells_fail(tmp_path):
    layout, cell = new_cell()
    path = save(layout, tmp_path)
    with pytest.raises(checks.CheckError, match="empty"):
        checks.read(path, "dut")
    with pytest.raises(checks.CheckError, match="no cell other"):
        checks.read(path, "other")


def test_missing_substrate_label_fails(tmp_path):
    path = substrate_case(tmp_path, net="VDD")
    with pytest.raises(checks.CheckError, match="no label VSS"):
        defects(path)


NETLIST = """* schematic
.subckt dut A B SP SF VSS
X0 SP A D1 SP sg13_hv_pmos w=1u l=1u
X1 D2 B
+ SP SP sg13_hv_pmos w=1u l=1u
M2 D3 C SF SF sg13_hv_pmos w=1u l=1u m=1
X3 D2 B VSS VSS sg13_hv_nmos w=1u l=1u
.ends
"""


def test_pmos_bulks_from_the_netlist(tmp_path):
    path = tmp_path / "dut.spice"
    path.write_text(NETLIST)
    assert checks.pmos_bulks(path, "dut") == {"A": {"SP"}, "B": {"SP"}, "C": {"SF"}}
    with pytest.raises(checks.CheckError, match="no subcircuit other"):
        checks.pmos_bulks(path, "other")
    with pytest.raises(checks.CheckError, match="no such netlist"):
        checks.pmos_bulks(tmp_path / "absent.spice", "dut")
    path.write_text(NETLIST.replace(".ends\n", ""))
    with pytest.raises(checks.CheckError, match="ends"):
        checks.pmos_bulks(path, "dut")
    path.write_text(".subckt dut A VSS\nX0 A A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    assert checks.pmos_bulks(path, "dut") == {}


def geometry_file(tmp_path, text='substrate = "VSS"\npairs = [["G0", "G1"]]\n'):
    path = tmp_path / "dut.toml"
    path.write_text(text)
    return path


def test_geometry_without_pairs_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="key pairs is missing"):
        checks.describe(geometry_file(tmp_path, 'substrate = "VSS"\n'))
    with pytest.raises(checks.CheckError, match="unknown key wells"):
        checks.describe(geometry_file(tmp_path, 'substrate = "VSS"\nwells = ["SP"]\npairs = []\n'))
    with pytest.raises(checks.CheckError, match="two net names"):
        checks.describe(geometry_file(tmp_path, 'substrate = "VSS"\npairs = [["A"]]\n'))
    assert checks.describe(geometry_file(tmp_path, 'substrate = "VSS"\npairs = []\n')) == checks.Geometry("VSS", [])
    resistor = 'substrate = "VSS"\npairs = []\n[resistor]\nsizes = "s.toml"\ntable = "divider"\n'
    assert checks.describe(geometry_file(tmp_path, resistor)).resistor == ("s.toml", "divider")
    with pytest.raises(checks.CheckError, match="key resistor must hold"):
        checks.describe(geometry_file(tmp_path, resistor.replace('table = "divider"', 'table = ""')))


WELLS_NETLIST = ".subckt dut SP SF VSS\nX0 D G0 SP SP sg13_hv_pmos w=1u l=1u\nX1 D G1 SF SF sg13_hv_pmos w=1u l=1u\n.ends\n"


def test_command_line(tmp_path, capsys):
    gds = two_wells(tmp_path, True)
    geometry = geometry_file(tmp_path)
    netlist = tmp_path / "dut.spice"
    netlist.write_text(WELLS_NETLIST)
    common = ["dut", "--gds", str(gds), "--geometry", str(geometry)]
    assert checks.main(common + ["--netlist", str(netlist)]) == 0
    printed = capsys.readouterr().out.splitlines()
    # G0 at 5 um and G1 at 25 um, centred on 15 um; two gates of 0.5 x 2 um in the
    # p+ ring of 31.6 by 10.6 um
    assert printed == ["ring_defects = 0", "centroid_offset_nm = 10000.0",
                       f"gate_area_ratio = {2 * 0.5 * 2 / (31.6 * 10.6):.4f}", "resistor_units = 0",
                       "resistor_body_errors = 0", "devices_out_of_range = 0"]

    geometry.write_text('substrate = \n')
    assert checks.main(common + ["--netlist", str(netlist)]) == 1
    assert "cannot be read" in capsys.readouterr().err
    geometry_file(tmp_path)
    assert checks.main(["dut", "--gds", str(gds), "--geometry", str(tmp_path / "none.toml"),
                        "--netlist", str(netlist)]) == 1
    assert "no such geometry file" in capsys.readouterr().err
    assert checks.main(["dut", "--gds", str(tmp_path / "none.gds"), "--geometry", str(geometry),
                        "--netlist", str(netlist)]) == 1
    assert "no such GDS" in capsys.readouterr().err
    assert checks.main(common + ["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_command_line_needs_a_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "dut.spice"))
    with pytest.raises(SystemExit) as stop:
        checks.main(["dut", "--gds", str(two_wells(tmp_path, True)), "--geometry", str(geometry_file(tmp_path))])
    assert stop.value.code != 0
    assert "--netlist" in capsys.readouterr().err


def test_command_line_holds_each_well_to_its_bulk(tmp_path, capsys):
    gds = two_wells(tmp_path, True)
    netlist = tmp_path / "dut.spice"
    common = ["dut", "--gds", str(gds), "--geometry", str(geometry_file(tmp_path)), "--netlist", str(netlist)]
    netlist.write_text(WELLS_NETLIST.replace("G1 SF SF", "G1 SF VDD"))
    assert checks.main(common) == 0
    assert capsys.readouterr().out.startswith("ring_defects = 1\n")
    netlist.write_text(WELLS_NETLIST.replace("G0 SP SP", "G0 SP SF").replace("G1 SF SF", "G1 SF SP"))
    assert checks.main(common) == 0
    assert capsys.readouterr().out.startswith("ring_defects = 2\n")


def test_extracted_bulks_are_not_compared(tmp_path, monkeypatch, capsys):
    # the well bulks of an extracted netlist are LVS's to compare; the schematic alone names them
    gds = two_wells(tmp_path, True)
    netlist = tmp_path / "dut.spice"
    netlist.write_text(WELLS_NETLIST)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(WELLS_NETLIST.replace("G1 SF SF", "G1 SF SP"))
    common = ["dut", "--gds", str(gds), "--geometry", str(geometry_file(tmp_path)), "--netlist", str(netlist)]
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    assert checks.main(common) == 0
    printed = capsys.readouterr()
    assert printed.out.startswith("ring_defects = 0\n") and "extracted" not in printed.err
    assert checks.main(common + ["--extracted", str(extracted)]) == 0
    printed = capsys.readouterr()
    assert printed.out.startswith("ring_defects = 0\n"), printed.err
    assert "dut: the GDS holds the" in printed.err
    assert not hasattr(checks, "bulk_mismatches") and not hasattr(checks, "holding")


def finger_row(cell, units, gate="IB", source="VSS", origin=(0, 0), dummies=False, edges=None):
    """Two-finger units S D S side by side, drains named by units, on one activ 2 um tall.

    Diffusion strips are 600 wide and gates 200 long, so finger j spans 800 j + 600 to
    800 j + 800 from origin; edges moves the left and right edge of finger j by (dl, dr).
    End dummies have their poly on source and an unlabelled outer strip.
    """
    x0, y0 = origin
    strips = [source if index % 2 == 0 else units[index // 2] for index in range(2 * len(units) + 1)]
    fingers = 2 * len(units)
    outer = 800 if dummies else 0
    draw(cell, "Activ", db.Box(x0 - outer, y0, x0 + 800 * fingers + 600 + outer, y0 + 2000))

    for index, net in enumerate(strips):
        middle = x0 + 800 * index + 300
        strip = db.Box(middle - 150, y0 + 200, middle + 150, y0 + 1800)
        draw(cell, "Metal1", strip)
        draw(cell, "Cont", db.Box(middle - 80, y0 + 920, middle + 80, y0 + 1080))
        cell.shapes(tech.layer(cell.layout(), "Metal1.text")).insert(db.Text(net, db.Trans(middle, y0 + 1000)))

    for finger in range(fingers):
        left, right = (edges or {}).get(finger, (0, 0))
        start = x0 + 800 * finger + 600
        draw(cell, "GatPoly", db.Box(start + left, y0 - 300, start + 200 + right, y0 + 2400))
    bar = db.Box(x0 + 600, y0 + 2400, x0 + 800 * fingers, y0 + 2800)
    draw(cell, "GatPoly", bar)
    draw(cell, "Cont", db.Box(x0 + 620, y0 + 2520, x0 + 780, y0 + 2680))
    draw(cell, "Metal1", db.Box(x0 + 600, y0 + 2450, x0 + 800, y0 + 2750))
    cell.shapes(tech.layer(cell.layout(), "Metal1.text")).insert(db.Text(gate, db.Trans(x0 + 700, y0 + 2600)))

    if dummies:
        for middle in (x0 - 100, x0 + 800 * fingers + 700):
            draw(cell, "GatPoly", db.Box(middle - 100, y0 - 440, middle + 100, y0 + 2300))
            pad = db.Box(middle - 180, y0 - 800, middle + 180, y0 - 440)
            draw(cell, "GatPoly", pad)
            draw(cell, "Cont", pad.enlarged(-100, -100))
            draw(cell, "Metal1", pad)
            cell.shapes(tech.layer(cell.layout(), "Metal1.text")).insert(db.Text(source, db.Trans(middle, y0 - 620)))


def mirror_of(units, branches, **options):
    layout, cell = new_cell()
    finger_row(cell, units, **options)
    return checks.mirror_offsets(checks.Extraction(layout, cell), "IB", "VSS", branches, "case")


@pytest.mark.parametrize("branches", [["A", "B"], ["B", "A"]])
def test_mirror_abba_is_zero_and_aabb_is_not(branches):
    assert mirror_of("ABBA", branches, dummies=True) == {"A": pytest.approx(0), "B": pytest.approx(0)}
    # finger centres 700 + 800 j; A on fingers 0 to 3 averages 1900, B on 4 to 7 averages 5100,
    # and the gates span 600 to 6400 about 3500
    assert mirror_of("AABB", branches) == {"A": pytest.approx(1600), "B": pytest.approx(1600)}
    # A B B B: A averages 1100 and B (fingers 2 to 7) 4300, about 3500
    assert mirror_of("ABBB", branches, dummies=True) == {"A": pytest.approx(2400), "B": pytest.approx(800)}


def test_mirror_diode_branch_is_the_gate_net():
    assert mirror_of(["IB", "A", "A", "IB"], ["IB", "A"]) == {"IB": pytest.approx(0), "A": pytest.approx(0)}


def test_mirror_one_database_unit_off():
    # finger 2 (the first of B) moved 1 right: B's mean of 2300, 3100, 3900, 4700 gains 1/4,
    # and the span 600 to 6400 stays
    assert mirror_of("ABBA", ["A", "B"], edges={2: (1, 1)}) == {"A": pytest.approx(0), "B": pytest.approx(0.25)}
    # finger 2 one wider on its right: B = (201 * 2300.5 + 200 * 11700) / 801 = 3500 - 1099.5 / 801
    assert mirror_of("ABBA", ["A", "B"], edges={2: (0, 1)}) == {"A": pytest.approx(0), "B": pytest.approx(1099.5 / 801)}


def test_mirror_that_cannot_be_decided_fails():
    with pytest.raises(checks.CheckError, match="no gate in branch C"):
        mirror_of("ABBA", ["A", "B", "C"])
    with pytest.raises(checks.CheckError, match="between C and VSS, which fits no branch"):
        mirror_of("ABBC", ["A", "B"])
    with pytest.raises(checks.CheckError, match="no gate on net IB"):
        mirror_of("ABBA", ["A", "B"], gate="IN")
    with pytest.raises(checks.CheckError, match="repeat or the source"):
        mirror_of("ABBA", ["A", "VSS"])


def test_mirror_gate_on_the_edge_of_activ_fails():
    # poly over the left end of the activ leaves that gate one diffusion neighbour
    layout, cell = new_cell()
    finger_row(cell, "ABBA")
    draw(cell, "GatPoly", db.Box(-100, -300, 100, 2400))
    draw(cell, "GatPoly", db.Box(-100, 2400, 600, 2800))
    with pytest.raises(checks.CheckError, match=r"gate on IB at \(0.00, 0.00\) has 1 diffusion neighbours"):
        checks.mirror_offsets(checks.Extraction(layout, cell), "IB", "VSS", ["A", "B"], "case")


MIRROR = '[[mirror]]\nname = "{name}"\ngate = "{gate}"\nsource = "VSS"\nbranches = {branches}\n'


def mirror_geometry(tmp_path, *mirrors):
    text = 'substrate = "VSS"\npairs = []\n' + "".join(MIRROR.format(**mirror) for mirror in mirrors)
    return geometry_file(tmp_path, text)


def test_geometry_mirrors(tmp_path):
    path = mirror_geometry(tmp_path, {"name": "tail", "gate": "IB", "branches": '["A", "B"]'})
    assert checks.describe(path).mirrors == [checks.Mirror("tail", "IB", "VSS", ["A", "B"])]
    garbled = [
        ('mirror = "tail"\n', "key mirror must be a list of tables"),
        (MIRROR.format(name="tail", gate="IB", branches='["A"]') + 'drain = "A"\n', "mirror tail: unknown key drain"),
        ('[[mirror]]\nname = "tail"\ngate = "IB"\nbranches = ["A"]\n', "mirror tail: key source is missing"),
        (MIRROR.format(name="tail end", gate="IB", branches='["A"]'), "key name must be a word"),
        (MIRROR.format(name="tail", gate="", branches='["A"]'), "key gate must be a net name"),
        (MIRROR.format(name="tail", gate="VSS", branches='["A"]'), "keys gate and source"),
        (MIRROR.format(name="tail", gate="IB", branches='"A"'), "key branches must be a list"),
        (MIRROR.format(name="tail", gate="IB", branches='[]'), "key branches must be a list"),
        (MIRROR.format(name="tail", gate="IB", branches='["A", "a"]'), "key branches repeats"),
        (MIRROR.format(name="tail", gate="IB", branches='["A", "VSS"]'), "key branches repeats"),
        (MIRROR.format(name="tail", gate="IB", branches='["A"]') * 2, "key name is taken"),
    ]
    for text, message in garbled:
        with pytest.raises(checks.CheckError, match=message):
            checks.describe(geometry_file(tmp_path, 'substrate = "VSS"\npairs = []\n' + text))


def two_mirror_cell(tmp_path):
    """Mirror IB in A A B B (1.6 um off) and mirror IC in C D C D (0.8 um off), in one p+ ring."""
    layout, cell = new_cell()
    finger_row(cell, "AABB", dummies=True)
    finger_row(cell, "CDCD", gate="IC", origin=(0, 5 * UM), dummies=True)
    ring(cell, db.Box(-2 * UM, -2 * UM, 8 * UM, 9 * UM), "p", "VSS")
    return save(layout, tmp_path)


@pytest.mark.parametrize("first, second", [("IB", "IC"), ("IC", "IB")])
def test_command_line_prints_mirror_figures(tmp_path, capsys, first, second):
    branches = {"IB": '["B", "A"]', "IC": '["C", "D"]'}
    names = {"IB": "bias", "IC": "Cascode"}
    mirrors = [{"name": names[gate], "gate": gate, "branches": branches[gate]} for gate in (first, second)]
    netlist = tmp_path / "dut.spice"
    netlist.write_text(".subckt dut IB IC VSS\nX0 A IB VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    arguments = ["dut", "--gds", str(two_mirror_cell(tmp_path)), "--netlist", str(netlist), "--geometry"]
    assert checks.main(arguments + [str(mirror_geometry(tmp_path, *mirrors))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "ring_defects = 0"
    assert sorted(printed[4:]) == ["mirror_dut_bias_a_nm = 1600.0", "mirror_dut_bias_b_nm = 1600.0",
                                   "mirror_dut_cascode_c_nm = 800.0", "mirror_dut_cascode_d_nm = 800.0",
                                   "mirror_offset_nm = 1600.0"]
    assert printed[-1] == "mirror_offset_nm = 1600.0"

    assert checks.main(arguments + [str(geometry_file(tmp_path, 'substrate = "VSS"\npairs = []\n'))]) == 0
    captured = capsys.readouterr()
    assert "mirror" not in captured.out and "no measured cell has a mirror" in captured.err
    mirrors[0]["branches"] = '["A", "B", "E"]' if first == "IB" else '["C", "D", "E"]'
    assert checks.main(arguments + [str(mirror_geometry(tmp_path, *mirrors))]) == 1
    assert "no gate in branch E" in capsys.readouterr().err


def test_mirror_figures_keep_every_branch_and_refuse_a_clash():
    first = checks.CellFigures(0, None, None, [], mirrors={"tail": {"OUT<0>": 2.0, "B": 5.0}})
    second = checks.CellFigures(0, None, None, [], mirrors={"tail": {"A": 7.5}})
    for cells in ([("dut", first), ("other", second)], [("other", second), ("dut", first)]):
        found = checks.mirror_figures(cells)
        assert found == {"mirror_dut_tail_out_0__nm": 2.0, "mirror_dut_tail_b_nm": 5.0, "mirror_other_tail_a_nm": 7.5}
        assert max(found.values()) == 7.5
    with pytest.raises(checks.CheckError, match="print as mirror_dut_tail_out_0__nm"):
        checks.mirror_figures([("dut", first), ("Dut", first)])


HIERARCHY = """.subckt top A B VDD
X1 A n1 VDD pair
X2 B n2 VDD pair
.ends
.subckt pair G D S
M1 D G S S sg13_hv_pmos w=1u l=1u
M2 D inner S S sg13_hv_pmos w=1u l=1u
.ends
"""


def test_pmos_bulks_through_subcircuits(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(HIERARCHY)
    # the inner gate of each instance keeps its instance's name, and the ports map through
    assert checks.pmos_bulks(path, "top") == {"A": {"VDD"}, "B": {"VDD"}, "X1/inner": {"VDD"}, "X2/inner": {"VDD"}}
    assert checks.pmos_bulks(path, "pair") == {"G": {"S"}, "inner": {"S"}}
    path.write_text(HIERARCHY.replace("X2 B n2 VDD pair", "X2 B n2 pair"))
    with pytest.raises(checks.CheckError, match="gives 2 nets to pair of 3 ports"):
        checks.pmos_bulks(path, "top")


def ported_ring(tmp_path, ports=(("VSS", "Metal2"),), label_on_ring=None):
    layout, cell = new_cell()
    transistor(cell, (5 * UM, 5 * UM), "G")
    inner = db.Box(1 * UM, 1 * UM, 9 * UM, 9 * UM)
    ring(cell, inner, "p", "VSS", port=False)
    bottom = db.Box(inner.left - 300, inner.bottom - 300, inner.right + 300, inner.bottom)
    for index, (net, metal) in enumerate(ports):
        tail(cell, bottom.moved(-2 * UM + index * 4 * UM, 0), net, metal)
    if label_on_ring:
        centre = bottom.center()
        cell.shapes(tech.layer(layout, "Metal1.text")).insert(db.Text(label_on_ring, db.Trans(centre.x, centre.y)))
    return save(layout, tmp_path)


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"])
def test_ring_reaches_its_port_on_every_metal(tmp_path, metal):
    assert defects(ported_ring(tmp_path, (("VSS", metal),))) == 0


def test_label_on_the_ring_is_no_port(tmp_path):
    path = ported_ring(tmp_path, (), label_on_ring="VSS")
    figures = checks.measure(path, "dut", "VSS", [], {})
    assert figures.ring_defects == 1
    assert figures.notes == ["substrate: ring reaches no port, and its own label VSS is no port"]
    # a port beside it names the ring, and the label on the ring neither helps nor hurts
    assert defects(ported_ring(tmp_path, (("VSS", "Metal3"),), label_on_ring="OUT")) == 0


@pytest.mark.parametrize("ports", [(("VSS", "Metal2"), ("OUT", "Metal4")), (("OUT", "Metal4"), ("VSS", "Metal2"))])
def test_ring_on_two_ports_is_a_defect(tmp_path, ports):
    figures = checks.measure(ported_ring(tmp_path, ports), "dut", "VSS", [], {})
    assert figures.ring_defects == 1
    assert figures.notes == ["substrate: ring joins ports OUT and VSS"]


def test_label_on_no_metal_names_no_net(tmp_path):
    layout, cell = new_cell()
    transistor(cell, (5 * UM, 5 * UM), "G")
    ring(cell, db.Box(1 * UM, 1 * UM, 9 * UM, 9 * UM), "p", "VSS", port=False)
    cell.shapes(tech.layer(layout, "Metal3.text")).insert(db.Text("VSS", db.Trans(5 * UM, 850)))
    figures = checks.measure(save(layout, tmp_path), "dut", "VSS", [], {})
    assert figures.ring_defects == 1
    assert figures.notes == ["substrate: ring reaches no port"]


CASES = Path(__file__).resolve().parent / "cases"
BLOCK_DEVICES = {"pmos": 1, "nmos": 2, "rppd": 1, "mim": 1}


def test_extracted_devices_count_through_subcircuits():
    assert checks.extracted_devices(CASES / "extracted_block.spice", "block") == BLOCK_DEVICES


@pytest.mark.parametrize("kind, step", [("pmos", 1), ("pmos", -1), ("nmos", 1), ("rppd", -1), ("mim", 1)])
def test_measured_gds_must_hold_the_extracted_devices(kind, step):
    drawn = dict(BLOCK_DEVICES, **{kind: BLOCK_DEVICES[kind] + step})
    checks.same_devices(BLOCK_DEVICES, dict(BLOCK_DEVICES), "block")
    with pytest.raises(checks.CheckError, match=f"{kind} {drawn[kind]} drawn, {BLOCK_DEVICES[kind]} extracted"):
        checks.same_devices(drawn, BLOCK_DEVICES, "block")
    with pytest.raises(checks.CheckError, match=f"{kind} {BLOCK_DEVICES[kind]} drawn, {drawn[kind]} extracted"):
        checks.same_devices(BLOCK_DEVICES, drawn, "block")


def test_extracted_devices_refuse_bad_netlists(tmp_path):
    with pytest.raises(checks.CheckError, match="no such netlist"):
        checks.extracted_devices(tmp_path / "absent.spice", "block")
    with pytest.raises(checks.CheckError, match="no subcircuit other"):
        checks.extracted_devices(CASES / "extracted_block.spice", "other")
    with pytest.raises(checks.CheckError, match="sg13_lv_nmos device, which no check here knows"):
        checks.extracted_devices(CASES / "extracted_unknown.spice", "block")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt block A B\nX0 A B VSS VSS sg13_hv_nmos w=2u l=1u\n")
    with pytest.raises(checks.CheckError, match="has no .ends"):
        checks.extracted_devices(garbled, "block")


def test_command_line_fails_on_another_layouts_extraction(tmp_path, capsys):
    gds = two_wells(tmp_path, True)
    netlist = tmp_path / "dut.spice"
    netlist.write_text(WELLS_NETLIST)
    common = ["dut", "--gds", str(gds), "--geometry", str(geometry_file(tmp_path)), "--netlist", str(netlist)]
    for text in (WELLS_NETLIST.replace(".ends", "X2 D G1 SF SF sg13_hv_pmos w=1u l=1u\n.ends"),
                 WELLS_NETLIST.replace("X1 D G1 SF SF sg13_hv_pmos w=1u l=1u\n", ""),
                 WELLS_NETLIST.replace("dut", "other")):
        extracted = tmp_path / "extracted.spice"
        extracted.write_text(text)
        assert checks.main(common + ["--extracted", str(extracted)]) == 1
        printed = capsys.readouterr()
        assert printed.out == "" and "error:" in printed.err


def stacked_row(cell, strips, gate="IB"):
    """Strips named left to right on one activ, with a gate between every two.

    Lower-case strips are inner nodes of a stack: unlabelled, and joined by a Metal2 strap
    of their own for each letter. Pitch and sizes are those of finger_row.
    """
    draw(cell, "Activ", db.Box(0, 0, 800 * (len(strips) - 1) + 600, 2000))
    straps = {}
    for index, net in enumerate(strips):
        middle = 800 * index + 300
        draw(cell, "Metal1", db.Box(middle - 150, 200, middle + 150, 1800))
        draw(cell, "Cont", db.Box(middle - 80, 920, middle + 80, 1080))
        if net.islower():
            straps.setdefault(net, []).append(middle)
        else:
            cell.shapes(tech.layer(cell.layout(), "Metal1.text")).insert(db.Text(net, db.Trans(middle, 1000)))
    for order, (net, middles) in enumerate(straps.items()):
        y = 300 + 400 * order
        draw(cell, "Metal2", db.Box(min(middles) - 150, y, max(middles) + 150, y + 300))
        for middle in middles:
            draw(cell, "Via1", db.Box(middle - 95, y + 55, middle + 95, y + 245))
    for finger in range(len(strips) - 1):
        start = 800 * finger + 600
        draw(cell, "GatPoly", db.Box(start, -300, start + 200, 2400))
    draw(cell, "GatPoly", db.Box(600, 2400, 800 * (len(strips) - 1), 2800))
    draw(cell, "Cont", db.Box(620, 2520, 780, 2680))
    draw(cell, "Metal1", db.Box(600, 2450, 800, 2750))
    cell.shapes(tech.layer(cell.layout(), "Metal1.text")).insert(db.Text(gate, db.Trans(700, 2600)))


def stacked_mirror(strips, branches):
    layout, cell = new_cell()
    stacked_row(cell, strips.split())
    return checks.mirror_offsets(checks.Extraction(layout, cell), "IB", "VSS", branches, "case")


@pytest.mark.parametrize("branches", [["A", "B"], ["B", "A"]])
def test_stacked_mirror_counts_every_gate_for_the_drain_of_its_stack(branches):
    # stacks of two, A B B A: gate j at 800 j + 700, the span 600 to 12800 about 6700
    abba = "VSS a A a VSS b B b VSS b B b VSS a A a VSS"
    assert stacked_mirror(abba, branches) == {"A": pytest.approx(0), "B": pytest.approx(0)}
    # A A B B: A on gates 0 to 7 averages 3500 and B on 8 to 15 averages 9900
    aabb = "VSS a A a VSS a A a VSS b B b VSS b B b VSS"
    assert stacked_mirror(aabb, branches) == {"A": pytest.approx(3200), "B": pytest.approx(3200)}


def test_stack_of_three_walks_through_both_inner_nodes():
    # A then B, each S p q D q p S: A on gates 0 to 5 averages 2700, B on 6 to 11 7500, about 5100
    strips = "VSS p q A q p VSS r s B s r VSS"
    assert stacked_mirror(strips, ["A", "B"]) == {"A": pytest.approx(2400), "B": pytest.approx(2400)}
    assert stacked_mirror(strips, ["B", "A"]) == {"A": pytest.approx(2400), "B": pytest.approx(2400)}


def test_unstrapped_inner_strips_count_each_for_their_own_stack():
    # every inner strip its own net still leads to one drain
    strips = "VSS a A b VSS c B d VSS e B f VSS g A h VSS"
    assert stacked_mirror(strips, ["A", "B"]) == {"A": pytest.approx(0), "B": pytest.approx(0)}


def test_stacked_gate_that_fits_no_branch_fails():
    # a strap that joins the inner nodes of A and B leaves their gates to no single branch
    with pytest.raises(checks.CheckError, match="between VSS and unlabelled, which fits no branch"):
        stacked_mirror("VSS a A a VSS a B a VSS", ["A", "B"])
    # an inner node that reaches no drain
    with pytest.raises(checks.CheckError, match="between VSS and unlabelled, which fits no branch"):
        stacked_mirror("VSS a A a VSS b b VSS", ["A"])
    # an inner node that reaches a drain but not the source
    with pytest.raises(checks.CheckError, match="between A and unlabelled, which fits no branch"):
        stacked_mirror("VSS A VSS A a A VSS", ["A"])
    # two drains or two sources either side of one gate
    with pytest.raises(checks.CheckError, match="between A and B, which fits no branch"):
        stacked_mirror("VSS A B VSS", ["A", "B"])
    with pytest.raises(checks.CheckError, match="between VSS and VSS, which fits no branch"):
        stacked_mirror("VSS VSS a A a VSS", ["A"])
