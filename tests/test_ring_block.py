from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from rotip import checks, tech, wiring
from rotip.guard_ring import guard_ring

ROOT = Path(__file__).resolve().parent.parent
UM = 1000
PORTS = ["VSS", "OUT"]
BULKS = {"GP": {"SP"}}


def draw(cell, name, box):
    cell.shapes(tech.layer(cell.layout(), name)).insert(box)


def bottom_bar(ring):
    return min(ring.ports, key=lambda port: port.box.bottom).box


def nmos_cell(layout):
    cell = layout.create_cell("nleaf")
    draw(cell, "Activ", db.Box(4 * UM, 2 * UM, 8 * UM, 4 * UM))
    draw(cell, "GatPoly", db.Box(5750, 1500, 6250, 4500))
    ring = guard_ring(layout, db.Box(0, 0, 12 * UM, 6 * UM), "p", "VSS", name="nleaf_ring")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    wiring.label(cell, "VSS", "Metal1", bottom_bar(ring))
    return cell, ring


def pmos_cell(layout):
    """A PMOS in its n-well, on the internal net SP, which leaves on a Metal3 port."""
    cell = layout.create_cell("pleaf")
    draw(cell, "Activ", db.Box(3 * UM, 3 * UM, 7 * UM, 5 * UM))
    draw(cell, "pSD", db.Box(2700, 2700, 7300, 5300))
    draw(cell, "GatPoly", db.Box(4750, 2500, 5250, 6200))
    draw(cell, "GatPoly", db.Box(4600, 5800, 5400, 6200))
    draw(cell, "Cont", db.Box(4920, 5920, 5080, 6080))
    draw(cell, "Metal1", db.Box(4700, 5850, 5300, 6150))
    cell.shapes(tech.layer(layout, "Metal1.text")).insert(db.Text("GP", db.Trans(5000, 6000)))
    well = guard_ring(layout, db.Box(1500, 1500, 8500, 7000), "n", "SP", name="pleaf_well")
    cell.insert(db.CellInstArray(well.cell.cell_index(), db.Trans()))
    ring = guard_ring(layout, db.Box(0, 0, 10 * UM, 8500), "p", "VSS", name="pleaf_ring")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))

    site = db.Box(7600, 1200, 8200, 1500)
    wiring.cut_array(cell, "Via1", site.enlarged(-50, -50))
    draw(cell, "Metal2", site)
    wiring.cut_array(cell, "Via2", site.enlarged(-50, -50))
    bar = wiring.rect(cell, "Metal3", db.Box(7600, 1200, 10300, 1500))
    wiring.label(cell, "SP", "Metal3", bar)
    wiring.label(cell, "VSS", "Metal1", bottom_bar(ring))
    return cell, ring


def drop(cell, x, bar, low, track):
    """A Metal3 stub from a ring bar down to low, with Via1 and Via2 on the bar and Via3 on the track."""
    site = db.Box(x, bar.bottom, x + 600, bar.top)
    wiring.cut_array(cell, "Via1", site.enlarged(-50, -50))
    draw(cell, "Metal2", site)
    wiring.cut_array(cell, "Via2", site.enlarged(-50, -50))
    stub = wiring.rect(cell, "Metal3", db.Box(x, min(low, bar.bottom), x + 600, max(low + 600, bar.top)))
    wiring.cut_array(cell, "Via3", db.Box(x, track.bottom, x + 600, track.top).enlarged(-50, -50))
    return stub


@dataclass
class Block:
    layout: db.Layout
    top: db.Cell
    bars: dict
    drops: dict
    crossing: db.Box


def block():
    """Two NMOS cells, one of them mirrored, and a PMOS cell in a row, inside a p+ ring.

    Every ring drops onto a Metal4 VSS track, the outer ring's strap crosses the
    OUT track, and the outer ring carries a VSS label of its own.
    """
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("block")
    nmos, nmos_ring = nmos_cell(layout)
    pmos, pmos_ring = pmos_cell(layout)
    places = {
        "nleaf": (nmos, nmos_ring, db.Trans(db.Vector(0, 3 * UM)), "bottom"),
        "nleaf mirrored": (nmos, nmos_ring, db.Trans(db.Trans.M0, db.Vector(16 * UM, 9 * UM)), "top"),
        "pleaf": (pmos, pmos_ring, db.Trans(db.Vector(32 * UM, 3 * UM)), "bottom"),
    }
    vss = wiring.rect(top, "Metal4", db.Box(-1500, 0, 44 * UM, 600))
    out = wiring.rect(top, "Metal4", db.Box(-1500, -2 * UM, 44 * UM, -1400))
    wiring.label(top, "VSS", "Metal4", vss)
    wiring.label(top, "OUT", "Metal4", out)

    bars = {}
    drops = {}
    for name, (cell, ring, trans, side) in places.items():
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        bars[name] = (bottom_bar(ring) if side == "bottom" else max(ring.ports, key=lambda port: port.box.top).box)
        bars[name] = bars[name].transformed(trans)
        drops[name] = drop(top, bars[name].left + 800, bars[name], vss.bottom, vss)

    outer = guard_ring(layout, db.Box(-2 * UM, -4 * UM, 44500, 13 * UM), "p", "VSS", name="block_ring")
    top.insert(db.CellInstArray(outer.cell.cell_index(), db.Trans()))
    bars["outer"] = bottom_bar(outer)
    drops["outer"] = drop(top, -1000, bars["outer"], vss.bottom, vss)
    wiring.label(top, "VSS", "Metal1", bars["outer"])
    crossing = db.Box(-1000, out.bottom, -400, out.top)
    return Block(layout, top, bars, drops, crossing)


