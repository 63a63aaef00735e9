import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "input_pairs"
SIZES = ROOT / "cells" / "preamp" / "sizes.toml"

DEVICES = {
    "MM1": ["Y", "INP", "SP", "SP"],
    "MM2": ["X", "INN", "SP", "SP"],
    "MM3": ["Y", "VREF", "SF", "SF"],
    "MM4": ["X", "FB", "SF", "SF"],
}


def run_netlist(folder, sizes=None):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    tcl = "set undo_type memory"
    if sizes is not None:
        tcl += f"; set sizes_file {{{sizes}}}"
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(ROOT / "xschemrc"),
        "--tcl", tcl,
        "-o", str(folder / "netlist"),
        str(CELL / "input_pairs.sch"),
    ]
    return subprocess.run(
        command, cwd=ROOT, env={**os.environ, "HOME": str(home)},
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("input_pairs")
    result = run_netlist(folder)
    assert result.returncode == 0, result.stderr
    text = (folder / "netlist" / "input_pairs.spice").read_text()
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_subckt_ports_follow_symbol(netlist):
    symbol = (CELL / "input_pairs.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+)", symbol, re.M)
    assert pins
    assert netlist[0] == [".subckt", "input_pairs", *pins]
    assert netlist[-1] == [".ends"]


def test_devices_match_sizes(netlist):
    sizes = tomllib.loads(SIZES.read_text())["input"]
    devices = {line[0]: line for line in netlist[1:-1]}
    assert devices.keys() == DEVICES.keys()

    for name, nets in DEVICES.items():
        line = devices[name]
        assert line[1:5] == nets
        assert line[5] == "sg13_hv_pmos"
        values = dict(token.split("=", 1) for token in line[6:])
        assert float(values["w"].removesuffix("u")) == sizes["width_um"]
        assert float(values["l"].removesuffix("u")) == sizes["length_um"]
        assert int(values["ng"]) == sizes["fingers"]
        assert values["m"] == "1"


@pytest.mark.parametrize("edit, key", [
    (lambda text: re.sub(r"^length_um\s*=.*\n", "", text, flags=re.M), "length_um"),
    (lambda text: re.sub(r"^width_um\s*=.*$", "width_um = 1000.0 um", text, flags=re.M), "width_um"),
], ids=["missing key", "garbled"])
def test_bad_sizes_stop_netlisting(tmp_path, edit, key):
    original = SIZES.read_text()
    broken = edit(original)
    assert broken != original
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(broken)

    result = run_netlist(tmp_path, sizes)
    assert result.returncode != 0
    message = [line for line in result.stderr.splitlines() if str(sizes) in line]
    assert message and key in message[0]
    assert not (tmp_path / "netlist" / "input_pairs.spice").exists()


def test_absent_sizes_stop_netlisting(tmp_path):
    sizes = tmp_path / "sizes.toml"
    result = run_netlist(tmp_path, sizes)
    assert result.returncode != 0
    assert re.search(rf"\[input\] \w+: {re.escape(str(sizes))}", result.stderr)
