"""Layout checks that extraction cannot make, read from the built GDS."""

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

# a gap up to twice this wide is bridged to count the gaps of an open ring one by one
BRIDGE_UM = 0.5

# the drawing grid of rppd lengths, as the solve rounds them
RPPD_GRID_UM = 0.005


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


def flat(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
    region.merged_semantics = True
    return region


class Extraction:
    """Flattened layers of a cell, with taps, devices and labelled nets."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

        # geometry, flat
        activ = flat(layout, cell, "Activ")
        psd = flat(layout, cell, "pSD")
        self.well = flat(layout, cell, "NWell").merged()
        self.gates = (flat(layout, cell, "GatPoly") & activ).merged()
        self.ptap_shapes = (activ & psd) - self.well
        self.ntap_shapes = (activ & self.well) - psd
        diffusion = activ - self.ptap_shapes - self.ntap_shapes
        resistors = flat(layout, cell, "PolyRes")
        plates = flat(layout, cell, "MIM")
        self.devices = (diffusion + self.gates + resistors + plates).merged()
        self.pmos_gates = self.gates & psd
        self.activ = activ.merged()

        # connectivity, for the nets of rings and gates
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layer = {name: self.l2n.make_layer(tech.layer(layout, name), name)
                 for name in ["Activ", "pSD", "NWell", "GatPoly", "Cont"] + METALS}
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

    def where(self, box):
        return f"({box.left * self.layout.dbu:.2f}, {box.bottom * self.layout.dbu:.2f})"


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


def pieces_of(region):
    """Separate polygons of region; shapes that meet at a corner only stay apart."""
    region = db.Region(region) if isinstance(region, list) else region.dup()
    region.min_coherence = True
    return list(region.merged(True, 0).each())


def ring_pieces(taps):
    """Tap pieces on the outline of all taps, which the ring must be; inner taps are left out."""
    pieces = pieces_of(taps)
    if not pieces:
        return []
    box = db.Region(pieces).bbox()
    return [piece for piece in pieces
            if piece.bbox().left == box.left or piece.bbox().right == box.right
            or piece.bbox().bottom == box.bottom or piece.bbox().top == box.top]


def holes_of(pieces):
    holes = db.Region()
    for piece in pieces:
        for index in range(piece.holes()):
            holes.insert(db.Polygon(list(piece.each_point_hole(index))))
    return holes


def euler(pieces, devices):
    """Pieces less the holes that hold a device."""
    holes = [hole for hole in holes_of(pieces).each() if not devices.interacting(db.Region(hole)).is_empty()]
    return len(pieces) - len(holes)


def gap_count(pieces, devices):
    """Gaps of an open ring, from its Euler number before and after small gaps are bridged.

    Each gap bridged joins two pieces or closes a hole. An arc that stays open
    after bridging has at least one wide gap more.
    """
    bridge = tech.um(BRIDGE_UM)
    bridged = db.Region(pieces)
    bridged.min_coherence = True
    bridged = pieces_of(bridged.sized(bridge))
    gaps = euler(pieces, devices) - euler(bridged, devices)
    box = db.Region(pieces).bbox()
    inside = devices & db.Region(box)
    if not inside.not_interacting(holes_of(bridged)).is_empty():
        gaps += len(bridged)
    return max(gaps, 1)


@dataclass
class RingReport:
    defects: int = 0
    notes: list = field(default_factory=list)

    def add(self, count, note):
        self.defects += count
        self.notes.append(note)


def judge_ring(extraction, probe, taps, devices, place, expected, report):
    """Count the defects of the ring that taps must close around devices, on net expected."""
    pieces = ring_pieces(taps)
    if not pieces:
        report.add(1, f"{place}: no ring")
        return
    holes = holes_of(pieces)
    outside = devices.not_inside(holes)
    if not outside.is_empty():
        box = db.Region(db.Region(pieces).bbox())
        beyond = outside.not_inside(box)
        if not beyond.is_empty():
            spots = ", ".join(extraction.where(polygon.bbox()) for polygon in beyond.each())
            report.add(beyond.count(), f"{place}: {beyond.count()} device(s) outside the ring, at {spots}")
        if not (outside - beyond).is_empty():
            gaps = gap_count(pieces, devices)
            report.add(gaps, f"{place}: ring open, {gaps} gap(s)")
        return

    for piece in pieces:
        if devices.interacting(holes_of([piece])).is_empty():
            continue
        net = extraction.net_at(probe, inner_point(piece))
        if expected is None:
            report.add(1, f"{place}: ring on net '{net or 'unlabelled'}', but no bulk net is known for its devices")
        elif net != expected:
            report.add(1, f"{place}: ring on net '{net or 'unlabelled'}', not {expected}")


def well_bulk(extraction, well, bulks):
    """The one bulk net that the netlist gives the gates inside well, or None with the reason."""
    gate_nets = {extraction.net_at(extraction.poly, polygon.bbox().center())
                 for polygon in (extraction.gates & db.Region(well)).each()}
    found = set()
    for net in gate_nets:
        found |= bulks.get(net, set())
    if len(found) == 1:
        return next(iter(found)), ""
    if not found:
        return None, f"no gate of the netlist's PMOS devices (gates {', '.join(sorted(net or '?' for net in gate_nets)) or 'none'})"
    return None, f"devices of bulks {', '.join(sorted(found))} in one well"


def ring_defects(extraction, substrate, bulks):
    """Defects of the substrate ring and of every well ring; bulks maps a PMOS gate net to its bulk nets."""
    report = RingReport()
    devices = extraction.devices
    if devices.is_empty():
        raise CheckError(f"{extraction.cell.name}: no devices to ring")
    if substrate not in extraction.labels:
        raise CheckError(f"{extraction.cell.name}: no label {substrate}")

    judge_ring(extraction, extraction.ptap, extraction.ptap_shapes, devices, "substrate", substrate, report)

    stray = extraction.activ.interacting(extraction.pmos_gates - extraction.well)
    if not stray.is_empty():
        spots = ", ".join(extraction.where(polygon.bbox()) for polygon in stray.each())
        report.add(stray.count(), f"{stray.count()} p+ device diffusion(s) in no n-well, at {spots}")

    for index, well in enumerate(extraction.well.each()):
        inside = devices & db.Region(well)
        if inside.is_empty():
            continue
        place = f"n-well {index} at {extraction.where(well.bbox())}"
        expected, reason = well_bulk(extraction, well, bulks)
        if reason:
            report.notes.append(f"{place}: {reason}")
        taps = extraction.ntap_shapes & db.Region(well)
        judge_ring(extraction, extraction.ntap, taps, inside, place, expected, report)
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
    resistor_units: int = 0
    resistor_body_errors: int = 0


@dataclass
class Geometry:
    substrate: str
    pairs: list
    resistor: tuple = None


def describe(path):
    """The cell's geometry file: substrate net, matched pairs and the sizes of its rppd unit."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such geometry file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    unknown = sorted(set(table) - {"substrate", "pairs", "resistor"})
    if unknown:
        raise CheckError(f"{path}: unknown key {', '.join(unknown)}")
    substrate = table.get("substrate")
    if not isinstance(substrate, str) or not substrate:
        raise CheckError(f"{path}: key substrate is missing")
    if "pairs" not in table:
        raise CheckError(f"{path}: key pairs is missing; write pairs = [] for a cell without matched pairs")
    pairs = table["pairs"]
    if not isinstance(pairs, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
            for pair in pairs):
        raise CheckError(f"{path}: key pairs must be a list of two net names each")
    resistor = table.get("resistor")
    if resistor is not None:
        if not (isinstance(resistor, dict) and set(resistor) == {"sizes", "table"}
                and all(isinstance(value, str) and value for value in resistor.values())):
            raise CheckError(f"{path}: key resistor must hold exactly sizes (a file) and table (its section)")
        resistor = (resistor["sizes"], resistor["table"])
    return Geometry(substrate, pairs, resistor)


def solved_unit(sizes_path, table):
    """(width, length) in um of the rppd unit that the sizes file asks for, its length solved anew."""
    from rotip import resistor, sizes

    try:
        values = sizes.load(sizes_path)
        ohm = sizes.number(values, sizes_path, f"{table}.unit_ohm")
        width = sizes.number(values, sizes_path, f"{table}.unit_width_um")
        return width, resistor.unit_length(ohm, width)
    except (sizes.SizesError, resistor.ResistorError) as error:
        raise CheckError(str(error)) from None


def resistor_bodies(layout, cell):
    """Width and length in um of every rppd body (PolyRes), the length running between its heads."""
    dbu = layout.dbu
    bodies = flat(layout, cell, "PolyRes").merged()
    heads = flat(layout, cell, "GatPoly") - bodies
    found = []
    for body in bodies.each():
        box = body.bbox()
        if not body.is_box():
            raise CheckError(f"{cell.name}: rppd body at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) "
                             f"is not a rectangle")
        ends = heads.interacting(db.Region(box.enlarged(1, 1)))
        if ends.count() != 2:
            raise CheckError(f"{cell.name}: rppd body at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) "
                             f"has {ends.count()} poly heads, not 2")
        across = all(head.bbox().bottom >= box.top or head.bbox().top <= box.bottom for head in ends.each())
        width, length = (box.width(), box.height()) if across else (box.height(), box.width())
        found.append((width * dbu, length * dbu, box))
    return found


def body_errors(bodies, width, length, step):
    """Bodies whose width or length is off the solved value by more than step."""
    return [body for body in bodies if abs(body[0] - width) > step + 1e-9 or abs(body[1] - length) > step + 1e-9]


PMOS = {"sg13_hv_pmos", "sg13_lv_pmos"}


def pmos_bulks(path, cell_name):
    """Bulk nets of the PMOS devices of cell_name in a SPICE netlist, by gate net."""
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
    bulks = {}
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
                bulks.setdefault(names[1], set()).add(names[3])
    if inside:
        raise CheckError(f"{path}: subcircuit {cell_name} has no .ends")
    raise CheckError(f"{path}: no subcircuit {cell_name}")


def bulk_mismatches(schematic, extracted):
    """Notes on every schematic gate net whose extracted PMOS devices sit on other bulks.

    Dummies are left out, as their gates lie on nets that no schematic device has.
    """
    notes = []
    for net, bulks in sorted(schematic.items()):
        found = extracted.get(net)
        if found is None:
            notes.append(f"no extracted PMOS device has its gate on {net}")
        elif found != bulks:
            notes.append(f"the extracted devices with their gate on {net} sit on bulk {', '.join(sorted(found))}, "
                         f"the schematic's on {', '.join(sorted(bulks))}")
    return notes


def measure(gds, cell_name, substrate, pairs, bulks, extracted=None, unit=None):
    layout, cell = read(gds, cell_name)
    extraction = Extraction(layout, cell)
    bodies = resistor_bodies(layout, cell)
    if bodies and unit is None:
        raise CheckError(f"{gds} {cell_name}: draws {len(bodies)} rppd bodies, but its geometry file names no "
                         f"resistor unit to hold them to")
    wrong = body_errors(bodies, *unit, RPPD_GRID_UM) if unit else []
    rings = ring_defects(extraction, substrate, bulks)
    if extracted is not None:
        for note in bulk_mismatches(bulks, extracted):
            rings.add(1, note)
    for width, length, box in wrong:
        rings.notes.append(f"rppd body at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) is "
                           f"{width:.3f} x {length:.3f} um, not the solved {unit[0]:.3f} x {unit[1]:.3f} um")
    counts = (len(bodies), len(wrong))
    if not pairs:
        return CellFigures(rings.defects, None, None, rings.notes, *counts)
    gates = gates_by_net(layout, cell, extraction)
    where = f"{gds} {cell_name}"
    offset = max(centroid_offset(gates, pair, where) for pair in pairs) * layout.dbu * 1000
    paired = {net for pair in pairs for net in pair}
    area = sum(polygon.area() for name, polygon in gates if name in paired)
    box = cell.bbox()
    ratio = area / (box.width() * box.height())
    return CellFigures(rings.defects, offset, ratio, rings.notes, *counts)


def combine(figures):
    """Defects add up; the worst centroid and the least gate area ratio of the paired cells stand, or None."""
    if not figures:
        raise CheckError("no cell was measured")
    paired = [item for item in figures if item.centroid_offset_nm is not None]
    defects = sum(item.ring_defects for item in figures)
    if not paired:
        return defects, None, None
    return (defects, max(item.centroid_offset_nm for item in paired), min(item.gate_area_ratio for item in paired))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rotip.checks",
                                     description="ring, centroid and gate area figures of built cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--geometry", default="cells/{cell}/geometry.toml")
    parser.add_argument("--netlist", required=True,
                        help="schematic netlist, {cell} for the cell's name, whose PMOS bulks each well ring must carry")
    parser.add_argument("--extracted", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose PMOS bulks must be the schematic's (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    figures = []
    try:
        for name in arguments.cells:
            geometry = describe(arguments.geometry.format(cell=name))
            bulks = pmos_bulks(arguments.netlist.format(cell=name), name)
            extracted = None
            if not bulks:
                print(f"{name}: no PMOS device, so no well and no extracted bulk to compare", file=sys.stderr)
            elif arguments.extracted:
                extracted = pmos_bulks(arguments.extracted.format(cell=name), name)
            else:
                print(f"{name}: no extracted netlist given, so its bulks are not compared with the schematic's",
                      file=sys.stderr)
            unit = solved_unit(*geometry.resistor) if geometry.resistor else None
            found = measure(arguments.gds.format(cell=name), name, geometry.substrate, geometry.pairs, bulks,
                            extracted, unit)
            for note in found.notes:
                print(f"{name}: {note}", file=sys.stderr)
            summary = f"{name}: {found.ring_defects} ring defects"
            if found.resistor_units:
                summary += f", {found.resistor_body_errors} of {found.resistor_units} rppd bodies off their size"
            if found.centroid_offset_nm is not None:
                summary += (f", centroid offset {found.centroid_offset_nm:.1f} nm, "
                            f"gate area ratio {found.gate_area_ratio:.4f}")
            print(summary, file=sys.stderr)
            figures.append(found)
        defects, offset, ratio = combine(figures)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ring_defects = {defects}")
    if offset is None:
        print("no measured cell has a matched pair, so no centroid or gate area figure is printed", file=sys.stderr)
    else:
        print(f"centroid_offset_nm = {offset:.1f}")
        print(f"gate_area_ratio = {ratio:.4f}")
    print(f"resistor_units = {sum(item.resistor_units for item in figures)}")
    print(f"resistor_body_errors = {sum(item.resistor_body_errors for item in figures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
