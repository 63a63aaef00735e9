"""rppd resistor arrays of one unit, strapped into series and parallel resistors."""

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rotip import devices, rppd, tech, wiring
from rotip.guard_ring import clearance_box, drop_onto, guard_ring
from rotip.primitive import Port, Primitive
from rotip.tech import RULES, um

DUMMY = "dummy"

# units abut and one SalBlock and one pSD span each row, since blocks apart must keep 0.42 um
# (Sal.b) and implants 0.31 um (pSD.b)
UNIT_SPACE = 0.0
TRACK_WIDTH = 0.8
TRACK_SPACE = 0.4
DROP_WIDTH = 0.6
PORT_WIDTH = 1.0
CHANNEL_MARGIN = 0.4

# room between the units' SalBlock and the ring, and the VSS port on the ring's bottom bar
RING_MARGIN = 0.5
VSS_LENGTH = 1.0
VSS_INSET = 1.0


class ResistorError(ValueError):
    pass


def unit_length(target_ohm, width_um, corner="typ"):
    """Drawn body length of one unit of target_ohm, solved from the kit's model with its head term.

    The solve is snapped to the 10 nm step that Magic draws, which moves the length by at most
    5 nm and the resistance by at most 5 nm times the sheet slope (0.6 ohm, 0.03 %, for the
    2 kohm unit 2.25 um wide).
    """
    if not target_ohm > 0:
        raise ResistorError(f"target resistance must be above zero, got {target_ohm} ohm")
    if not width_um >= rppd.MIN_WIDTH:
        raise ResistorError(f"rppd width {width_um} um is below the kit's minimum of {rppd.MIN_WIDTH} um")
    try:
        return rppd.length_for(target_ohm, width_um, corner)
    except rppd.RppdError as error:
        raise ResistorError(str(error)) from None


def checked_length(target_ohm, width_um, length_um, where):
    """The solved unit length, which must equal length_um, the one a sizes file holds, within one grid step."""
    solved = unit_length(target_ohm, width_um)
    if abs(solved - length_um) > rppd.GRID * 1.001:
        raise ResistorError(f"{where}: the unit length is {length_um:g} um, but {target_ohm:g} ohm at {width_um:g} um "
                            f"solves to {solved:g} um; run make sizes and make accept-sizes")
    return solved


def tie_dummies(cell, array, ring, shift=None, up=False):
    """Metal1 from every dummy head of array, placed at shift in cell, to ring.

    Each head runs sideways to the nearer side bar, or with up, each dummy gets one strap over
    itself to the top bar, for an array whose sides face something that no wire may cross.
    """
    shift = shift or db.Vector()
    heads = [port.box.moved(shift) for port in array.ports if port.layer == "Metal1"]
    if up:
        top = max((port.box for port in ring.ports), key=lambda box: box.top)
        for column in {(head.left, head.right) for head in heads}:
            bottom = min(head.bottom for head in heads if (head.left, head.right) == column)
            wiring.rect(cell, "Metal1", db.Box(column[0], bottom, column[1], top.top))
        return
    sides = [port.box for port in ring.ports if port.box.height() > port.box.width()]
    left, right = min(sides, key=lambda box: box.left), max(sides, key=lambda box: box.right)
    middle = array.cell.bbox().moved(shift).center().x
    for head in heads:
        if head.center().x < middle:
            wiring.rect(cell, "Metal1", db.Box(left.left, head.bottom, head.right, head.top))
        else:
            wiring.rect(cell, "Metal1", db.Box(head.left, head.bottom, right.right, head.top))


def unit_spec(width_um, length_um):
    return devices.DeviceSpec("rppd", round(width_um, 3), round(length_um, 3))


@dataclass
class Head:
    unit: str
    net: str
    row: int
    column: int
    side: str
    metal1: db.Box
    metal2: db.Box


@dataclass
class ResistorArray(Primitive):
    units: dict = field(default_factory=dict)
    bodies: list = field(default_factory=list)
    width_um: float = 0.0
    length_um: float = 0.0

    @property
    def body_area_um2(self):
        return sum(box.width() * box.height() for _, box in self.bodies) * tech.DBU * tech.DBU


