import importlib.util
import io
import math
import re
import shutil
from pathlib import Path

import pytest

from rotip import sizes


def sizing():
    loader = importlib.util.spec_from_file_location("preamp_sizing", Path("cells/preamp/sizing.py"))
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def test_ratios_are_whole_and_at_most_seven():
    module = sizing()
    module.check_ratios({"tail": 7, "second": 1})
    for ratio in (8, 0, 2.5):
        with pytest.raises(module.SizingError, match="ratio"):
            module.check_ratios({"tail": ratio})
    assert sum(module.RATIOS.values()) * module.IBIAS_A == pytest.approx(76e-6)


def test_input_fingers_at_most_eighty():
    module = sizing()
    module.check_fingers(80)
    with pytest.raises(module.SizingError, match="81 fingers, above 80"):
        module.check_fingers(81)
    with pytest.raises(module.SizingError, match="fold"):
        module.check_fingers(78)


# model range

@pytest.mark.parametrize("name, kind, width, fingers", [
    ("input", "sg13_hv_pmos", 800.0, 80),
    ("input", "sg13_hv_pmos", 750.0, 76),
    ("input", "sg13_hv_pmos", 1.2, 4),
    ("mirror", "sg13_hv_nmos", 40.0, 4),
    ("mirror", "sg13_hv_nmos", 40.01, 8),
    ("second", "sg13_hv_nmos", 20.0, 2),
    ("second", "sg13_hv_nmos", 20.01, 4),
    ("second", "sg13_hv_nmos", 0.6, 2),
    ("reference", "sg13_hv_pmos", 40.0, 4),
    ("reference", "sg13_hv_pmos", 3.0, 2),
    ("cascode_p", "sg13_hv_pmos", 41.51, 6),
    ("cascode_bias", "sg13_hv_pmos", 10.0, 1),
    ("cascode_bias", "sg13_hv_pmos", 0.3, 1),
    ("cascode_bias", "sg13_hv_pmos", 10.01, 2),
    ("sink", "sg13_hv_nmos", 7.19, 2),
    ("follower", "sg13_hv_pmos", 400.0, 40),
    ("follower", "sg13_hv_pmos", 330.5, 34),
])
def test_fewest_fingers_of_at_most_ten_um(name, kind, width, fingers):
    module = sizing()
    assert module.fingers_for(name, kind, width) == fingers
    assert width / fingers <= 10.0 + 1e-9


@pytest.mark.parametrize("name, kind, width, words", [
    ("input", "sg13_hv_pmos", 800.1, "input \\(sg13_hv_pmos\\): 800.1 um needs 81 fingers of at most 10 um, "
                                     "more than the 80 that it may have"),
    ("reference", "sg13_hv_pmos", 40.01, "reference \\(sg13_hv_pmos\\): 40.01 um needs 5 fingers .* more than the 4 "),
    ("follower", "sg13_hv_pmos", 800.01, "follower \\(sg13_hv_pmos\\): 800.01 um needs 81 fingers .* more than the 80 "),
    ("second", "sg13_hv_nmos", 0.59, "second \\(sg13_hv_nmos\\): 0.59 um in 2 fingers gives fingers of 0.295 um, "
                                     "below the model range's 0.30 um"),
    ("cascode_bias", "sg13_hv_pmos", 0.29, "cascode_bias .* fingers of 0.290 um, below the model range's 0.30 um"),
    ("input", "sg13_hv_pmos", 1.1, "input .* 1.1 um in 4 fingers gives fingers of 0.275 um"),
    ("input", "sg13_hv_pmos", 0.0, "input \\(sg13_hv_pmos\\): width 0.0 um is not a positive number"),
    ("input", "sg13_hv_pmos", float("nan"), "width nan um is not a positive number"),
    ("tail", "sg13_hv_pmos", 10.0, "tail: no finger rule"),
])
def test_fingers_just_past_each_bound_are_refused(name, kind, width, words):
    module = sizing()
    with pytest.raises(module.SizingError, match=words):
        module.fingers_for(name, kind, width)


def ranged(module, kind="sg13_hv_nmos", width=20.0, length=10.0, fingers=2, stack=1):
    return module.Device(kind, width, length, 8e-6, 1, fingers, stack)


@pytest.mark.parametrize("device", [
    dict(length=10.0), dict(length=0.45), dict(kind="sg13_hv_pmos", length=0.40), dict(kind="sg13_hv_pmos"),
    dict(width=20.0, fingers=2), dict(width=0.6, fingers=2), dict(length=10.0, stack=2),
])
def test_range_holds_at_each_bound(device):
    module = sizing()
    module.check_range("device", ranged(module, **device))


@pytest.mark.parametrize("device, words", [
    (dict(length=10.01), "device \\(sg13_hv_nmos\\): length 10.01 um is above the model range's 10 um"),
    (dict(length=10.01, stack=2), "length 10.01 um is above the model range's 10 um"),
    (dict(length=0.44), "device \\(sg13_hv_nmos\\): length 0.44 um is below the model range's 0.45 um"),
    (dict(kind="sg13_hv_pmos", length=0.39), "length 0.39 um is below the model range's 0.4 um"),
    (dict(kind="sg13_hv_pmos", length=10.01), "sg13_hv_pmos\\): length 10.01 um is above"),
    (dict(width=20.02, fingers=2), "20.02 um in 2 fingers gives fingers of 10.010 um, above the model range's 10 um"),
    (dict(width=0.59, fingers=2), "0.59 um in 2 fingers gives fingers of 0.295 um, below the model range's 0.30 um"),
    (dict(length=float("nan")), "length nan um is not a number"),
    (dict(kind="sg13_lv_nmos"), "device: no model range for a device of kind sg13_lv_nmos"),
    (dict(fingers=0), "device \\(sg13_hv_nmos\\): 0 fingers is not a whole number of 1 or more"),
    (dict(fingers=2.0), "2.0 fingers is not a whole number"),
])
def test_range_just_past_each_bound_is_refused(device, words):
    module = sizing()
    with pytest.raises(module.SizingError, match=words):
        module.check_range("device", ranged(module, **device))


def test_units_share_the_fingers_of_their_unit():
    module = sizing()
    design = module.Design()
    design.devices["reference"] = module.Device("sg13_hv_pmos", 24.29, 3.0, 4e-6)
    design.devices["tail_p"] = module.Device("sg13_hv_pmos", 24.29, 3.0, 24e-6, 6)
    design.devices["cascode_p"] = module.Device("sg13_hv_pmos", 41.51, 1.0, 24e-6, 6)
    design.devices["cascode_f"] = module.Device("sg13_hv_pmos", 41.51, 1.0, 24e-6, 6)
    module.place_fingers(design)
    assert [device.fingers for device in design.devices.values()] == [4, 4, 6, 6]

    # a unit that needs more than four fingers is refused with the name of the device
    design.devices["reference"].width = design.devices["tail_p"].width = 40.01
    with pytest.raises(module.SizingError, match="reference \\(sg13_hv_pmos\\): 40.01 um needs 5 fingers"):
        module.place_fingers(design)


