"""Layout checks that extraction cannot make, read from the built GDS."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rotip import model_range, rppd, tech

METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
LABELS = {metal: f"{metal}.text" for metal in METALS if "Metal" in metal}

# a gap up to twice this wide is bridged to count the gaps of an open ring one by one
BRIDGE_UM = 0.5

# the drawing grid of rppd lengths, to which the solve snaps them
RPPD_GRID_UM = rppd.GRID


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Label:
    net: str
    metal: str
    x: int
    y: int

    @property
    def point(self):
        return db.Point(self.x, self.y)


@dataclass
class Placement:
    name: str
    box: db.Box
    labels: list


@dataclass
class Hierarchy:
    """Labels drawn in the top cell itself, and the placed cells that draw devices inside a p+ ring of their own."""
    labels: list
    placements: list


def own_labels(layout, cell, trans=db.ICplxTrans()):
    found = []
    for metal, text in LABELS.items():
        for shape in cell.shapes(tech.layer(layout, text)).each():
            if shape.is_text():
                point = trans * db.Point(shape.text_pos.x, shape.text_pos.y)
                found.append(Label(shape.text_string, metal, point.x, point.y))
    return found


def rings_own_devices(layout, cell):
    activ = flat(layout, cell, "Activ")
    well = flat(layout, cell, "NWell")
    psd = flat(layout, cell, "pSD")
    ptap = (activ & psd) - well
    diffusion = activ - ptap - ((activ & well) - psd)
    devices = diffusion + flat(layout, cell, "PolyRes") + flat(layout, cell, "MIM")
    return not ptap.is_empty() and not devices.is_empty()


def hierarchy_of(layout, cell):
    placements = []
    ringed = {}
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        if child.cell_index() not in ringed:
            ringed[child.cell_index()] = rings_own_devices(layout, child)
        if not ringed[child.cell_index()]:
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            placements.append(Placement(child.name, child.bbox().transformed(trans), own_labels(layout, child, trans)))
    return Hierarchy(own_labels(layout, cell), placements)


def read_hierarchy(path, cell_name):
    """The cell, flattened, with its own labels and placed cells as drawn before flattening."""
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
    hierarchy = hierarchy_of(layout, cell)
    # flat, so that the labels of every level name the nets that the probes find; the
    # subcells stay in the layout for callers that look them up
    cell.flatten(-1, False)
    return layout, cell, hierarchy


def read(path, cell_name):
    layout, cell, _ = read_hierarchy(path, cell_name)
    return layout, cell


def flat(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
    region.merged_semantics = True
    return region


def over(region, point):
    return not region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


class Extraction:
    """Flattened layers of a cell, with taps, devices and labelled nets."""

    def __init__(self, layout, cell, hierarchy=None):
        self.layout = layout
        self.cell = cell

        # geometry, flat
        activ = flat(layout, cell, "Activ")
        psd = flat(layout, cell, "pSD")
        poly = flat(layout, cell, "GatPoly")
        self.well = flat(layout, cell, "NWell").merged()
        self.gates = (poly & activ).merged()
        self.ptap_shapes = (activ & psd) - self.well
        self.ntap_shapes = (activ & self.well) - psd
        diffusion = activ - self.ptap_shapes - self.ntap_shapes
        self.diffusion_pieces = pieces_of(diffusion - poly)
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
        self.diffusion = layer["Activ"] - self.poly - self.ptap - self.ntap
        self.l2n.register(self.diffusion, "diffusion")
        conductors = [self.poly, self.ptap, self.ntap, self.diffusion, layer["Cont"]]
        for conductor in conductors + [layer[name] for name in METALS]:
            self.l2n.connect(conductor)
        for lower in (self.poly, self.ptap, self.ntap, self.diffusion):
            self.l2n.connect(lower, layer["Cont"])
        self.l2n.connect(layer["Cont"], layer["Metal1"])
        for lower, upper in zip(METALS, METALS[1:]):
            self.l2n.connect(layer[lower], layer[upper])
        for metal, text in LABELS.items():
            self.l2n.connect(layer[metal], self.l2n.make_text_layer(tech.layer(layout, text), text))
        self.labels = labels_of(layout, cell)
        self.l2n.extract_netlist()

        # ports: a Metal1 label over a tap is the ring's own and names no port
        self.metals = {metal: layer[metal] for metal in LABELS}
        hierarchy = hierarchy or hierarchy_of(layout, cell)
        self.placements = hierarchy.placements
        taps = self.ptap_shapes + self.ntap_shapes
        self.ring_labels = [label for label in hierarchy.labels if label.metal == "Metal1" and over(taps, label.point)]
        self.ports = self.nets_of(label for label in hierarchy.labels if label not in self.ring_labels)
        placed = [label for placement in self.placements for label in placement.labels]
        self.ring_labels += [label for label in placed if label.metal == "Metal1" and over(taps, label.point)]
        self.cell_ports = self.nets_of(label for label in placed if label not in self.ring_labels)

    def nets_of(self, labels):
        """Names of the labels on each net, by its cluster id; a label on no metal names nothing."""
        found = {}
        for label in labels:
            net = self.l2n.probe_net(self.metals[label.metal], label.point)
            if net is not None:
                found.setdefault(net.cluster_id, set()).add(label.net)
        return found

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


def outermost(pieces):
    """Pieces on the outline of all pieces, which a ring must be; inner pieces are left out."""
    if not pieces:
        return []
    box = db.Region(pieces).bbox()
    return [piece for piece in pieces
            if piece.bbox().left == box.left or piece.bbox().right == box.right
            or piece.bbox().bottom == box.bottom or piece.bbox().top == box.top]


def ring_pieces(taps):
    return outermost(pieces_of(taps))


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


def ring_ports(extraction, probe, piece, expected, ports):
    """Port names on the net of a ring piece, and the labels drawn on the ring itself.

    Names come from the labels of the top cell. Only a ring whose expected net is
    internal to the block, none of the schematic's ports, takes the names of the
    placed cells' ports.
    """
    own = sorted({label.net for label in extraction.ring_labels if piece.inside(label.point)})
    net = extraction.l2n.probe_net(probe, inner_point(piece))
    if net is None:
        return set(), own
    names = extraction.ports.get(net.cluster_id, set())
    if not names and expected is not None and ports is not None and expected not in ports:
        names = extraction.cell_ports.get(net.cluster_id, set())
    return names, own


def judge_ring(extraction, probe, taps, devices, place, expected, report, ports=None):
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
        names, own = ring_ports(extraction, probe, piece, expected, ports)
        if not names:
            mark = f", and its own label {', '.join(own)} is no port" if own else ""
            report.add(1, f"{place}: ring reaches no port{mark}")
        elif len(names) > 1:
            report.add(1, f"{place}: ring joins ports {' and '.join(sorted(names))}")
        elif expected is None:
            report.add(1, f"{place}: ring on net '{next(iter(names))}', but no bulk net is known for its devices")
        elif names != {expected}:
            report.add(1, f"{place}: ring on net '{next(iter(names))}', not {expected}")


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


def joined(boxes):
    """Boxes that overlap without one holding the other are arcs of one ring, and become one box."""
    boxes = list(boxes)
    merging = True
    while merging:
        merging = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                one, other = boxes[first], boxes[second]
                if one.overlaps(other) and not one.inside(other) and not other.inside(one):
                    boxes[first] = one + other
                    del boxes[second]
                    merging = True
                    break
            if merging:
                break
    return boxes


def inner_rings(extraction, devices):
    """Box and name of every p+ ring inside the outermost one.

    Each placed cell's ring is judged in the cell's box, with the devices of the
    cell. A flat layout has no placed cells, so every tap piece inside the
    outermost ring that holds devices in its box stands for a ring as well; the
    two meet where the taps in both boxes span the same box.
    """
    taps = extraction.ptap_shapes
    pieces = pieces_of(taps)
    outer = outermost(pieces)
    if not outer:
        return []
    outline = db.Region(outer).bbox()
    # p+ under a gate is a device out of its well, which the stray check counts, not a ring
    arcs = [piece.bbox() for piece in pieces
            if piece not in outer and extraction.gates.interacting(db.Region(piece)).is_empty()
            and not (devices & db.Region(piece.bbox())).is_empty()]
    found = {}
    for placement in extraction.placements:
        span = (taps & db.Region(placement.box)).bbox()
        if span != outline:
            found[(span.left, span.bottom, span.right, span.top)] = (placement.box, placement.name)
    for box in joined(arcs):
        span = (taps & db.Region(box)).bbox()
        found.setdefault((span.left, span.bottom, span.right, span.top), (box, None))
    return [found[key] for key in sorted(found, key=lambda key: (key[1], key[0]))]


def ring_defects(extraction, substrate, bulks, ports=None):
    """Defects of the outermost p+ ring, of each p+ ring inside it and of every well ring.

    bulks maps a PMOS gate net to its bulk nets, and ports lists the schematic's
    ports of the cell, which tell a well on an internal net from one on a port.
    """
    report = RingReport()
    devices = extraction.devices
    if devices.is_empty():
        raise CheckError(f"{extraction.cell.name}: no devices to ring")
    if substrate not in extraction.labels:
        raise CheckError(f"{extraction.cell.name}: no label {substrate}")

    judge_ring(extraction, extraction.ptap, extraction.ptap_shapes, devices, "substrate", substrate, report, ports)
    for box, name in inner_rings(extraction, devices):
        place = f"p+ ring of {name}" if name else "p+ ring"
        place += f" at {extraction.where(box)}"
        taps = extraction.ptap_shapes & db.Region(box)
        inside = devices.interacting(db.Region(box))
        judge_ring(extraction, extraction.ptap, taps, inside, place, substrate, report, ports)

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
        judge_ring(extraction, extraction.ntap, taps, inside, place, expected, report, ports)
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


def side_offsets(gates, pair, where):
    """Distance of each side's centroid from the centre of the pair's gates, in dbu, by net."""
    centroids = centroids_of(gates, pair, where)
    spread = db.Box()
    for name, polygon in gates:
        if name in pair:
            spread += polygon.bbox()
    centre = spread.center()
    return {net: math.hypot(x - centre.x, y - centre.y) for net, (x, y) in centroids.items()}


def centroid_offset(gates, pair, where):
    """Greatest distance of a side's centroid from the centre of the pair's gates, in dbu."""
    return max(side_offsets(gates, pair, where).values())


def area_centroid(polygon):
    """Area and centroid of a polygon, from the signed areas of its outline and holes."""
    area = x = y = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for points in contours:
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            area += cross
            x += (first.x + second.x) * cross
            y += (first.y + second.y) * cross
    return abs(area) / 2, x / (3 * area), y / (3 * area)


def diffusion_neighbours(extraction, gate):
    """Nets of the diffusion pieces that share an edge with gate; a corner touch does not count.

    An unlabelled net keeps the extraction's own name, which starts with $, so that two
    unlabelled strips tell apart.
    """
    outline = db.Edges(gate)
    box = gate.bbox().enlarged(1, 1)
    nets = []
    for piece in extraction.diffusion_pieces:
        if piece.bbox().overlaps(box) and (outline & db.Edges(piece)).length() > 0:
            net = extraction.l2n.probe_net(extraction.diffusion, inner_point(piece))
            nets.append(net.expanded_name() if net is not None else f"$piece{piece.bbox()}")
    return nets


def shown(net):
    return "unlabelled" if net.startswith("$") else net


def stack_owners(links, source, branches):
    """The branch that each inner net of a stack leads to, or None.

    links holds the two neighbour nets of every gate. A net that is neither the source nor
    a branch is inner, and inner nets joined by a gate form one group, which belongs to a
    branch only if its gates reach the source and exactly one branch.
    """
    ends = {source, *branches}
    group = {}
    for pair in links:
        for net in pair:
            if net not in ends:
                group.setdefault(net, {net})
        first, second = pair
        if first not in ends and second not in ends and group[first] is not group[second]:
            merged = group[first] | group[second]
            for net in merged:
                group[net] = merged
    reached = {}
    for pair in links:
        for net in pair:
            if net not in ends:
                reached.setdefault(id(group[net]), set()).update(other for other in pair if other in ends)
    owners = {}
    for net, members in group.items():
        found = reached[id(members)]
        drains = found - {source}
        owners[net] = next(iter(drains)) if source in found and len(drains) == 1 else None
    return owners


def mirror_offsets(extraction, gate, source, branches, where=None):
    """Distance in dbu of each branch's gate centroid from the centre of the mirror's gates, by drain net."""
    where = where or extraction.cell.name
    if source in branches or len(set(branches)) != len(branches):
        raise CheckError(f"{where}: mirror on {gate} lists branches {', '.join(branches)} "
                         f"with a repeat or the source {source}")
    sums = {branch: [0, 0, 0] for branch in branches}
    spread = db.Box()
    found = []
    for net, polygon in gates_by_net(extraction.layout, extraction.cell, extraction):
        if net != gate:
            continue
        nets = diffusion_neighbours(extraction, polygon)
        if len(nets) != 2:
            raise CheckError(f"{where}: gate on {gate} at {extraction.where(polygon.bbox())} has {len(nets)} "
                             f"diffusion neighbours, not 2")
        found.append((polygon, nets))

    # a gate of a stack counts for the branch whose drain ends the stack
    owners = stack_owners([nets for _, nets in found], source, branches)
    for polygon, nets in found:
        ends = [net for net in nets if net == source or net in sums]
        drains = {net if net in sums else owners[net] for net in nets if net != source}
        if len(drains) != 1 or None in drains or len(set(ends)) != len(ends):
            names = " and ".join(sorted(shown(net) for net in nets))
            raise CheckError(f"{where}: gate on {gate} at {extraction.where(polygon.bbox())} lies between {names}, "
                             f"which fits no branch from source {source}")
        area, x, y = area_centroid(polygon)
        total = sums[drains.pop()]
        total[0] += area
        total[1] += area * x
        total[2] += area * y
        spread += polygon.bbox()
    if spread.empty():
        raise CheckError(f"{where}: no gate on net {gate}")
    empty = [branch for branch, total in sums.items() if total[0] == 0]
    if empty:
        raise CheckError(f"{where}: mirror on {gate} has no gate in branch {', '.join(empty)}")
    centre = spread.center()
    return {branch: math.hypot(x / area - centre.x, y / area - centre.y) for branch, (area, x, y) in sums.items()}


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
    mirrors: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    sides: dict = field(default_factory=dict)


@dataclass
class Mirror:
    name: str
    gate: str
    source: str
    branches: list


@dataclass
class Geometry:
    substrate: str
    pairs: list
    resistor: tuple = None
    mirrors: list = field(default_factory=list)


MIRROR_KEYS = {"name", "gate", "source", "branches"}


def net_name(value):
    return isinstance(value, str) and bool(value)


def figure_word(text):
    return re.sub(r"\W", "_", text, flags=re.ASCII).lower()


def mirrors_of(path, table):
    """The [[mirror]] tables of a geometry file."""
    entries = table.get("mirror", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: key mirror must be a list of tables, written [[mirror]]")
    mirrors = []
    for index, entry in enumerate(entries):
        label = entry.get("name")
        place = f"{path}: mirror {label if isinstance(label, str) and label else index + 1}"
        unknown = sorted(set(entry) - MIRROR_KEYS)
        if unknown:
            raise CheckError(f"{place}: unknown key {', '.join(unknown)}")
        missing = sorted(MIRROR_KEYS - set(entry))
        if missing:
            raise CheckError(f"{place}: key {', '.join(missing)} is missing")
        if not isinstance(entry["name"], str) or not re.fullmatch(r"[A-Za-z0-9_]+", entry["name"]):
            raise CheckError(f"{place}: key name must be a word of letters, digits and underscores")
        for key in ("gate", "source"):
            if not net_name(entry[key]):
                raise CheckError(f"{place}: key {key} must be a net name")
        if entry["gate"] == entry["source"]:
            raise CheckError(f"{place}: keys gate and source name the same net {entry['gate']}")
        branches = entry["branches"]
        if not isinstance(branches, list) or not branches or not all(net_name(net) for net in branches):
            raise CheckError(f"{place}: key branches must be a list of drain net names")
        figures = [figure_word(net) for net in branches]
        if len(set(figures)) != len(figures) or entry["source"] in branches:
            raise CheckError(f"{place}: key branches repeats a net, or names one only by case or punctuation, "
                             f"or holds the source {entry['source']}")
        if any(figure_word(other.name) == figure_word(entry["name"]) for other in mirrors):
            raise CheckError(f"{place}: key name is taken by another mirror")
        mirrors.append(Mirror(entry["name"], entry["gate"], entry["source"], list(branches)))
    return mirrors


def describe(path):
    """The cell's geometry file: substrate net, matched pairs, mirrors and the sizes of its rppd unit."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such geometry file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    unknown = sorted(set(table) - {"substrate", "pairs", "resistor", "mirror"})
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
    return Geometry(substrate, pairs, resistor, mirrors_of(path, table))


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