def cut(layout, cell, box, layers=("Activ", "Cont", "Metal1")):
    """Take box out of every named layer of cell's own shapes; pSD stays, so DRC sees nothing."""
    for name in layers:
        shapes = cell.shapes(tech.layer(layout, name))
        remaining = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(remaining)


def gap(bar, left, width):
    return db.Box(left, bar.bottom - 10, left + width, bar.top + 10)


def remove(layout, cell, box, layers):
    for name in layers:
        shapes = cell.shapes(tech.layer(layout, name))
        for shape in [shape for shape in shapes.each() if shape.bbox().inside(box)]:
            shapes.erase(shape)


def report(drawn, tmp_path, ports=PORTS, flatten=False, bulks=BULKS):
    if flatten:
        drawn.top.flatten(-1, True)
    path = tmp_path / "block.gds"
    drawn.layout.write(str(path))
    layout, cell, hierarchy = checks.read_hierarchy(path, "block")
    return checks.ring_defects(checks.Extraction(layout, cell, hierarchy), "VSS", bulks, ports)


@pytest.mark.parametrize("flatten", [False, True])
def test_drawn_block_is_clean(tmp_path, flatten):
    found = report(block(), tmp_path, flatten=flatten)
    assert found.defects == 0, found.notes


def test_drawn_block_places_three_cells(tmp_path):
    drawn = block()
    drawn.layout.write(str(tmp_path / "block.gds"))
    _, _, hierarchy = checks.read_hierarchy(tmp_path / "block.gds", "block")
    assert sorted(placement.name for placement in hierarchy.placements) == ["nleaf", "nleaf", "pleaf"]
    assert {label.net for label in hierarchy.labels} == {"VSS", "OUT"}


@pytest.mark.parametrize("name", ["nleaf", "nleaf mirrored", "pleaf"])
def test_gap_in_a_placed_cell_ring(tmp_path, name):
    # 5 um out of the middle of the bar that faces the VSS track, in a flat copy
    drawn = block()
    drawn.top.flatten(-1, True)
    bar = drawn.bars[name]
    cut(drawn.layout, drawn.top, gap(bar, bar.center().x - 2500, 5 * UM))
    assert not (db.Region(drawn.top.shapes(tech.layer(drawn.layout, "pSD"))) & db.Region(bar)).is_empty()
    found = report(drawn, tmp_path)
    assert found.defects == 1, found.notes
    assert len(found.notes) == 1 and "ring open, 1 gap(s)" in found.notes[0]


def test_gap_in_the_ring_cell_opens_every_placement(tmp_path):
    drawn = block()
    ring = drawn.layout.cell("nleaf_ring")
    cut(drawn.layout, ring, gap(db.Box(-300, -300, 12300, 0), 3500, 5 * UM))
    found = report(drawn, tmp_path)
    assert found.defects == 2, found.notes
    assert [note.split(":")[0].split(" at ")[0] for note in found.notes] == ["p+ ring of nleaf"] * 2


@pytest.mark.parametrize("widths", [(990,), (1010,), (990, 1010), (1010, 990)])
def test_gaps_about_the_bridge_are_counted_one_by_one(tmp_path, widths):
    # a gap of up to twice the bridge width is bridged, a wider one is not; each counts once
    assert 2 * checks.BRIDGE_UM * UM == 1000
    drawn = block()
    drawn.top.flatten(-1, True)
    bar = drawn.bars["nleaf mirrored"]
    for left, width in zip((bar.left + 3 * UM, bar.left + 9 * UM), widths):
        cut(drawn.layout, drawn.top, gap(bar, left, width))
    found = report(drawn, tmp_path)
    assert found.defects == len(widths), found.notes
    assert found.notes[0].endswith(f"ring open, {len(widths)} gap(s)")


def test_outer_ring_without_its_strap(tmp_path):
    drawn = block()
    remove(drawn.layout, drawn.top, drawn.drops["outer"], ("Metal3", "Metal2", "Via1", "Via2", "Via3"))
    found = report(drawn, tmp_path)
    assert found.defects == 1, found.notes
    assert found.notes == ["substrate: ring reaches no port, and its own label VSS is no port"]


def test_outer_ring_strapped_to_a_second_port(tmp_path):
    drawn = block()
    wiring.cut_array(drawn.top, "Via3", drawn.crossing.enlarged(-50, -50))
    found = report(drawn, tmp_path)
    # the strap joins every ring's VSS to OUT: the outer ring and the three placed ones
    assert found.defects == 4, found.notes
    assert all(note.endswith("ring joins ports OUT and VSS") for note in found.notes)


