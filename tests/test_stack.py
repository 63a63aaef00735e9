import re

import numpy as np
import pytest
from spicelib import RawRead

from rotip import lut
from rotip.gmid import Table

DEVICE = "sg13_hv_nmos"
CONDITION = "tt"
WIDTH_UM = 10.0
LENGTH_UM = 10.0


def conductances(*devices):
    """gm, gmb and gds arrays over the devices given bottom first, each a tuple of columns."""
    return tuple(np.array([device[key] for device in devices], dtype=float) for key in range(3))


# nodal equations of the chain

BOTTOM = ([40e-6, 2e-6], [9e-6, 0.4e-6], [30e-6, 0.05e-6])
TOP = ([55e-6, 3e-6], [12e-6, 0.7e-6], [0.6e-6, 0.02e-6])


@pytest.mark.parametrize("bottom, top", [(BOTTOM, TOP), (TOP, BOTTOM)])
def test_two_devices_match_hand_formulas(bottom, top):
    gm, gds, gains = lut.chain(*conductances(bottom, top))
    gm_b, gmb_b, gds_b = (np.array(values) for values in bottom)
    gm_t, gmb_t, gds_t = (np.array(values) for values in top)
    total = gm_t + gds_t + gmb_t + gds_b
    assert gm == pytest.approx(gm_b + gds_b * (gm_t - gm_b) / total, rel=1e-12)
    assert gds == pytest.approx(gds_b * gds_t / total, rel=1e-12)
    assert gains[0] == pytest.approx((total - gds_b) / total, rel=1e-12)
    assert gains[1] == pytest.approx(gds_b / total, rel=1e-12)


def test_one_device_is_itself():
    gm, gds, gains = lut.chain(*conductances(BOTTOM))
    assert list(gm) == BOTTOM[0] and list(gds) == BOTTOM[2]
    assert gains.tolist() == [[1.0, 1.0]]


@pytest.mark.parametrize("values", [(1e-6, 4e-6, 0.5e-6, 2e-6), (2e-6, 0.5e-6, 4e-6, 1e-6), (3e-6, 1e-6, 2e-6)])
def test_devices_without_gm_are_resistors_in_series(values):
    devices = [([0.0], [0.0], [value]) for value in values]
    gm, gds, gains = lut.chain(*conductances(*devices))
    series = 1 / sum(1 / value for value in values)
    assert gm[0] == 0.0
    assert gds[0] == pytest.approx(series, rel=1e-12)
    assert gains[:, 0] == pytest.approx([series / value for value in values], rel=1e-12)


def test_shorted_bottom_device_leaves_the_two_above():
    short = ([0.0, 0.0], [0.0, 0.0], [1e6, 1e6])
    gm, gds, _ = lut.chain(*conductances(short, BOTTOM, TOP))
    gm_two, gds_two, _ = lut.chain(*conductances(BOTTOM, TOP))
    assert gm == pytest.approx(gm_two, rel=1e-6)
    assert gds == pytest.approx(gds_two, rel=1e-6)


def test_singular_chain_fails():
    zero = ([0.0], [0.0], [0.0])
    with pytest.raises(lut.LutError, match="the nodal equations of the stack cannot be solved"):
        lut.chain(*conductances(zero, zero, zero))


# stack sweeps from given vectors

LENGTHS = (8.0, 10.0)


def vectors(stack):
    vgs = lut.vgs_points(lut.CONDITIONS[CONDITION].vdd_v)
    result = {"v(v-sweep)": vgs.copy()}
    for index in range(len(LENGTHS)):
        for position in range(stack):
            for key in lut.OUTPUTS:
                scale = 1 if key == "ids" else position + 1
                result[f"@{lut.instance(DEVICE, index, position)}[{key}]"] = scale * 1e-9 * np.exp(vgs)
    return result


def sweep_with(monkeypatch, folder, given, stack):
    monkeypatch.setattr(lut, "run", lambda netlist, where: given)
    return lut.sweep(DEVICE, CONDITION, LENGTHS, folder, stack)