def test_a_device_out_of_range_is_refused_when_fingers_are_placed():
    module = sizing()
    design = module.Design()
    design.devices["mirror"] = module.Device("sg13_hv_nmos", 28.4, 10.01, 24e-6, stack=2)
    with pytest.raises(module.SizingError, match="mirror \\(sg13_hv_nmos\\): length 10.01 um is above"):
        module.place_fingers(design)
    design.devices["mirror"].length = 10.0
    module.place_fingers(design)
    assert design.devices["mirror"].fingers == 4


@pytest.mark.parametrize("key, value, words", [
    (1, 1.0, None), (1, 0.39, "input \\(sg13_hv_pmos\\): length 0.39 um is below the model range's 0.4 um"),
    (1, 10.01, "input \\(sg13_hv_pmos\\): length 10.01 um is above"),
    (3, 4.0, None), (3, 10.01, "mirror \\(sg13_hv_nmos\\): length 10.01 um is above the model range's 10 um"),
    (3, 0.44, "mirror \\(sg13_hv_nmos\\): length 0.44 um is below the model range's 0.45 um"),
    (4, 10.01, "reference \\(sg13_hv_pmos\\): length 10.01 um is above"),
    (0, 800.1, "input \\(sg13_hv_pmos\\): 800.1 um needs 81 fingers"),
])
def test_point_out_of_range_is_refused_before_any_lookup(key, value, words):
    # the tables are stand-ins that refuse every lookup, so a point in range fails on them and not on its sizes
    module = sizing()

    class Refusing:
        def __getattr__(self, name):
            raise module.gmid.TableError("looked up")

    luts = {key: Refusing() for key in [("sg13_hv_pmos", "ss_hot"), ("sg13_hv_nmos", "ss_hot"),
                                        ("sg13_hv_nmos", "ss_hot", 2)]}
    point = [750.0, 2.0, 3.0, 10.0, 3.0]
    point[key] = value
    expected = module.gmid.TableError if words is None else module.SizingError
    with pytest.raises(expected, match="looked up" if words is None else words):
        module.size_point(luts, unit(), *point)


def test_mirror_in_strong_inversion_with_enough_gate():
    module = sizing()
    module.check_mirror(5.0, 1500.0)
    with pytest.raises(module.SizingError, match="gm/ID of 5.01"):
        module.check_mirror(5.01, 1500.0)
    with pytest.raises(module.SizingError, match="1499 um2, below 1500"):
        module.check_mirror(4.0, 1499.0)


def test_pair_mismatch_by_hand():
    # 236 um2 at a gm/ID of 8: sigma VT 0.293 mV and sigma beta 0.026 % a device
    module = sizing()
    threshold = 4.5e-3 / math.sqrt(236)
    beta = 0.4e-2 / math.sqrt(236)
    expected = 3 * math.sqrt(2) * math.hypot(8 * threshold, beta)
    assert module.pair_mismatch(236.0, 8.0) == pytest.approx(expected)
    assert module.pair_mismatch(236.0, 8.0) == pytest.approx(0.01, rel=0.01)
    assert module.pair_mismatch(4 * 236.0, 8.0) == pytest.approx(expected / 2)


def test_nef_of_the_reference_chip():
    # first generation of the reference chip: 1.16 uVrms, 426 uA, 8.15 kHz at 27 C
    module = sizing()
    thermal = module.thermal_voltage("tt")
    kt4 = 4 * module.BOLTZMANN * 300.15
    nef = 1.16e-6 * math.sqrt(2 * 426e-6 / (math.pi * thermal * kt4 * 8.15e3))
    assert nef == pytest.approx(10.2, abs=0.05)


