import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rotip import lut
from rotip.gmid import MODEL_RANGE

CASES = Path(__file__).resolve().parent / "cases"
DEVICE = "sg13_hv_nmos"
CONDITION = "tt"
LENGTHS = (1.0, 2.0)


@pytest.fixture(autouse=True)
def needs_kit(kit):
    return kit


def vectors():
    """A complete set of sweep vectors for DEVICE at CONDITION over LENGTHS."""
    vgs = lut.vgs_points(lut.CONDITIONS[CONDITION].vdd_v)
    result = {"v(v-sweep)": vgs.copy()}
    for index in range(len(LENGTHS)):
        for key in lut.OUTPUTS:
            result[f"@{lut.instance(DEVICE, index)}[{key}]"] = 1e-9 * np.exp(vgs)
    return result


def sweep_with(monkeypatch, folder, given):
    monkeypatch.setattr(lut, "run", lambda netlist, where: given)
    return lut.sweep(DEVICE, CONDITION, LENGTHS, folder)


def vector(index, key):
    return f"@{lut.instance(DEVICE, index)}[{key}]"


def raw_name(folder):
    return re.escape(str(folder / f"{DEVICE}_{CONDITION}.raw"))


# ngspice runs

def test_ngspice_failure_names_netlist(tmp_path):
    folder = lut.prepare(tmp_path)
    shutil.copyfile(CASES / "lut_unknown_device.cir", folder / "bad.cir")
    with pytest.raises(lut.LutError, match=re.escape(f"{folder.resolve() / 'bad.cir'}: ngspice failed with code 1")):
        lut.run("bad.cir", folder)


def test_ngspice_not_runnable_fails(monkeypatch, tmp_path):
    def refuse(*args, **kwargs):
        raise lut.SpiceSimulatorError("no ngspice")

    monkeypatch.setattr(lut.NGspiceSimulator, "run", refuse)
    with pytest.raises(lut.LutError, match=r"deck\.cir: ngspice cannot be run \(no ngspice\)"):
        lut.run("deck.cir", tmp_path)


def test_missing_raw_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lut.NGspiceSimulator, "run", lambda *args, **kwargs: 0)
    with pytest.raises(lut.LutError, match=re.escape(f"{tmp_path.resolve() / 'deck.raw'}: ngspice wrote no raw file")):
        lut.run("deck.cir", tmp_path)


@pytest.mark.parametrize("case, message", [
    ("lut_garbled.raw", "cannot be read as a raw file"),
    ("lut_empty.raw", "raw file holds no vectors"),
])
def test_garbled_raw_file_fails(case, message):
    path = CASES / case
    with pytest.raises(lut.LutError, match=re.escape(f"{path}: {message}")):
        lut.traces(path)


