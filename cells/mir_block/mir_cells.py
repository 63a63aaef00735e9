"""Cells of the mirror block: NMOS and PMOS mirrors of 1:1 to 1:7, plain, and cascoded at 1:1, 1:4 and 1:7.

Each cell folder cells/mir_* holds a short layout.py that draws the cell through this
module, and a schematic, symbol and geometry file that `python cells/mir_block/mir_cells.py
--write` writes from the table below and the sizes file.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rotip import devices, sizes, tech  # noqa: E402
from rotip.mirror import Cascode, MirrorError, check_range, check_unit, diode, mirror_cell  # noqa: E402

SIZES = Path("cells/mir_block/sizes.toml")
GENERATOR = "cells/mir_block/mir_cells.py"
DEVICES = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
NAMES = {"n": "NMOS", "p": "PMOS"}
CASCODED = (1, 4, 7)

# mirror rows of each cell, whichever gave the smaller cell
ROWS = {"n": {1: 2, 2: 2, 3: 2, 4: 2, 5: 2, 6: 2, 7: 2},
        "p": {1: 1, 2: 1, 3: 1, 4: 2, 5: 2, 6: 2, 7: 2},
        "nc": {1: 2, 4: 2, 7: 2},
        "pc": {1: 1, 4: 2, 7: 2}}


@dataclass(frozen=True)
class Cell:
    kind: str
    ratio: int
    cascoded: bool = False

    @property
    def name(self):
        return f"mir_{self.kind}{self.ratio}" + ("c" if self.cascoded else "")

    @property
    def device(self):
        return DEVICES[self.kind]

    @property
    def source(self):
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def rows(self):
        return ROWS[self.kind + "c" * self.cascoded][self.ratio]

    @property
    def branches(self):
        return [("DIN", 1), ("DOUT", self.ratio)] if self.cascoded else [("IN", 1), ("OUT", self.ratio)]

    @property
    def ports(self):
        ports = ["IN", "OUT"] + (["VC", "DIN", "DOUT"] if self.cascoded else [])
        return ports + (["VSS"] if self.kind == "n" else ["VDD", "VSS"])

    @property
    def title(self):
        return f"{NAMES[self.kind]} mirror of ratio 1:{self.ratio}, " + ("cascoded" if self.cascoded else "plain")


CELLS = {cell.name: cell for cell in
         [Cell(kind, ratio) for kind in "np" for ratio in range(1, 8)]
         + [Cell(kind, ratio, True) for kind in "np" for ratio in CASCODED]}


@dataclass(frozen=True)
class Units:
    width: float
    length: float
    fingers: int
    current_ua: float
    cascode_width: float
    cascode_length: float
    cascode_fingers: int
    bias_width: float
    bias_length: float


def read_sizes(path, kind):
    """The unit, cascode and bias diode of one device type, each inside the kit's model range."""
    path = Path(path)
    table = sizes.load(path)
    device = DEVICES[kind]
    section = {"n": "nmos", "p": "pmos"}[kind]
    units = Units(
        sizes.number(table, path, f"{section}.unit_width_um"),
        sizes.number(table, path, f"{section}.length_um"),
        sizes.number(table, path, f"{section}.fingers", kind=int),
        sizes.number(table, path, f"{section}.current_ua"),
        sizes.number(table, path, f"{section}_cascode.width_um"),
        sizes.number(table, path, f"{section}_cascode.length_um"),
        sizes.number(table, path, f"{section}_cascode.fingers", kind=int),
        sizes.number(table, path, f"{section}_bias.width_um"),
        sizes.number(table, path, f"{section}_bias.length_um"))
    try:
        check_unit(device, units.width, units.length, units.fingers)
        check_unit(device, units.cascode_width, units.cascode_length, units.cascode_fingers)
        check_range(device, units.bias_width, units.bias_length)
    except MirrorError as error:
        raise sizes.SizesError(f"{path}: [{section}] {error}") from None
    if units.fingers % 4:
        raise sizes.SizesError(f"{path}: key {section}.fingers is {units.fingers}, but a unit is drawn as two "
                               f"halves of an even count, so it needs a multiple of 4")
    return units


