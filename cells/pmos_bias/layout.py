"""Layout of the preamplifier's PMOS bias: the 18-unit mirror from IBIAS, the tail cascodes and their bias diode."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import devices, sizes, tech, wiring  # noqa: E402
from rotip.guard_ring import clearance_box, drop_onto, guard_ring  # noqa: E402
from rotip.mirror import Cascode, MirrorError, mirror  # noqa: E402
from rotip.tech import um  # noqa: E402

SIZES = Path("cells/preamp/sizes.toml")
CELL = "pmos_bias"
PORTS = ["VDD", "IBIAS", "NB", "PC", "TP", "TF", "SP", "SF", "O2", "OUT"]
ROWS = 2
VSS_LENGTH = 1.0
DEVICE = "sg13_hv_pmos"
FINGER_WIDTH = (0.30, 10.0)
MAX_LENGTH = 10.0

# branch drain nets by their key in the [bias] table
BRANCHES = [("reference", "IBIAS"), ("nmos_bias", "NB"), ("tail_p", "TP"), ("tail_f", "TF"),
            ("second_load", "O2"), ("follower_source", "OUT")]


def read_device(table, path, name, even):
    """(width, length, fingers) of one device in the model's range."""
    width = sizes.number(table, path, f"{name}.width_um")
    length = sizes.number(table, path, f"{name}.length_um", low=0.4)
    fingers = sizes.number(table, path, f"{name}.fingers", kind=int)
    if even and fingers % 2:
        raise sizes.SizesError(f"{path}: key {name}.fingers is {fingers}, but a unit's drains lie between "
                               f"its sources only with an even count")
    if length > MAX_LENGTH:
        raise sizes.SizesError(f"{path}: key {name}.length_um is {length}, above the {MAX_LENGTH:g} um "
                               f"that the {DEVICE} model allows")
    low, high = FINGER_WIDTH
    finger = round(width / fingers, 3)
    if not low <= finger <= high:
        bound = f"below the {low:.2f} um" if finger < low else f"above the {high:g} um"
        raise sizes.SizesError(f"{path}: keys {name}.width_um and {name}.fingers give {DEVICE} fingers of "
                               f"{finger} um, {bound} that the model allows")
    return width, length, fingers


def read_sizes(path):
    table = sizes.load(path)
    device = {name: read_device(table, path, name, even)
              for name, even in (("reference", True), ("cascode_p", True), ("cascode_bias", False))}

    # the diode's gate reaches its drain only through the tie at the row end, so it has one finger
    if device["cascode_bias"][2] != 1:
        raise sizes.SizesError(f"{path}: key cascode_bias.fingers is {device['cascode_bias'][2]}, but the "
                               f"diode is drawn as one finger beside the cascodes")
    units = [(net, sizes.number(table, path, f"bias.{key}", kind=int)) for key, net in BRANCHES]
    return device, units


def bias_diode(width, length, fingers):
    """The cascode-bias diode PC, one finger with a dummy on VDD at its left; its right end is its own drain."""
    spec = devices.DeviceSpec(DEVICE, width / fingers, length, 2)
    return spec, ["VDD", "PC"], ["VDD", "VDD", "PC"], set(), ["PC", "VDD"]


def device_specs(size_path=SIZES):
    layout = db.Layout()
    layout.dbu = tech.DBU
    device, units = read_sizes(size_path)
    return draw_mirror(layout, device, units).devices


def draw_mirror(layout, device, units):
    reference, cascode, diode = device["reference"], device["cascode_p"], device["cascode_bias"]
    return mirror(layout, DEVICE, reference[0], reference[1], units, "IBIAS", "VDD", rows=ROWS,
                  fingers=reference[2], cascode=Cascode(cascode[0], cascode[1], "PC", {"TP": "SP", "TF": "SF"},
                                                        fingers=cascode[2]),
                  extras=[bias_diode(*diode)], well_taps=True, name="bias_mirror")


def build(size_path=SIZES):
    device, units = read_sizes(size_path)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)
    bias = draw_mirror(layout, device, units)
    top.insert(db.CellInstArray(bias.cell.cell_index(), db.Trans()))

    well = guard_ring(layout, clearance_box(top), "n", "VDD", name="well_ring")
    top.insert(db.CellInstArray(well.cell.cell_index(), db.Trans()))
    substrate = guard_ring(layout, clearance_box(top, substrate=True), "p", "VSS", name="substrate_ring")
    top.insert(db.CellInstArray(substrate.cell.cell_index(), db.Trans()))
    edge = substrate.cell.bbox().bottom

    # every port leaves its stub as a Metal3 bar down to the cell edge
    stubs = {}
    for port in bias.ports:
        if port.layer == "Metal3" and (port.net not in stubs or port.box.left < stubs[port.net].left):
            stubs[port.net] = port.box
    missing = [net for net in PORTS if net not in stubs]
    if missing:
        raise MirrorError(f"{CELL}: the mirror brings out no {', '.join(missing)}")
    for net in PORTS:
        stub = stubs[net]
        bar = wiring.rect(top, "Metal3", db.Box(stub.left, edge, stub.right, stub.top))
        wiring.label(top, net, "Metal3", bar)

    # VDD drops onto the n+ ring where its bar crosses the ring's bottom side
    ring_bottom = min((port.box for port in well.ports), key=lambda box: box.bottom)
    drop_onto(top, stubs["VDD"], ring_bottom)

    # VSS on the middle of the p+ ring's bottom bar, between the two groups of port bars
    bottom_bar = min(substrate.ports, key=lambda port: port.box.bottom).box
    middle = bottom_bar.center().x // 10 * 10
    half = um(VSS_LENGTH) // 2
    vss = wiring.rect(top, "Metal3", db.Box(middle - half, edge, middle + half, bottom_bar.top))
    drop_onto(top, vss, bottom_bar)
    wiring.label(top, "VSS", "Metal3", vss)
    return layout, top, bias


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, bias = build(Path(arguments.sizes))
    except (sizes.SizesError, devices.DeviceError, tech.KitError, MirrorError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_csv(out.with_suffix(".devices.csv"), bias.records)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"gate {bias.gate_area_um2:.0f} um2")
    for net, (dx, dy) in sorted(bias.offsets.items()):
        if dx or dy:
            print(f"{CELL}: branch {net} centroid {dx * tech.DBU:+.2f}, {dy * tech.DBU:+.2f} um off the mirror centre")
    for net, (dx, dy) in sorted(bias.cascode_offsets.items()):
        print(f"{CELL}: cascode {net} centroid {dx * tech.DBU:+.2f}, {dy * tech.DBU:+.2f} um off the cascode row centre")
    return 0


if __name__ == "__main__":
    sys.exit(main())