def test_absent_raw_file_fails(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(lut.LutError, match=re.escape(f"{path}: cannot be read")):
        lut.traces(path)


def test_raw_file_without_sweep_vector_fails(monkeypatch, tmp_path):
    def copy_raw(netlist, *args, **kwargs):
        shutil.copyfile(CASES / "lut_no_sweep.raw", Path(netlist).with_suffix(".raw"))
        return 0

    monkeypatch.setattr(lut.NGspiceSimulator, "run", copy_raw)
    with pytest.raises(lut.LutError, match=raw_name(tmp_path) + r": vector v\(v-sweep\) is missing"):
        lut.sweep(DEVICE, CONDITION, LENGTHS, tmp_path)


# sweep vectors

def test_complete_vectors_make_a_table(monkeypatch, tmp_path):
    given = vectors()
    given[vector(0, "gm")] = -given[vector(0, "gm")]
    table = sweep_with(monkeypatch, tmp_path, given)
    assert table["id_w"].shape == (len(LENGTHS), len(given["v(v-sweep)"]))
    assert np.all(table["gm_id"][0] < 0)
    assert float(table["flicker_exponent"]) == pytest.approx(1.0)


@pytest.mark.parametrize("shift", [1e-5, -1e-5])
def test_shifted_sweep_axis_fails(monkeypatch, tmp_path, shift):
    given = vectors()
    given["v(v-sweep)"] = given["v(v-sweep)"] + shift
    with pytest.raises(lut.LutError, match=raw_name(tmp_path) + r": the sweep does not run over 0 to 3\.3 V"):
        sweep_with(monkeypatch, tmp_path, given)


def test_sweep_axis_one_point_short_fails(monkeypatch, tmp_path):
    given = vectors()
    given["v(v-sweep)"] = given["v(v-sweep)"][:-1]
    with pytest.raises(lut.LutError, match=raw_name(tmp_path) + r": the sweep does not run .* in 331 points"):
        sweep_with(monkeypatch, tmp_path, given)


def test_missing_vector_fails(monkeypatch, tmp_path):
    given = vectors()
    del given[vector(1, "sfl")]
    with pytest.raises(lut.LutError, match=raw_name(tmp_path) + re.escape(f": vector {vector(1, 'sfl')} is missing")):
        sweep_with(monkeypatch, tmp_path, given)


def test_vector_one_point_short_fails(monkeypatch, tmp_path):
    given = vectors()
    given[vector(0, "cgg")] = given[vector(0, "cgg")][:-1]
    with pytest.raises(lut.LutError, match=re.escape(f"vector {vector(0, 'cgg')} has 330 points, 331 expected")):
        sweep_with(monkeypatch, tmp_path, given)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_vector_fails(monkeypatch, tmp_path, value):
    given = vectors()
    given[vector(1, "gds")][5] = value
    with pytest.raises(lut.LutError, match=re.escape(f"vector {vector(1, 'gds')} has values that are not finite")):
        sweep_with(monkeypatch, tmp_path, given)


@pytest.mark.parametrize("key", ["ids", "sid", "sfl"])
def test_zero_current_or_noise_fails(monkeypatch, tmp_path, key):
    given = vectors()
    given[vector(1, key)][0] = 0.0
    with pytest.raises(lut.LutError, match=raw_name(tmp_path) + re.escape(f": vector {vector(1, key)} is not positive")):
        sweep_with(monkeypatch, tmp_path, given)


def test_least_positive_current_passes(monkeypatch, tmp_path):
    given = vectors()
    given[vector(1, "ids")][0] = np.finfo(float).tiny
    assert sweep_with(monkeypatch, tmp_path, given)["id_w"][1, 0] > 0


# flicker exponent of the model card

def kit_with(monkeypatch, tmp_path, case):
    (tmp_path / "models").mkdir()
    shutil.copyfile(CASES / case, tmp_path / "models" / "sg13g2_moshv_parm.lib")
    monkeypatch.setattr(lut, "models", lambda: tmp_path)
    return tmp_path / "models" / "sg13g2_moshv_parm.lib"


def test_efo_is_read_from_own_card(monkeypatch, tmp_path):
    kit_with(monkeypatch, tmp_path, "lut_no_efo.lib")
    assert lut.flicker_exponent("sg13_hv_nmos") == 1.0


def test_card_without_efo_fails(monkeypatch, tmp_path):
    path = kit_with(monkeypatch, tmp_path, "lut_no_efo.lib")
    with pytest.raises(lut.LutError, match=re.escape(f"{path}: no efo in the card of sg13g2_hv_pmos_psp")):
        lut.flicker_exponent("sg13_hv_pmos")


@pytest.mark.parametrize("device, text", [("sg13_hv_nmos", "-1.0"), ("sg13_hv_pmos", "1.1.5")])
def test_unusable_efo_fails(monkeypatch, tmp_path, device, text):
    path = kit_with(monkeypatch, tmp_path, "lut_garbled_efo.lib")
    with pytest.raises(lut.LutError, match=re.escape(f"{path}: efo {text} of")):
        lut.flicker_exponent(device)


def test_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lut, "models", lambda: tmp_path)
    with pytest.raises(lut.LutError, match=re.escape(f"{tmp_path / 'models' / 'sg13g2_moshv_parm.lib'}: model library")):
        lut.flicker_exponent("sg13_hv_pmos")


# build