def subcircuits(path):
    """Every subcircuit of a SPICE netlist: its ports and its element lines as words."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{path}: a .subckt line without a name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise CheckError(f"{path}: subcircuit {current} has no .ends")
    return found


def pmos_bulks(path, cell_name):
    """Bulk nets of the PMOS devices of cell_name in a SPICE netlist, by gate net, through its subcircuits.

    Nets inside a called subcircuit that are none of its ports take the instance's name
    as a prefix, so only nets that reach cell_name keep their plain names.
    """
    cells = subcircuits(path)
    if cell_name not in cells:
        raise CheckError(f"{path}: no subcircuit {cell_name}")
    bulks = {}

    def walk(name, mapping, prefix, depth):
        if depth > 20:
            raise CheckError(f"{path}: subcircuit {name} calls itself")
        ports, elements = cells[name]
        for words in elements:
            if words[0][0].lower() not in "xm":
                continue
            names = [word for word in words[1:] if "=" not in word]
            local = [mapping.get(net, prefix + net) for net in names[:-1]]
            if names and names[-1] in PMOS and len(names) >= 5:
                bulks.setdefault(local[1], set()).add(local[3])
            elif names and names[-1] in cells:
                called = cells[names[-1]][0]
                if len(called) != len(local):
                    raise CheckError(f"{path}: {words[0]} gives {len(local)} nets to {names[-1]} of {len(called)} ports")
                walk(names[-1], dict(zip(called, local)), f"{prefix}{words[0]}/", depth + 1)

    ports = cells[cell_name][0]
    walk(cell_name, {net: net for net in ports}, "", 0)
    return bulks


def schematic_ports(path, cell_name):
    cells = subcircuits(path)
    if cell_name not in cells:
        raise CheckError(f"{path}: no subcircuit {cell_name}")
    return cells[cell_name][0]


def measure(gds, cell_name, substrate, pairs, bulks, unit=None, mirrors=(), ports=None):
    layout, cell, hierarchy = read_hierarchy(gds, cell_name)
    extraction = Extraction(layout, cell, hierarchy)
    bodies = resistor_bodies(layout, cell)
    if bodies and unit is None:
        raise CheckError(f"{gds} {cell_name}: draws {len(bodies)} rppd bodies, but its geometry file names no "
                         f"resistor unit to hold them to")
    wrong = body_errors(bodies, *unit, RPPD_GRID_UM) if unit else []
    rings = ring_defects(extraction, substrate, bulks, ports)
    for width, length, box in wrong:
        rings.notes.append(f"rppd body at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) is "
                           f"{width:.3f} x {length:.3f} um, not the solved {unit[0]:.3f} x {unit[1]:.3f} um")
    counts = (len(bodies), len(wrong))
    where = f"{gds} {cell_name}"
    nm = layout.dbu * 1000
    offsets = {}
    for mirror in mirrors:
        found = mirror_offsets(extraction, mirror.gate, mirror.source, mirror.branches, where)
        offsets[mirror.name] = {branch: value * nm for branch, value in found.items()}
    drawn = drawn_devices(extraction, bodies)
    if not pairs:
        return CellFigures(rings.defects, None, None, rings.notes, *counts, offsets, drawn)
    gates = gates_by_net(layout, cell, extraction)
    offset = max(centroid_offset(gates, pair, where) for pair in pairs) * layout.dbu * 1000
    sides = {net: value * nm for pair in pairs for net, value in side_offsets(gates, pair, where).items()}
    paired = {net for pair in pairs for net in pair}
    area = sum(polygon.area() for name, polygon in gates if name in paired)
    box = cell.bbox()
    ratio = area / (box.width() * box.height())
    return CellFigures(rings.defects, offset, ratio, rings.notes, *counts, offsets, drawn, sides)


# the extraction writes every finger, rppd body and MIM unit as a device of its own
KINDS = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "rppd": "rppd", "cap_cmim": "mim"}


def drawn_devices(extraction, bodies):
    """Fingers of each MOS type, rppd bodies and MIM units of the flat cell."""
    nmos = extraction.gates - extraction.pmos_gates
    plates = flat(extraction.layout, extraction.cell, "MIM").merged()
    return {"pmos": extraction.pmos_gates.count(), "nmos": nmos.count(), "rppd": len(bodies),
            "mim": plates.count()}


def extracted_devices(path, cell_name):
    """Devices of cell_name in an extracted netlist by kind, through its subcircuits."""
    cells = subcircuits(path)
    if cell_name not in cells:
        raise CheckError(f"{path}: no subcircuit {cell_name}")
    counts = dict.fromkeys(KINDS.values(), 0)

    def walk(name, depth):
        if depth > 20:
            raise CheckError(f"{path}: subcircuit {name} calls itself")
        for words in cells[name][1]:
            if words[0][0].lower() not in "xmrc":
                continue
            names = [word for word in words[1:] if "=" not in word]
            model = names[-1] if names else ""
            if model in KINDS:
                counts[KINDS[model]] += 1
            elif model in cells:
                walk(model, depth + 1)
            elif words[0][0].lower() in "xm":
                raise CheckError(f"{path}: {words[0]} is a {model or 'nameless'} device, which no check here knows")

    walk(cell_name, 0)
    return counts


def same_devices(drawn, extracted, where):
    """The measured layout must hold exactly the devices of the extraction, or its figures are another layout's."""
    differ = [f"{kind} {drawn[kind]} drawn, {extracted[kind]} extracted" for kind in KINDS.values()
              if drawn[kind] != extracted[kind]]
    if differ:
        raise CheckError(f"{where}: the measured GDS is not the extracted layout ({'; '.join(differ)})")