def check_arrangement(rows, units):
    if not rows or not all(isinstance(row, list) and row for row in rows):
        raise ResistorError("the arrangement must be a list of rows, each a non-empty list of unit names")
    placed = [name for row in rows for name in row]
    unknown = sorted({name for name in placed if name not in units})
    if unknown:
        raise ResistorError(f"the arrangement names unknown unit(s) {', '.join(unknown)}")
    missing = sorted(set(units) - set(placed))
    if missing:
        raise ResistorError(f"unit(s) {', '.join(missing)} are missing from the arrangement")
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if twice:
        raise ResistorError(f"unit(s) {', '.join(twice)} stand more than once in the arrangement")
    for name, nets in units.items():
        if not (isinstance(nets, tuple) and len(nets) == 2 and all(isinstance(net, str) and net for net in nets)):
            raise ResistorError(f"unit {name} must give its (top, bottom) nets, got {nets!r}")


def head_boxes(cell):
    """Top and bottom heads of a unit: (Metal1, Metal2) boxes each, in the unit's units."""
    layout = cell.layout()
    heads = {}
    for metal in ("Metal1", "Metal2"):
        pieces = sorted((polygon.bbox() for polygon in
                         db.Region(cell.begin_shapes_rec(tech.layer(layout, metal))).merged().each()),
                        key=lambda box: box.bottom)
        if len(pieces) != 2:
            raise ResistorError(f"{cell.name}: expected two {metal} heads, found {len(pieces)}")
        heads[metal] = pieces
    return {"bottom": (heads["Metal1"][0], heads["Metal2"][0]), "top": (heads["Metal1"][1], heads["Metal2"][1])}