def test_empty_sizes_file_names_file_and_key(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("")
    with pytest.raises(sizes.SizesError, match="input.width_um") as error:
        sizes.number(sizes.load(path), path, "input.width_um")
    assert str(path) in str(error.value)


def test_droop_by_hand():
    # a single pole at 158 kHz takes 0.2 % off at 10 kHz
    module = sizing()
    assert module.droop(158e3) == pytest.approx(1 - 1 / math.sqrt(1 + (10 / 158) ** 2))
    assert module.droop(158e3) == pytest.approx(0.002, rel=0.02)


def unit():
    from rotip import rppd
    return rppd.Unit(2.25, 17.13, 2000.0, 0.00265, 0.00139)


@pytest.fixture(scope="module")
def luts():
    return sizing().load_tables("build/lut")


def test_sizing_keeps_its_limits(luts):
    module = sizing()
    design = module.size(luts, unit())
    mirror = design.devices["mirror"]
    state = luts[("sg13_hv_nmos", "ss_hot", 2)].at_density(mirror.length, mirror.current / mirror.width)
    assert state["gm_id"] <= 5.0
    assert mirror.stack == 2 and mirror.length <= 10.0
    assert mirror.area >= module.MIRROR_AREA_UM2
    assert design.devices["input"].fingers <= 80
    assert module.noise_split(luts, design, "ss_hot")["total"] <= 2.7e-6
    second = design.devices["second"]
    assert (second.stack, second.length) == (2, mirror.length)
    assert second.width / second.current == pytest.approx(mirror.width / mirror.current, rel=1e-3)
    for name, device in design.devices.items():
        module.check_range(name, device)


def test_stack_is_modelled_from_its_own_table(luts):
    # the mirror's gm, noise and gate come from the table of the stack of two, not of one longer device
    module = sizing()
    design = module.size(luts, unit())
    mirror = design.devices["mirror"]
    table = luts[("sg13_hv_nmos", "ss_hot", 2)]
    assert table.stack == 2
    point = module.Point(luts, mirror, "ss_hot")
    state = table.at_density(mirror.length, mirror.current / mirror.width)
    assert point.gm == pytest.approx(state["gm_id"] * mirror.current)
    assert point.cgg == pytest.approx(state["cgg_w"] * mirror.width)
    assert point.noise_rms == pytest.approx(table.input_noise_rms(mirror.current, mirror.width, mirror.length,
                                                                  300.0, 10e3))


def test_sizes_file_is_read_back(luts, tmp_path):
    module = sizing()
    design = module.size(luts, unit())
    path = tmp_path / "preamp.toml"
    path.write_text(module.sizes_text(design))
    assert path.read_text().splitlines()[0].startswith("# generated by cells/preamp/sizing.py")
    table = sizes.load(path)
    inputs = design.devices["input"]
    assert sizes.number(table, path, "input.width_um") == inputs.width
    assert sizes.number(table, path, "input.fingers", kind=int) == module.fingers_for("input", inputs.kind,
                                                                                      inputs.width)
    assert sizes.number(table, path, "mirror.stack", kind=int) == 2
    assert sizes.number(table, path, "second.stack", kind=int) == 2
    assert module.sizes_text(design) == module.sizes_text(module.size(luts, unit()))


def drawn(module):
    design = module.Design()
    devices = {
        "input": ("sg13_hv_pmos", 750.0, 2.0, 12e-6, 1, 1),
        "mirror": ("sg13_hv_nmos", 28.4, 10.0, 24e-6, 1, 2),
        "second": ("sg13_hv_nmos", 28.4 / 3, 10.0, 8e-6, 1, 2),
        "reference": ("sg13_hv_pmos", 24.2861, 3.0, 4e-6, 1, 1),
        "cascode_p": ("sg13_hv_pmos", 41.514, 1.0, 24e-6, 6, 1),
        "cascode_bias": ("sg13_hv_pmos", 2.2899, 1.0, 4e-6, 1, 1),
        "sink": ("sg13_hv_nmos", 7.1911, 3.0, 4e-6, 1, 1),
        "follower": ("sg13_hv_pmos", 330.5, 1.0, 8e-6, 1, 1),
    }
    for name, (kind, width, length, current, units, stack) in devices.items():
        design.devices[name] = module.Device(kind, width, length, current, units, stack=stack)
    design.miller_units, design.nulling_units = 9, 18
    design.unit_width, design.unit_length = 2.25, 17.13
    module.place_fingers(design)
    return design


def test_sizes_text_is_rounded_and_byte_equal_twice():
    module = sizing()
    first, second = module.sizes_text(drawn(module)), module.sizes_text(drawn(module))
    assert first.encode() == second.encode()
    assert first.splitlines()[0] == "# generated by cells/preamp/sizing.py from the gm/ID tables; " \
                                    "make accept-sizes copies it here"
    text = first.split("\n\n")
    assert "[input]\nwidth_um = 750.0\nlength_um = 2.00\nfingers = 76" in text
    assert "[mirror]\nwidth_um = 28.40\nlength_um = 10.00\nstack = 2\nfingers = 4" in text
    assert "[second]\nwidth_um = 9.47\nlength_um = 10.00\nstack = 2\nfingers = 2" in text
    assert "[reference]\nwidth_um = 24.29\nlength_um = 3.00\nfingers = 4" in text
    assert "[cascode_p]\nwidth_um = 41.51\nlength_um = 1.00\nfingers = 6" in text
    assert "[cascode_bias]\nwidth_um = 2.29\nlength_um = 1.00\nfingers = 1" in text
    assert "[sink]\nwidth_um = 7.19\nlength_um = 3.00\nfingers = 2" in text
    assert "[follower]\nwidth_um = 330.50\nlength_um = 1.00\nfingers = 34" in text


def test_noise_split_against_the_device_table(luts):
    # the input devices' share is twice one device's noise, as four devices add in power
    module = sizing()
    design = module.size(luts, unit())
    inputs = design.devices["input"]
    single = luts[("sg13_hv_pmos", "tt")].input_noise_rms(inputs.current, inputs.width, inputs.length, 300, 10e3)
    assert module.noise_split(luts, design, "tt")["input devices"] == pytest.approx(2 * single)


class StandIn:
    """A table whose widths are given by (length, gm/ID) and whose VGS falls 0.1 V per unit of gm/ID."""

    def __init__(self, widths=None, gm_id=5.0, gm_id_range=(1.0, 19.0)):
        self.widths = widths or {}
        self.gm_id = gm_id
        self.range = gm_id_range

    def width_for(self, current_a, length_um, gm_id):
        return self.widths.get((length_um, gm_id), gm_id)

    def at(self, length_um, gm_id):
        return {"vgs_v": 2.0 - 0.1 * gm_id}

    def at_density(self, length_um, id_w):
        return {"gm_id": self.gm_id}

    def gm_id_range(self, length_um):
        return self.range


def stand_ins(pmos=None, nmos=None, stack=None):
    return {("sg13_hv_pmos", "ss_hot"): pmos or StandIn(), ("sg13_hv_nmos", "ss_hot"): nmos or StandIn(),
            ("sg13_hv_nmos", "ss_hot", 2): stack or StandIn()}


# low_margins

def fake_budgets(noise=2.0e-6, gain_error=0.01, tail=0.5, supply=76e-6, condition="ss_hot"):
    def budgets(luts, design, at):
        if at != condition:
            return {"noise": {"total": 2.0e-6}, "gain_error": {"total": 0.01},
                    "saturation": {"tail": 0.5, "input": 1.0}, "supply_a": 76e-6}
        return {"noise": {"total": noise}, "gain_error": {"total": gain_error},
                "saturation": {"tail": tail, "input": 1.0}, "supply_a": supply}
    return budgets


@pytest.fixture
def small_area(monkeypatch):
    def set_area(area=20000.0):
        monkeypatch.setattr(sizing_module, "area_estimate", lambda design: area)
    sizing_module = sizing()
    set_area()
    return sizing_module, set_area


def test_low_margins_hold_at_each_limit(monkeypatch, small_area):
    module, set_area = small_area
    set_area(120000.0)
    monkeypatch.setattr(module, "budgets", fake_budgets(3.0e-6, 0.03, 0.05, 120e-6))
    assert module.low_margins(None, None) == []


def test_low_margins_just_past_the_area_limit(monkeypatch, small_area):
    module, set_area = small_area
    set_area(120001.0)
    monkeypatch.setattr(module, "budgets", fake_budgets())
    assert module.low_margins(None, None) == ["area estimate 120001 um2, above 120000"]


@pytest.mark.parametrize("figures, miss", [
    ({"noise": 3.001e-6}, "ss_hot: noise 3.001 uVrms, above 3.0"),
    ({"gain_error": 0.03001}, "ss_hot: gain error 3.001%, above 3%"),
    ({"tail": 0.049}, "ss_hot: tail 0.049 V from saturation, below 0.05"),
    ({"supply": 120.001e-6}, "ss_hot: supply 120.001 uA, above 120.0"),
    ({"noise": math.nan}, "ss_hot: noise nan uVrms"),
    ({"tail": math.nan}, "ss_hot: tail nan V"),
])
def test_low_margins_just_past_each_limit(monkeypatch, small_area, figures, miss):
    module, _ = small_area
    monkeypatch.setattr(module, "budgets", fake_budgets(**figures))
    misses = module.low_margins(None, None)
    assert len(misses) == 1
    assert misses[0].startswith(miss)


def test_low_margins_name_the_condition_that_misses(monkeypatch, small_area):
    module, _ = small_area
    monkeypatch.setattr(module, "budgets", fake_budgets(tail=0.01, condition="ff_cold"))
    assert module.low_margins(None, None) == ["ff_cold: tail 0.010 V from saturation, below 0.05"]


# size_inputs

def fake_noise(totals):
    def noise_split(luts, design, condition):
        assert condition == "ss_hot"
        device = design.devices["input"]
        total = totals[(device.width, device.length)]
        if isinstance(total, Exception):
            raise total
        return {"total": total}
    return noise_split


def pick_input(monkeypatch, module, totals, widths, lengths):
    monkeypatch.setattr(module, "INPUT_WIDTHS", widths)
    monkeypatch.setattr(module, "INPUT_LENGTHS", lengths)
    monkeypatch.setattr(module, "noise_split", fake_noise(totals))
    design = module.Design()
    module.size_inputs(None, design)
    return design


@pytest.mark.parametrize("widths, lengths", [([250.0, 400.0], [1.0, 2.0]), ([400.0, 250.0], [2.0, 1.0])])
def test_input_pick_is_the_least_area_in_either_order(monkeypatch, widths, lengths):
    module = sizing()
    totals = dict.fromkeys([(250.0, 1.0), (400.0, 1.0), (250.0, 2.0), (400.0, 2.0)], 2.0e-6)
    design = pick_input(monkeypatch, module, totals, widths, lengths)
    assert (design.devices["input"].width, design.devices["input"].length) == (250.0, 1.0)

    # just past the target the least area is refused, and 400 x 1 beats 250 x 2
    totals[(250.0, 1.0)] = 2.701e-6
    design = pick_input(monkeypatch, module, totals, widths, lengths)
    assert (design.devices["input"].width, design.devices["input"].length) == (400.0, 1.0)
    assert design.devices["input"].fingers == 40

    # 250 um takes 25 fingers of 10 um, rounded up to two rows of two-finger units
    totals[(250.0, 1.0)] = 2.0e-6
    assert pick_input(monkeypatch, module, totals, widths, lengths).devices["input"].fingers == 28


def test_input_noise_at_and_just_past_the_design_target(monkeypatch):
    module = sizing()
    design = pick_input(monkeypatch, module, {(500.0, 2.0): 2.7e-6}, [500.0], [2.0])
    assert design.devices["input"].area == 1000.0
    with pytest.raises(module.SizingError, match="within 2.7 uVrms at ss_hot"):
        pick_input(monkeypatch, module, {(500.0, 2.0): 2.701e-6}, [500.0], [2.0])


def test_input_candidates_outside_the_tables_are_counted(monkeypatch):
    module = sizing()
    outside = module.gmid.TableError("length 8 um is outside the table")
    totals = {(250.0, 1.0): 2.0e-6, (250.0, 8.0): outside, (400.0, 1.0): 2.0e-6, (400.0, 8.0): outside}
    design = pick_input(monkeypatch, module, totals, [250.0, 400.0], [1.0, 8.0])
    assert design.devices["input"].width == 250.0
    assert module.dropped_lines(design) == [
        "size_inputs: 2 of 4 candidates dropped, outside the tables (250 x 8, 400 x 8 um; "
        "length 8 um is outside the table)"]


def test_every_input_candidate_outside_the_tables_is_an_error(monkeypatch):
    module = sizing()
    outside = module.gmid.TableError("length 8 um is outside the table")
    with pytest.raises(module.SizingError, match=r"size_inputs: all 2 candidates are outside the tables \(length 8"):
        pick_input(monkeypatch, module, {(250.0, 8.0): outside, (400.0, 8.0): outside}, [250.0, 400.0], [8.0])


# size_mirror

@pytest.mark.parametrize("lengths", [[7.5, 10.0], [10.0, 7.5]])
def test_mirror_takes_the_shortest_unit_length_with_enough_gate(monkeypatch, lengths):
    # the gate is that of both devices of the stack, 2 W L
    module = sizing()
    monkeypatch.setattr(module, "MIRROR_LENGTHS", lengths)

    # 99.99 floors to 99.9 and 1498.5 um2, just short of the gate
    design = module.Design()
    module.size_mirror(stand_ins(stack=StandIn({(7.5, 5.0): 99.99, (10.0, 5.0): 75.0})), design)
    mirror = design.devices["mirror"]
    assert (mirror.width, mirror.length, mirror.stack) == (75.0, 10.0, 2)

    # 100.09 floors to 100.0 and exactly 1500 um2
    design = module.Design()
    module.size_mirror(stand_ins(stack=StandIn({(7.5, 5.0): 100.09, (10.0, 5.0): 75.0})), design)
    mirror, second = design.devices["mirror"], design.devices["second"]
    assert (mirror.width, mirror.length, mirror.area) == (100.0, 7.5, 1500.0)
    assert (second.width, second.length, second.stack) == (pytest.approx(33.33), 7.5, 2)


def test_mirror_just_past_its_limits(monkeypatch):
    module = sizing()
    monkeypatch.setattr(module, "MIRROR_LENGTHS", [7.5])
    module.size_mirror(stand_ins(stack=StandIn({(7.5, 5.0): 100.0}, gm_id=5.0)), module.Design())
    with pytest.raises(module.SizingError, match="gm/ID of 5.01"):
        module.size_mirror(stand_ins(stack=StandIn({(7.5, 5.0): 100.0}, gm_id=5.01)), module.Design())
    with pytest.raises(module.SizingError, match="no mirror of 2 devices of 7.5 um or less gives 1500 um2"):
        module.size_mirror(stand_ins(stack=StandIn({(7.5, 5.0): 99.99})), module.Design())


def test_mirror_without_its_stack_table_is_refused(monkeypatch):
    module = sizing()
    luts = stand_ins()
    del luts[("sg13_hv_nmos", "ss_hot", 2)]
    with pytest.raises(module.SizingError, match="no gm/ID table of sg13_hv_nmos stack of 2 at ss_hot"):
        module.size_mirror(luts, module.Design())


# size_sources

@pytest.mark.parametrize("lengths", [[1.0, 2.0], [2.0, 1.0]])
def test_sources_take_the_shortest_length_that_matches(monkeypatch, lengths):
    # the tails match within 1 % from 236.16 um2 of gate, six units of W x L
    module = sizing()
    monkeypatch.setattr(module, "SOURCE_LENGTHS", lengths)

    design = module.Design()
    module.size_sources(stand_ins(StandIn({(1.0, 8.0): 39.35, (2.0, 8.0): 19.69})), design)
    tail = design.devices["tail_p"]
    assert (tail.width, tail.length, tail.units) == (19.69, 2.0, 6)

    design = module.Design()
    module.size_sources(stand_ins(StandIn({(1.0, 8.0): 39.37, (2.0, 8.0): 19.69})), design)
    tail = design.devices["tail_p"]
    assert (tail.width, tail.length, tail.area) == (39.37, 1.0, pytest.approx(236.22))

    # cascodes at a gm/ID of 14; the bias diode at 0.6 + 0.25 + 0.1 V, so a gm/ID of 10.5
    assert design.devices["cascode_p"].width == 14.0
    assert design.devices["cascode_bias"].width == 10.5


def test_sources_judge_the_rounded_width(monkeypatch):
    # 5.624 um at 7 um matches with 236.2 um2, but the 5.62 um that is written gives 236.04
    module = sizing()
    monkeypatch.setattr(module, "SOURCE_LENGTHS", [7.0, 8.0])
    design = module.Design()
    module.size_sources(stand_ins(StandIn({(7.0, 8.0): 5.624, (8.0, 8.0): 4.93})), design)
    assert design.devices["tail_p"].length == 8.0


def test_sources_with_no_matching_length_are_an_error(monkeypatch):
    module = sizing()
    monkeypatch.setattr(module, "SOURCE_LENGTHS", [1.0])
    with pytest.raises(module.SizingError, match="no unit length gives tails matched within 1.0%"):
        module.size_sources(stand_ins(StandIn({(1.0, 8.0): 39.35})), module.Design())


def test_cascode_bias_just_past_the_table(monkeypatch):
    # 0.95 V is wanted, and the table reaches 0.96 V from a gm/ID of 10.4 but only 0.94 V from 10.6
    module = sizing()
    monkeypatch.setattr(module, "SOURCE_LENGTHS", [1.0])
    widths = {(1.0, 8.0): 39.37}
    design = module.Design()
    module.size_sources(stand_ins(StandIn(widths, gm_id_range=(10.4, 19.0))), design)
    assert design.devices["cascode_bias"].width == 10.5
    with pytest.raises(module.SizingError, match="cannot reach a VGS of 0.950 V"):
        module.size_sources(stand_ins(StandIn(widths, gm_id_range=(10.6, 19.0))), module.Design())


# the sizing run

@pytest.fixture
def quick_divider(monkeypatch):
    module = sizing()
    monkeypatch.setattr(module.rppd, "size_unit", lambda ohm, sigma: unit())
    return module


def test_report_prints_the_dropped_candidates(luts):
    module = sizing()
    design = module.size(luts, unit())
    assert module.dropped_lines(design) == ["size_inputs: 0 of 42 candidates dropped"]
    design.dropped["size_inputs"] = ([(250.0, 8.0, "length 8 um is outside the table")], 42)
    out = io.StringIO()
    module.report(luts, design, out)
    assert out.getvalue().splitlines()[0] == \
        "size_inputs: 1 of 42 candidates dropped, outside the tables (250 x 8 um; length 8 um is outside the table)"


def test_run_prints_drops_and_keeps_them_out_of_the_sizes_file(quick_divider, tmp_path, capsys, monkeypatch):
    module = quick_divider
    assert module.main(["--tables", "build/lut", "--choice", "none", "--out", str(tmp_path / "clean.toml")]) == 0
    capsys.readouterr()

    noise_split = module.noise_split

    def short_table(luts, design, condition):
        if design.devices["input"].length == 8.0:
            raise module.gmid.TableError("length 8 um is outside the table")
        return noise_split(luts, design, condition)

    monkeypatch.setattr(module, "noise_split", short_table)
    assert module.main(["--tables", "build/lut", "--choice", "none", "--out", str(tmp_path / "dropped.toml")]) == 0
    assert "size_inputs: 7 of 42 candidates dropped, outside the tables (250 x 8, " in capsys.readouterr().out
    assert (tmp_path / "dropped.toml").read_bytes() == (tmp_path / "clean.toml").read_bytes()


def test_run_with_every_candidate_dropped_fails(quick_divider, tmp_path, capsys, monkeypatch):
    module = quick_divider

    def no_table(luts, design, condition):
        raise module.gmid.TableError("length is outside the table")

    monkeypatch.setattr(module, "noise_split", no_table)
    assert module.main(["--tables", "build/lut", "--choice", "none", "--out", str(tmp_path / "preamp.toml")]) == 1
    assert "error: size_inputs: all 42 candidates are outside the tables" in capsys.readouterr().err
    assert not (tmp_path / "preamp.toml").exists()


def test_run_with_a_missed_budget_fails(quick_divider, tmp_path, capsys, monkeypatch):
    # ss_hot is sized to 2.699 uVrms, so a limit of 2.6 is missed there
    module = quick_divider
    monkeypatch.setattr(module, "NOISE_LIMIT_UV", 2.6)
    assert module.main(["--tables", "build/lut", "--choice", "none", "--out", str(tmp_path / "preamp.toml")]) == 1
    captured = capsys.readouterr()
    assert "budget missed: ss_hot: noise 2.699 uVrms, above 2.6" in captured.out
    assert "budgets missed" in captured.err
    assert not (tmp_path / "preamp.toml").exists()


def test_run_without_tables_fails(tmp_path, capsys):
    module = sizing()
    assert module.main(["--tables", str(tmp_path), "--out", str(tmp_path / "preamp.toml")]) == 1
    assert "sg13_hv_nmos_tt.npz: table is missing" in capsys.readouterr().err
    assert not (tmp_path / "preamp.toml").exists()


def test_run_without_the_stack_table_fails(tmp_path, capsys):
    module = sizing()
    tables = tmp_path / "lut"
    tables.mkdir()
    for path in Path("build/lut").glob("*.npz"):
        if path.name != "sg13_hv_nmos_stack2_ss_hot.npz":
            (tables / path.name).symlink_to(path.resolve())
    assert module.main(["--tables", str(tables), "--out", str(tmp_path / "preamp.toml")]) == 1
    assert "sg13_hv_nmos_stack2_ss_hot.npz: table is missing" in capsys.readouterr().err
    assert not (tmp_path / "preamp.toml").exists()


def test_run_with_a_garbled_table_fails(tmp_path, capsys):
    module = sizing()
    tables = tmp_path / "lut"
    tables.mkdir()
    for path in Path("build/lut").glob("*.npz"):
        (tables / path.name).symlink_to(path.resolve())
    (tables / "sg13_hv_pmos_ss_hot.npz").unlink()
    shutil.copy("tests/cases/sizing_garbled_table.npz", tables / "sg13_hv_pmos_ss_hot.npz")
    assert module.main(["--tables", str(tables), "--out", str(tmp_path / "preamp.toml")]) == 1
    assert "sg13_hv_pmos_ss_hot.npz: cannot be read as a table" in capsys.readouterr().err
    assert not (tmp_path / "preamp.toml").exists()


def test_run_at_a_choice_of_odd_tails_fails(quick_divider, tmp_path, capsys):
    choice = tmp_path / "choice.toml"
    choice.write_text("[choice]\ninput_width_um = 750.0\ninput_length_um = 2.0\nmirror_gm_id = 3.0\n"
                      "mirror_unit_length_um = 10.0\nsource_length_um = 3.0\nibias_ua = 4.0\ntail_ratio = 6.5\n"
                      "unit_ohm = 2000.0\n")
    out = tmp_path / "preamp.toml"
    assert quick_divider.main(["--tables", "build/lut", "--choice", str(choice), "--out", str(out)]) == 1
    assert "tail ratio 6.5 is not a whole number" in capsys.readouterr().err
    assert not out.exists()


def test_area_estimate_counts_every_drawn_device():
    # four input devices of 750 x 2 um, two mirror stacks of 2 x 28.4 x 10 um and one second stage of
    # 2 x 9.47 x 10 um: 1.5 x 7325.4 um2 of gate; nine MIM units of 21.5 um; 61 rppd units of 3.25 x 19.13 um
    module = sizing()
    design = module.Design()
    design.devices["input"] = module.Device("sg13_hv_pmos", 750.0, 2.0, 12e-6, 1, 76)
    design.devices["mirror"] = module.Device("sg13_hv_nmos", 28.4, 10.0, 24e-6, 1, 4, 2)
    design.devices["second"] = module.Device("sg13_hv_nmos", 9.47, 10.0, 8e-6, 1, 2, 2)
    design.miller_units, design.nulling_units = 9, 18
    design.unit_width, design.unit_length = 2.25, 17.13
    hand = 1.5 * (4 * 1500 + 2 * 568 + 189.4) + 9 * 21.5 ** 2 + 61 * 3.25 * 19.13
    assert module.area_estimate(design) == pytest.approx(hand, rel=1e-9)


# input offset

class Biased:
    """A table at one gm/ID."""

    def __init__(self, gm_id):
        self.gm_id = gm_id

    def at_density(self, length_um, id_w):
        return {"gm_id": self.gm_id}


def offset_design(module, mirror_width=30.0):
    design = module.Design()
    design.devices["input"] = module.Device("sg13_hv_pmos", 750.0, 2.0, 12e-6, 1, 76)
    design.devices["mirror"] = module.Device("sg13_hv_nmos", mirror_width, 10.0, 24e-6, 1, 4, 2)
    return design


def biased(pmos=20.0, nmos=4.0):
    return {("sg13_hv_pmos", "tt"): Biased(pmos), ("sg13_hv_nmos", "tt", 2): Biased(nmos)}


def test_offset_split_by_hand():
    # input 750 x 2 um at a gm/ID of 20: 4.5 mV um and 0.4 % um over the root of 1500 um2, the beta
    # part divided by gm/ID; mirror a stack of 2 x 30 x 10 um at a gm/ID of 4: 7 mV um and 0.5 % um over
    # the root of 600 um2, its 24 uA error current over the input's gm of 240 uS
    module = sizing()
    split = module.offset_split(biased(), offset_design(module))
    single = math.sqrt(4.5e-3 ** 2 + (0.4e-2 / 20) ** 2) / math.sqrt(1500)
    mirror = math.sqrt((4 * 7e-3) ** 2 + 0.5e-2 ** 2) / math.sqrt(600) * 24e-6 / 240e-6
    assert split["input devices"] == pytest.approx(2 * single, rel=1e-9)
    assert split["mirror"] == pytest.approx(math.sqrt(2) * mirror, rel=1e-9)
    assert split["total"] == pytest.approx(math.sqrt(4 * single ** 2 + 2 * mirror ** 2), rel=1e-9)
    assert split["total"] * 1e3 == pytest.approx(0.2847, abs=5e-4)


def test_offset_mirror_term_is_present():
    module = sizing()
    split = module.offset_split(biased(), offset_design(module))
    assert split["total"] > 1.1 * split["input devices"]

    # four times the gate halves the mirror's share and leaves the inputs' alone
    larger = module.offset_split(biased(), offset_design(module, 120.0))
    assert larger["mirror"] == pytest.approx(split["mirror"] / 2, rel=1e-9)
    assert larger["input devices"] == split["input devices"]
    assert larger["total"] < split["total"]


def test_offset_follows_the_mirror_gm_id():
    # the threshold part scales with the mirror's gm/ID, the beta part does not
    module = sizing()
    low = module.offset_split(biased(nmos=2.0), offset_design(module))["mirror"]
    high = module.offset_split(biased(nmos=6.0), offset_design(module))["mirror"]
    scale = math.sqrt(2) / math.sqrt(600) * 24e-6 / 240e-6
    assert low == pytest.approx(scale * math.hypot(2 * 7e-3, 0.5e-2), rel=1e-9)
    assert high == pytest.approx(scale * math.hypot(6 * 7e-3, 0.5e-2), rel=1e-9)


def test_offset_at_the_accepted_point_by_hand(luts):
    # at tt the input 750/2 at 12 uA sits at a gm/ID of 20.6 and the mirror, a stack of 2 x 27.8/10 with
    # 556 um2 of gate, at 24 uA at 3.52:
    #   input devices 2 x hypot(4.5 / sqrt(1500), 0.4e-2 / sqrt(1500) / 20.6 * 1e3) = 0.2326 mV
    #   mirror sqrt(2) x hypot(3.52 x 7 / sqrt(556) * 1e-3, 0.5e-2 / sqrt(556)) x 24 / (20.6 x 12) V = 0.1464 mV
    #   total 0.2748 mV, and 0.824 mV at three sigma
    # The 40 extracted mismatch samples of the earlier single 28.4/20 um mirror gave a sigma of 0.278 mV.
    module = sizing()
    from rotip import rppd

    point = module.read_choice(module.CHOICE)
    with module.bias_point(*point[5:]):
        design = module.size_point(luts, rppd.Unit(2.25, 17.13, 2000.0, 0.00265, 0.00139), *point[:5])
        split = module.offset_split(luts, design)
    assert point[:5] == (750.0, 2.0, 3.0, 10.0, 3.0)
    assert split["input devices"] * 1e3 == pytest.approx(0.2326, rel=0.05)
    assert split["mirror"] * 1e3 == pytest.approx(0.1464, rel=0.05)
    assert split["total"] * 1e3 == pytest.approx(0.2748, rel=0.05)


def test_offset_coefficients_are_the_kits(kit):
    models = Path(kit) / "ihp-sg13g2/libs.tech/ngspice/models"
    text = (models / "sg13g2_moshv_mismatch.lib").read_text()
    found = dict(re.findall(r"^\.param\s+sg13g2_(hv_\w+?)_mm\s*=\s*(\S+)", text, re.MULTILINE))
    module = sizing()
    assert float(found["hv_pmos_delvto"]) == module.PMOS_AVT_V_UM
    assert float(found["hv_pmos_factuo"]) == module.PMOS_ABETA_UM
    assert float(found["hv_nmos_delvto"]) == module.NMOS_AVT_V_UM
    assert float(found["hv_nmos_factuo"]) == module.NMOS_ABETA_UM

    # each coefficient is a sigma over the root of the device's W L in um2
    devices = (models / "sg13g2_moshv_mod_mismatch.lib").read_text()
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            assert f"sg13g2_hv_{kind}_{name}_mm/sqrt(m*l*w*1e12)" in devices


@pytest.mark.parametrize("change, words", [
    (lambda design: design.devices.pop("mirror"), "the design has no mirror device"),
    (lambda design: design.devices.clear(), "the design has no input or mirror device"),
    (lambda design: setattr(design.devices["mirror"], "kind", "sg13_lv_nmos"), "no mismatch coefficients"),
    (lambda design: setattr(design.devices["mirror"], "width", 0.0), "sg13_hv_nmos of 0 x 10 um has no gate"),
])
def test_offset_of_a_broken_design_is_refused(change, words):
    module = sizing()
    design = offset_design(module)
    change(design)
    luts = biased()
    luts[("sg13_lv_nmos", "tt", 2)] = Biased(4.0)
    with pytest.raises(module.SizingError, match=words):
        module.offset_split(luts, design)


def test_offset_without_its_table_is_refused():
    module = sizing()
    luts = biased()
    del luts[("sg13_hv_nmos", "tt", 2)]
    with pytest.raises(module.SizingError, match="offset: no gm/ID table of sg13_hv_nmos stack of 2 at tt"):
        module.offset_split(luts, offset_design(module))


@pytest.mark.parametrize("gm_id", [0.0, -3.0, float("nan")])
def test_offset_at_a_garbled_gm_id_is_refused(gm_id):
    module = sizing()
    with pytest.raises(module.SizingError, match="sg13_hv_nmos of 30 x 10 um at a gm/ID of .* from the table at tt"):
        module.offset_split(biased(nmos=gm_id), offset_design(module))


# miller capacitor

class SecondStage:
    """The second stage's operating point at 1/gm2 = 36 kohm, the nulling resistor of 18 units."""

    def __init__(self, luts, device, condition):
        self.gm = 1 / 36e3


def stand_in_loop(margins, crossovers=None):
    """Phase margin and crossover of each condition as functions of the Miller units; 90 deg and 1 MHz elsewhere."""
    crossovers = crossovers or {}

    def dynamics(luts, design, condition):
        units = design.miller_units
        return {"phase_margin_deg": margins.get(condition, lambda count: 90.0)(units),
                "closed_loop_hz": crossovers.get(condition, lambda count: 1e6)(units)}
    return dynamics


def compensate(monkeypatch, module, margins, crossovers=None, most=40):
    monkeypatch.setattr(module, "Point", SecondStage)
    monkeypatch.setattr(module, "dynamics", stand_in_loop(margins, crossovers))
    design = module.Design()
    design.devices["second"] = None
    module.size_compensation(None, design, most)
    return design


def rising(start, step):
    return lambda units: start + step * units


# the crossover at which a single pole takes exactly 0.2 % off at 10 kHz
DROOP_HZ = 10e3 / math.sqrt(1 / (1 - 0.002) ** 2 - 1)


def test_droop_limit_by_hand():
    module = sizing()
    assert module.droop(DROOP_HZ) == pytest.approx(module.DROOP, rel=1e-9)


def test_compensation_takes_the_fewest_units(monkeypatch):
    # 40 + 4 deg a unit reaches 60 deg at five units, and four units leave 56 deg
    module = sizing()
    design = compensate(monkeypatch, module, {"ss_cold": rising(40.0, 4.0)})
    assert (design.miller_units, design.nulling_units) == (5, 18)
    assert design.miller_f == pytest.approx(5 * 400 * 1.5e-15)
    design.miller_units = 4
    assert module.compensation_misses(None, design) == ["ss_cold: phase margin 56.0 deg, below 60.0"]


@pytest.mark.parametrize("below, count", [(59.99, 8), (60.0, 3)])
def test_compensation_just_past_the_phase_margin(monkeypatch, below, count):
    module = sizing()
    margins = {"tt": lambda units: below if units < 8 else 60.0, "ff_hot": lambda units: 59.0 if units < 3 else 60.0}
    assert compensate(monkeypatch, module, margins).miller_units == count


@pytest.mark.parametrize("factor, holds", [(1 + 1e-9, True), (0.999, False)])
def test_compensation_just_past_the_droop(monkeypatch, factor, holds):
    # five units hold the phase margin, and the crossover falls as one over the units from the droop limit at five
    module = sizing()
    margins = {"tt": rising(40.0, 4.0)}
    crossovers = {"ss_hot": lambda units: DROOP_HZ * factor * 5 / units}
    if holds:
        assert compensate(monkeypatch, module, margins, crossovers).miller_units == 5
        return
    with pytest.raises(module.CompensationError, match=r"40 units miss \(ss_hot: droop [0-9.]+% at 10 kHz"):
        compensate(monkeypatch, module, margins, crossovers)
    design = module.Design()
    design.miller_units = 5
    assert module.compensation_misses(None, design) == ["ss_hot: droop 0.200% at 10 kHz, above 0.2%"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, second, count", [
    (rising(40.0, 4.0), rising(28.0, 4.0), 8),
    (rising(28.0, 4.0), rising(40.0, 4.0), 8),
])
def test_compensation_meets_the_worst_condition_in_both_orders(monkeypatch, reverse, first, second, count):
    module = sizing()
    if reverse:
        monkeypatch.setattr(module, "CONDITIONS", module.CONDITIONS[::-1])
    assert compensate(monkeypatch, module, {"tt": first, "ff_cold": second}).miller_units == count