def combine(figures):
    """Defects add up; the worst centroid and the least gate area ratio of the paired cells stand, or None."""
    if not figures:
        raise CheckError("no cell was measured")
    paired = [item for item in figures if item.centroid_offset_nm is not None]
    defects = sum(item.ring_defects for item in figures)
    if not paired:
        return defects, None, None
    return (defects, max(item.centroid_offset_nm for item in paired), min(item.gate_area_ratio for item in paired))


def mirror_figures(cells):
    """Figure name and offset in nm of every branch, from (cell name, CellFigures) pairs."""
    found = {}
    for cell_name, figures in cells:
        for mirror, branches in figures.mirrors.items():
            for branch, offset in branches.items():
                name = f"mirror_{figure_word(cell_name)}_{figure_word(mirror)}_{figure_word(branch)}_nm"
                if name in found:
                    raise CheckError(f"two mirror branches print as {name}")
                found[name] = offset
    return found


def pair_figures(cells):
    """Figure name and value of every side's centroid offset in nm and every paired cell's gate area ratio."""
    found = {}
    for cell_name, figures in cells:
        if figures.centroid_offset_nm is None:
            continue
        names = [(f"centroid_{figure_word(cell_name)}_{figure_word(net)}_nm", value)
                 for net, value in figures.sides.items()]
        names.append((f"gate_area_ratio_{figure_word(cell_name)}", figures.gate_area_ratio))
        for name, value in names:
            if name in found:
                raise CheckError(f"two figures print as {name}")
            found[name] = value
    return found


