import re
import subprocess
from pathlib import Path

import pytest

from rotip import capacitor, sizes

from test_feedback import extracted, units_of

ROOT = Path(__file__).resolve().parent.parent


def capacitors_of(netlist):
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 3 and words[0].upper().startswith("X") and words[3] == "cap_cmim":
            values = dict(word.split("=") for word in words[4:] if "=" in word)
            found.append((words[1], words[2], float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))))
    return found


def test_extracted_miller_capacitor_against_the_kit_terms(kit):
    table = sizes.load(ROOT / "cells/preamp/sizes.toml")
    netlist = extracted("compensation", kit)
    units = capacitors_of(netlist)
    unit = table["miller"]["unit_um"]
    assert len(units) == table["miller"]["units"]
    # every top plate on Z and every bottom plate on O2
    assert {(top.lower(), bottom) for top, bottom, _, _ in units} == {("z", "O2")}
    assert {(width, length) for _, _, width, length in units} == {(unit, unit)}

    # six units of 1.5 fF/um2 over 400 um2 and 0.04 fF/um over 80 um: 3.6192 pF
    terms = capacitor.model_terms()
    hand = len(units) * (1.5e-15 * unit * unit + 0.04e-15 * 4 * unit)
    assert terms.carea == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert terms.cperi == pytest.approx(0.04e-15, rel=1e-9, abs=0)
    assert hand == pytest.approx(3.6192e-12, rel=1e-6, abs=0)

    result = subprocess.run(["signoff", "sim", "signoff/preamp.toml", "miller", "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^miller tt: c_miller_pf=(\S+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    assert float(found.group(1)) * 1e-12 == pytest.approx(hand, rel=0.02, abs=0)


def test_nulling_resistor_is_one_chain_from_y_to_z(kit):
    table = sizes.load(ROOT / "cells/preamp/sizes.toml")
    units = units_of(extracted("compensation", kit))
    active = [(plus.lower(), minus.lower()) for plus, minus, _, _ in units if not plus == minus == "VSS"]
    assert len(active) == table["divider"]["nulling_units"]

    # walk the chain from Y; every inner node joins exactly two units
    links = {}
    for plus, minus in active:
        links.setdefault(plus, []).append(minus)
        links.setdefault(minus, []).append(plus)
    node, previous, steps = "y", None, 0
    while node != "z":
        following = [other for other in links[node] if other != previous]
        assert len(following) == 1, (node, links[node])
        previous, node = node, following[0]
        steps += 1
    assert steps == len(active)


def test_upper_metals_stay_in_compensation_and_only_the_resistor_lies_under_the_plates():
    import klayout.db as db

    from rotip import tech

    def region(layout, cell, name):
        return db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))

    for cell_name in ("input_pairs", "feedback", "compensation"):
        layout = db.Layout()
        path = ROOT / "build" / "gds" / f"{cell_name}.gds"
        if not path.is_file():
            pytest.fail(f"{path} is not built; make test builds it first")
        layout.read(str(path))
        cell = layout.cell(cell_name)
        upper = [name for name in ("Metal5", "TopMetal1", "MIM") if not region(layout, cell, name).is_empty()]
        if cell_name != "compensation":
            assert upper == [], cell_name
            continue
        assert upper == ["Metal5", "TopMetal1", "MIM"]
        plates = db.Region(region(layout, cell, "MIM").bbox())
        resistor = [instance for instance in cell.each_inst()
                    if layout.cell(instance.cell_index).name.startswith("nulling")]
        assert len(resistor) == 1
        # the resistor's rows, with the dummies' ties and Z's run out to the ring on either side
        box = resistor[0].bbox()
        outline = db.Region(db.Box(cell.bbox().left, box.bottom, cell.bbox().right, box.top))
        assert (region(layout, cell, "Activ") & plates).is_empty()
        for name in ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"):
            assert ((region(layout, cell, name) & plates) - outline).is_empty(), name
        # the resistor's bodies sit within the capacitor array's outline
        array = [instance.bbox() for instance in cell.each_inst() if layout.cell(instance.cell_index).name == "miller"]
        bodies = region(layout, layout.cell(resistor[0].cell_index), "PolyRes").transformed(resistor[0].trans)
        assert len(array) == 1 and (bodies - db.Region(array[0])).is_empty()


def test_bottom_plates_couple_to_the_resistor_below_in_the_extraction(kit):
    couplings = set()
    for line in extracted("compensation", kit).splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C"):
            couplings.add(frozenset(word.lower() for word in words[1:3]))
    below = {pair for pair in couplings if "o2" in pair and not pair & {"vss", "z"}}
    assert frozenset({"o2", "y"}) in below
    assert len(below) > 1


def test_grid_keeps_two_rows_up_to_the_column_limit():
    import importlib.util

    loader = importlib.util.spec_from_file_location("compensation_layout", ROOT / "cells/compensation/layout.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    limit = module.MAX_COLUMNS
    assert module.grid_columns(1) == 1
    assert module.grid_columns(2 * limit) == limit
    assert module.grid_columns(2 * limit + 1) is None


def test_nulling_chain_keeps_each_node_on_one_side():
    import importlib.util

    loader = importlib.util.spec_from_file_location("compensation_layout", ROOT / "cells/compensation/layout.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    for count in (1, 2, 17, 18):
        order, units = module.chain(count)
        assert sorted(order) == sorted(units) and len(order) == count
        assert order[0] == f"RZ.{count - 1}" and units[order[0]][0] == "Z"
        assert "Y" in units[order[-1]]
        for left, right in zip(order, order[1:]):
            shared = set(units[left]) & set(units[right])
            assert len(shared) == 1, (count, left, right)
            node = shared.pop()
            assert units[left].index(node) == units[right].index(node), (count, node)