def test_compensation_with_the_droop_at_one_condition_and_the_margin_at_another(monkeypatch):
    # the margin wants 5 units at ss_cold and the droop at ss_hot allows 6, in either order of the conditions
    module = sizing()
    margins = {"ss_cold": rising(40.0, 4.0)}
    crossovers = {"ss_hot": lambda units: DROOP_HZ * 6.0001 / units}
    for order in (module.CONDITIONS, module.CONDITIONS[::-1]):
        monkeypatch.setattr(module, "CONDITIONS", order)
        assert compensate(monkeypatch, module, margins, crossovers).miller_units == 5


def test_compensation_that_no_count_meets_is_refused(monkeypatch):
    # the margin wants 30 units and the droop allows 20
    module = sizing()
    margins = {"ff_cold": rising(0.0, 2.0)}
    crossovers = {"ss_hot": lambda units: DROOP_HZ * 20.0001 / units}
    with pytest.raises(module.CompensationError) as error:
        compensate(monkeypatch, module, margins, crossovers)
    loss = module.droop(DROOP_HZ * 20.0001 / 40)
    assert str(error.value) == (
        "no Miller capacitor of 1 to 40 units keeps 60 deg of phase margin and the droop within 0.2% at every "
        f"condition: 1 unit misses (ff_cold: phase margin 2.0 deg, below 60.0), 40 units miss "
        f"(ss_hot: droop {loss:.3%} at 10 kHz, above 0.2%)")
    assert isinstance(error.value, module.SizingError)