def range_findings(cells, netlist):
    """Devices out of the kit's model range in each cell's schematic netlist, from the cell's own subcircuit."""
    return [finding for name in cells for finding in model_range.out_of_range(netlist.format(cell=name), name)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rotip.checks",
                                     description="ring, centroid, gate area and mirror figures of built cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--geometry", default="cells/{cell}/geometry.toml")
    parser.add_argument("--netlist", required=True,
                        help="schematic netlist, {cell} for the cell's name, whose PMOS bulks each well ring must "
                             "carry, whose ports tell a net of the block from one inside it, and whose hv devices "
                             "must lie in the kit's model range")
    parser.add_argument("--extracted", help="extracted netlist of one of the cells, whose devices the measured GDS "
                                            "must hold one for one")
    parser.add_argument("--each-cell", action="store_true",
                        help="print each side's centroid offset and each cell's gate area ratio as well")
    arguments = parser.parse_args(argv)
    figures = []
    try:
        out_of_range = range_findings(arguments.cells, arguments.netlist)
        for finding in out_of_range:
            print(finding, file=sys.stderr)
        for name in arguments.cells:
            geometry = describe(arguments.geometry.format(cell=name))
            netlist = arguments.netlist.format(cell=name)
            bulks = pmos_bulks(netlist, name)
            ports = schematic_ports(netlist, name)
            unit = solved_unit(*geometry.resistor) if geometry.resistor else None
            found = measure(arguments.gds.format(cell=name), name, geometry.substrate, geometry.pairs, bulks,
                            unit, geometry.mirrors, ports)
            for note in found.notes:
                print(f"{name}: {note}", file=sys.stderr)
            summary = f"{name}: {found.ring_defects} ring defects"
            if found.resistor_units:
                summary += f", {found.resistor_body_errors} of {found.resistor_units} rppd bodies off their size"
            if found.centroid_offset_nm is not None:
                summary += (f", centroid offset {found.centroid_offset_nm:.1f} nm, "
                            f"gate area ratio {found.gate_area_ratio:.4f}")
            for mirror, branches in found.mirrors.items():
                offsets = ", ".join(f"{branch} {value:.1f} nm" for branch, value in branches.items())
                summary += f", mirror {mirror} offsets {offsets}"
            print(summary, file=sys.stderr)
            figures.append(found)
        if arguments.extracted:
            defined = [name for name in arguments.cells if name in subcircuits(arguments.extracted)]
            if len(defined) != 1:
                raise CheckError(f"{arguments.extracted}: defines {len(defined)} of the measured cells, not 1")
            name = defined[0]
            found = figures[arguments.cells.index(name)].devices
            same_devices(found, extracted_devices(arguments.extracted, name), f"{name}")
            print(f"{name}: the GDS holds the {sum(found.values())} devices of {arguments.extracted}", file=sys.stderr)
        defects, offset, ratio = combine(figures)
        mirrors = mirror_figures(zip(arguments.cells, figures))
        pairs = pair_figures(zip(arguments.cells, figures))
    except (CheckError, model_range.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ring_defects = {defects}")
    if offset is None:
        print("no measured cell has a matched pair, so no centroid or gate area figure is printed", file=sys.stderr)
    else:
        print(f"centroid_offset_nm = {offset:.1f}")
        print(f"gate_area_ratio = {ratio:.4f}")
        if arguments.each_cell:
            for name, value in pairs.items():
                print(f"{name} = {value:.4f}" if name.startswith("gate_area_ratio") else f"{name} = {value:.1f}")
    print(f"resistor_units = {sum(item.resistor_units for item in figures)}")
    print(f"resistor_body_errors = {sum(item.resistor_body_errors for item in figures)}")
    print(f"devices_out_of_range = {len(out_of_range)}")
    for name, value in mirrors.items():
        print(f"{name} = {value:.1f}")
    if mirrors:
        print(f"mirror_offset_nm = {max(mirrors.values()):.1f}")
    else:
        print("no measured cell has a mirror, so no mirror figure is printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