def options(cell, units):
    chosen = {"rows": cell.rows, "fingers": units.fingers, "halves": True}
    if cell.cascoded:
        chosen["cascode"] = Cascode(units.cascode_width, units.cascode_length, "VC", {"DIN": "IN", "DOUT": "OUT"},
                                    fingers=units.cascode_fingers)
        chosen["extras"] = [diode(cell.device, units.bias_width, units.bias_length, cell.source, "VC")]
    return chosen


def cell_of(name):
    if name not in CELLS:
        raise MirrorError(f"no mirror cell {name!r}; the block has {', '.join(CELLS)}")
    return CELLS[name]


def build(name, size_path=SIZES):
    cell = cell_of(name)
    units = read_sizes(size_path, cell.kind)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, built = mirror_cell(layout, name, cell.device, units.width, units.length, cell.branches, "IN",
                             cell.source, cell.ports, **options(cell, units))
    return layout, top, built


def device_specs(name, size_path=SIZES):
    return build(name, size_path)[2].devices


def main(name, build_cell, argv=None):
    parser = argparse.ArgumentParser(description=f"layout of {name}, the {cell_of(name).title}")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=f"build/gds/{name}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, built = build_cell(Path(arguments.sizes))
    except (sizes.SizesError, devices.DeviceError, tech.KitError, MirrorError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_csv(out.with_suffix(".devices.csv"), built.records)
    box = top.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"gate {built.gate_area_um2:.0f} um2")
    for net, (dx, dy) in sorted(built.offsets.items()):
        print(f"{name}: branch {net} centroid {dx * tech.DBU:+.3f}, {dy * tech.DBU:+.3f} um off the mirror centre")
    return 0


# generated views

def number(value):
    return f"{value:.2f}u"


def device_text(cell, name, x, y, width, length, fingers, nets, count=1):
    """One device symbol with a short wire and a label on each pin; nets are drain, gate, source, bulk."""
    drain, gate, source, bulk = nets
    model = cell.device
    label = f"{name}[{count - 1}:0]" if count > 1 else name
    top, bottom = (drain, source) if cell.kind == "n" else (source, drain)
    lines = [
        f"N {x + 20} {y - 30} {x + 20} {y - 50} {{lab={top}}}",
        f"N {x + 20} {y + 30} {x + 20} {y + 50} {{lab={bottom}}}",
        f"N {x - 20} {y} {x - 40} {y} {{lab={gate}}}",
        f"N {x + 20} {y} {x + 40} {y} {{lab={bulk}}}",
        f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={label}",
        f"l={number(length)}",
        f"w={number(width)}",
        f"ng={fingers}",
        "m=1",
        f"model={model}",
        "spiceprefix=X",
        "}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y - 50} 3 0 {{name=l_{name}_t sig_type=std_logic lab={top}}}",
        f"C {{devices/lab_pin.sym}} {x + 20} {y + 50} 1 0 {{name=l_{name}_b sig_type=std_logic lab={bottom}}}",
        f"C {{devices/lab_pin.sym}} {x - 40} {y} 0 0 {{name=l_{name}_g sig_type=std_logic lab={gate}}}",
        f"C {{devices/lab_pin.sym}} {x + 40} {y} 0 1 {{name=l_{name}_s sig_type=std_logic lab={bulk}}}",
    ]
    return lines


