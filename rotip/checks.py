"""Layout checks that extraction cannot make, read from the built GDS.

The ring check looks for a closed p+ tap ring on the substrate around every
gate of a cell, and a closed n+ tap ring inside every n-well that holds gates,
each on the net it must tie to. The centroid check weighs the gates of each
side of a common-centroid pair by area.
"""

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rotip import tech

METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
LABELS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}


class CheckError(RuntimeError):
    pass


def read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell_name} is empty")
    return layout, cell


class Extraction:
    """Flattened layers of a cell, with taps, gates and labelled nets."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layer = {name: self.l2n.make_layer(tech.layer(layout, name), name)
                 for name in ["Activ", "pSD", "NWell", "GatPoly", "Cont"] + METALS}
        self.well = layer["NWell"].merged()
        self.gates = (layer["GatPoly"] & layer["Activ"]).merged()
        self.ptap = (layer["Activ"] & layer["pSD"]) - layer["NWell"]
        self.ntap = (layer["Activ"] & layer["NWell"]) - layer["pSD"]
        self.l2n.register(self.ptap, "ptap")
        self.l2n.register(self.ntap, "ntap")
        self.poly = layer["GatPoly"]
        for conductor in [self.poly, self.ptap, self.ntap, layer["Cont"]] + [layer[name] for name in METALS]:
            self.l2n.connect(conductor)
        for lower in (self.poly, self.ptap, self.ntap):
            self.l2n.connect(lower, layer["Cont"])
        self.l2n.connect(layer["Cont"], layer["Metal1"])
        for lower, upper in zip(METALS, METALS[1:]):
            self.l2n.connect(layer[lower], layer[upper])
        for metal, text in LABELS.items():
            self.l2n.connect(layer[metal], self.l2n.make_text_layer(tech.layer(layout, text), text))
        self.labels = labels_of(layout, cell)
        self.l2n.extract_netlist()

    def net_at(self, region, point):
        net = self.l2n.probe_net(region, point)
        if net is None:
            return ""
        name = net.expanded_name()
        return "" if name.startswith("$") else name


def labels_of(layout, cell):
    names = set()
    for text in LABELS.values():
        for shape in cell.begin_shapes_rec(tech.layer(layout, text)).each():
            if shape.shape().is_text():
                names.add(shape.shape().text_string)
    return names


def inner_point(polygon):
    """A point just inside a Manhattan polygon, at its lowest-leftmost corner."""
    corner = min(polygon.each_point_hull(), key=lambda point: (point.y, point.x))
    return db.Point(corner.x + 1, corner.y + 1)


def encloses(polygon, gates):
    """Whether the holes of polygon hold every gate; bars across a ring make several."""
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return not holes.is_empty() and (gates - holes).is_empty()


@dataclass
class RingReport:
    defects: int = 0
    notes: list = field(default_factory=list)

    def add(self, count, note):
        self.defects += count
        self.notes.append(note)


def judge_ring(extraction, layer, taps, gates, place, allowed, report):
    """Count the defects of the ring that taps must form around gates."""
    pieces = list(taps.merged().each())
    if not pieces:
        report.add(1, f"{place}: no ring")
        return
    closed = [piece for piece in pieces if encloses(piece, gates)]
    if not closed:
        spread = gates.bbox()
        outer = [piece for piece in pieces if not piece.bbox().overlaps(spread)] or pieces
        report.add(len(outer), f"{place}: ring open, {len(outer)} gap(s)")
        return
    net = extraction.net_at(layer, inner_point(closed[0]))
    if net not in allowed:
        report.add(1, f"{place}: ring on net '{net or 'unlabelled'}', not {' or '.join(sorted(allowed))}")


def ring_defects(extraction, substrate, wells):
    report = RingReport()
    gates = extraction.gates
    if gates.is_empty():
        raise CheckError(f"{extraction.cell.name}: no devices to ring")
    for name in [substrate, *wells]:
        if name not in extraction.labels:
            raise CheckError(f"{extraction.cell.name}: no label {name}")

    judge_ring(extraction, extraction.ptap, extraction.ptap, gates, "substrate", {substrate}, report)

    for index, well in enumerate(extraction.well.each()):
        inside = gates & db.Region(well)
        if inside.is_empty():
            continue
        taps = extraction.ntap & db.Region(well)
        box = well.bbox()
        place = f"n-well {index} at ({box.left * extraction.layout.dbu:.2f}, {box.bottom * extraction.layout.dbu:.2f})"
        judge_ring(extraction, extraction.ntap, taps, inside, place, set(wells) or (extraction.labels - {substrate}), report)
    return report


def gates_by_net(layout, cell, extraction=None):
    """Every gate (poly over active) of cell, with the labelled net of its poly."""
    extraction = extraction or Extraction(layout, cell)
    return [(extraction.net_at(extraction.poly, polygon.bbox().center()), polygon)
            for polygon in extraction.gates.each()]


def centroids_of(gates, nets, where):
    sums = {net: [0, 0, 0] for net in nets}
    for name, polygon in gates:
        if name in sums:
            area = polygon.area()
            centre = polygon.bbox().center()
            sums[name][0] += area
            sums[name][1] += area * centre.x
            sums[name][2] += area * centre.y
    missing = [net for net, total in sums.items() if total[0] == 0]
    if missing:
        raise CheckError(f"{where}: no gate on net {', '.join(missing)}")
    return {net: (x / area, y / area) for net, (area, x, y) in sums.items()}


def gate_centroids(path, cell_name, nets):
    """Gate-area-weighted centroid of each net's gates, in database units."""
    layout, cell = read(path, cell_name)
    return centroids_of(gates_by_net(layout, cell), nets, f"{path} {cell_name}")