def test_compensation_past_its_cap_is_refused(monkeypatch):
    # 41 units would reach 60 deg, one past the cap of 40
    module = sizing()
    assert compensate(monkeypatch, module, {"tt": rising(-22.0, 2.0)}, most=41).miller_units == 41
    with pytest.raises(module.CompensationError, match=r"1 to 40 units .* 40 units miss \(tt: phase margin 58\.0"):
        compensate(monkeypatch, module, {"tt": rising(-22.0, 2.0)})
    with pytest.raises(module.SizingError, match="at most 0 Miller units leaves no capacitor to size"):
        compensate(monkeypatch, module, {}, most=0)


@pytest.mark.parametrize("margins, crossovers, words", [
    ({"tt": lambda units: math.nan}, None, "tt: phase margin nan deg"),
    ({}, {"ff_hot": lambda units: math.nan}, "ff_hot: droop nan% at 10 kHz"),
])
def test_compensation_on_a_figure_that_is_not_a_number_is_refused(monkeypatch, margins, crossovers, words):
    module = sizing()
    with pytest.raises(module.CompensationError, match=re.escape(words)):
        compensate(monkeypatch, module, margins, crossovers)


class Operating:
    """Operating points by device name, carried in the stand-in device's kind."""

    def __init__(self, points):
        self.points = points

    def __call__(self, luts, device, condition):
        gm, gds, cgg = self.points[device.kind]
        return type("Point", (), {"gm": gm, "gds": gds, "cgg": cgg})()