def schematic(cell, units):
    bulk = cell.source
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{cell.name}: {cell.title}, every unit {number(units.width)} / {number(units.length)} "
             f"in {units.fingers} fingers}} -300 -300 0 0 0.3 0.3 {{}}",
             f"T {{written by {GENERATOR} --write from {SIZES}, with literal sizes}} -300 -270 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(cell.ports):
        lines.append(f"C {{devices/iopin.sym}} -300 {-200 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    unit = (units.width, units.length, units.fingers)
    if cell.cascoded:
        cascode = (units.cascode_width, units.cascode_length, units.cascode_fingers)
        lines += device_text(cell, "MIN", 0, 0, *unit, ("DIN", "IN", bulk, bulk))
        lines += device_text(cell, "MOUT", 200, 0, *unit, ("DOUT", "IN", bulk, bulk), cell.ratio)
        lines += device_text(cell, "MCIN", 0, -200, *cascode, ("IN", "VC", "DIN", bulk))
        lines += device_text(cell, "MCOUT", 200, -200, *cascode, ("OUT", "VC", "DOUT", bulk), cell.ratio)
        lines += device_text(cell, "MBIAS", 400, -100, units.bias_width, units.bias_length, 1,
                             ("VC", "VC", bulk, bulk))
    else:
        lines += device_text(cell, "MIN", 0, 0, *unit, ("IN", "IN", bulk, bulk))
        lines += device_text(cell, "MOUT", 200, 0, *unit, ("OUT", "IN", bulk, bulk), cell.ratio)
    return "\n".join(lines) + "\n"


def symbol(cell):
    left = [port for port in ("IN", "VC") if port in cell.ports]
    right = [port for port in ("OUT", "DIN", "DOUT") if port in cell.ports]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             "L 4 -60 -60 60 -60 {}", "L 4 60 -60 60 60 {}", "L 4 60 60 -60 60 {}", "L 4 -60 60 -60 -60 {}",
             "T {@symname} -45 -10 0 0 0.25 0.25 {}", "T {@name} 65 -80 0 0 0.2 0.2 {}",
             f"T {{written by {GENERATOR}}} -60 65 0 0 0.1 0.1 {{}}"]
    for port in cell.ports:
        if port in left:
            y = -20 + 40 * left.index(port)
            lines += [f"L 4 -80 {y} -60 {y} {{}}", f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}",
                      f"T {{{port}}} -55 {y - 5} 0 0 0.2 0.2 {{}}"]
        elif port in right:
            y = -20 + 20 * right.index(port)
            lines += [f"L 4 60 {y} 80 {y} {{}}", f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={port} dir=inout}}",
                      f"T {{{port}}} 55 {y - 5} 0 1 0.2 0.2 {{}}"]
        else:
            y = -60 if port == "VDD" else 60
            end = -80 if port == "VDD" else 80
            lines += [f"L 4 0 {end} 0 {y} {{}}", f"B 5 -2.5 {end - 2.5} 2.5 {end + 2.5} {{name={port} dir=inout}}",
                      f"T {{{port}}} 5 {y + (5 if port == 'VDD' else -20)} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def geometry(cell):
    branches = ", ".join(f'"{net}"' for net, _ in cell.branches)
    return (f"# written by {GENERATOR} --write\n"
            'substrate = "VSS"\npairs = []\n\n'
            f'[[mirror]]\nname = "mirror"\ngate = "IN"\nsource = "{cell.source}"\nbranches = [{branches}]\n')


def layout_script(cell):
    return f'''"""Layout of {cell.name}, the {cell.title}; written by {GENERATOR} --write."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "mir_block"))

import mir_cells  # noqa: E402

CELL = "{cell.name}"


def device_specs(size_path=mir_cells.SIZES):
    return mir_cells.device_specs(CELL, size_path)


def build(size_path=mir_cells.SIZES):
    layout, top, built = mir_cells.build(CELL, size_path)
    return layout, top, built


if __name__ == "__main__":
    sys.exit(mir_cells.main(CELL, build))
'''


def views(size_path=SIZES):
    """{path: text} of every generated file."""
    found = {}
    units = {kind: read_sizes(size_path, kind) for kind in DEVICES}
    for name, cell in CELLS.items():
        folder = Path("cells") / name
        found[folder / f"{name}.sch"] = schematic(cell, units[cell.kind])
        found[folder / f"{name}.sym"] = symbol(cell)
        found[folder / "geometry.toml"] = geometry(cell)
        found[folder / "layout.py"] = layout_script(cell)
    return found


def write(argv=None):
    parser = argparse.ArgumentParser(description="write the schematic, symbol, geometry file and layout script "
                                                 "of every mirror cell")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--write", action="store_true", help="write the files; without it, list the stale ones")
    arguments = parser.parse_args(argv)
    try:
        found = views(ROOT / arguments.sizes)
    except (sizes.SizesError, MirrorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    stale = [path for path, text in found.items()
             if not (ROOT / path).is_file() or (ROOT / path).read_text() != text]
    if not arguments.write:
        for path in stale:
            print(f"{path} differs from what {GENERATOR} writes", file=sys.stderr)
        return 1 if stale else 0
    for path in stale:
        (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / path).write_text(found[path])
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(write())
