"""Layout of the whole preamplifier: the six cells placed and wired in channels, inside a p+ ring."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import tech, wiring  # noqa: E402
from rotip.guard_ring import guard_ring  # noqa: E402
from rotip.tech import RULES, um  # noqa: E402

CELL = "preamp"
PORTS = ["VDD", "VSS", "INP", "INN", "VREF", "IBIAS", "OUT"]

# the top row, left to right, with its flips; nmos_load lies below the channel, turned so
# that its ports face up and its load's jogs sit under the input pairs' X and Y risers
TOP_ROW = [("feedback", True), ("input_pairs", False), ("pmos_bias", False), ("compensation", True),
           ("follower", True)]
BOTTOM = "nmos_load"

# nets of the main channel and of the channel above the top row
MAIN = ["VDD", "IBIAS", "NB", "PC", "SP", "SF", "O2", "OUT", "INP", "INN", "X", "Y"]
UPPER = ["FB", "VREF"]

CELL_GAP = 3.0
SIDE_GAP = 1.0
TRACK_WIDTH = 0.6
TRACK_SPACE = 0.6
STUB_WIDTH = 0.6
CHANNEL_MARGIN = 1.0
RING_MARGIN = 1.5
VSS_DROP = 0.6


class FloorplanError(RuntimeError):
    pass


@dataclass
class Placed:
    name: str
    cell: db.Cell
    trans: db.Trans
    ports: dict

    @property
    def box(self):
        return self.cell.bbox().transformed(self.trans)


def read_cell(layout, name, folder):
    """Copy build/gds/NAME.gds into layout as cell NAME, with its Metal3 port bars by net."""
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise FloorplanError(f"{path}: no such GDS; run make gds")
    source = db.Layout()
    source.read(str(path))
    if source.dbu != layout.dbu:
        raise FloorplanError(f"{path}: database unit {source.dbu}, not {layout.dbu}")
    top = source.cell(name)
    if top is None:
        raise FloorplanError(f"{path}: no cell {name}")
    ports = {}
    pins = [shape.bbox() for shape in top.shapes(tech.layer(source, "Metal3.pin")).each()]
    for shape in top.shapes(tech.layer(source, "Metal3.text")).each():
        point = db.Point(shape.text_pos.x, shape.text_pos.y)
        found = [box for box in pins if box.contains(point)]
        if len(found) != 1:
            raise FloorplanError(f"{path}: label {shape.text_string} lies on {len(found)} Metal3 pins")
        ports.setdefault(shape.text_string, []).append(found[0])
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    return cell, ports


@dataclass
class End:
    net: str
    box: db.Box
    above: bool


def assign(ends):
    """Tracks of the channel, top first: a net whose stub comes down over another's rising stub lies above it."""
    nets = sorted({end.net for end in ends})
    spans = {net: (min(end.box.left for end in ends if end.net == net),
                   max(end.box.right for end in ends if end.net == net)) for net in nets}
    over = {net: set() for net in nets}
    gap = um(RULES["M3.b"])
    for high in ends:
        for low in ends:
            if high.above and not low.above and high.net != low.net \
                    and high.box.left < low.box.right + gap and low.box.left < high.box.right + gap:
                over[low.net].add(high.net)
    tracks = []
    placed = {}
    while len(placed) < len(nets):
        ready = [net for net in nets if net not in placed and over[net] <= set(placed)
                 and all(placed[other] < len(tracks) for other in over[net])]
        if not ready:
            left = sorted(set(nets) - set(placed))
            raise FloorplanError(f"the stubs of {', '.join(left)} cross in the channel: move a cell")
        used = []
        for net in sorted(ready, key=lambda name: spans[name][0]):
            if all(spans[net][0] > spans[other][1] + gap or spans[net][1] < spans[other][0] - gap for other in used):
                used.append(net)
                placed[net] = len(tracks)
        tracks.append(used)
    return placed, len(tracks)