def test_stack_netlist_chains_devices_from_source_to_drain():
    lines = lut.sweep_netlist(DEVICE, CONDITION, LENGTHS, stack=3).splitlines()
    assert "xm1_0 m1_1 g s s sg13_hv_nmos w=10.0u l=10.0u ng=1" in lines
    assert "xm1_1 m1_2 g m1_1 s sg13_hv_nmos w=10.0u l=10.0u ng=1" in lines
    assert "xm1_2 d g m1_2 s sg13_hv_nmos w=10.0u l=10.0u ng=1" in lines


def test_stack_sweep_combines_devices(monkeypatch, tmp_path):
    table = sweep_with(monkeypatch, tmp_path, vectors(2), 2)
    assert table["stack"] == 2
    assert list(table["lengths_um"]) == list(LENGTHS)

    # one current x, bottom conductances x and top 2x: total = 2x + 2x + 2x + x = 7x
    x = vectors(1)[f"@{lut.instance(DEVICE, 0, 0)}[ids]"]
    assert table["id_w"][0] == pytest.approx(x / lut.WIDTH_UM)
    assert table["gm_id"][0] == pytest.approx(8 / 7)
    assert table["gds_id"][0] == pytest.approx(2 / 7)
    assert table["cgg_w"][0] == pytest.approx(3 * x / lut.WIDTH_UM)
    assert table["thermal_w"][0] == pytest.approx((x * 36 / 49 + 2 * x / 49) / lut.WIDTH_UM)


def test_parted_currents_hold_the_rows_below(monkeypatch, tmp_path):
    given = vectors(2)
    low = given[f"@{lut.instance(DEVICE, 1, 1)}[ids]"]
    low[:40] *= 0.5
    table = sweep_with(monkeypatch, tmp_path, given, 2)
    whole = sweep_with(monkeypatch, tmp_path, vectors(2), 2)
    for name in ("id_w", "gm_id", "gds_id", "cgg_w", "thermal_w", "flicker_w"):
        assert np.all(table[name][1, :40] == whole[name][1, 40]), name
        assert np.all(table[name][1, 40:] == whole[name][1, 40:]), name
        assert np.all(table[name][0] == whole[name][0]), name
    assert table["id_w"][1, 39] < table["id_w"][1, 41]


def spread_rows(first, second):
    currents = np.array([[first], [second]], dtype=float)
    values = np.array([[1.0, 2.0, 3.0, 4.0]])
    lut.hold_below_chain(currents, values)
    return values[0].tolist()


@pytest.mark.parametrize("first, second", [
    ([1.0, 1.0, 1.0, 1.0], [1.0102, 1.0099, 1.0, 1.0]),
    ([1.0102, 1.0099, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0]),
])
def test_spread_just_past_one_percent_parts(first, second):
    assert spread_rows(first, second) == [2.0, 2.0, 3.0, 4.0]


