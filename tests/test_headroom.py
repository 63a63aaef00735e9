import os
import subprocess

import pytest

from rotip import gmid, sizes


@pytest.fixture(scope="module")
def table():
    result = subprocess.run(["bash", "benches/input_pairs/run_headroom.sh"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    rows = {}
    lines = result.stdout.splitlines()
    names = lines[0].split()[1:]
    for line in lines[1:]:
        words = line.split()
        rows[words[0]] = dict(zip(names, words[1:]))
    return rows


@pytest.mark.parametrize("condition", ["tt", "ss_hot", "ss_cold"])
def test_source_gate_voltage_against_the_tables(table, condition):
    # the same input device at 12 uA, read from the gm/ID tables of a 10 um device
    device = sizes.load("cells/preamp/sizes.toml")["input"]
    lut = gmid.Table.load("sg13_hv_pmos", condition, "build/lut")
    expected = lut.at_density(device["length_um"], 12e-6 / device["width_um"])["vgs_v"]
    assert float(table["vsg_source_bulk_v"][condition]) == pytest.approx(expected, rel=0.02)


def test_body_effect_has_its_sense(table):
    for condition in ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"):
        tied = float(table["headroom_source_bulk_v"][condition])
        well = float(table["headroom_vdd_bulk_v"][condition])
        assert tied > well + 0.2


def test_unreadable_sizes_stop_the_bench(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[input\n")
    result = subprocess.run(["bash", "benches/input_pairs/run_headroom.sh"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env={**os.environ, "SIZES": str(garbled)})
    assert result.returncode != 0
    assert str(garbled) in result.stderr
