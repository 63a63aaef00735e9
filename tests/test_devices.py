import os
import stat

import pytest

from rotip import devices, tech
from rotip.devices import DeviceError, DeviceSpec


def test_wrong_kit_is_named(kit, tmp_path):
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_root("nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        devices.build([DeviceSpec("sg13_hv_nmos", 1.0, 0.45)], tmp_path, kit="nokit")


def test_missing_kit_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="ihp-sg13g2"):
        tech.kit_root()


def test_unknown_device_is_named():
    with pytest.raises(DeviceError, match="sg13_lv_nokit"):
        DeviceSpec("sg13_lv_nokit", 1.0, 0.45)
    with pytest.raises(DeviceError, match="positive"):
        DeviceSpec("sg13_hv_nmos", 0.0, 0.45)


def stub_magic(folder, body):
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def test_missing_generator_output_is_named(kit, tmp_path, monkeypatch):
    bin_folder = stub_magic(tmp_path, "exit 0")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    spec = DeviceSpec("sg13_hv_nmos", 1.5, 0.45)
    with pytest.raises(DeviceError, match=spec.cell_name()) as error:
        devices.build([spec], tmp_path / "cache")
    assert "wrote no layout" in str(error.value)
    assert not devices.gds_path(spec, tmp_path / "cache").exists()


def test_failing_generator_is_reported(kit, tmp_path, monkeypatch):
    bin_folder = stub_magic(tmp_path, "exit 3")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(DeviceError, match="exited with 3"):
        devices.build([DeviceSpec("sg13_hv_nmos", 1.5, 0.45)], tmp_path / "cache")


def test_cache_is_keyed_by_parameters(kit, tmp_path):
    first = DeviceSpec("sg13_hv_nmos", 1.0, 0.45, 2)
    second = DeviceSpec("sg13_hv_nmos", 1.0, 0.45, 3)
    assert first.key() != second.key()
    assert first.key() == DeviceSpec("sg13_hv_nmos", 1.0, 0.45, 2).key()
    built = devices.build([first, second, first], tmp_path)
    assert sorted(path.name for path in built.values()) == sorted(
        [f"{first.cell_name()}.gds", f"{second.cell_name()}.gds"])
    scripts = list(tmp_path.glob("draw_*.tcl"))
    assert len(scripts) == 1
    stamp = built[first].stat().st_mtime_ns
    devices.build([first], tmp_path)
    assert built[first].stat().st_mtime_ns == stamp


def test_device_csv_names_generators(tmp_path):
    spec = DeviceSpec("sg13_hv_pmos", 25.0, 2.0, 42)
    path = tmp_path / "cell.devices.csv"
    devices.write_csv(path, [("pair_p/row0", spec)])
    lines = path.read_text().splitlines()
    assert lines[0] == "instance,device,w_um,l_um,nf,generator,cell"
    assert lines[1].startswith("pair_p/row0,sg13_hv_pmos,25.0,2.0,42,magic sg13g2::sg13_hv_pmos,")