def loop_design(module, points, units=6):
    design = module.Design()
    for name in ("input", "mirror", "second", "follower", "second_load"):
        design.devices[name] = module.Device(name, 1.0, 1.0, 1e-6)
    design.miller_units, design.nulling_units = units, 18
    return Operating(points), design


def far_poles(module, follower_gm=1e3):
    # every pole but the follower's beyond 1 THz, and 1/gm2 equal to the nulling resistor at tt
    return {"input": (200e-6, 1e-12, 1e-30), "mirror": (1.0, 1e-12, 1e-30), "second": (1 / 36e3, 1e-12, 1e-30),
            "follower": (follower_gm, 0.0, 1e-30), "second_load": (1e-6, 1e-12, 1e-30)}


def test_dynamics_of_a_single_pole_by_hand(monkeypatch):
    # gm1 over 2 pi Cc GAIN at tt, the cmim corner's 1.1 times Cc at ss_hot, and 90 deg of margin
    module = sizing()
    points, design = loop_design(module, far_poles(module))
    monkeypatch.setattr(module, "Point", points)
    unity = 200e-6 / (2 * math.pi * 6 * 400 * 1.5e-15 * 40)
    typical = module.dynamics(None, design, "tt")
    assert typical["closed_loop_hz"] == pytest.approx(unity, rel=1e-6)
    assert typical["phase_margin_deg"] == pytest.approx(90.0, abs=0.01)
    # the resistor corner moves the nulling zero, which lifts the crossover at ss_hot by under 0.1 %
    slow = module.dynamics(None, design, "ss_hot")
    assert slow["closed_loop_hz"] == pytest.approx(unity / 1.1, rel=1e-3)


