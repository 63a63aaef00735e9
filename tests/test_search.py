import importlib.util
import itertools
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    loader = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def search():
    return load("cells/preamp/search.py", "preamp_search")


def candidate(search, key, area, noise):
    return search.Candidate(key, None, area, noise, 8.0, 0.7)


def test_least_area_in_both_orders(search):
    small = candidate(search, (1,), 14000.0, 2.68)
    large = candidate(search, (2,), 15000.0, 2.50)
    assert search.least([small, large]) is small
    assert search.least([large, small]) is small
    # equal areas fall to the lower noise, either way round
    quiet = candidate(search, (3,), 14000.0, 2.60)
    assert search.least([small, quiet]) is quiet
    assert search.least([quiet, small]) is quiet
    with pytest.raises(search.sizing.SizingError, match="no candidate holds every budget"):
        search.least([])


def test_front_of_area_against_noise_in_both_orders(search):
    first = candidate(search, (1,), 14000.0, 2.68)
    second = candidate(search, (2,), 15000.0, 2.50)
    beaten = candidate(search, (3,), 15500.0, 2.60)
    third = candidate(search, (4,), 16000.0, 2.40)
    for order in ([first, second, beaten, third], [third, beaten, second, first]):
        assert search.front(order) == [first, second, third]


def figures(noise=2.0e-6, margin=70.0):
    return {"noise": {"total": noise}, "dynamics": {"phase_margin_deg": margin}}


@pytest.mark.parametrize("noise, margin, words", [
    (2.7e-6, 60.0, None),
    (2.7001e-6, 70.0, "noise 2.700 uVrms, above the design figure 2.7"),
    (2.0e-6, 59.99, "phase margin 60.0 deg, below 60.0"),
])
def test_point_misses_just_past_each_design_margin(search, monkeypatch, noise, margin, words):
    sizing = search.sizing
    monkeypatch.setattr(sizing, "low_margins", lambda luts, design: [])
    monkeypatch.setattr(sizing, "budgets", lambda luts, design, condition: figures(noise, margin))
    found = sizing.point_misses(None, None)
    if words is None:
        assert found == []
    else:
        assert len(found) == len(sizing.CONDITIONS) and all(words in item for item in found)


FULL = ("[choice]\ninput_width_um = 750.0\ninput_length_um = 2.0\nmirror_gm_id = 3.0\nmirror_unit_length_um = 10.0\n"
        "source_length_um = 3.0\nibias_ua = 4.0\ntail_ratio = 6\nunit_ohm = 2000.0\n")


@pytest.mark.parametrize("text, words", [
    (None, "choice file is missing"),
    ("[choice\n", "cannot be read as TOML"),
    ("[other]\n", "table \\[choice\\] is missing"),
    ("[choice]\ninput_width_um = 750.0\n", "choice.input_length_um is missing"),
    (FULL.replace("source_length_um = 3.0", "source_length_um = -3.0"),
     "choice.source_length_um is missing or not a positive number"),
    (FULL.replace("unit_ohm = 2000.0", "unit_ohm = true"), "choice.unit_ohm is missing or not a positive number"),
    (FULL.replace("ibias_ua = 4.0", "ibias_ua = \"4u\""), "choice.ibias_ua is missing or not a positive number"),
    (FULL + "mirror = 1\n", "unknown key choice.mirror"),
    (FULL.replace("mirror_unit_length_um", "mirror_length_um"), "choice.mirror_unit_length_um is missing"),
    (FULL + "mirror_length_um = 20.0\n", "unknown key choice.mirror_length_um"),
    (FULL.replace("mirror_unit_length_um = 10.0", "mirror_unit_length_um = \"10\""),
     "choice.mirror_unit_length_um is missing or not a positive number"),
    (FULL.replace("mirror_unit_length_um = 10.0", "mirror_unit_length_um = 0.0"),
     "choice.mirror_unit_length_um is missing or not a positive number"),
])
def test_bad_choice_is_refused(search, tmp_path, text, words):
    path = tmp_path / "choice.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(search.sizing.SizingError, match=words):
        search.sizing.read_choice(path)


