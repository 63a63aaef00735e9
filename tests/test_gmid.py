import math
import re

import numpy as np
import pytest

from rotip import lut
from rotip.gmid import MODEL_RANGE, Table, TableError, thermal_voltage

DEVICE = "sg13_hv_pmos"
CONDITION = "tt"
LENGTHS = (1.0, 1.2)
LENGTH = 1.1


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    lut.build(folder, jobs=1, devices=[DEVICE], conditions=[CONDITION], lengths=LENGTHS)
    return folder


@pytest.fixture(scope="module")
def table(folder):
    return Table.load(DEVICE, CONDITION, folder)


def direct(folder, width_um, vgs_v, noise=False):
    """Operating point, and optionally a .noise run, of one pmos at the table's condition."""
    corner = lut.CONDITIONS[CONDITION]
    probe = f"@n.xm1.n{DEVICE}"
    lines = [
        "* direct",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp_c}",
        f"vs s 0 {corner.vdd_v}",
        f"vd d 0 {corner.vdd_v / 2}",
        f"vsg s g {vgs_v} ac 1",
        f"xm1 d g s s {DEVICE} w={width_um}u l={LENGTH}u ng=1",
        f".save all {probe}[ids] {probe}[gm]",
        ".op",
    ]
    if noise:
        lines += ["h1 out 0 vd 1", ".noise v(out) vsg lin 2 10 1000"]
    run_folder = lut.prepare(folder / "direct")
    (run_folder / "direct.cir").write_text("\n".join(lines + [".end", ""]))
    vectors = lut.run("direct.cir", run_folder)
    current = float(vectors[f"{probe}[ids]"][0])
    result = {"id": current, "gm_id": float(vectors[f"{probe}[gm]"][0]) / current}
    if noise:
        assert list(vectors["frequency"]) == [10.0, 1000.0]
        result["input_noise"] = dict(zip((10.0, 1000.0), vectors["inoise_spectrum"] ** 2))
    return result


def test_table_layout(folder, table):
    with np.load(folder / f"{DEVICE}_{CONDITION}.npz") as data:
        assert list(data["lengths_um"]) == list(LENGTHS)
        assert data["id_w"].shape == (len(LENGTHS), len(data["vgs_v"]))
        assert data["vgs_v"][-1] == pytest.approx(3.3)
        assert float(data["vds_v"]) == pytest.approx(1.65)
        assert str(data["process"]) == "tt"
        assert int(data["stack"]) == 1
    assert table.flicker_exponent > 1
    assert table.stack == 1


def test_interpolated_point_matches_operating_point(folder, table):
    width_um, gm_id = 7.0, 12.0
    point = table.at(LENGTH, gm_id)
    measured = direct(folder, width_um, point["vgs_v"])
    assert measured["id"] == pytest.approx(point["id_w"] * width_um, rel=0.02)
    assert measured["gm_id"] == pytest.approx(gm_id, rel=0.02)
    assert table.width_for(measured["id"], LENGTH, gm_id) == pytest.approx(width_um, rel=0.02)


def test_weak_inversion_gm_id_from_subthreshold_slope(table):
    row = int(np.argmax([table.gm_id_range(length)[1] for length in LENGTHS]))
    gm_id = table.arrays["gm_id"][row]
    peak = int(np.argmax(gm_id))
    assert 0.1 < table.vgs_v[peak] < 1.0

    # slope over 20 mV either side of the peak, in volts a decade
    low, high = peak - 2, peak + 2
    id_w = table.arrays["id_w"][row]
    slope = (table.vgs_v[high] - table.vgs_v[low]) / math.log10(id_w[high] / id_w[low])
    thermal = thermal_voltage(lut.CONDITIONS[CONDITION].temp_c)
    n = slope / (thermal * math.log(10))
    assert 1.0 < n < 2.0
    assert table.gm_id_weak() == pytest.approx(1 / (n * thermal), rel=0.01)


def test_input_noise_matches_noise_run(folder, table):
    width_um, current_a = 40.0, 5e-6
    point = table.at_density(LENGTH, current_a / width_um)
    measured = direct(folder, width_um, point["vgs_v"], noise=True)
    for frequency, density in measured["input_noise"].items():
        expected = table.input_noise(measured["id"], width_um, LENGTH, frequency)
        assert expected == pytest.approx(density, rel=0.05), frequency


