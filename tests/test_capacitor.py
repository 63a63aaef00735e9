import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from rotip import capacitor, tech
from rotip.capacitor import CapacitorError, capacitance, capacitor_array, choose_columns, model_terms
from rotip.tech import um

CASES = Path(__file__).parent / "cases"

# a 20 um unit: Metal5 plate of 21.2 um, and 0.6 um (M5.f) between plates
PLATE = 21.2
GAP = 0.6
PITCH = PLATE + GAP
TAB = 2.0

# cap_typ of cornerCAP.lib and CJSW of cmim_core in capacitors_mod.lib
CAREA = 1.5e-15
CPERI = 40e-18


def layout():
    result = db.Layout()
    result.dbu = 0.001
    return result


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name)))


def drawn_layers(cell):
    layout = cell.layout()
    return {(layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes() if not db.Region(cell.begin_shapes_rec(index)).is_empty()}


def outline_um(units, columns):
    rows = math.ceil(units / columns)
    return columns * PITCH - GAP + TAB, rows * PITCH - GAP


# layout

def test_array_is_two_nets_over_ten_mims(kit):
    target = layout()
    array = capacitor_array(target, 10, 20)
    assert region(array.cell, "Metal5").merged().count() == 1
    assert region(array.cell, "TopMetal1").merged().count() == 1
    assert region(array.cell, "MIM").count() == 10
    assert array.nets() == ["BOTTOM", "TOP"]
    assert [port.layer for port in array.ports] == ["TopMetal1", "Metal5"]
    for port in array.ports:
        assert port.box.left == array.cell.bbox().left

    # the array adds only straps to the generator's layers
    unit = target.cell(array.devices[0].cell_name())
    assert drawn_layers(array.cell) == drawn_layers(unit) | {tech.LAYERS["Metal5"], tech.LAYERS["TopMetal1"]}
    mim = region(array.cell, "MIM")
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "GatPoly", "Activ"):
        assert (region(array.cell, name) & mim).is_empty(), name


def test_units_keep_the_spacing_rules(kit):
    target = layout()
    array = capacitor_array(target, 10, 20)
    rules = tech.RULES
    assert region(array.cell, "MIM").space_check(um(rules["MIM.b"])).is_empty()
    assert region(array.cell, "Metal5").space_check(um(rules["M5.f"])).is_empty()
    assert region(array.cell, "TopMetal1").space_check(um(rules["TM1.b"])).is_empty()
    assert region(array.cell, "TopMetal1").width_check(um(rules["TM1.a"])).is_empty()
    assert region(array.cell, "TopMetal1").separation_check(
        region(array.cell, "MIM"), um(rules["MIM.e"])).is_empty()


def test_ten_units_are_near_square_and_least_area(kit):
    target = layout()
    array = capacitor_array(target, 10, 20)
    assert array.grid == (4, 3)
    width, height = outline_um(10, 4)
    assert (width, height) == pytest.approx((88.6, 64.8))
    assert array.area_um2 == pytest.approx(width * height)
    assert max(width, height) / min(width, height) <= 2

    # every other count within the aspect limit is larger
    for columns in range(1, 11):
        other_width, other_height = outline_um(10, columns)
        if columns != 4 and max(other_width, other_height) / min(other_width, other_height) <= 2:
            assert other_width * other_height > width * height

    # two slots of the top row are left over, at its right end
    assert [box.to_dtype(0.001) for box in array.free_slots] == [
        db.DBox(2 * PITCH, 2 * PITCH, 2 * PITCH + PLATE, 2 * PITCH + PLATE),
        db.DBox(3 * PITCH, 2 * PITCH, 3 * PITCH + PLATE, 2 * PITCH + PLATE)]


@pytest.mark.parametrize("candidates, picked", [
    ([3, 4], 4),       # equal rows of slots, the left tabs make four columns smaller
    ([4, 5], 4),       # five columns are over the aspect limit
    ([3, 10], 3),      # one row is least area, but far from square
])
def test_column_pick_is_the_same_in_both_orders(candidates, picked):
    plate, gap = um(PLATE), um(GAP)
    assert choose_columns(10, plate, gap, candidates) == picked
    assert choose_columns(10, plate, gap, candidates[::-1]) == picked


def test_least_area_wins_when_no_candidate_is_square():
    # one column is 23.2 by 64.8 um, three columns 66.8 by 21.2 um
    plate, gap = um(PLATE), um(GAP)
    assert choose_columns(3, plate, gap, [1, 3]) == 3
    assert choose_columns(3, plate, gap, [3, 1]) == 3