def route(cell, ends, bottom, top, labels=()):
    """Metal4 tracks in the channel from bottom to top, one a net, and a Metal3 stub a port."""
    placed, count = assign(ends)
    pitch = um(TRACK_WIDTH + TRACK_SPACE)
    if top - bottom < 2 * um(CHANNEL_MARGIN) + count * pitch:
        raise FloorplanError(f"the channel is {(top - bottom) * 0.001:.2f} um high, too low for {count} tracks")
    tracks = {}
    wires = {}
    for net, index in placed.items():
        y = top - um(CHANNEL_MARGIN) - index * pitch - um(TRACK_WIDTH)
        stubs = [end for end in ends if end.net == net]
        left = min(end.box.left for end in stubs)
        right = max(end.box.right for end in stubs)
        track = db.Box(left, y, right, y + um(TRACK_WIDTH))
        tracks[net] = wiring.rect(cell, "Metal4", track)
        wires[net] = [("Metal4", track)]
        for end in stubs:
            stub = db.Box(end.box.left, track.bottom, end.box.right, top) if end.above \
                else db.Box(end.box.left, bottom, end.box.right, track.top)
            wiring.rect(cell, "Metal3", stub)
            wires[net].append(("Metal3", stub))

        # one via array where stubs of the net meet the track, however many stubs overlap there
        sites = db.Region()
        for end in stubs:
            sites.insert(db.Box(end.box.left, track.bottom, end.box.right, track.top))
        for site in sites.merged().each():
            wiring.cut_array(cell, "Via3", site.bbox().enlarged(-um(RULES["V3.c1"]), -um(RULES["V3.c1"])))
    for net in labels:
        if net in tracks:
            wiring.label(cell, net, "Metal4", tracks[net])
    return wires


def ring_bar(layout, placed, facing_up):
    """The Metal1 bar of a placed cell's outer ring on the side that faces the channel."""
    region = db.Region(placed.cell.begin_shapes_rec(tech.layer(layout, "Metal1"))).transformed(placed.trans)
    box = placed.box
    edge = box.top if facing_up else box.bottom
    band = db.Box(box.left, edge - um(0.4), box.right, edge) if facing_up else \
        db.Box(box.left, edge, box.right, edge + um(0.4))
    bars = [polygon.bbox() for polygon in (region & db.Region(band)).merged().each()
            if abs((polygon.bbox().top if facing_up else polygon.bbox().bottom) - edge) <= um(0.1)]
    if not bars:
        raise FloorplanError(f"{placed.name}: no ring bar on its {'top' if facing_up else 'bottom'} edge")
    return max(bars, key=lambda bar: bar.width())


def free_x(bar, taken, width):
    """The leftmost x on bar where a stub of width clears every box in taken."""
    x = bar.left + um(2.0)
    for box in sorted(taken, key=lambda item: item.left):
        if box.right + um(TRACK_SPACE) <= x or box.left - um(TRACK_SPACE) >= x + width:
            continue
        x = box.right + um(TRACK_SPACE)
    if x + width > bar.right - um(2.0):
        raise FloorplanError("no room on a ring bar for the VSS drop")
    return x


def drop(cell, x, bar, reach, width=None):
    """A Metal3 stub from reach to a ring bar, joined to its Metal1 by Via2 and Via1."""
    width = width or um(VSS_DROP)
    site = db.Box(x, bar.bottom, x + width, bar.top)
    low, high = min(reach, site.bottom), max(reach, site.top)
    wiring.rect(cell, "Metal2", site)
    wiring.cut_array(cell, "Via1", site.enlarged(-um(RULES["V1.c"]), -um(RULES["V1.c"])))
    wiring.cut_array(cell, "Via2", site.enlarged(-um(RULES["V2.c"]), -um(RULES["V2.c"])))
    return db.Box(x, low, x + width, high)


def side_route(cell, bar, cell_box, bottom):
    """A Metal3 bar on a cell's left or right edge, carried down beside the cell to bottom."""
    width = um(STUB_WIDTH)
    if bar.left <= cell_box.left:
        x = cell_box.left - um(SIDE_GAP) - width
        wiring.rect(cell, "Metal3", db.Box(x, bar.bottom, bar.left, bar.top))
    else:
        x = cell_box.right + um(SIDE_GAP)
        wiring.rect(cell, "Metal3", db.Box(bar.right, bar.bottom, x + width, bar.top))
    riser = wiring.rect(cell, "Metal3", db.Box(x, bottom, x + width, bar.top))
    return riser


