import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from rotip import tech

ROOT = Path(__file__).resolve().parent.parent
MATCHED = ("input_pairs", "nmos_load", "pmos_bias")


def layout_module():
    loader = importlib.util.spec_from_file_location("preamp_layout", ROOT / "cells/preamp/layout.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built():
    for cell in MATCHED + ("feedback", "compensation", "follower"):
        if not (ROOT / f"build/gds/{cell}.gds").is_file():
            pytest.fail(f"build/gds/{cell}.gds is not built; make test builds it first")
    return layout_module().build(ROOT / "build/gds")


def region(layout, cell, name, recursive=True):
    index = tech.layer(layout, name)
    return db.Region(cell.begin_shapes_rec(index) if recursive else cell.shapes(index))


def test_wires_cross_only_the_follower_and_the_feedback_array(built):
    layout, top, _ = built
    wires = region(layout, top, "Metal3", False) + region(layout, top, "Metal4", False)
    crossed = set()
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name == "preamp_ring":
            continue
        if not (wires & db.Region(instance.bbox())).is_empty():
            crossed.add(cell.name)
        if cell.name in MATCHED:
            covered = (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).transformed(instance.trans)
        elif cell.name == "compensation":
            covered = region(layout, cell, "MIM").transformed(instance.trans)
        else:
            continue
        assert not covered.is_empty(), cell.name
        assert (wires & covered).is_empty(), cell.name
    assert crossed <= {"follower", "feedback"}


def test_no_cell_lies_over_another(built):
    layout, top, _ = built
    boxes = [(layout.cell(instance.cell_index).name, instance.bbox()) for instance in top.each_inst()
             if layout.cell(instance.cell_index).name != "preamp_ring"]
    assert len(boxes) == 6
    for index, (name, box) in enumerate(boxes):
        for other, other_box in boxes[index + 1:]:
            assert not box.overlaps(other_box), (name, other)


def test_the_drains_are_mirror_images(built):
    _, _, drains = built
    assert drains["X"] == pytest.approx(drains["Y"], abs=1e-6)


def test_ports_are_labelled_in_the_top_cell_and_the_ring_encloses_all(built):
    layout, top, _ = built
    labels = set()
    for name in ("Metal1.text", "Metal3.text", "Metal4.text"):
        labels |= {shape.text_string for shape in top.shapes(tech.layer(layout, name)).each() if shape.is_text()}
    assert labels == {"VDD", "VSS", "INP", "INN", "VREF", "IBIAS", "OUT"}
    ring = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == "preamp_ring"]
    assert len(ring) == 1
    assert ring[0].bbox() == top.bbox()


def test_missing_cell_stops_the_build(tmp_path, capsys):
    assert layout_module().main(["--gds", str(tmp_path), "--out", str(tmp_path / "preamp.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().err
    assert not (tmp_path / "preamp.gds").exists()


def test_crossing_stubs_are_refused():
    module = layout_module()
    # A comes down over B's rising stub and B comes down over A's, so neither track can be above
    ends = [module.End("A", db.Box(0, 0, 600, 0), True), module.End("B", db.Box(0, 0, 600, 0), False),
            module.End("B", db.Box(5000, 0, 5600, 0), True), module.End("A", db.Box(5000, 0, 5600, 0), False)]
    with pytest.raises(module.FloorplanError, match="cross in the channel"):
        module.assign(ends)
    placed, count = module.assign(ends[:2])
    assert placed == {"A": 0, "B": 1} and count == 2
    placed, count = module.assign(ends[2:])
    assert placed == {"B": 0, "A": 1} and count == 2


def test_links_over_the_follower_stop_at_its_room():
    module = layout_module()
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("follower")
    cell.shapes(tech.layer(layout, "Metal1")).insert(db.Box(0, 0, 4200, 10000))
    follower = module.Placed("follower", cell, db.Trans(), {})
    # 0.6 um links with 0.6 um between them and to either edge: three fit in 4.2 um, four do not
    assert len(module.link_sites(follower, 3)) == 3
    with pytest.raises(module.FloorplanError, match="room for 3 of 4 links"):
        module.link_sites(follower, 4)
    follower.ports = {"O2": [db.Box(600, 0, 1100, 500)]}
    with pytest.raises(module.FloorplanError, match="room for 2 of 3 links"):
        module.link_sites(follower, 3)


def test_the_search_keeps_the_least_area():
    report = []
    layout, top, _ = layout_module().build(ROOT / "build/gds", report)
    areas = [box.width() * box.height() for _, _, box, _ in report if box is not None]
    assert len(report) == 4 and areas
    box = top.dbbox()
    assert box.width() * box.height() == pytest.approx(min(areas), abs=1)
    assert layout.cell("preamp") is not None
