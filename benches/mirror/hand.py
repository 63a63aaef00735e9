"""Ratio sigma and output resistance of the mirror cells by hand, from the kit's mismatch coefficients and the gm/ID tables."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells" / "mir_block"))

import mir_cells  # noqa: E402
from rotip import sizes, tech  # noqa: E402
from rotip.gmid import Table, TableError  # noqa: E402

MISMATCH = Path("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")
KIT_NAMES = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}
PARAMETERS = ("delvto", "factuo", "dw", "dl")


class HandError(RuntimeError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """Per-instance sigmas of the kit: threshold in mV um, mobility in % um, width and length edges in um."""
    threshold_mv_um: float
    mobility_pct_um: float
    width_um: float
    length_um: float


def coefficients(path=None):
    """{device: Coefficients} read from the kit's hv mismatch parameters."""
    path = Path(path) if path else tech.kit_root() / MISMATCH
    if not path.is_file():
        raise HandError(f"{path}: no such mismatch file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.*?)\s*$", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise HandError(f"{path}: {match[1]} = {match[2]} is not a number") from None
    found = {}
    for device, prefix in KIT_NAMES.items():
        names = [f"{prefix}_{parameter}_mm" for parameter in PARAMETERS]
        missing = [name for name in names if name not in values]
        if missing:
            raise HandError(f"{path}: no {', '.join(missing)}")
        if not all(values[name] > 0 for name in names):
            raise HandError(f"{path}: the mismatch parameters of {device} must be positive")
        # the kit divides each by sqrt(w l) in um2; dw and dl are in metres
        threshold, mobility, width, length = (values[name] for name in names)
        found[device] = Coefficients(threshold * 1e3, mobility * 100, width * 1e6, length * 1e6)
    return found


def unit_sigma_pct(kit, gm_id, width_um, length_um, devices=1):
    """Sigma in % of one unit's current, the unit drawn as devices equal parallel devices.

    Threshold and mobility sigmas fall with the unit's whole area however it is split; the
    edge sigmas belong to each device, so a unit of n fingers extracted one by one has
    sqrt(n) times the width term of one device of the whole width.
    """
    for name, value in (("gm/ID", gm_id), ("width", width_um), ("length", length_um), ("devices", devices)):
        if not value > 0:
            raise HandError(f"{name} must be positive, got {value}")
    area = width_um * length_um
    threshold = gm_id * kit.threshold_mv_um / 10
    variance = (threshold ** 2 + kit.mobility_pct_um ** 2) / area
    variance += (100 * kit.width_um * math.sqrt(devices) / width_um) ** 2
    variance += (100 * kit.length_um / length_um) ** 2 / devices
    return math.sqrt(variance)


def ratio_sigma_pct(unit_sigma, ratio):
    """Sigma of output over input current, the output of ratio units against one reference unit."""
    if not ratio >= 1:
        raise HandError(f"a ratio is 1 or more, got {ratio}")
    return unit_sigma * math.sqrt(1 + 1 / ratio)


def plain_rout_mohm(gds_id, current_ua, ratio):
    return 1 / (gds_id * current_ua * ratio)


def cascoded_rout_mohm(gds_id, cascode_gm_id, cascode_gds_id, current_ua, ratio):
    """r_oc + r_om + gm_c r_oc r_om, the cascode's body effect left out, as the tables have no gmb."""
    current = current_ua * ratio
    mirror = 1 / (gds_id * current)
    cascode = 1 / (cascode_gds_id * current)
    return mirror + cascode + cascode_gm_id * current * cascode * mirror


@dataclass(frozen=True)
class Figures:
    gm_id: float
    unit_sigma_pct: float
    sigma_pct: float
    rout_mohm: float


def cell_figures(cell, units, table, cascode_table, kit):
    """Hand figures of one cell at tt; every finger of the extracted cell is its own device."""
    state = table.at_density(units.length, units.current_ua * 1e-6 / units.width)
    unit = unit_sigma_pct(kit, state["gm_id"], units.width, units.length, units.fingers)
    if cell.cascoded:
        cascode = cascode_table.at_density(units.cascode_length, units.current_ua * 1e-6 / units.cascode_width)
        rout = cascoded_rout_mohm(state["gds_id"], cascode["gm_id"], cascode["gds_id"], units.current_ua, cell.ratio)
    else:
        rout = plain_rout_mohm(state["gds_id"], units.current_ua, cell.ratio)
    return Figures(state["gm_id"], unit, ratio_sigma_pct(unit, cell.ratio), rout)


def every_cell(size_path=mir_cells.SIZES, tables=Path("build/lut"), mismatch=None):
    kit = coefficients(mismatch)
    found = {}
    for kind, device in mir_cells.DEVICES.items():
        units = mir_cells.read_sizes(size_path, kind)
        table = Table.load(device, "tt", tables)
        for name, cell in mir_cells.CELLS.items():
            if cell.kind == kind:
                found[name] = cell_figures(cell, units, table, table, kit[device])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(mir_cells.SIZES))
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--mismatch", help="the kit's hv mismatch parameters, by default from PDK_ROOT")
    arguments = parser.parse_args(argv)
    try:
        found = every_cell(Path(arguments.sizes), Path(arguments.tables), arguments.mismatch)
    except (HandError, TableError, sizes.SizesError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("cell      gm/ID  unit sigma %  ratio sigma %  3 sigma %  rout Mohm")
    for name, figures in found.items():
        print(f"{name:8s} {figures.gm_id:6.2f} {figures.unit_sigma_pct:13.3f} {figures.sigma_pct:14.3f} "
              f"{3 * figures.sigma_pct:10.2f} {figures.rout_mohm:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