def test_spread_within_one_percent_keeps_rows():
    assert spread_rows([1.0, 1.0, 1.0, 1.0], [1.0099, 1.0099, 1.0, 1.0]) == [1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("first, second", [([1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.02]),
                                           ([1.0, 1.0, 1.0, 1.02], [1.0, 1.0, 1.0, 1.0])])
def test_currents_parted_at_top_of_sweep_fail(first, second):
    with pytest.raises(lut.LutError, match="stack row 0 carry currents that differ by more than 1% at the top"):
        spread_rows(first, second)


def test_stack_sweeps_use_small_gmin():
    assert ".option gmin=1e-15" in lut.sweep_netlist(DEVICE, CONDITION, LENGTHS, stack=2).splitlines()
    assert "gmin" not in lut.sweep_netlist(DEVICE, CONDITION, LENGTHS)


def test_missing_vector_of_upper_device_fails(monkeypatch, tmp_path):
    given = vectors(3)
    name = f"@{lut.instance(DEVICE, 1, 2)}[gmb]"
    del given[name]
    raw = tmp_path / f"{DEVICE}_stack3_{CONDITION}.raw"
    with pytest.raises(lut.LutError, match=re.escape(f"{raw}: vector {name} is missing")):
        sweep_with(monkeypatch, tmp_path, given, 3)


def test_stack_that_cannot_be_solved_fails(monkeypatch, tmp_path):
    given = vectors(2)
    for position in range(2):
        for key in ("gm", "gmb", "gds"):
            given[f"@{lut.instance(DEVICE, 0, position)}[{key}]"] = np.zeros_like(given["v(v-sweep)"])
    raw = tmp_path / f"{DEVICE}_stack2_{CONDITION}.raw"
    with pytest.raises(lut.LutError, match=re.escape(f"{raw}: the nodal equations of the stack cannot be solved")):
        sweep_with(monkeypatch, tmp_path, given, 2)


# a second simulation of one stacked device

@pytest.fixture(scope="module")
def stack_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stack")
    lut.build(folder, jobs=1, devices=[DEVICE], conditions=[CONDITION], lengths=LENGTHS, stacks=[2])
    return folder, Table.load(DEVICE, CONDITION, folder, stack=2)


def stack_lines(name, gate, drain):
    return [
        f"x{name}b {name}m {gate} 0 0 {DEVICE} w={WIDTH_UM}u l={LENGTH_UM}u ng=1",
        f"x{name}t {drain} {gate} {name}m 0 {DEVICE} w={WIDTH_UM}u l={LENGTH_UM}u ng=1",
    ]


def direct(folder, vgs_v):
    """Drain current, gm, gds, gate capacitance and drain noise at 1 kHz of a 2-stack."""
    corner = lut.CONDITIONS[CONDITION]
    head = ["* stack direct", f".lib cornerMOShv.lib mos_{corner.process}", f".temp {corner.temp_c}"]
    run_folder = lut.prepare(folder / "direct")

    # one copy driven at the gate, one at the drain, both at 1 Hz
    ac = head + [
        f"vga ga 0 {vgs_v} ac 1", f"vda da 0 {corner.vdd_v / 2}",
        f"vgb gb 0 {vgs_v}", f"vdb db 0 {corner.vdd_v / 2} ac 1",
    ] + stack_lines("a", "ga", "da") + stack_lines("b", "gb", "db") + [".ac lin 1 1 1", ".end", ""]
    (run_folder / "ac.cir").write_text("\n".join(ac))
    small = lut.run("ac.cir", run_folder)
    gate = RawRead(str(run_folder / "ac.raw"), dialect="ngspice").get_trace("i(vga)").get_wave()

    noise = head + [f"vg g 0 {vgs_v} ac 1", f"vd d 0 {corner.vdd_v / 2}", "h1 out 0 vd 1"] + stack_lines(
        "n", "g", "d") + [".op", ".noise v(out) vg lin 1 1000 1000", ".end", ""]
    (run_folder / "noise.cir").write_text("\n".join(noise))
    large = lut.run("noise.cir", run_folder)
    assert list(large["frequency"]) == [1000.0]
    return {
        "id": -float(large["i(vd)"][0]),
        "gm": -float(small["i(vda)"][0]),
        "gds": -float(small["i(vdb)"][0]),
        "noise": float(large["onoise_spectrum"][0]) ** 2,
        "cgg": -float(np.imag(gate[0])) / (2 * np.pi),
    }


@pytest.fixture(scope="module", params=[5.0, 20.0], ids=["strong", "weak"])
def bias(request, stack_table):
    folder, table = stack_table
    point = table.at(LENGTH_UM, request.param)
    return request.param, point, direct(folder, point["vgs_v"])


# the table leaves out the junction leakage at the drain (about 1 % of gds in weak inversion),
# the capacitive currents and the noise of the model's gate and bulk resistors; 2 % allows
# for these and for the interpolation in VGS, and a wrong weight in the chain is far larger
def test_stack_table_matches_second_simulation(bias):
    gm_id, point, measured = bias
    current = point["id_w"] * WIDTH_UM
    assert measured["id"] == pytest.approx(current, rel=0.02)
    assert measured["gm"] == pytest.approx(gm_id * current, rel=0.02)
    assert measured["gds"] == pytest.approx(point["gds_id"] * current, rel=0.02)
    assert measured["noise"] == pytest.approx((point["thermal_w"] + point["flicker_w"]) * WIDTH_UM, rel=0.02)


# the table's cgg is the sum of the devices' own, each taken with its source and drain held,
# while in the stack the inner node moves with the gate: the sum reads 9 % high at a gm/ID of 5
# and 1 % low at 20, so 10 % is allowed
def test_stack_gate_capacitance_matches_second_simulation(bias):
    _, point, measured = bias
    assert point["cgg_w"] * WIDTH_UM == pytest.approx(measured["cgg"], rel=0.10)