def test_dynamics_with_the_follower_pole_at_the_unity_frequency_by_hand(monkeypatch):
    # with p = gm1 / (2 pi Cc GAIN) the loop crosses at x p, x sqrt(1 + x^2) = 1, so x^2 = (sqrt 5 - 1) / 2
    module = sizing()
    resistor = 2000.0 * (39 + 1)
    conductance = 2 * math.pi * 30e-12 * 1e6 - 1 / resistor
    follower = (conductance, 0.0, 1e-30)
    points = dict(far_poles(module), follower=follower)
    pole = (conductance + 1 / resistor) / (2 * math.pi * 30e-12)
    gm1 = pole * 2 * math.pi * 6 * 400 * 1.5e-15 * 40 * (conductance + 1 / resistor) / conductance
    points["input"] = (gm1, 1e-12, 1e-30)
    stand_in, design = loop_design(module, points)
    monkeypatch.setattr(module, "Point", stand_in)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    motion = module.dynamics(None, design, "tt")
    assert motion["follower_pole_hz"] == pytest.approx(1e6)
    assert motion["closed_loop_hz"] == pytest.approx(ratio * 1e6, rel=1e-6)
    assert motion["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.01)


def test_dynamics_of_a_nulling_resistor_off_one_over_gm2(monkeypatch):
    # 18 units of 2 kohm at the rppd corner of ss_cold are 32.4 kohm, short of 1/gm2 = 36 kohm, which leaves a
    # right-half-plane zero; the 39.6 kohm of ss_hot leaves a left-half-plane one
    module = sizing()
    stand_in, design = loop_design(module, far_poles(module))
    monkeypatch.setattr(module, "Point", stand_in)
    for condition, resistor in (("ss_cold", 32.4e3), ("ss_hot", 39.6e3)):
        motion = module.dynamics(None, design, condition)
        time = 2 * math.pi * 6 * 400 * 1.5e-15 * module.MIM_CORNER[condition] * (36e3 - resistor)
        assert motion["phase_margin_deg"] == pytest.approx(
            90 - math.degrees(math.atan(motion["closed_loop_hz"] * time)), abs=0.01)
    assert module.dynamics(None, design, "ss_cold")["phase_margin_deg"] < 90 \
        < module.dynamics(None, design, "ss_hot")["phase_margin_deg"]


def test_dynamics_refuses_an_unknown_condition_and_an_empty_capacitor(monkeypatch):
    module = sizing()
    stand_in, design = loop_design(module, far_poles(module))
    monkeypatch.setattr(module, "Point", stand_in)
    with pytest.raises(module.SizingError, match="tt_hot: no rppd and cmim corner of the kit"):
        module.dynamics(None, design, "tt_hot")
    design.miller_units = 0
    with pytest.raises(module.SizingError, match="a Miller capacitor of 0 units"):
        module.dynamics(None, design, "tt")


# phase margin of the extracted preamplifier from `signoff sim signoff/preamp.toml loop --corner C`, each
# count drawn from the accepted point's sizes at commit bca5d99 with only miller.units changed
EXTRACTED_MARGINS = {
    3: {"tt": 49.2, "ss_hot": 52.8, "ff_cold": 43.8, "ss_cold": 43.2, "ff_hot": 53.5},
    4: {"tt": 58.5, "ss_hot": 61.2, "ff_cold": 54.5, "ss_cold": 53.8, "ff_hot": 61.9},
    5: {"tt": 64.4, "ss_hot": 66.5, "ff_cold": 61.3, "ss_cold": 60.5, "ff_hot": 67.2},
    6: {"tt": 68.4, "ss_hot": 70.1, "ff_cold": 65.9, "ss_cold": 65.2, "ff_hot": 70.8},
    7: {"tt": 71.3, "ss_hot": 72.7, "ff_cold": 69.3, "ss_cold": 68.5, "ff_hot": 73.4},
    9: {"tt": 75.4, "ss_hot": 76.3, "ff_cold": 73.9, "ss_cold": 73.1, "ff_hot": 77.0},
}


@pytest.fixture(scope="module")
def accepted(luts):
    module = sizing()
    point = module.read_choice(module.CHOICE)
    with module.bias_point(*point[5:]):
        design = module.size_point(luts, unit(), *point[:5])
        yield module, design


def test_phase_margin_model_is_never_above_the_extracted_loop(luts, accepted):
    module, design = accepted
    chosen = design.miller_units
    with module.bias_point(*module.read_choice(module.CHOICE)[5:]):
        try:
            for units, margins in EXTRACTED_MARGINS.items():
                design.miller_units = units
                for condition, extracted in margins.items():
                    modelled = module.dynamics(luts, design, condition)["phase_margin_deg"]
                    assert modelled <= extracted, f"{units} units at {condition}"
                    assert modelled >= extracted - 2.5, f"{units} units at {condition}"
        finally:
            design.miller_units = chosen


def test_accepted_point_takes_the_fewest_units(luts, accepted):
    module, design = accepted
    assert design.miller_units == 6
    assert min(EXTRACTED_MARGINS[design.miller_units].values()) >= module.PHASE_MARGIN_DEG
    with module.bias_point(*module.read_choice(module.CHOICE)[5:]):
        assert module.compensation_misses(luts, design) == []
        design.miller_units -= 1
        try:
            assert any("phase margin" in miss for miss in module.compensation_misses(luts, design))
        finally:
            design.miller_units += 1