@pytest.mark.parametrize("flatten", [False, True])
def test_placed_cell_without_its_drop(tmp_path, flatten):
    drawn = block()
    remove(drawn.layout, drawn.top, drawn.drops["pleaf"], ("Metal3", "Metal2", "Via1", "Via2", "Via3"))
    found = report(drawn, tmp_path, flatten=flatten)
    assert found.defects == 1, found.notes
    assert found.notes[0].startswith("p+ ring")
    assert found.notes[0].endswith("ring reaches no port, and its own label VSS is no port")


def test_well_on_an_internal_net_takes_its_cell_port(tmp_path):
    assert report(block(), tmp_path, ports=PORTS).defects == 0
    # unless the schematic's ports are known, or if SP were a port of the block, the top cell must name it
    for ports in (None, PORTS + ["SP"]):
        found = report(block(), tmp_path, ports=ports)
        assert found.defects == 1, found.notes
        assert found.notes[0].startswith("n-well") and found.notes[0].endswith("ring reaches no port")
    drawn = block()
    texts = drawn.layout.cell("pleaf").shapes(tech.layer(drawn.layout, "Metal3.text"))
    texts.clear()
    assert report(drawn, tmp_path).defects == 1
    found = report(block(), tmp_path, bulks={"GP": {"SF"}})
    assert found.defects == 1 and found.notes[-1].endswith("ring on net 'SP', not SF")


def test_device_outside_a_placed_cell_ring(tmp_path):
    # inside the outer ring, but outside its own cell's ring; once for each placement of the cell
    drawn = block()
    draw(drawn.layout.cell("nleaf"), "Activ", db.Box(12800, 2 * UM, 13600, 3 * UM))
    found = report(drawn, tmp_path)
    assert found.defects == 2, found.notes
    assert all("1 device(s) outside the ring" in note for note in found.notes)


def test_pmos_out_of_its_well_counts_once(tmp_path):
    # with its well gone, the PMOS diffusion is p+ on the substrate under a gate, which is no ring
    drawn = block()
    drawn.layout.cell("pleaf_well").shapes(tech.layer(drawn.layout, "NWell")).clear()
    found = report(drawn, tmp_path)
    assert found.defects == 1, found.notes
    assert found.notes[0].startswith("1 p+ device diffusion(s) in no n-well")


def built_preamp():
    gds = ROOT / "build/gds/preamp.gds"
    netlist = ROOT / "build/netlist/preamp.spice"
    for path in (gds, netlist):
        if not path.is_file():
            pytest.fail(f"{path} is not built; make test builds it first")
    return gds, checks.pmos_bulks(netlist, "preamp"), checks.schematic_ports(netlist, "preamp")


def preamp_report(path, bulks, ports):
    layout, cell, hierarchy = checks.read_hierarchy(path, "preamp")
    return checks.ring_defects(checks.Extraction(layout, cell, hierarchy), "VSS", bulks, ports)


def test_built_preamp_is_clean():
    found = preamp_report(*built_preamp())
    assert found.defects == 0, found.notes


def loaded_preamp():
    gds, bulks, ports = built_preamp()
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell("preamp"), bulks, ports


def test_label_on_the_outer_ring_is_no_port(tmp_path):
    # the VSS port label moved from the Metal4 track onto the outer ring's Metal1
    layout, top, bulks, ports = loaded_preamp()
    texts = top.shapes(tech.layer(layout, "Metal4.text"))
    labels = [shape for shape in texts.each() if shape.text_string == "VSS"]
    assert len(labels) == 1
    texts.erase(labels[0])
    ring = next(instance.bbox() for instance in top.each_inst() if layout.cell(instance.cell_index).name == "preamp_ring")
    top.shapes(tech.layer(layout, "Metal1.text")).insert(db.Text("VSS", db.Trans(ring.center().x, ring.bottom + 150)))
    path = tmp_path / "preamp.gds"
    layout.write(str(path))
    found = preamp_report(path, bulks, ports)
    assert found.defects >= 1, found.notes
    assert any("reaches no port" in note for note in found.notes), found.notes


@pytest.mark.parametrize("name", ["input_pairs", "feedback", "compensation", "nmos_load", "pmos_bias", "follower"])
def test_gap_in_a_placed_cell_of_the_built_preamp(tmp_path, name):
    layout, top, bulks, ports = loaded_preamp()
    box = next(instance.bbox() for instance in top.each_inst() if layout.cell(instance.cell_index).name == name)
    top.flatten(-1, True)
    taps = db.Region(top.shapes(tech.layer(layout, "Activ"))) & db.Region(top.shapes(tech.layer(layout, "pSD")))
    ring = (taps & db.Region(box)).bbox()
    cut(layout, top, gap(db.Box(ring.left, ring.bottom, ring.right, ring.bottom + 300), ring.center().x, 5 * UM))
    path = tmp_path / "preamp.gds"
    layout.write(str(path))
    found = preamp_report(path, bulks, ports)
    assert found.defects >= 1, found.notes
    assert any("ring open" in note for note in found.notes), found.notes
