import os
import re
import subprocess
from pathlib import Path

import pytest

from rotip import rppd, sizes

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path("libs.tech/ngspice/models")

# the kit's rppd at the typical corner: sheet resistance, end resistance rzspec / w at each
# end, and the body widened by 6 nm in the subcircuit and by xw = 6 nm again in r3_cmc
SHEET_OHM = 260.0
END_OHM_UM = 35.0
WIDENING_UM = 0.006 + 0.006


def extracted(cell, kit):
    """The cell as signoff extracts it, from the built layout and netlist."""
    for path in (ROOT / f"build/gds/{cell}.gds", ROOT / f"build/netlist/{cell}.spice"):
        if not path.is_file():
            pytest.fail(f"{path} is not built; make test builds it first")
    result = subprocess.run(["signoff", "extract", "signoff/preamp.toml", cell], cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()


def units_of(netlist):
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 4 and words[0].upper().startswith("X") and words[4] == "rppd":
            values = dict(word.split("=") for word in words[5:] if "=" in word)
            found.append((words[1], words[2], float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))))
    return found


def test_kit_parameters_of_the_hand_calculation(kit):
    models = Path(kit) / "ihp-sg13g2" / MODELS
    library = (models / "resistors_mod.lib").read_text()
    corners = (models / "cornerRES.lib").read_text()
    assert "weff=w+0.006e-6" in library and "+xw=0.006" in library and "+rzspec=35e-6" in library
    assert "+rc=rz" in library and "+rz=rzspec/w-(postsim>0)*rqrc/w" in library
    typical = corners[corners.index(".LIB res_typ\n"):corners.index(".ENDL res_typ\n")]
    assert re.search(r"rsh_rppd\s*=\s*260\.0", typical)


def test_extracted_unit_against_a_hand_calculation(kit):
    table = sizes.load(ROOT / "cells/preamp/sizes.toml")
    units = units_of(extracted("feedback", kit))
    # 39 + 4 units and a dummy at each end of the row
    assert len(units) == 45
    widths = {width for _, _, width, _ in units}
    lengths = {length for _, _, _, length in units}
    assert widths == {table["divider"]["unit_width_um"]} and lengths == {table["divider"]["unit_length_um"]}

    width, length = widths.pop(), lengths.pop()
    hand = SHEET_OHM * length / (width + WIDENING_UM) + 2 * END_OHM_UM / width
    # 260 x 17.13 / 2.262 + 70 / 2.25 = 1968.97 + 31.11 ohm
    assert hand == pytest.approx(2000.1, abs=0.1)
    assert rppd.resistance(width, length) == pytest.approx(hand, rel=0.01)
    assert hand == pytest.approx(table["divider"]["unit_ohm"], rel=0.01)


def test_dummies_are_shorted_to_vss(kit):
    units = units_of(extracted("feedback", kit))
    assert sum(1 for plus, minus, _, _ in units if plus == minus == "VSS") == 2


@pytest.mark.parametrize("cell", ["feedback", "compensation"])
def test_stale_or_short_sizes_stop_the_layout(kit, tmp_path, capsys, cell):
    import importlib.util

    loader = importlib.util.spec_from_file_location(f"{cell}_layout", ROOT / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    text = (ROOT / "cells/preamp/sizes.toml").read_text()
    out = tmp_path / f"{cell}.gds"

    stale = tmp_path / "stale.toml"
    stale.write_text(text.replace("unit_length_um = 17.130", "unit_length_um = 17.300"))
    assert module.main(["--sizes", str(stale), "--out", str(out)]) == 1
    assert "solves to 17.13 um" in capsys.readouterr().err

    short = tmp_path / "short.toml"
    short.write_text(text.replace("unit_ohm = 2000.0\n", ""))
    assert module.main(["--sizes", str(short), "--out", str(out)]) == 1
    assert "key divider.unit_ohm is missing" in capsys.readouterr().err
    assert not out.exists()