def test_input_noise_rms_integrates_density(table):
    width_um, current_a = 40.0, 5e-6
    frequencies = np.geomspace(1, 1e4, 20001)
    densities = [table.input_noise(current_a, width_um, LENGTH, f) for f in frequencies]
    integral = math.sqrt(np.trapezoid(densities, frequencies))
    assert table.input_noise_rms(current_a, width_um, LENGTH, 1, 1e4) == pytest.approx(integral, rel=1e-3)


def test_gm_id_beyond_reach_fails(table):
    gm_id = table.gm_id_range(LENGTH)[1] * 1.01
    with pytest.raises(TableError, match=re.escape(f"gm_id {gm_id:g} 1/V is outside the range")):
        table.at(LENGTH, gm_id)


@pytest.mark.parametrize("length_um", [LENGTHS[0] - 0.01, LENGTHS[-1] + 0.01])
def test_length_outside_table_fails(table, length_um):
    with pytest.raises(TableError, match=re.escape(f"length {length_um:g} um is outside the table's 1 to 1.2 um")):
        table.at(length_um, 10.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=re.escape(str(tmp_path / f"{DEVICE}_ss_hot.npz"))):
        Table.load(DEVICE, "ss_hot", tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / f"{DEVICE}_{CONDITION}.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match=re.escape(f"{path}: cannot be read")):
        Table.load(DEVICE, CONDITION, tmp_path)


def test_table_without_an_array_fails(folder, tmp_path):
    with np.load(folder / f"{DEVICE}_{CONDITION}.npz") as data:
        arrays = {name: data[name] for name in data.files if name != "flicker_w"}
    path = tmp_path / f"{DEVICE}_{CONDITION}.npz"
    np.savez(path, **arrays)
    with pytest.raises(TableError, match=re.escape(f"{path}: array flicker_w is missing")):
        Table.load(DEVICE, CONDITION, tmp_path)


# hand-made tables of two lengths

ROW_LOW = {"gm_id": [20, 15, 10, 5], "id_w": [1e-9, 1e-8, 1e-7, 1e-6]}
ROW_HIGH = {"gm_id": [25, 18, 12, 8], "id_w": [2e-9, 2e-8, 2e-7, 2e-6]}


def hand_data(rows, device=DEVICE, stack=1, lengths=(1.0, 2.0), **changes):
    data = {
        "device": np.str_(device),
        "stack": stack,
        "lengths_um": np.array(lengths, dtype=float),
        "vgs_v": np.array([0.5, 1.0, 1.5, 2.0]),
        "process": np.str_("tt"),
        "vds_v": 1.65, "vdd_v": 3.3, "temp_c": 27.0, "noise_hz": 1e3, "flicker_exponent": 1.0,
    }
    for name in ("gm_id", "id_w"):
        data[name] = np.array([row[name] for row in rows], dtype=float)
    for name in ("gds_id", "cgg_w", "thermal_w", "flicker_w"):
        data[name] = np.ones((2, 4))
    data.update(changes)
    return data


def hand_table(folder, rows, device=DEVICE, stack=1, stored_stack=None, **changes):
    data = hand_data(rows, device, stack, **changes)
    if stored_stack is not None:
        data["stack"] = stored_stack
    name = f"{device}_{CONDITION}" if stack == 1 else f"{device}_stack{stack}_{CONDITION}"
    np.savez(folder / f"{name}.npz", **data)
    return Table.load(device, CONDITION, folder, stack=stack)


@pytest.fixture(params=["low_first", "high_first"])
def rows(request):
    return (ROW_LOW, ROW_HIGH) if request.param == "low_first" else (ROW_HIGH, ROW_LOW)


def test_span_between_lengths_is_common_range(tmp_path, rows):
    table = hand_table(tmp_path, rows)
    assert table.gm_id_range(1.5) == (8, 20)
    assert table._span(1.5, "id_w") == (2e-9, 1e-6)


def test_gm_id_weak_takes_greatest(tmp_path, rows):
    table = hand_table(tmp_path, rows)
    assert table.gm_id_weak() == 25
    assert table.gm_id_weak(1.5) == 20
    assert table.gm_id_weak(1.0) == rows[0]["gm_id"][0]
    assert table.gm_id_weak(2.0) == rows[1]["gm_id"][0]


@pytest.mark.parametrize("gm_id", [8, 20])
def test_gm_id_at_bound_passes(tmp_path, rows, gm_id):
    assert hand_table(tmp_path, rows).at(1.5, gm_id)["gm_id"] == gm_id


@pytest.mark.parametrize("gm_id", [8 * (1 - 1e-6), 20 * (1 + 1e-6)])
def test_gm_id_just_past_bound_fails(tmp_path, rows, gm_id):
    with pytest.raises(TableError, match=re.escape(f"gm_id {gm_id:g} 1/V is outside the range 8 to 20 1/V")):
        hand_table(tmp_path, rows).at(1.5, gm_id)


@pytest.mark.parametrize("id_w", [2e-9, 1e-6])
def test_density_at_bound_passes(tmp_path, rows, id_w):
    assert hand_table(tmp_path, rows).at_density(1.5, id_w)["id_w"] == id_w


@pytest.mark.parametrize("id_w", [2e-9 * (1 - 1e-6), 1e-6 * (1 + 1e-6), 0.0])
def test_density_just_past_range_fails(tmp_path, rows, id_w):
    with pytest.raises(TableError, match=re.escape(f"id_w {id_w:g} A/um is outside the range 2e-09 to 1e-06 A/um")):
        hand_table(tmp_path, rows).at_density(1.5, id_w)


@pytest.mark.parametrize("value", [np.nan, np.str_("high")])
def test_garbled_scalar_fails(tmp_path, value):
    with pytest.raises(TableError, match=re.escape(f"flicker_exponent {value} is not a finite number")):
        hand_table(tmp_path, (ROW_LOW, ROW_HIGH), flicker_exponent=value)


# model range

def test_model_range_bounds():
    assert MODEL_RANGE == {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}


@pytest.mark.parametrize("device, length_um", [
    ("sg13_hv_nmos", 0.45), ("sg13_hv_nmos", 10.0), ("sg13_hv_pmos", 0.40), ("sg13_hv_pmos", 10.0),
])
def test_length_at_model_bound_passes(tmp_path, device, length_um):
    table = hand_table(tmp_path, (ROW_LOW, ROW_HIGH), device, lengths=MODEL_RANGE[device])
    assert table.at(length_um, 10.0)["gm_id"] == 10.0


@pytest.mark.parametrize("device, length_um, message", [
    ("sg13_hv_nmos", 0.44, "sg13_hv_nmos: length 0.44 um is below the model range's 0.45 um"),
    ("sg13_hv_pmos", 0.39, "sg13_hv_pmos: length 0.39 um is below the model range's 0.4 um"),
    ("sg13_hv_nmos", 10.01, "sg13_hv_nmos: length 10.01 um is above the model range's 10 um; draw a series stack"),
    ("sg13_hv_pmos", 10.01, "sg13_hv_pmos: length 10.01 um is above the model range's 10 um; draw a series stack"),
])
def test_length_just_past_model_bound_fails(tmp_path, device, length_um, message):
    table = hand_table(tmp_path, (ROW_LOW, ROW_HIGH), device, lengths=MODEL_RANGE[device])
    calls = [
        lambda: table.at(length_um, 10.0),
        lambda: table.at_density(length_um, 1e-8),
        lambda: table.width_for(1e-6, length_um, 10.0),
        lambda: table.input_noise(1e-6, 10.0, length_um, 1e3),
        lambda: table.input_noise_rms(1e-6, 10.0, length_um, 1, 1e3),
        lambda: table.gm_id_range(length_um),
        lambda: table.gm_id_weak(length_um),
    ]
    for call in calls:
        with pytest.raises(TableError, match=re.escape(message)):
            call()


def test_length_past_model_range_of_a_stack_fails(tmp_path):
    table = hand_table(tmp_path, (ROW_LOW, ROW_HIGH), "sg13_hv_nmos", stack=3, lengths=(2.0, 10.0))
    with pytest.raises(TableError, match=re.escape("length 20 um is above the model range's 10 um; "
                                                   "draw a stack of more than 3 devices")):
        table.at(20.0, 10.0)


def test_length_in_model_range_but_outside_stack_table_fails(tmp_path):
    table = hand_table(tmp_path, (ROW_LOW, ROW_HIGH), "sg13_hv_nmos", stack=2, lengths=(2.0, 10.0))
    with pytest.raises(TableError, match=re.escape("length 1 um is outside the table's 2 to 10 um")):
        table.at(1.0, 10.0)


@pytest.mark.parametrize("lengths, message", [
    ((8.0, 12.0), "sg13_hv_nmos: length 12 um is above the model range's 10 um"),
    ((0.4, 2.0), "sg13_hv_nmos: length 0.4 um is below the model range's 0.45 um"),
])
def test_stack_table_with_length_out_of_range_fails_at_load(tmp_path, lengths, message):
    with pytest.raises(TableError, match=re.escape(message)):
        hand_table(tmp_path, (ROW_LOW, ROW_HIGH), "sg13_hv_nmos", stack=2, lengths=lengths)


def test_single_table_of_long_lengths_fails_at_load(tmp_path):
    with pytest.raises(TableError, match=re.escape("length 20 um is above the model range's 10 um; draw a series stack")):
        hand_table(tmp_path, (ROW_LOW, ROW_HIGH), "sg13_hv_pmos", lengths=(10.0, 20.0))


# stack tables

def test_stack_table_loads_with_its_count(tmp_path):
    table = hand_table(tmp_path, (ROW_LOW, ROW_HIGH), "sg13_hv_nmos", stack=4, lengths=(5.0, 10.0))
    assert table.stack == 4
    assert table.path.name == "sg13_hv_nmos_stack4_tt.npz"
    assert table.at(7.5, 10.0)["gm_id"] == 10.0


def test_missing_stack_table_fails(tmp_path):
    hand_table(tmp_path, (ROW_LOW, ROW_HIGH), "sg13_hv_nmos", stack=2, lengths=(2.0, 10.0))
    path = tmp_path / "sg13_hv_nmos_stack3_tt.npz"
    with pytest.raises(TableError, match=re.escape(f"{path}: table is missing")):
        Table.load("sg13_hv_nmos", CONDITION, tmp_path, stack=3)


@pytest.mark.parametrize("value", [np.str_("two"), np.nan, 2.5, 3, 1])
def test_garbled_stack_scalar_fails(tmp_path, value):
    with pytest.raises(TableError, match=re.escape(f"stack {value} does not match the 2 devices")):
        hand_table(tmp_path, (ROW_LOW, ROW_HIGH), "sg13_hv_nmos", stack=2, lengths=(2.0, 10.0), stored_stack=value)


def test_single_table_without_stack_scalar_fails(tmp_path):
    data = hand_data((ROW_LOW, ROW_HIGH))
    del data["stack"]
    path = tmp_path / f"{DEVICE}_{CONDITION}.npz"
    np.savez(path, **data)
    with pytest.raises(TableError, match=re.escape(f"{path}: array stack is missing")):
        Table.load(DEVICE, CONDITION, tmp_path)


def test_table_of_another_device_fails(tmp_path):
    data = hand_data((ROW_LOW, ROW_HIGH), device="sg13_hv_nmos")
    path = tmp_path / f"{DEVICE}_{CONDITION}.npz"
    np.savez(path, **data)
    with pytest.raises(TableError, match=re.escape(f"{path}: table is of device sg13_hv_nmos, not {DEVICE}")):
        Table.load(DEVICE, CONDITION, tmp_path)


@pytest.mark.parametrize("stack", [0, -2, 1.5, "2", True, None])
def test_bad_stack_request_fails(tmp_path, stack):
    with pytest.raises(TableError, match=re.escape(f"stack must be a whole number of 1 or more, got {stack!r}")):
        Table.load(DEVICE, CONDITION, tmp_path, stack=stack)


def test_unknown_device_fails(tmp_path):
    with pytest.raises(TableError, match="unknown device 'sg13_lv_nmos'"):
        Table.load("sg13_lv_nmos", CONDITION, tmp_path)