def centroid_offset(gates, pair, where):
    """Greatest distance of a side's centroid from the centre of the pair's gates, in dbu."""
    centroids = centroids_of(gates, pair, where)
    spread = db.Box()
    for name, polygon in gates:
        if name in pair:
            spread += polygon.bbox()
    centre = spread.center()
    return max(math.hypot(x - centre.x, y - centre.y) for x, y in centroids.values())


def gate_widths(path, cell_name):
    """Summed channel width of the gates on each net, in um."""
    layout, cell = read(path, cell_name)
    widths = {}
    for name, polygon in gates_by_net(layout, cell):
        widths[name] = widths.get(name, 0.0) + polygon.bbox().height() * layout.dbu
    return widths


@dataclass
class CellFigures:
    ring_defects: int
    centroid_offset_nm: float
    gate_area_ratio: float
    notes: list


def describe(path):
    """The cell's geometry file: substrate net, well nets and matched pairs."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such geometry file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    substrate = table.get("substrate")
    wells = table.get("wells", [])
    pairs = table.get("pairs", [])
    if not isinstance(substrate, str) or not substrate:
        raise CheckError(f"{path}: key substrate is missing")
    if not isinstance(wells, list) or not all(isinstance(net, str) for net in wells):
        raise CheckError(f"{path}: key wells must be a list of net names")
    if not isinstance(pairs, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) for net in pair) for pair in pairs):
        raise CheckError(f"{path}: key pairs must be a list of two net names each")
    return substrate, wells, pairs


PMOS = {"sg13_hv_pmos", "sg13_lv_pmos"}


def well_nets(path, cell_name):
    """Bulk nets of the PMOS devices of cell_name in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    bulks = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell_name
        elif keyword == ".ends" and inside:
            return bulks
        elif inside and keyword[0] in "xm":
            names = [word for word in words[1:] if "=" not in word]
            if len(names) >= 5 and names[-1] in PMOS:
                bulks.add(names[3])
    if inside:
        raise CheckError(f"{path}: subcircuit {cell_name} has no .ends")
    raise CheckError(f"{path}: no subcircuit {cell_name}")


def measure(gds, cell_name, substrate, wells, pairs):
    layout, cell = read(gds, cell_name)
    extraction = Extraction(layout, cell)
    rings = ring_defects(extraction, substrate, wells)
    gates = gates_by_net(layout, cell, extraction)
    where = f"{gds} {cell_name}"
    offset = max((centroid_offset(gates, pair, where) for pair in pairs), default=0.0) * layout.dbu * 1000
    paired = {net for pair in pairs for net in pair}
    area = sum(polygon.area() for name, polygon in gates if name in paired)
    box = cell.bbox()
    ratio = area / (box.width() * box.height())
    return CellFigures(rings.defects, offset, ratio, rings.notes)


def combine(figures):
    """Defects add up; the worst centroid and the least gate area ratio stand."""
    if not figures:
        raise CheckError("no cell was measured")
    return (sum(item.ring_defects for item in figures),
            max(item.centroid_offset_nm for item in figures),
            min(item.gate_area_ratio for item in figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rotip.checks",
                                     description="ring, centroid and gate area figures of built cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--geometry", default="cells/{cell}/geometry.toml")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose PMOS bulks the wells must tie to")
    arguments = parser.parse_args(argv)
    figures = []
    try:
        for name in arguments.cells:
            geometry = arguments.geometry.format(cell=name)
            substrate, wells, pairs = describe(geometry)
            if arguments.netlist:
                bulks = well_nets(arguments.netlist, name)
                if bulks != set(wells):
                    raise CheckError(f"{geometry}: wells {sorted(wells)}, but the PMOS bulks of {name} "
                                     f"in {arguments.netlist} are {sorted(bulks)}")
            found = measure(arguments.gds.format(cell=name), name, substrate, wells, pairs)
            for note in found.notes:
                print(f"{name}: {note}", file=sys.stderr)
            print(f"{name}: {found.ring_defects} ring defects, centroid offset {found.centroid_offset_nm:.1f} nm, "
                  f"gate area ratio {found.gate_area_ratio:.4f}", file=sys.stderr)
            figures.append(found)
        defects, offset, ratio = combine(figures)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ring_defects = {defects}")
    print(f"centroid_offset_nm = {offset:.1f}")
    print(f"gate_area_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