def test_full_choice_is_read(search, tmp_path):
    path = tmp_path / "choice.toml"
    path.write_text(FULL)
    assert search.sizing.read_choice(path) == (750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6.0, 2000.0)


def test_committed_choice_is_read():
    sizing = load("cells/preamp/sizing.py", "preamp_sizing_choice")
    point = sizing.read_choice(ROOT / "cells/preamp/choice.toml")
    assert len(point) == 8 and all(value > 0 for value in point)


@pytest.mark.parametrize("ratio", [1, 7])
def test_bias_point_sets_and_puts_back(search, ratio):
    sizing = search.sizing
    before = sizing.IBIAS_A, dict(sizing.RATIOS), sizing.UNIT_OHM
    with sizing.bias_point(3.0, ratio, 4000.0):
        assert sizing.IBIAS_A == pytest.approx(3e-6)
        assert sizing.RATIOS["tail_p"] == sizing.RATIOS["tail_f"] == ratio
        assert sizing.RATIOS["second_load"] == before[1]["second_load"]
        assert sizing.UNIT_OHM == 4000.0
    assert (sizing.IBIAS_A, sizing.RATIOS, sizing.UNIT_OHM) == before


@pytest.mark.parametrize("ibias, ratio, ohm, words", [
    (4.0, 8, 2000.0, "ratio 8 to IBIAS is not a whole number from 1 to 7"),
    (4.0, 0, 2000.0, "ratio 0 to IBIAS is not a whole number from 1 to 7"),
    (4.0, 5.5, 2000.0, "tail ratio 5.5 is not a whole number"),
    (0.0, 6, 2000.0, "must be above zero"),
    (4.0, 6, -1.0, "must be above zero"),
])
def test_bias_point_refuses_bad_choices(search, ibias, ratio, ohm, words):
    sizing = search.sizing
    before = sizing.IBIAS_A, dict(sizing.RATIOS), sizing.UNIT_OHM
    with pytest.raises(sizing.SizingError, match=words):
        with sizing.bias_point(ibias, ratio, ohm):
            pass
    assert (sizing.IBIAS_A, sizing.RATIOS, sizing.UNIT_OHM) == before


def test_point_outside_the_tables_is_counted(search, monkeypatch):
    def outside(luts, unit, *key):
        raise search.gmid.TableError(f"length {key[1]} um is outside the table")

    monkeypatch.setattr(search, "build_design", outside)
    key = (750.0, 9.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0)
    with pytest.raises(search.sizing.SizingError, match="all 1 candidates are outside the tables"):
        search.search(None, {2000.0: None}, [key])
    assert search.judge(None, {2000.0: None}, key) == ("dropped", "length 9.0 um is outside the table")
    assert search.reasons([(key, "length 9.0 um is outside the table"), (key, "length 8.0 um is outside the table")]) \
        == {"length um is outside the table": 2}


def test_point_that_no_miller_capacitor_compensates_is_refused(search, monkeypatch):
    words = ("no Miller capacitor of 1 to 40 units keeps 60 deg of phase margin and the droop within 0.2% at every "
             "condition: 1 unit misses (tt: phase margin 20.0 deg, below 60.0), 40 units miss (ss_hot: droop 9.000% "
             "at 10 kHz, above 0.2%)")

    def uncompensated(luts, unit, *key):
        raise search.sizing.CompensationError(words)

    monkeypatch.setattr(search, "build_design", uncompensated)
    key = (750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0)
    assert search.judge(None, {2000.0: None}, key) == ("refused", [words])
    assert search.search(None, {2000.0: None}, [key]) == ([], [], 1)


def test_miller_units_of_the_searched_points_are_the_fewest(search, tables):
    # each kept point's count holds the compensation figures, and one unit fewer misses the phase margin
    sizing = search.sizing
    keys = [(750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0), (750.0, 2.0, 3.0, 10.0, 3.0, 3.0, 6, 2000.0),
            (600.0, 3.0, 4.0, 8.0, 3.0, 5.0, 4, 2000.0)]
    kept, _, _ = search.search(tables, {2000.0: real_unit()}, keys)
    assert kept
    for item in kept:
        with sizing.bias_point(*item.key[5:]):
            assert sizing.compensation_misses(tables, item.design) == []
            item.design.miller_units -= 1
            assert any("phase margin" in miss for miss in sizing.compensation_misses(tables, item.design))
            item.design.miller_units += 1


