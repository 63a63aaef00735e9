import os
import re
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "preamp"
PAIRS = ROOT / "cells" / "input_pairs"
SIZES = ROOT / "cells" / "preamp" / "sizes.toml"
CASE = ROOT / "tests" / "cases" / "preamp_devices.txt"

PORTS = ["VDD", "VSS", "INP", "INN", "VREF", "IBIAS", "OUT"]
MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "rppd", "cap_cmim"}
COUNTED = {
    ("bias", "tail_p"), ("bias", "tail_f"), ("bias", "second_load"), ("bias", "follower_source"),
    ("divider", "r1_units"), ("divider", "r2_units"), ("divider", "nulling_units"),
    ("miller", "units"),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+)", path.read_text(), re.M)


def micron(value):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", value)
    assert match, f"not a length: {value}"
    return float(match[1]) * SCALE.get(match[2], 1) * 1e6


def read_sizes():
    return tomllib.loads(SIZES.read_text())


def run_netlist(folder):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(ROOT / "xschemrc"),
        "--tcl", "set undo_type memory",
        "-o", str(folder / "netlist"),
        str(CELL / "preamp.sch"),
    ]
    return subprocess.run(
        command, cwd=ROOT, env={**os.environ, "HOME": str(home)},
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )


def read_subcircuits(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    subcircuits = {}
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            current = tokens[1]
            subcircuits[current] = {"header": tokens, "ports": tokens[2:], "lines": []}
        elif tokens[0].lower() == ".ends":
            current = None
        elif current is not None:
            subcircuits[current]["lines"].append(tokens)
    return subcircuits


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def element(tokens, subcircuits):
    letter = tokens[0][0].upper()
    if letter == "M":
        return {"name": tokens[0], "model": tokens[5], "nets": tokens[1:5], "values": parameters(tokens[6:])}
    if letter == "C":
        return {"name": tokens[0], "model": tokens[3], "nets": tokens[1:3], "values": parameters(tokens[4:])}
    if letter == "R":
        # the kit writes the model and the body as $[model] and $SUB=net
        body = [token[5:] for token in tokens if token.startswith("$SUB=")]
        model = [index for index, token in enumerate(tokens) if re.fullmatch(r"\$\[\w+\]", token)]
        assert len(body) == 1 and len(model) == 1, f"resistor without a kit model: {' '.join(tokens)}"
        return {"name": tokens[0], "model": tokens[model[0]][2:-1], "nets": [*tokens[1:3], body[0]],
                "values": parameters(tokens[model[0] + 1:])}
    if letter == "X":
        assert tokens[-1] in subcircuits, f"{tokens[0]} calls unknown subcircuit {tokens[-1]}"
        return {"name": tokens[0], "cell": tokens[-1], "nets": [token for token in tokens[1:-1] if "=" not in token]}
    raise AssertionError(f"unexpected element {' '.join(tokens)}")


def flatten(subcircuits, cell, nets=None, prefix=""):
    ports = subcircuits[cell]["ports"]
    mapping = dict(zip(ports, nets or ports))
    devices = []
    for tokens in subcircuits[cell]["lines"]:
        device = element(tokens, subcircuits)
        local = [mapping.get(net, prefix + net) for net in device["nets"]]
        if "cell" in device:
            assert len(local) == len(subcircuits[device["cell"]]["ports"]), f"{device['name']} pin count"
            devices += flatten(subcircuits, device["cell"], local, f"{prefix}{device['name']}.")
        else:
            devices.append({**device, "name": prefix + device["name"], "nets": local})
    return devices


def expand(bus):
    nets = []
    for part in bus.split(","):
        match = re.fullmatch(r"([\w.]+)\[(\d+):(\d+)\]", part)
        if match:
            first, last = int(match[2]), int(match[3])
            step = 1 if last >= first else -1
            nets += [f"{match[1]}[{index}]" for index in range(first, last + step, step)]
        else:
            nets.append(part)
    return nets


def read_case(sizes):
    rows = []
    for number, line in enumerate(CASE.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        table, units, model, *terminals = fields
        assert table in sizes, f"{CASE.name}:{number}: no [{table}] in sizes.toml"
        if units.isdigit():
            counted, count = None, int(units)
        else:
            counted = tuple(units.split("."))
            count = sizes[counted[0]][counted[1]]

        buses = [expand(terminal) for terminal in terminals]
        width = max(len(bus) for bus in buses)
        assert all(len(bus) in (1, width) for bus in buses), f"{CASE.name}:{number}: bus widths differ"
        if width > 1:
            assert width == count, f"{CASE.name}:{number}: {width} bus bits for {count} units"
        devices = [[bus[index] if len(bus) > 1 else bus[0] for bus in buses] for index in range(count)]
        rows.append({"table": table, "counted": counted, "model": model, "devices": devices})
    return rows


def key(model, nets):
    return (model, tuple(sorted(nets)))


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    folder = tmp_path_factory.mktemp("preamp")
    result = run_netlist(folder)
    assert result.returncode == 0, result.stderr
    return (folder / "netlist" / "preamp.spice").read_text()


@pytest.fixture(scope="module")
def subcircuits(text):
    return read_subcircuits(text)


@pytest.fixture(scope="module")
def devices(subcircuits):
    return flatten(subcircuits, "preamp")


@pytest.fixture(scope="module")
def case():
    return read_case(read_sizes())


def test_subckt_ports_follow_symbol(text, subcircuits):
    pins = symbol_pins(CELL / "preamp.sym")
    assert pins == PORTS
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt preamp "))
    assert header.split() == [".subckt", "preamp", *pins]

    assert "input_pairs" in subcircuits
    assert subcircuits["input_pairs"]["ports"] == symbol_pins(PAIRS / "input_pairs.sym")


def test_devices_match_sizes(devices, case):
    sizes = read_sizes()
    tables = {}
    for row in case:
        for nets in row["devices"]:
            tables.setdefault(key(row["model"], nets), set()).add(row["table"])
    assert all(len(names) == 1 for names in tables.values())

    for device in devices:
        names = tables.get(key(device["model"], device["nets"]))
        assert names, f"{device['name']} is not in {CASE.name}"
        table = sizes[next(iter(names))]
        values = device["values"]
        if device["model"] == "rppd":
            assert micron(values["w"]) == pytest.approx(table["unit_width_um"]), device["name"]
            assert micron(values["l"]) == pytest.approx(table["unit_length_um"]), device["name"]
            assert values["b"] == "0", device["name"]
        elif device["model"] == "cap_cmim":
            assert micron(values["w"]) == pytest.approx(table["unit_um"]), device["name"]
            assert micron(values["l"]) == pytest.approx(table["unit_um"]), device["name"]
        else:
            assert micron(values["w"]) == pytest.approx(table["width_um"]), device["name"]
            assert micron(values["l"]) == pytest.approx(table["length_um"]), device["name"]
            # the finger count of a device outside the input pairs is its cell's layout choice
            if "fingers" in table:
                assert int(values["ng"]) == table["fingers"], device["name"]
            else:
                assert int(values["ng"]) >= 1, device["name"]


def test_unit_counts_follow_sizes(devices, case):
    sizes = read_sizes()
    found = Counter(key(device["model"], device["nets"]) for device in devices)
    counted = {row["counted"] for row in case if row["counted"]}
    assert counted == COUNTED

    for row in case:
        if row["counted"] is None:
            continue
        table, name = row["counted"]
        keys = {key(row["model"], nets) for nets in row["devices"]}
        assert sum(found[each] for each in keys) == sizes[table][name], f"[{table}] {name}"


def test_circuit_is_reference(devices, case):
    assert {device["model"] for device in devices} <= MODELS
    built = Counter(key(device["model"], device["nets"]) for device in devices)
    expected = Counter(key(row["model"], nets) for row in case for nets in row["devices"])
    assert built - expected == Counter(), "devices not in the reference"
    assert expected - built == Counter(), "reference devices missing"


def test_no_multiplier(text, subcircuits):
    multipliers = re.findall(r"\bm=(\S+)", text, re.I)
    assert multipliers
    assert set(multipliers) == {"1"}

    cells = ["input_pairs", "nmos_load", "pmos_bias", "follower", "feedback", "compensation"]
    calls = [tokens for tokens in subcircuits["preamp"]["lines"] if tokens[0].upper().startswith("X")]
    assert sorted(tokens[-1] for tokens in calls) == sorted(cells)
    assert not [token for tokens in calls for token in tokens if "=" in token]