def test_given_columns_are_obeyed(kit):
    target = layout()
    array = capacitor_array(target, 10, 20, columns=3)
    assert array.grid == (3, 4)
    assert array.cell.bbox().height() == um(4 * PITCH - GAP)
    assert len(array.free_slots) == 2
    tall = capacitor_array(target, 10, 20, columns=1)
    assert tall.grid == (1, 10) and tall.free_slots == []
    assert region(tall.cell, "Metal5").merged().count() == 1
    assert region(tall.cell, "TopMetal1").merged().count() == 1


# capacitance

@pytest.mark.parametrize("corner, scale", [("typ", 1.0), ("bcs", 0.9), ("wcs", 1.1)])
def test_capacitance_from_area_and_perimeter(kit, corner, scale):
    units, side = 10, 20
    area = side * side
    perimeter = 4 * side
    expected = units * (scale * CAREA * area + CPERI * perimeter)
    assert capacitance(side, units, corner) == pytest.approx(expected, rel=1e-12, abs=0)
    assert model_terms(corner).carea == pytest.approx(scale * CAREA, rel=1e-12, abs=0)


def simulated_unit(folder, side_um, section="cap_typ", frequency=1e6):
    """C = I / (2 pi f V) of one cap_cmim driven by 1 V of AC."""
    root = tech.kit_root()
    shutil.copyfile(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "circuit.cir").write_text(
        f"* one cap_cmim\n.lib cornerCAP.lib {section}\nV1 top 0 dc 0 ac 1\n"
        f"XC1 top 0 cap_cmim w={side_um}u l={side_um}u\n.end\n")
    (folder / "run.sp").write_text(
        f"* ac\n.control\nsource circuit.cir\nac lin 1 {frequency} {frequency}\nset numdgt=12\n"
        f"let cap = abs(imag(i(v1))) / (2 * pi * {frequency})\nprint cap\n.endc\n.end\n")
    environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^cap = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return float(found[0])


def test_capacitance_matches_ngspice(kit, tmp_path):
    # the perimeter term is 0.53 % of a 20 um unit, so the bound fails without it;
    # approx's default absolute tolerance of 1e-12 would pass any farad value here
    assert capacitance(20, 1) == pytest.approx(simulated_unit(tmp_path, 20), rel=0.005, abs=0)


def test_model_reader_takes_spaces_suffixes_and_continuations():
    terms = model_terms(path=CASES / "capacitor_spaced.lib")
    assert terms.carea == pytest.approx(2e-15, abs=0)
    assert terms.cperi == pytest.approx(50e-18, abs=0)


@pytest.mark.parametrize("case, message", [
    ("capacitor_missing.lib", "no capacitor corner file"),
    ("capacitor_no_carea.lib", "parameter cap_carea is not set in section cap_typ"),
    ("capacitor_no_cjsw.lib", "model cmim_core in .* has no CJSW"),
    ("capacitor_garbled.lib", "cannot read '1.5E-15 \\*'"),
])
def test_missing_or_garbled_model_fails(case, message):
    with pytest.raises(CapacitorError, match=message):
        model_terms(path=CASES / case)


def test_unknown_corner_fails():
    with pytest.raises(CapacitorError, match="unknown cap_cmim corner 'tt'"):
        model_terms("tt", path=CASES / "capacitor_spaced.lib")


# limits

@pytest.mark.parametrize("units, unit_um, message", [
    (0, 20, "unit count must be at least 1, got 0"),
    (2.5, 20, "unit count must be a whole number, got 2.5"),
    (10, 1.995, "unit of 1.995 um is outside the generator's 2.0 to 30.0 um"),
    (10, 30.005, "unit of 30.005 um is outside the generator's 2.0 to 30.0 um"),
    (10, 20.001, "unit of 20.001 um is not on the 0.005 um grid"),
])
def test_sizes_past_the_limits_fail(units, unit_um, message):
    with pytest.raises(CapacitorError, match=message):
        capacitor_array(layout(), units, unit_um)
    with pytest.raises(CapacitorError, match=message):
        capacitance(unit_um, units)


def test_limits_themselves_pass():
    capacitor.check_unit(2.0)
    capacitor.check_unit(30.0)
    capacitor.check_units(1)
    capacitor.check_columns(1)


def test_columns_below_one_fail():
    with pytest.raises(CapacitorError, match="columns must be at least 1, got 0"):
        capacitor_array(layout(), 10, 20, columns=0)