def assign_tracks(spans):
    """Left-edge track assignment: spans of nets that do not overlap share a track."""
    ends = []
    tracks = {}
    gap = um(TRACK_SPACE + DROP_WIDTH)
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if left > end + gap:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def resistor_array(layout, width_um, target_ohm, rows, units, dummy_net="VSS", ports=None, corner="typ",
                   name=None, length_um=None):
    """An array of rppd units of target_ohm each, strapped by net.

    rows lists unit names from left to right, bottom row first, and every row gets a dummy
    unit at each end. units maps a unit name to its (top, bottom) nets. Heads of one net
    that stand side by side on one side of a row are bridged, and the rest of the net is
    joined on a Metal1 track in the channel on that side, with Metal2 drops from each head.
    ports maps a net to the unit under whose head the net leaves the array as a Metal3 bar
    on the array's bottom or top edge; a net that is a port must have that head on an outer
    side. Dummy heads are Metal1 ports on dummy_net for the caller to tie.
    """
    ports = dict(ports or {})
    check_arrangement(rows, units)
    # a given length is snapped as well, so that the array reports the body that Magic draws
    length = rppd.on_grid(length_um) if length_um is not None else unit_length(target_ohm, width_um, corner)
    if not length >= rppd.MIN_LENGTH:
        raise ResistorError(f"rppd length {length} um is below the kit's minimum of {rppd.MIN_LENGTH} um")
    spec = unit_spec(width_um, length)
    unit_cell = devices.instantiate(layout, spec)
    outline = unit_cell.bbox()
    heads_of = head_boxes(unit_cell)
    body = db.Region(unit_cell.begin_shapes_rec(tech.layer(layout, "PolyRes"))).bbox()
    if (body.width(), body.height()) != (um(spec.w), um(spec.l)):
        raise ResistorError(f"{unit_cell.name}: Magic drew the rppd body {body.width() * tech.DBU:.3f} x "
                            f"{body.height() * tech.DBU:.3f} um, not {spec.w} x {spec.l} um")
    pitch = outline.width() + um(UNIT_SPACE)

    cell = layout.create_cell(name or f"resistor_{spec.key()}")
    placed = []
    for row, names in enumerate(rows):
        placed.append([DUMMY] + list(names) + [DUMMY])

    # channel heights: channel k lies below row k, channel len(rows) above the last row
    heads = []
    for row, names in enumerate(placed):
        for column, unit in enumerate(names):
            top, bottom = (dummy_net, dummy_net) if unit == DUMMY else units[unit]
            heads.append(Head(unit, top, row, column, "top", *heads_of["top"]))
            heads.append(Head(unit, bottom, row, column, "bottom", *heads_of["bottom"]))

    def channel_of(head):
        return head.row + (1 if head.side == "top" else 0)

    channels = {}
    for head in heads:
        if head.unit != DUMMY:
            channels.setdefault(channel_of(head), []).append(head)
    for net in {net for nets in units.values() for net in nets}:
        where = {channel_of(head) for head in heads if head.net == net and head.unit != DUMMY}
        if len(where) > 1:
            raise ResistorError(f"net {net} has heads in {len(where)} channels; turn units so that "
                                f"every head of a net faces one channel")
    for net, unit in ports.items():
        if unit not in units or net not in units[unit]:
            raise ResistorError(f"port {net} must leave under a unit that carries it, got {unit!r}")

    # groups of side-by-side heads, and the tracks for nets of several groups
    plans = {}
    for index, members in channels.items():
        members.sort(key=lambda head: (head.column, head.row))
        groups = []
        for head in members:
            if groups and groups[-1][-1].net == head.net and groups[-1][-1].row == head.row \
                    and groups[-1][-1].column + 1 == head.column and groups[-1][-1].side == head.side:
                groups[-1].append(head)
            else:
                groups.append([head])
        nets = {}
        for group in groups:
            nets.setdefault(group[0].net, []).append(group)
        spans = {net: (min(group[0].column for group in found) * pitch, max(group[0].column for group in found) * pitch)
                 for net, found in nets.items() if len(found) > 1}
        tracks, count = assign_tracks(spans)
        plans[index] = (groups, nets, tracks, count)

    track_pitch = um(TRACK_WIDTH + TRACK_SPACE)

    def channel_height(index):
        count = plans.get(index, ([], {}, {}, 0))[3]
        return 2 * um(CHANNEL_MARGIN) + count * track_pitch if count else um(CHANNEL_MARGIN)

    # rows upwards, each channel below its row
    row_y = []
    y = channel_height(0)
    for row in range(len(placed)):
        row_y.append(y - outline.bottom)
        y += outline.height() + channel_height(row + 1)
    bottom_edge, top_edge = 0, y

    def origin(row, column):
        return db.Vector(column * pitch - outline.left, row_y[row])

    def moved(box, head):
        return box.moved(origin(head.row, head.column))

    records = []
    bodies = []
    for row, names in enumerate(placed):
        for column, unit in enumerate(names):
            shift = origin(row, column)
            cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(shift)))
            label = f"{unit}/r{row}c{column}" if unit == DUMMY else unit
            records.append((label, spec))
            bodies.append((unit, body.moved(shift)))

    for implant in ("SalBlock", "pSD"):
        shape = db.Region(unit_cell.begin_shapes_rec(tech.layer(layout, implant))).bbox()
        for row, names in enumerate(placed):
            first, last = shape.moved(origin(row, 0)), shape.moved(origin(row, len(names) - 1))
            wiring.rect(cell, implant, db.Box(first.left, first.bottom, last.right, first.top))

    result_ports = []

    # bridges between side-by-side heads
    for index, (groups, nets, tracks, count) in plans.items():
        for group in groups:
            if len(group) > 1:
                first, last = group[0], group[-1]
                for metal, pick in (("Metal1", 0), ("Metal2", 1)):
                    a = moved((first.metal1, first.metal2)[pick], first)
                    b = moved((last.metal1, last.metal2)[pick], last)
                    wiring.rect(cell, metal, db.Box(a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top)))

    # tracks and drops
    for index, (groups, nets, tracks, count) in plans.items():
        below = index < len(placed)
        for net, track in tracks.items():
            found = nets[net]
            if below:
                edge = row_y[index] + outline.bottom
                centre = edge - um(CHANNEL_MARGIN) - track * track_pitch - um(TRACK_WIDTH) // 2
            else:
                edge = row_y[index - 1] + outline.top
                centre = edge + um(CHANNEL_MARGIN) + track * track_pitch + um(TRACK_WIDTH) // 2
            drops = []
            for group in found:
                head = group[0]
                pad = moved(head.metal2, head)
                x = pad.center().x
                half = um(DROP_WIDTH) // 2
                if head.side == "top":
                    drop = db.Box(x - half, pad.top - half, x + half, centre + um(TRACK_WIDTH) // 2)
                else:
                    drop = db.Box(x - half, centre - um(TRACK_WIDTH) // 2, x + half, pad.bottom + half)
                wiring.rect(cell, "Metal2", drop)
                drops.append(x)
                site = db.Box(x - half, centre - um(TRACK_WIDTH) // 2, x + half, centre + um(TRACK_WIDTH) // 2)
                wiring.cut_array(cell, "Via1", site.enlarged(-um(RULES["V1.c1"]), -um(RULES["V1.c1"])))
            half = um(DROP_WIDTH) // 2
            wiring.rect(cell, "Metal1", db.Box(min(drops) - half, centre - um(TRACK_WIDTH) // 2,
                                               max(drops) + half, centre + um(TRACK_WIDTH) // 2))

    # ports as Metal3 bars to the outer edge
    for net, unit in ports.items():
        chosen = [head for head in heads if head.unit == unit and head.net == net
                  and channel_of(head) in (0, len(placed))]
        if not chosen:
            raise ResistorError(f"port {net} under unit {unit} faces no outer side of the array")
        head = chosen[0]
        pad = moved(head.metal2, head)
        x = pad.center().x
        half = um(PORT_WIDTH) // 2
        stack = db.Box(x - half, pad.bottom, x + half, pad.top)
        wiring.cut_array(cell, "Via2", stack.enlarged(-um(RULES["V2.c1"]), -um(RULES["V2.c1"])))
        if head.side == "bottom":
            bar = db.Box(x - half, bottom_edge, x + half, pad.top)
        else:
            bar = db.Box(x - half, pad.bottom, x + half, top_edge)
        wiring.rect(cell, "Metal3", bar)
        result_ports.append(Port(net, "Metal3", bar))

    for head in heads:
        if head.unit == DUMMY:
            result_ports.append(Port(dummy_net, "Metal1", moved(head.metal1, head)))

    array = ResistorArray(cell, result_ports, [], [spec] * sum(len(names) for names in placed), [],
                          units=dict(units), bodies=bodies, width_um=spec.w, length_um=spec.l)
    array.records = records
    return array


def ringed_cell(layout, name, array):
    """array in a new cell name, inside a p+ ring on VSS that ties its dummies.

    Each Metal3 port of the array runs on over the ring to the cell edge, and VSS leaves
    as a Metal3 bar dropped onto the right end of the ring's bottom bar.
    """
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    inner = clearance_box(top, substrate=True).enlarged(um(RING_MARGIN), um(RING_MARGIN))
    ring = guard_ring(layout, inner, "p", "VSS", name="substrate_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    outer = ring.cell.bbox()
    tie_dummies(top, array, ring)

    bars = []
    for port in array.ports:
        if port.layer != "Metal3":
            continue
        bar = port.box
        if bar.center().y < inner.center().y:
            bar = db.Box(bar.left, outer.bottom, bar.right, bar.top)
        else:
            bar = db.Box(bar.left, bar.bottom, bar.right, outer.top)
        wiring.rect(top, "Metal3", bar)
        bars.append(wiring.label(top, port.net, "Metal3", bar))

    bottom_bar = min(ring.ports, key=lambda port: port.box.bottom).box
    right = bottom_bar.right - um(VSS_INSET)
    vss = db.Box(right - um(VSS_LENGTH), outer.bottom, right, bottom_bar.top)
    space = um(RULES["M3.b"])
    for port in bars:
        if port.box.enlarged(space, space).overlaps(vss):
            raise ResistorError(f"{name}: the VSS port on the ring would touch port {port.net}; the array is "
                                f"too narrow for both on its bottom side")
    wiring.rect(top, "Metal3", vss)
    drop_onto(top, vss, bottom_bar)
    bars.append(wiring.label(top, "VSS", "Metal3", vss))
    return top, bars


def body_cell(layout, name, target_ohm, width_um, length_um=None):
    """One rppd body of target_ohm between ports A (top) and B (bottom), a dummy at each end, in a VSS ring."""
    array = resistor_array(layout, width_um, target_ohm, [["R"]], {"R": ("A", "B")}, "VSS", {"A": "R", "B": "R"},
                           name=f"{name}_body", length_um=length_um)
    top, _ = ringed_cell(layout, name, array)
    return top, array


# model figures of the datasheet

LIMITS = Path("signoff/resistor.limits.toml")
WIDTHS = (1.0, 4.0)
SQUARES = (1, 4, 23)


@dataclass(frozen=True)
class Corner:
    name: str
    res: str
    temp: float


def corners_of(path):
    """Name, rppd corner and temperature of every [[corner]] of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"{path}: no such limits file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ResistorError(f"{path}: cannot be read as TOML ({error})") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ResistorError(f"{path}: has no [[corner]] entries")
    corners = []
    for index, entry in enumerate(entries, 1):
        place = f"{path}: corner {index}"
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise ResistorError(f"{place} has no name")
        temp = entry.get("temp")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise ResistorError(f"{place} ({name}) has no temperature in C")
        res = entry.get("res", "typ")
        if res not in rppd.CORNERS:
            raise ResistorError(f"{place} ({name}) names rppd corner {res!r}, not one of {', '.join(rppd.CORNERS)}")
        corners.append(Corner(name, res, float(temp)))
    return corners


def pair_gain(long_um, short_um, width_um, corner="typ", temp=None):
    """1 + R(long)/R(short) of two single bodies of one width, from one run of the kit model."""
    rppd.check_width(width_um)
    for length in (long_um, short_um):
        rppd.check_length(length)
    long, short = rppd.resistances([(width_um, long_um), (width_um, short_um)], rppd.section(corner), temp=temp)
    return 1 + long / short


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rotip.resistor",
                                     description="fits, solved lengths and divider gains of the kit's rppd model")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file whose corners are used")
    parser.add_argument("--widths", type=float, nargs="+", default=list(WIDTHS))
    arguments = parser.parse_args(argv)
    try:
        corners = corners_of(arguments.limits)
        for width in arguments.widths:
            rppd.check_width(width)

        print("fit of R = a l + b")
        for width in arguments.widths:
            for corner in corners:
                slope, head = rppd.fit(width, corner.res, corner.temp)
                print(f"  {width:g} um {corner.name}: a {slope:.2f} ohm/um, b {head:.2f} ohm, "
                      f"{head / (slope * width):.3f} of the corner's square")

        print(f"narrowest width that draws {rppd.SQUARE_OHM:g} ohm: {rppd.narrowest_width()} um")

        print("solved lengths at the typical corner")
        for width in arguments.widths:
            for squares in SQUARES:
                target = squares * rppd.SQUARE_OHM
                length = rppd.length_for(target, width)
                model = rppd.resistance(width, length)
                print(f"  {width:g} um, {squares} sq: {length:.2f} um, {model:.2f} ohm, "
                      f"{100 * (model / target - 1):+.3f} %")

        print("gain 1 + R(23 squares) / R(1 square) of single bodies")
        for width in arguments.widths:
            plain = rppd.on_grid(23 * width), rppd.on_grid(width)
            solved = rppd.length_for(23 * rppd.SQUARE_OHM, width), rppd.length_for(rppd.SQUARE_OHM, width)
            for corner in corners:
                uncorrected = pair_gain(*plain, width, corner.res, corner.temp)
                corrected = pair_gain(*solved, width, corner.res, corner.temp)
                print(f"  {width:g} um {corner.name}: lengths 23 w and w {uncorrected:.3f}, "
                      f"solved lengths {corrected:.3f}")
    except (ResistorError, rppd.RppdError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
