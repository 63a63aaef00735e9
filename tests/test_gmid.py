import math
import re

import numpy as np
import pytest

from rotip import lut
from rotip.gmid import Table, TableError, thermal_voltage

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
    assert table.flicker_exponent > 1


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
