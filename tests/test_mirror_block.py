import importlib.util
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rotip import checks, sizes, tech
from rotip.gmid import Table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "cells" / "mir_block"))
sys.path.insert(0, str(ROOT / "benches" / "mirror"))

import decks  # noqa: E402
import figures  # noqa: E402
import hand  # noqa: E402
import mir_cells  # noqa: E402

NAMES = list(mir_cells.CELLS)
MODELS = "libs.tech/ngspice/models"


def layout_module(cell, root=ROOT):
    loader = importlib.util.spec_from_file_location(f"{cell}_layout", root / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def elements(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def built(path):
    if not (ROOT / path).is_file():
        pytest.fail(f"{path} is not built; make test builds it first")
    return ROOT / path


def simulate(body, control, mismatch=False, seed=None):
    """stdout of one ngspice run at tt with the kit's hv models; a failed run fails the test."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    section = "mos_tt_mismatch" if mismatch else "mos_tt"
    deck = [f"* mirror block test", f".lib {kit / MODELS}/cornerMOShv.lib {section}", ".temp 27"]
    if seed is not None:
        deck.append(f".option seed={seed}")
    deck += [body, ".control", "set num_threads=1", control, ".endc", ".end"]
    folder = Path(os.environ.get("TMPDIR", "/tmp")) / f"rotip-mirror-{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        shutil.copyfile(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        environment = dict(os.environ, PDK="ihp-sg13g2", HOME=str(folder), OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in output.lower(), output[-2000:]
    return output


def printed(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


# generated views and lists

def test_generated_views_and_decks_are_current():
    assert mir_cells.write([]) == 0
    assert decks.main([]) == 0


def test_every_list_of_the_cells_agrees():
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^MIRROR_CELLS := (.*)$", makefile, re.M)[1].split() == NAMES
    config = tomllib.loads((ROOT / "signoff/mirror.toml").read_text())
    assert config["library"]["cells"] == NAMES
    geometry = next(bench for bench in config["bench"] if bench["name"] == "geometry")
    assert geometry["command"].split()[3:3 + len(NAMES)] == NAMES
    assert sorted((ROOT / "cells").glob("mir_*/layout.py")) == sorted(ROOT / "cells" / name / "layout.py"
                                                                       for name in NAMES)
    assert [(cell.kind, cell.ratio, cell.cascoded) for cell in mir_cells.CELLS.values()] == \
        [(kind, ratio, False) for kind in "np" for ratio in range(1, 8)] + \
        [(kind, ratio, True) for kind in "np" for ratio in (1, 4, 7)]


def test_unknown_cell_is_refused():
    with pytest.raises(mir_cells.MirrorError, match="no mirror cell 'mir_n8'"):
        mir_cells.build("mir_n8")


# sizes

def sizes_text(**changes):
    text = (ROOT / mir_cells.SIZES).read_text()
    for key, value in changes.items():
        table, name = key.split("__")
        pattern = rf"(\[{table}\][^[]*?)^{name} = .*\n"
        line = "" if value is None else f"{name} = {value}\n"
        text, count = re.subn(pattern, lambda match: match[1] + line, text, flags=re.M)
        assert count == 1, key
    return text


@pytest.mark.parametrize("changes, words", [
    ({"nmos__length_um": None}, "key nmos.length_um is missing"),
    ({"pmos_bias__width_um": None}, "key pmos_bias.width_um is missing"),
    ({"nmos__fingers": 6}, "key nmos.fingers is 6, but a unit is drawn as two halves"),
    ({"nmos__fingers": 2.5}, "key nmos.fingers must be a whole number"),
    ({"nmos__length_um": 10.01}, r"\[nmos\] sg13_hv_nmos: length 10.01 um is above the model range's 10 um"),
    ({"pmos__length_um": 0.39}, r"\[pmos\] sg13_hv_pmos: length 0.39 um is below the model range's 0.4 um"),
    ({"nmos__unit_width_um": 40.04}, r"finger width 10.01 um is above"),
    ({"nmos_cascode__width_um": 0.58}, r"\[nmos\] sg13_hv_nmos: finger width 0.29 um is below"),
    ({"pmos_bias__width_um": 0.29}, r"\[pmos\] sg13_hv_pmos: finger width 0.29 um is below"),
    ({"nmos__current_ua": '"thirty"'}, "key nmos.current_ua is not a number"),
])
def test_bad_sizes_stop_the_layout_and_write_nothing(tmp_path, capsys, changes, words):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text(**changes))
    cell = "mir_p7c" if any(key.startswith("pmos") for key in changes) else "mir_n7c"
    out = tmp_path / f"{cell}.gds"
    assert mir_cells.main(cell, layout_module(cell).build, ["--sizes", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert str(path) in error and re.search(words, error), error
    assert not out.exists()


def test_garbled_sizes_file_is_refused(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text("[nmos]\nunit_width_um = 8.0 um\n")
    assert mir_cells.main("mir_n1", layout_module("mir_n1").build, ["--sizes", str(path),
                                                                    "--out", str(tmp_path / "x.gds")]) == 1
    assert "cannot be read as TOML" in capsys.readouterr().err
    assert mir_cells.write(["--sizes", str(tmp_path / "none.toml")]) == 1
    assert "sizes file is missing" in capsys.readouterr().err


# schematics

@pytest.mark.parametrize("name", NAMES)
def test_netlist_ports_follow_the_symbol(name):
    pins = re.findall(r"^B 5 .*\{name=(\S+)", (ROOT / "cells" / name / f"{name}.sym").read_text(), re.M)
    assert pins == mir_cells.CELLS[name].ports
    lines = elements(built(f"build/netlist/{name}.spice"))
    assert lines[0] == [".subckt", name, *pins]
    assert lines[-1] == [".ends"]


@pytest.mark.parametrize("name", NAMES)
def test_schematic_devices_are_the_sizes_file(name):
    cell = mir_cells.CELLS[name]
    units = mir_cells.read_sizes(mir_cells.SIZES, cell.kind)
    bulk = cell.source
    found = {}
    for words in elements(built(f"build/netlist/{name}.spice"))[1:-1]:
        values = dict(word.split("=", 1) for word in words if "=" in word)
        key = (tuple(words[1:5]), words[5], float(values["w"].rstrip("u")), float(values["l"].rstrip("u")),
               int(values["ng"]), values["m"])
        found[key] = found.get(key, 0) + 1
    unit = (cell.device, units.width, units.length, units.fingers, "1")
    if cell.cascoded:
        cascode = (cell.device, units.cascode_width, units.cascode_length, units.cascode_fingers, "1")
        expected = {(("DIN", "IN", bulk, bulk), *unit): 1, (("DOUT", "IN", bulk, bulk), *unit): cell.ratio,
                    (("IN", "VC", "DIN", bulk), *cascode): 1, (("OUT", "VC", "DOUT", bulk), *cascode): cell.ratio,
                    (("VC", "VC", bulk, bulk), cell.device, units.bias_width, units.bias_length, 1, "1"): 1}
    else:
        expected = {(("IN", "IN", bulk, bulk), *unit): 1, (("OUT", "IN", bulk, bulk), *unit): cell.ratio}
    assert found == expected


# layouts

def geometry_figures():
    result = subprocess.run(
        [sys.executable, "-m", "rotip.checks", *NAMES, "--netlist", "build/netlist/{cell}.spice"],
        cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


def test_every_branch_of_every_cell_is_centred_in_the_gds(kit):
    for name in NAMES:
        built(f"build/gds/{name}.gds")
    found = geometry_figures()
    assert found["ring_defects"] == 0
    branches = {name: value for name, value in found.items() if name.startswith("mirror_mir_")}
    assert len(branches) == 2 * len(NAMES)
    assert set(branches.values()) == {0.0}
    assert found["mirror_offset_nm"] == 0.0


@pytest.mark.parametrize("name", ["mir_n3", "mir_p7c"])
def test_drawn_cell_matches_its_table_entry(kit, name):
    layout, top, mirror = layout_module(name).build()
    cell = mir_cells.CELLS[name]
    assert top.name == name
    assert len(mirror.patterns) == cell.rows
    assert mirror.halves and mirror.offsets == {net: (0, 0) for net, _ in cell.branches}
    units = mir_cells.read_sizes(mir_cells.SIZES, cell.kind)
    assert mirror.offsets and mirror.gate_area_um2 >= (cell.ratio + 1) * units.width * units.length


def test_ring_fault_opens_the_well_ring_of_mir_p7c(kit, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells" / "mir_block", copy / "cells" / "mir_block",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "cells" / "mir_p7c").mkdir(parents=True)
    shutil.copyfile(ROOT / "cells/mir_p7c/layout.py", copy / "cells/mir_p7c/layout.py")
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/ring_segment_mirror.patch")], cwd=copy,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / "tests/faults/ring_segment_mirror.patch").read_text()
    assert text.startswith("Deliberate test bug") and "n+ well ring of mir_p7c" in text.splitlines()[1]

    counts = {}
    for label, root in (("clean", ROOT), ("broken", copy)):
        out = tmp_path / f"{label}.gds"
        layout, top, _ = layout_module("mir_p7c", root).build(ROOT / mir_cells.SIZES)
        layout.write(str(out))
        found = checks.measure(out, "mir_p7c", "VSS", [], checks.pmos_bulks("build/netlist/mir_p7c.spice", "mir_p7c"),
                               ports=checks.schematic_ports("build/netlist/mir_p7c.spice", "mir_p7c"))
        counts[label] = (found.ring_defects, found.notes)
    assert counts["clean"] == (0, [])
    assert counts["broken"][0] == 1 and "n-well" in counts["broken"][1][0] and "1 gap" in counts["broken"][1][0]


# hand calculation

def test_kit_coefficients_are_read_from_the_mismatch_file(kit):
    found = hand.coefficients()
    assert found["sg13_hv_nmos"] == hand.Coefficients(7.0, 0.5, 0.003, 0.003)
    assert found["sg13_hv_pmos"] == hand.Coefficients(4.5, 0.4, 0.003, 0.003)


@pytest.mark.parametrize("text, words", [
    (".param sg13g2_hv_nmos_delvto_mm = 0.007\n", "no sg13g2_hv_nmos_factuo_mm"),
    ((CASES / "mirror_mismatch.lib").read_text().replace("0.0045", "4.5 mV"), "is not a number"),
    ((CASES / "mirror_mismatch.lib").read_text().replace("= 0.0045", "= -0.0045"), "must be positive"),
])
def test_garbled_mismatch_file_is_refused(tmp_path, text, words):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(hand.HandError, match=words):
        hand.coefficients(path)
    with pytest.raises(hand.HandError, match="no such mismatch file"):
        hand.coefficients(tmp_path / "none.lib")
    assert hand.coefficients(CASES / "mirror_mismatch.lib")["sg13_hv_pmos"].threshold_mv_um == 4.5


def test_unit_sigma_by_hand():
    # 7 mV um at gm/ID 3 is 2.1 % um and 0.5 % um of mobility over 100 um2, 3 nm edges on 4 fingers of 2.5 um
    kit = hand.Coefficients(7.0, 0.5, 0.003, 0.003)
    expected = math.sqrt((2.1 ** 2 + 0.5 ** 2) / 100 + (0.3 / 2.5) ** 2 / 4 + 0.03 ** 2 / 4)
    assert hand.unit_sigma_pct(kit, 3.0, 10.0, 10.0, 4) == pytest.approx(expected, rel=1e-12)
    assert hand.unit_sigma_pct(kit, 3.0, 10.0, 10.0, 4) > hand.unit_sigma_pct(kit, 3.0, 10.0, 10.0, 1)
    assert hand.ratio_sigma_pct(0.2, 1) == pytest.approx(0.2 * math.sqrt(2))
    assert hand.ratio_sigma_pct(0.2, 7) == pytest.approx(0.2 * math.sqrt(8 / 7))
    with pytest.raises(hand.HandError, match="a ratio is 1 or more, got 0.99"):
        hand.ratio_sigma_pct(0.2, 0.99)
    with pytest.raises(hand.HandError, match="gm/ID must be positive"):
        hand.unit_sigma_pct(kit, 0, 10.0, 10.0)


def copies(name, count, current_ua, hold):
    """count instances of a plain mirror cell's schematic, each fed and held on its own."""
    # the LVS netlist names the kit's subcircuit devices M, which ngspice wants as X
    netlist = re.sub(r"^M(\S+ .* sg13_hv_)", r"X\1", built(f"build/netlist/{name}.spice").read_text(), flags=re.M)
    lines = [netlist, "vsupply vdd 0 dc 3.3"]
    for index in range(count):
        if name.startswith("mir_n"):
            lines += [f"iin{index} vdd in{index} dc {current_ua}u", f"vout{index} out{index} 0 dc {hold}",
                      f"x{index} in{index} out{index} 0 {name}"]
        else:
            lines += [f"iin{index} in{index} 0 dc {current_ua}u", f"vout{index} out{index} vdd dc -{hold}",
                      f"x{index} in{index} out{index} vdd 0 {name}"]
    return "\n".join(lines)


@pytest.mark.parametrize("name, count", [("mir_n1", 120), ("mir_p4", 80)])
def test_hand_sigma_against_a_fresh_monte_carlo(kit, name, count):
    # every instance draws its own mismatch, so one operating point holds count samples
    cell = mir_cells.CELLS[name]
    units = mir_cells.read_sizes(mir_cells.SIZES, cell.kind)
    drawn = cell.ratio * units.current_ua * 1e-6
    control = "op\n" + "\n".join(f"let v{index} = abs(i(vout{index}))" for index in range(count)) + \
        "\n" + "\n".join(f'echo "ratio{index} = $&v{index}"' for index in range(count))
    found = printed(simulate(copies(name, count, units.current_ua, 1.65), control, mismatch=True, seed=11))
    errors = [100 * (found[f"ratio{index}"] / drawn - 1) for index in range(count)]
    sampled = statistics.stdev(errors)

    # the schematic draws each device whole, so its edges count once
    table = Table.load(cell.device, "tt")
    state = table.at_density(units.length, units.current_ua * 1e-6 / units.width)
    unit = hand.unit_sigma_pct(hand.coefficients()[cell.device], state["gm_id"], units.width, units.length, 1)
    expected = hand.ratio_sigma_pct(unit, cell.ratio)
    print(f"{name}: {count} samples give sigma {sampled:.3f} %, by hand {expected:.3f} %")
    assert sampled == pytest.approx(expected, rel=0.25)


def test_plain_output_resistance_against_a_simulation(kit):
    units = mir_cells.read_sizes(mir_cells.SIZES, "n")
    body = copies("mir_n4", 1, units.current_ua, 1.65).replace("vout0 out0 0 dc 1.65", "vout0 out0 0 dc 1.65 ac 1")
    found = printed(simulate(body, 'ac lin 1 1 1\nlet rout = 1e-6 / abs(real(i(vout0)))\necho "rout = $&rout"'))
    table = Table.load("sg13_hv_nmos", "tt")
    state = table.at_density(units.length, units.current_ua * 1e-6 / units.width)
    expected = hand.plain_rout_mohm(state["gds_id"], units.current_ua, 4)
    print(f"mir_n4: {found['rout']:.3f} Mohm simulated, {expected:.3f} Mohm by hand")
    assert found["rout"] == pytest.approx(expected, rel=0.3)


def test_cascoded_output_resistance_against_a_simulation(kit):
    # both devices as the tables hold them: 1.65 V across each, the cascode gate swept until the mirror
    # device's drain reaches 1.65 V, and the cascode's bulk on its source, as the tables have no body effect
    units = mir_cells.read_sizes(mir_cells.SIZES, "n")
    unit = f"w={units.width}u l={units.length}u ng={units.fingers}"
    cascode = f"w={units.cascode_width}u l={units.cascode_length}u ng={units.cascode_fingers}"
    body = "\n".join([
        "vsupply vdd 0 dc 3.3", f"iin vdd in dc {units.current_ua}u",
        f"xd in in 0 0 sg13_hv_nmos {unit}", f"xm drain in 0 0 sg13_hv_nmos {unit}",
        f"xc out gate drain drain sg13_hv_nmos {cascode}", "vgate gate 0 dc 2.7", "vout out 0 dc 3.3 ac 1"])
    control = "\n".join([
        "dc vgate 2.0 3.3 0.005", "meas dc gate_v when v(drain)=1.65", "alter vgate dc = gate_v", "op",
        'echo "drain_v = $&v(drain)"', "ac lin 1 1 1", "let rout = 1e-6 / abs(real(i(vout)))", 'echo "rout = $&rout"'])
    found = printed(simulate(body, control))
    assert found["drain_v"] == pytest.approx(1.65, abs=0.01)
    table = Table.load("sg13_hv_nmos", "tt")
    mirror = table.at_density(units.length, units.current_ua * 1e-6 / units.width)
    cascode_state = table.at_density(units.cascode_length, units.current_ua * 1e-6 / units.cascode_width)
    expected = hand.cascoded_rout_mohm(mirror["gds_id"], cascode_state["gm_id"], cascode_state["gds_id"],
                                       units.current_ua, 1)
    print(f"cascoded 1:1: {found['rout']:.1f} Mohm simulated, {expected:.1f} Mohm by hand")
    assert found["rout"] == pytest.approx(expected, rel=0.3)


def test_hand_figures_of_every_cell(kit):
    found = hand.every_cell()
    assert list(found) == [name for kind in "np" for name, cell in mir_cells.CELLS.items() if cell.kind == kind]
    for name, cell in mir_cells.CELLS.items():
        assert found[name].sigma_pct == pytest.approx(
            found[name].unit_sigma_pct * math.sqrt(1 + 1 / cell.ratio), rel=1e-12)
    assert found["mir_n7"].rout_mohm == pytest.approx(found["mir_n1"].rout_mohm / 7, rel=1e-9)
    assert found["mir_n1c"].rout_mohm > 50 * found["mir_n1"].rout_mohm


# deck logic

@pytest.mark.parametrize("values, expected", [
    ((0.3, -0.5), -0.5), ((-0.5, 0.3), -0.5), ((0.5, -0.3), 0.5), ((-0.3, 0.5), 0.5), ((0.4, -0.4), 0.4),
])
def test_worst_of_the_deck_in_both_orders(kit, values, expected):
    names = [f"error{index}" for index in range(len(values))]
    control = "\n".join([f"let {name} = {value}" for name, value in zip(names, values)]
                        + decks.worst_lines(names, "worst") + ['echo "worst = $&worst"'])
    assert printed(simulate("v1 1 0 1\nr1 1 0 1", "op\n" + control))["worst"] == expected


@pytest.mark.parametrize("values, expected", [((0.7, 0.8), 0.8), ((0.8, 0.7), 0.8), ((0.55, 0.55), 0.55)])
def test_greatest_of_the_deck_in_both_orders(kit, values, expected):
    names = [f"volts{index}" for index in range(len(values))]
    control = "\n".join([f"let {name} = {value}" for name, value in zip(names, values)]
                        + decks.greatest_lines(names, "most") + ['echo "most = $&most"'])
    assert printed(simulate("v1 1 0 1\nr1 1 0 1", "op\n" + control))["most"] == expected


def test_ratio_deck_prints_every_cell_once():
    deck = decks.ratio_deck(mir_cells.SIZES)
    assert deck.splitlines()[0].startswith("mirror block:")
    assert "{vdd}" in deck
    for name in NAMES:
        assert deck.count(f'echo "ratio_error_{name}_pct = ') == 1
        assert deck.count(f'echo "rout_{name}_mohm = ') == 1
        assert re.search(rf"^x{name} .* {name}$", deck, re.M)
    assert deck.count('echo "ratio_error_pct = ') == 1


def test_deck_currents_are_the_sizes_file():
    deck = decks.ratio_deck(mir_cells.SIZES)
    for kind in "np":
        current = mir_cells.read_sizes(mir_cells.SIZES, kind).current_ua
        assert re.search(rf"^iin_mir_{kind}7c \S+ \S+ dc {current:g}u$", deck, re.M)
        assert re.search(rf"^ibias_mir_{kind}7c \S+ \S+ dc {current:g}u$", deck, re.M)
        drawn = 7 * current * 1e-6
        assert f"let error_mir_{kind}7 = 100 * (-i(vout_mir_{kind}7) / {drawn:.6g} - 1)" in deck


def test_compliance_of_one_mirror_against_single_points(kit):
    # the deck's measure on mir_n4, against the output current just above and below it
    units = mir_cells.read_sizes(mir_cells.SIZES, "n")
    body = copies("mir_n4", 1, units.current_ua, 1.65).replace("vout0 out0 0 dc 1.65", "vout0 out0 hold 0\nvhold hold 0 1.65")
    control = "\n".join([
        "dc vhold 0 1.65 0.02", "let current = -i(vout0)", "let held = current[length(current) - 1]",
        "meas dc compliance_v when current=0.99*held cross=last", 'echo "held = $&held"'])
    found = printed(simulate(body, control))
    for offset, inside in ((0.02, True), (-0.02, False)):
        point = printed(simulate(body.replace("vhold hold 0 1.65", f"vhold hold 0 {found['compliance_v'] + offset}"),
                                 'op\nlet current = -i(vout0)\necho "current = $&current"'))
        assert (point["current"] >= 0.99 * found["held"]) == inside, (offset, point, found)


# figures of the run

def write_log(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))


def test_run_log_is_read_and_bad_lines_refused(tmp_path):
    assert figures.read_log(CASES / "mirror_run_log.txt") == {"ratio_error_pct": -0.25,
                                                          "ratio_error_mir_n1_pct": 0.125,
                                                          "compliance_mir_n1_v": 0.708}
    for text, words in (("a = 1\na = 2\n", "a is printed twice"), ("a = 1x\n", "is not a number"),
                        ("a = nan\n", "is not a finite number")):
        path = tmp_path / "run.log"
        path.write_text(text)
        with pytest.raises(figures.FiguresError, match=words):
            figures.read_log(path)
    with pytest.raises(figures.FiguresError, match="no such run log"):
        figures.read_log(tmp_path / "none.log")


def test_spread_and_worst_by_hand():
    mean, sigma, low, high = figures.spread([1.0, 2.0, 3.0, 4.0])
    assert (mean, sigma) == (2.5, pytest.approx(math.sqrt(5 / 3)))
    assert (low, high) == (pytest.approx(2.5 - 3 * math.sqrt(5 / 3)), pytest.approx(2.5 + 3 * math.sqrt(5 / 3)))
    with pytest.raises(figures.FiguresError, match="2 samples or more"):
        figures.spread([1.0])


def fake_run(tmp_path, count=figures.SAMPLES, verdict="PASS", compliance=(0.7, 0.8, 0.6)):
    """A run folder with count samples whose worst error is 0.1 times the sample number, alternating in sign.

    Every cell's own error is a tenth of the worst, its output resistance 5 Mohm, its
    cascode drain 0.9 V and its compliance one value a corner.
    """
    run = tmp_path / "run"
    errors = [(-1) ** index * 0.1 * index for index in range(1, count + 1)]
    for index, error in enumerate(errors, 1):
        write_log(run / f"spec/mirror/tt_sample_{index}/run.log",
                  {"ratio_error_pct": error, **{f"ratio_error_{name}_pct": error / 10 for name in NAMES}})
    for corner, volts in zip(figures.CORNERS, compliance):
        write_log(run / f"spec/mirror/{corner}/run.log",
                  {"ratio_error_pct": 0.1, **{f"ratio_error_{name}_pct": 0.01 for name in NAMES},
                   **{f"rout_{name}_mohm": 5.0 for name in NAMES},
                   **{f"vds_{name}_v": 0.9 for name, cell in mir_cells.CELLS.items() if cell.cascoded}})
        write_log(run / f"spec/compliance/{corner}/run.log",
                  {"plain_v": volts, **{f"compliance_{name}_v": volts for name in NAMES}})
    low, high = figures.spread(errors)[2:] if count > 1 else (0, 0)
    (run / "spec/values.csv").write_text((CASES / "mirror_values.csv").read_text().format(low=low, high=high))
    areas = ", ".join(f'"{name}.area_um2": 100.0' for name in NAMES)
    (run / "report.json").write_text(f'{{"verdict": "{verdict}", "figures": {{{areas}}}}}')
    return run


def test_run_figures_must_be_of_the_judged_run(tmp_path):
    areas, corners, compliance, samples, bounds = figures.read_run(fake_run(tmp_path))
    assert len(samples) == 40 and areas["mir_p7c"] == 100.0
    errors = [(-1) ** index * 0.1 * index for index in range(1, 41)]
    assert bounds == (pytest.approx(figures.spread(errors)[2]), pytest.approx(figures.spread(errors)[3]))

    run = fake_run(tmp_path / "other")
    (run / "spec/values.csv").write_text((CASES / "mirror_values.csv").read_text().format(low=-1.0, high=1.0))
    with pytest.raises(figures.FiguresError, match="the logs are not of that run"):
        figures.read_run(run)
    with pytest.raises(figures.FiguresError, match="39 sample runs, not the 40"):
        figures.read_run(fake_run(tmp_path / "short", count=39))
    with pytest.raises(figures.FiguresError, match="the run ended FAIL"):
        figures.read_run(fake_run(tmp_path / "failed", verdict="FAIL"))
    with pytest.raises(figures.FiguresError, match="no report"):
        figures.read_run(tmp_path / "nothing")


@pytest.mark.parametrize("compliance", [(0.7, 0.8, 0.6), (0.6, 0.7, 0.8), (0.8, 0.6, 0.7)])
def test_cell_table_takes_the_least_and_greatest_compliance_in_any_order(kit, tmp_path, compliance):
    areas, corners, volts, samples, _ = figures.read_run(fake_run(tmp_path, compliance=compliance))
    expected = hand.every_cell()
    lines = figures.cells_table(areas, corners, volts, samples, expected)
    row = lines.index("   * - mir_n4")
    # each cell's error is a tenth of the worst: 40 samples of +-0.01 i, mean 0.005, sigma 0.2382
    cell_errors = [(-1) ** index * 0.01 * index for index in range(1, 41)]
    mean, sigma = statistics.fmean(cell_errors), statistics.stdev(cell_errors)
    assert (round(mean, 6), round(sigma, 4)) == (0.005, 0.2382)
    assert lines[row + 1:row + 9] == [
        "     - 100", "     - +0.010", "     - +0.010", "     - +0.010", f"     - +0.005, {sigma:.3f}",
        f"     - {mean - 3 * sigma:+.2f} to {mean + 3 * sigma:+.2f}", f"     - {expected['mir_n4'].sigma_pct:.3f}",
        "     - 0.60 to 0.80"]
    table = figures.rout_table(corners, expected)
    row = table.index("   * - mir_p7c")
    assert table[row + 1:row + 4] == ["     - 5", f"     - {expected['mir_p7c'].rout_mohm:.4g}", "     - 0.90"]


def test_missing_cell_figure_is_refused(kit, tmp_path):
    run = fake_run(tmp_path)
    write_log(run / "spec/compliance/ss_hot/run.log", {"plain_v": 0.7})
    areas, corners, volts, samples, _ = figures.read_run(run)
    with pytest.raises(figures.FiguresError, match="mir_n1 at ss_hot: no figure compliance_mir_n1_v"):
        figures.cells_table(areas, corners, volts, samples, hand.every_cell())