def build(folder="build/gds"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)

    # cells
    loaded = {}
    for name, _ in TOP_ROW + [(BOTTOM, True)]:
        loaded[name] = read_cell(layout, name, folder)

    bottom_cell, bottom_ports = loaded[BOTTOM]
    turned = db.Trans(db.Trans.R180)
    outline = bottom_cell.bbox().transformed(turned)
    bottom_trans = db.Trans(db.Trans.R180, db.Vector(-outline.left, -outline.bottom))
    bottom = Placed(BOTTOM, bottom_cell, bottom_trans,
                    {net: [box.transformed(bottom_trans) for box in boxes] for net, boxes in bottom_ports.items()})
    top.insert(db.CellInstArray(bottom_cell.cell_index(), bottom_trans))
    channel_bottom = bottom.box.top

    # the top row, with the input pairs' Y riser over the load's Y jog
    heights = {name: loaded[name][0].bbox().height() for name, _ in TOP_ROW}
    channel_height = 2 * um(CHANNEL_MARGIN) + len(MAIN) * um(TRACK_WIDTH + TRACK_SPACE)
    channel_top = channel_bottom + channel_height
    widths = [loaded[name][0].bbox().width() for name, _ in TOP_ROW]
    # the drains' risers centred over the load's X and Y, so that both wires are mirror images
    pairs_cell, pairs_ports = loaded["input_pairs"]
    risers = pairs_ports["X"][0] + pairs_ports["Y"][0]
    jogs = bottom.ports["X"][0] + bottom.ports["Y"][0]
    pairs_x = jogs.center().x - (risers.center().x - pairs_cell.bbox().left)
    x = pairs_x - widths[0] - um(CELL_GAP)
    row = {}
    for (name, flipped), width in zip(TOP_ROW, widths):
        cell, ports = loaded[name]
        box = cell.bbox()
        if flipped:
            trans = db.Trans(db.Trans.M0, db.Vector((x - box.left) // 10 * 10, (channel_top + box.top) // 10 * 10))
        else:
            trans = db.Trans(db.Vector((x - box.left) // 10 * 10, (channel_top - box.bottom) // 10 * 10))
        placed = Placed(name, cell, trans, {net: [b.transformed(trans) for b in boxes] for net, boxes in ports.items()})
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        row[name] = placed
        x = placed.box.right + um(CELL_GAP)
    row_bottom = max(placed.box.bottom for placed in row.values())

    # ends in the main channel
    ends = []

    def end_of(placed, net, above):
        boxes = placed.ports.get(net)
        if not boxes:
            raise FloorplanError(f"{placed.name} has no port {net}")
        box = boxes[0]
        ends.append(End(net, db.Box(box.left, 0, box.right, 0), above))

    for net in ("VDD", "IBIAS", "NB", "PC", "SP", "SF", "O2", "OUT"):
        end_of(row["pmos_bias"], net, True)
    for net in ("SP", "SF", "INP", "INN", "X", "Y"):
        end_of(row["input_pairs"], net, True)
    end_of(row["feedback"], "OUT", True)
    end_of(row["compensation"], "Y", True)
    end_of(row["follower"], "O2", True)
    for net in ("X", "Y", "NB", "PC", "O2"):
        end_of(bottom, net, False)

    # ports on a cell's side come down beside it
    for name, net in (("compensation", "O2"), ("follower", "OUT")):
        placed = row[name]
        bar = next(box for box in placed.ports[net] if box.height() < box.width())
        riser = side_route(top, bar, placed.box, row_bottom)
        ends.append(End(net, db.Box(riser.left, 0, riser.right, 0), True))

    # stubs of the top row start at the row's lowest edge
    for placed in row.values():
        for boxes in placed.ports.values():
            for box in boxes:
                if box.bottom == placed.box.bottom and box.bottom > row_bottom:
                    wiring.rect(top, "Metal3", db.Box(box.left, row_bottom, box.right, box.bottom))
    wires = route(top, ends, channel_bottom, row_bottom, labels=PORTS)

    # the channel above the top row for FB and VREF
    upper_bottom = max(placed.box.top for placed in row.values())
    upper_top = upper_bottom + 2 * um(CHANNEL_MARGIN) + len(UPPER) * um(TRACK_WIDTH + TRACK_SPACE)
    upper = []
    for name in ("feedback", "input_pairs"):
        placed = row[name]
        for net in UPPER:
            box = next(item for item in placed.ports[net] if item.top == placed.box.top)
            if box.top < upper_bottom:
                wiring.rect(top, "Metal3", db.Box(box.left, box.top, box.right, upper_bottom))
            upper.append(End(net, db.Box(box.left, 0, box.right, 0), False))
    wires.update(route(top, upper, upper_bottom, upper_top, labels=PORTS))

    # the outer ring, and VSS from every cell's ring to it through the channel
    everything = top.bbox().enlarged(um(RING_MARGIN), um(RING_MARGIN))
    ring = guard_ring(layout, everything, "p", "VSS", name="preamp_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    sides = [port.box for port in ring.ports if port.box.height() > port.box.width()]
    left_bar = min(sides, key=lambda box: box.left)
    vss_y = channel_bottom + um(CHANNEL_MARGIN) // 2 - um(TRACK_WIDTH) // 2
    # a drop keeps clear of every Metal3 of the cells and of the channel between its ring and the track
    taken = list(db.Region(top.begin_shapes_rec(tech.layer(layout, "Metal3"))).merged().each())
    drops = []
    for placed, facing_up in [(bottom, True)] + [(placed, False) for placed in row.values()]:
        bar = ring_bar(layout, placed, facing_up)
        reach = vss_y + um(TRACK_WIDTH) if facing_up else vss_y
        span = db.Box(bar.left, min(reach, bar.bottom), bar.right, max(reach, bar.top))
        boxes = [polygon.bbox() for polygon in taken if polygon.bbox().overlaps(span.enlarged(0, um(0.5)))]
        x = free_x(bar, boxes, um(VSS_DROP))
        stub = drop(top, x, bar, reach)
        wiring.rect(top, "Metal3", stub)
        drops.append(stub)
    left_site = db.Box(left_bar.left, vss_y - um(0.5), left_bar.right, vss_y + um(TRACK_WIDTH) + um(0.5))
    left_drop = drop(top, left_bar.left, left_site, vss_y, width=left_bar.width())
    wiring.rect(top, "Metal3", left_drop)
    drops.append(left_drop)
    track = db.Box(min(stub.left for stub in drops), vss_y, max(stub.right for stub in drops), vss_y + um(TRACK_WIDTH))
    wiring.rect(top, "Metal4", track)
    for stub in drops:
        site = db.Box(stub.left, track.bottom, stub.right, track.top)
        wiring.cut_array(top, "Via3", site.enlarged(-um(RULES["V3.c1"]), -um(RULES["V3.c1"])))
    wiring.label(top, "VSS", "Metal4", track)
    drains = {net: drain_length(wires[net], row["input_pairs"].ports[net][0], bottom.ports[net][0]) for net in ("X", "Y")}
    return layout, top, drains


def drain_length(wires, upper, lower):
    """Length in um of a drain wire, from the pair's riser down to the track, along it and up to the mirror."""
    stubs = [box for layer, box in wires if layer == "Metal3"]
    down = next(box for box in stubs if box.left == upper.left and box.right == upper.right)
    up = next(box for box in stubs if box.left == lower.left and box.right == lower.right)
    return (down.height() + up.height() + abs(down.center().x - up.center().x)) * tech.DBU


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of the built cells")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout, top, drains = build(arguments.gds)
    except FloorplanError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, ring included")
    print(f"{CELL}: drains from the pairs to the mirror, X {drains['X']:.2f} um and Y {drains['Y']:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