def test_refused_and_kept_are_counted_apart(search, monkeypatch):
    keys = [(750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0), (800.0, 1.0, 5.0, 8.0, 3.0, 4.0, 6, 2000.0),
            (500.0, 9.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0)]
    verdicts = {keys[0]: ("kept", "first"), keys[1]: ("refused", ["noise"]), keys[2]: ("dropped", "outside")}
    monkeypatch.setattr(search, "judge", lambda luts, units, key: verdicts[key])
    kept, dropped, refused = search.search(None, {}, keys)
    assert (kept, dropped, refused) == (["first"], [(keys[2], "outside")], 1)


def test_build_list_takes_the_front_then_least_area_and_the_choice(search):
    first = candidate(search, (1,), 14000.0, 2.68)
    second = candidate(search, (2,), 15000.0, 2.50)
    beaten = candidate(search, (3,), 15500.0, 2.60)
    louder = candidate(search, (4,), 16000.0, 2.65)
    for order in ([first, second, beaten, louder], [louder, beaten, second, first]):
        assert search.to_build(order, 3) == [first, second, beaten]
        assert search.to_build(order, 1) == [first, second]
        assert search.to_build(order, 3, louder) == [first, second, louder]
        assert search.to_build(order, 2, first) == [first, second]


def test_choice_is_found_among_the_candidates(search, tmp_path):
    path = tmp_path / "choice.toml"
    path.write_text(FULL)
    match = candidate(search, (750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0), 14617.0, 2.68)
    other = candidate(search, (750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 4, 2000.0), 14000.0, 2.60)
    assert search.incumbent([other, match], path) is match
    assert search.incumbent([match, other], path) is match
    assert search.incumbent([other], path) is None
    assert search.incumbent([match], "none") is None


def test_table_marks_the_least_built_area_in_both_orders(search):
    class Design:
        devices = {"mirror": type("Mirror", (), {"width": 28.4})()}
        miller_units = 9

    first = search.Candidate((750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0), Design(), 14617.0, 2.670, 8.20, 0.697)
    second = search.Candidate((750.0, 2.0, 3.0, 10.0, 2.0, 5.0, 6, 2000.0), Design(), 14960.0, 2.531, 8.80, 0.697)
    for chosen, areas, marked in (([first, second], [55968.0, 59513.0], 0), ([second, first], [59513.0, 55968.0], 1),
                                  ([first, second], ["build failed", 59513.0], 1)):
        lines = search.table_lines(chosen, areas, "abc1234")
        assert lines[0] == ".. generated by cells/preamp/search.py (make search) at commit abc1234; do not edit"
        assert f"   * - {marked}, least built area" in lines
        assert sum("least built area" in line for line in lines) == 1
    assert "     - build failed" in lines
    assert "     - input 750/2, mirror 2 x 28.4/10 at gm/ID 3, PMOS unit L 3, IBIAS 4 uA, tails 6, Miller 9 units, " \
           "rppd unit 2 kohm" in search.table_lines([first], [55968.0], "abc1234")


class Biased:
    def __init__(self, gm_id):
        self.gm_id = gm_id

    def at_density(self, length_um, id_w):
        return {"gm_id": self.gm_id}


