import importlib.util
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


FULL = ("[choice]\ninput_width_um = 750.0\ninput_length_um = 2.0\nmirror_gm_id = 3.0\nmirror_length_um = 20.0\n"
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
    assert search.sizing.read_choice(path) == (750.0, 2.0, 3.0, 20.0, 3.0, 4.0, 6.0, 2000.0)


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
    key = (750.0, 9.0, 3.0, 20.0, 3.0, 4.0, 6, 2000.0)
    with pytest.raises(search.sizing.SizingError, match="all 1 candidates are outside the tables"):
        search.search(None, {2000.0: None}, [key])
    assert search.judge(None, {2000.0: None}, key) == ("dropped", "length 9.0 um is outside the table")
    assert search.reasons([(key, "length 9.0 um is outside the table"), (key, "length 8.0 um is outside the table")]) \
        == {"length um is outside the table": 2}


def test_refused_and_kept_are_counted_apart(search, monkeypatch):
    keys = [(750.0, 2.0, 3.0, 20.0, 3.0, 4.0, 6, 2000.0), (1000.0, 1.0, 5.0, 26.0, 3.0, 4.0, 6, 2000.0),
            (500.0, 9.0, 3.0, 20.0, 3.0, 4.0, 6, 2000.0)]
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
    match = candidate(search, (750.0, 2.0, 3.0, 20.0, 3.0, 4.0, 6, 2000.0), 14617.0, 2.68)
    other = candidate(search, (750.0, 2.0, 3.0, 20.0, 3.0, 4.0, 4, 2000.0), 14000.0, 2.60)
    assert search.incumbent([other, match], path) is match
    assert search.incumbent([match, other], path) is match
    assert search.incumbent([other], path) is None
    assert search.incumbent([match], "none") is None


def test_table_marks_the_least_built_area_in_both_orders(search):
    class Design:
        devices = {"mirror": type("Mirror", (), {"width": 28.4})()}
        miller_units = 9

    first = search.Candidate((750.0, 2.0, 3.0, 20.0, 3.0, 4.0, 6, 2000.0), Design(), 14617.0, 2.670, 8.20, 0.697)
    second = search.Candidate((750.0, 2.0, 3.0, 20.0, 2.0, 5.0, 6, 2000.0), Design(), 14960.0, 2.531, 8.80, 0.697)
    for chosen, areas, marked in (([first, second], [55968.0, 59513.0], 0), ([second, first], [59513.0, 55968.0], 1),
                                  ([first, second], ["build failed", 59513.0], 1)):
        lines = search.table_lines(chosen, areas, "abc1234")
        assert lines[0] == ".. generated by cells/preamp/search.py (make search) at commit abc1234; do not edit"
        assert f"   * - {marked}, least built area" in lines
        assert sum("least built area" in line for line in lines) == 1
    assert "     - build failed" in lines
    assert "     - input 750/2, mirror 28.4/20 at gm/ID 3, PMOS unit L 3, IBIAS 4 uA, tails 6, Miller 9 units, " \
           "rppd unit 2 kohm" in search.table_lines([first], [55968.0], "abc1234")


def test_offset_model_by_hand(search):
    # 4.5 mV um over the root of 750 x 2 um2 is 0.1162 mV a device; two pairs give 2 x 3 sigma
    class Design:
        devices = {"input": type("Input", (), {"width": 750.0, "length": 2.0})()}

    assert search.offset_3sigma_mv(Design()) == pytest.approx(6 * 4.5 / 1500 ** 0.5, rel=1e-9)
    assert search.offset_3sigma_mv(Design()) == pytest.approx(0.697, abs=5e-4)