@pytest.mark.parametrize("jobs", [0, -1])
def test_jobs_below_one_fail(tmp_path, jobs):
    with pytest.raises(lut.LutError, match=f"jobs must be at least 1, got {jobs}"):
        lut.build(tmp_path, jobs=jobs)


def fake_sweep(device, condition, lengths, folder, stack=1):
    return {"lengths_um": np.asarray(lengths), "stack": stack}


def test_one_job_builds(monkeypatch, tmp_path):
    monkeypatch.setattr(lut, "sweep", fake_sweep)
    paths = lut.build(tmp_path, jobs=1, devices=[DEVICE], conditions=["tt", "ss_hot"], lengths=LENGTHS, stacks=[1])
    assert [path.name for path in paths] == [f"{DEVICE}_tt.npz", f"{DEVICE}_ss_hot.npz"]


def test_default_build_writes_single_and_stack_tables(monkeypatch, tmp_path):
    monkeypatch.setattr(lut, "sweep", fake_sweep)
    paths = lut.build(tmp_path, jobs=2, conditions=["tt"])
    expected = [(device, stack) for device in lut.DEVICES for stack in (1, 2, 3, 4)]
    assert [path.name for path in paths] == [
        f"{device}_tt.npz" if stack == 1 else f"{device}_stack{stack}_tt.npz" for device, stack in expected]
    for (device, stack), path in zip(expected, paths):
        with np.load(path) as data:
            assert int(data["stack"]) == stack
            lengths = lut.DEVICES[device][1] if stack == 1 else lut.STACK_LENGTHS
            assert list(data["lengths_um"]) == list(lengths)


def test_table_lengths_lie_in_model_range():
    for device, (_, lengths) in lut.DEVICES.items():
        low, high = MODEL_RANGE[device]
        assert lengths[0] == low and lengths[-1] == high
        assert low <= lut.STACK_LENGTHS[0] and lut.STACK_LENGTHS[-1] == high
    assert list(lut.STACK_LENGTHS) == sorted(set(lut.STACK_LENGTHS))


@pytest.mark.parametrize("options, named", [
    ({"devices": ["sg13_lv_nmos"]}, "unknown device 'sg13_lv_nmos'"),
    ({"conditions": ["tt", "hot"]}, "unknown condition 'hot'"),
    ({"devices": []}, "at least one device"),
    ({"lengths": ()}, "at least one device, condition, stack count and length"),
    ({"stacks": []}, "at least one device, condition, stack count and length"),
    ({"stacks": [0]}, "a stack count must be a whole number of 1 or more, got 0"),
    ({"stacks": [2.0]}, "a stack count must be a whole number of 1 or more, got 2.0"),
    ({"devices": [DEVICE], "lengths": (0.44, 1.0)}, "sg13_hv_nmos: length 0.44 um is below the model range's 0.45 um"),
    ({"devices": ["sg13_hv_pmos"], "lengths": (0.39,)}, "sg13_hv_pmos: length 0.39 um is below the model range's 0.4 um"),
    ({"devices": [DEVICE], "lengths": (10.0, 10.01)}, "length 10.01 um is above the model range's 10 um"),
    ({"devices": [DEVICE], "stacks": [2], "lengths": (10.0, 20.0)}, "length 20 um is above the model range's 10 um"),
])
def test_bad_build_request_fails(tmp_path, options, named):
    with pytest.raises(lut.LutError, match=re.escape(named)):
        lut.build(tmp_path, jobs=1, **options)
    assert not list(tmp_path.glob("*.npz"))


def test_bounds_of_model_range_build(monkeypatch, tmp_path):
    monkeypatch.setattr(lut, "sweep", fake_sweep)
    paths = lut.build(tmp_path, jobs=1, devices=["sg13_hv_pmos"], conditions=["tt"], lengths=(0.40, 10.0), stacks=[1])
    assert [path.name for path in paths] == ["sg13_hv_pmos_tt.npz"]


def test_command_line_error_is_reported(tmp_path, capsys):
    assert lut.main(["--out", str(tmp_path), "--jobs", "0"]) == 1
    assert "lut: jobs must be at least 1, got 0" in capsys.readouterr().err