def test_offset_model_by_hand(search):
    # input 750 x 2 um at 12 uA and a gm/ID of 20, mirror a stack of 2 x 28.4 x 10 um at 24 uA and a gm/ID of 3.5:
    #   input devices 2 x hypot(4.5 mV, 0.4 % / 20) / sqrt(1500) = 0.2326 mV
    #   mirror sqrt(2) x hypot(3.5 x 7 mV, 0.5 %) / sqrt(568) x 24 uA / 240 uS = 0.1483 mV
    #   three sigma of the two in power: 0.8277 mV
    sizing = search.sizing
    design = sizing.Design()
    design.devices["input"] = sizing.Device("sg13_hv_pmos", 750.0, 2.0, 12e-6, 1, 76)
    design.devices["mirror"] = sizing.Device("sg13_hv_nmos", 28.4, 10.0, 24e-6, 1, 4, 2)
    luts = {("sg13_hv_pmos", "tt"): Biased(20.0), ("sg13_hv_nmos", "tt", 2): Biased(3.5)}
    inputs = 2 * math.hypot(4.5, 0.4e-2 / 20 * 1e3) / math.sqrt(1500)
    mirror = math.sqrt(2) * math.hypot(3.5 * 7.0, 0.5e-2 * 1e3) / math.sqrt(568) * 24e-6 / 240e-6
    assert search.offset_3sigma_mv(luts, design) == pytest.approx(3 * math.hypot(inputs, mirror), rel=1e-9)
    assert search.offset_3sigma_mv(luts, design) == pytest.approx(0.8277, abs=5e-4)

    # the input devices alone give 0.697 mV
    assert search.offset_3sigma_mv(luts, design) > 1.15 * 0.697


def test_offset_of_a_design_without_its_mirror_fails(search):
    sizing = search.sizing
    design = sizing.Design()
    design.devices["input"] = sizing.Device("sg13_hv_pmos", 750.0, 2.0, 12e-6, 1, 76)
    luts = {("sg13_hv_pmos", "tt"): Biased(20.0), ("sg13_hv_nmos", "tt", 2): Biased(3.5)}
    with pytest.raises(sizing.SizingError, match="the design has no mirror device"):
        search.offset_3sigma_mv(luts, design)


# worst NEF over the corners

def judged(search, monkeypatch, nefs):
    sizing = search.sizing
    monkeypatch.setattr(search, "build_design", lambda luts, unit, *key: "design")
    monkeypatch.setattr(search, "misses", lambda luts, design: [])
    monkeypatch.setattr(search, "offset_3sigma_mv", lambda luts, design: 0.8)
    monkeypatch.setattr(sizing, "area_estimate", lambda design: 14000.0)
    monkeypatch.setattr(sizing, "sizes_text", lambda design: "sizes")
    monkeypatch.setattr(sizing, "budgets", lambda luts, design, condition: {
        "noise": {"total": 2.5e-6 if condition == sizing.BUDGET_CONDITION else 2.0e-6}, "nef": nefs[condition]})
    verdict, found = search.judge(None, {2000.0: None}, (750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0))
    assert verdict == "kept"
    return found


@pytest.mark.parametrize("first, second", [("tt", "ss_cold"), ("ss_cold", "tt"), ("ff_cold", "ss_hot"),
                                           ("ss_hot", "ff_cold")])
def test_worst_nef_over_the_corners_in_both_orders(search, monkeypatch, first, second):
    nefs = dict.fromkeys(search.sizing.CONDITIONS, 7.0)
    nefs[first], nefs[second] = 8.17, 7.9
    found = judged(search, monkeypatch, nefs)
    assert found.nef == 8.17
    assert found.noise_uv == pytest.approx(2.5)
    nefs[first], nefs[second] = nefs[second], nefs[first]
    assert judged(search, monkeypatch, nefs).nef == 8.17


def test_least_nef_in_both_orders(search):
    louder = search.Candidate((1,), None, 14000.0, 2.68, 6.2, 0.8)
    quieter = search.Candidate((2,), None, 15000.0, 2.50, 6.1, 0.8)
    for order in ([louder, quieter], [quieter, louder]):
        assert search.least(order, lambda item: item.nef) is quieter
        assert search.least(order) is louder


@pytest.mark.parametrize("nef, offset, meets", [
    (6.0, 1.0, (True, True)),
    (6.0001, 1.0001, (False, False)),
])
def test_stretch_rows_just_past_each_limit(search, nef, offset, meets):
    item = search.Candidate((1,), None, 14000.0, 2.68, nef, offset)
    assert tuple(passes(item) for _, passes, _ in search.STRETCH) == meets


# built area

class Ran:
    def __init__(self, returncode=0, stdout="", stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def build(search, monkeypatch, tmp_path, printed, failing=None):
    steps = []

    def run_step(step, folder, environment):
        steps.append(step)
        if failing is not None and failing in step[1]:
            return Ran(1, "", "Traceback\nKeyError: 'mirror'\n")
        return Ran(0, printed if step[1].endswith("preamp/layout.py") else "wrote cell\n")

    monkeypatch.setattr(search, "run_step", run_step)
    key = (750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0)
    candidate = search.Candidate(key, None, 14617.0, 2.68, 8.2, 0.82, "[input]\nwidth_um = 750.0\n")
    area = search.built_area(candidate, tmp_path / "candidate0")
    return area, steps


LINE = "preamp: 200.00 x 100.00 um, 20000 um2, ring included\n"


def test_built_area_reads_the_layout_line(search, monkeypatch, tmp_path):
    printed = LINE + "preamp: drains from the pairs to the mirror, X 41.20 um and Y 41.20 um\n"
    area, steps = build(search, monkeypatch, tmp_path, printed)
    assert area == 20000.0
    assert len(steps) == 2 + len(search.CELLS)
    assert steps[-1][1].endswith("cells/preamp/layout.py")
    assert (tmp_path / "candidate0" / "sizes.toml").read_text() == "[input]\nwidth_um = 750.0\n"


@pytest.mark.parametrize("area, good", [(20002.0, True), (19998.0, True), (20003.0, False), (19997.0, False)])
def test_built_area_just_past_its_sides(search, monkeypatch, tmp_path, area, good):
    # 200.00 x 100.00 um printed to 0.01 um and the area to 1 um2 agree within 2 um2
    printed = f"preamp: 200.00 x 100.00 um, {area:.0f} um2, ring included\n"
    if good:
        assert build(search, monkeypatch, tmp_path, printed)[0] == area
    else:
        with pytest.raises(search.sizing.SizingError, match=f"area of {area:.0f} um2 .* which is not 200 x 100 um"):
            build(search, monkeypatch, tmp_path, printed)


@pytest.mark.parametrize("printed", [
    "preamp: 200.00 x 100.00 um, 20 000 um2, ring included\n",
    "preamp: 200.00 x 100.00 um, abc um2, ring included\n",
    "preamp: 200.00 x 100.00 um, 2.0.0 um2, ring included\n",
    "preamp: 200.00 x 100.00 um, 20000 um2\n",
    "preamp: 20000 um2\n",
])
def test_garbled_area_line_fails(search, monkeypatch, tmp_path, printed):
    with pytest.raises(search.sizing.SizingError, match="printed a garbled area line for .*750.0"):
        build(search, monkeypatch, tmp_path, printed)


@pytest.mark.parametrize("printed", ["", "wrote build/gds/preamp.gds\n",
                                     "preamp: drains from the pairs to the mirror, X 41.20 um and Y 41.20 um\n"])
def test_missing_area_line_fails(search, monkeypatch, tmp_path, printed):
    with pytest.raises(search.sizing.SizingError, match="printed no area for .*750.0"):
        build(search, monkeypatch, tmp_path, printed)


def test_failed_build_step_fails_with_its_last_line(search, monkeypatch, tmp_path):
    with pytest.raises(search.sizing.SizingError, match="nmos_load/layout.py failed for .*KeyError: 'mirror'"):
        build(search, monkeypatch, tmp_path, LINE, failing="nmos_load")

    # the build list takes the reason and goes on
    found = search.try_built_area(search.Candidate((1,), None, 1.0, 1.0, 1.0, 1.0, ""), tmp_path / "other")
    assert "nmos_load/layout.py failed for (1,): KeyError: 'mirror'" in found


def test_failed_build_step_without_output_fails(search, monkeypatch, tmp_path):
    monkeypatch.setattr(search, "run_step", lambda step, folder, environment: Ran(1))
    candidate = search.Candidate((1,), None, 1.0, 1.0, 1.0, 1.0, "")
    with pytest.raises(search.sizing.SizingError, match="-m rotip.devices failed for \\(1,\\): no output"):
        search.built_area(candidate, tmp_path)


# the grid and the enumeration in the model range

def test_grid_lies_in_the_model_range(search):
    sizing = search.sizing
    low, high = sizing.MODEL_RANGE["sg13_hv_pmos"]
    assert all(low <= length <= high for length in search.INPUT_LENGTHS + search.SOURCE_LENGTHS)
    low, high = sizing.MODEL_RANGE["sg13_hv_nmos"]
    assert all(low <= length <= high for length in search.MIRROR_LENGTHS)
    assert (min(search.MIRROR_LENGTHS) * sizing.MIRROR_STACK, max(search.MIRROR_LENGTHS) * sizing.MIRROR_STACK) \
        == (8.0, 20.0)
    assert max(search.INPUT_WIDTHS) == 800.0
    assert all(sizing.fingers_for("input", "sg13_hv_pmos", width) <= 80 for width in search.INPUT_WIDTHS)
    assert len(search.space_of()) == 6 * 3 * 7 * 7 * 3 * 3 * 3 * 3


def real_unit():
    from rotip import rppd
    return rppd.Unit(2.25, 17.13, 2000.0, 0.00265, 0.00139)


@pytest.fixture(scope="module")
def tables(search):
    return search.sizing.load_tables("build/lut")


def test_subset_keeps_the_choice_and_only_designs_in_range(search, tables):
    keys = list(itertools.product([400.0, 750.0, 800.0], [2.0], [3.0, 7.0], [4.0, 10.0], [3.0, 4.0], [4.0, 5.0],
                                  [6], [2000.0]))
    kept, dropped, refused = search.search(tables, {2000.0: real_unit()}, keys)
    assert len(kept) + len(dropped) + refused == len(keys)
    assert (750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0) in [item.key for item in kept]
    for item in kept:
        for name, device in item.design.devices.items():
            search.sizing.check_range(name, device)
        assert item.design.devices["mirror"].stack == item.design.devices["second"].stack == 2
        assert "[mirror]\nwidth_um" in item.sizes and "stack = 2\nfingers = " in item.sizes

    # 5 uA takes a 4 um unit past 4 fingers; the follower stays within its 80
    words = search.reasons(dropped)
    assert "follower um needs fingers of at most um, more than the that it may have" not in words
    assert "reference um needs fingers of at most um, more than the that it may have" in words
    assert all("fingers" in reason or "tails matched" in reason for reason in words)


def test_judge_drops_a_point_out_of_range_with_its_bound(search, tables):
    key = (750.0, 2.0, 3.0, 10.01, 3.0, 4.0, 6, 2000.0)
    assert search.judge(tables, {2000.0: real_unit()}, key) == (
        "dropped", "mirror (sg13_hv_nmos): length 10.01 um is above the model range's 10 um")


def test_estimate_lists_the_front_and_the_choice(search):
    class Design:
        devices = {"mirror": type("Mirror", (), {"width": 27.8})()}
        miller_units = 9

    first = search.Candidate((750.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0), Design(), 22177.0, 2.693, 8.27, 0.824)
    beaten = search.Candidate((800.0, 2.0, 3.0, 10.0, 3.0, 4.0, 6, 2000.0), Design(), 22500.0, 2.700, 8.30, 0.800)
    for order in ([first, beaten], [beaten, first]):
        lines = search.estimate_lines(order, first)
        assert lines[0] == "front of least area against noise at ss_hot: 1 candidates"
        assert lines[2] == ("front0 | input 750/2, mirror 2 x 27.8/10 at gm/ID 3, PMOS unit L 3, IBIAS 4 uA, tails 6, "
                            "Miller 9 units, rppd unit 2 kohm | 22177 | 2.693 | 8.27 | 0.824")
        assert lines[-1].startswith("choice | input 750/2, mirror 2 x 27.8/10")
    assert search.estimate_lines([beaten], None)[-1] == "choice: not among the candidates that hold every budget"


def test_estimate_with_a_table_is_refused(search, capsys):
    assert search.main(["--estimate", "--table", "doc/preamp_search.rst"]) == 1
    assert "--table needs the built areas" in capsys.readouterr().err
