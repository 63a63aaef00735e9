"""Layout of the whole preamplifier: the six cells in three rows about two channels, inside a p+ ring."""

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import tech, wiring  # noqa: E402
from rotip.guard_ring import WIDTH as RING_WIDTH, guard_ring  # noqa: E402
from rotip.tech import RULES, um  # noqa: E402

CELL = "preamp"
PORTS = ["VDD", "VSS", "INP", "INN", "VREF", "IBIAS", "OUT"]
CELLS = ["nmos_load", "input_pairs", "follower", "compensation", "pmos_bias", "feedback"]

# nmos_load is mirrored so that its ports face up with the load on the left, and input_pairs so that
# its channel lies on the right over the load's drains; the follower is turned so that its gate faces
# the lower channel and its source the upper one
ORIENTATION = {
    "nmos_load": db.Trans.M0,
    "input_pairs": db.Trans.M90,
    "follower": db.Trans.R90,
    "compensation": db.Trans.R0,
    "pmos_bias": db.Trans.R0,
    "feedback": db.Trans.R0,
}

# arrangements the search builds: the middle row after input_pairs and the top row, left to right
MIDDLE = [("follower", "compensation"), ("compensation", "follower")]
TOP = [("pmos_bias", "feedback"), ("feedback", "pmos_bias")]

# nets that join the lower channel to the upper one over the follower
LINKS = ["NB", "PC", "O2"]

# nets of each channel by cell; a net with one end only gets a labelled stub and no track
LOWER = {
    "nmos_load": ["X", "Y", "O2", "NB", "PC"],
    "input_pairs": ["X", "Y", "INP", "INN"],
    "follower": ["O2"],
    "compensation": ["Y", "O2"],
}
UPPER = {
    "input_pairs": ["SP", "SF", "FB", "VREF"],
    "follower": ["OUT"],
    "pmos_bias": ["VDD", "IBIAS", "NB", "PC", "SP", "SF", "O2", "OUT"],
    "feedback": ["FB", "VREF", "OUT"],
}

CELL_GAP = 1.5
TRACK_WIDTH = 0.4
TRACK_SPACE = 0.4
LINK_WIDTH = 0.6
LINK_SPACE = 0.6
CHANNEL_MARGIN = 0.6
LABEL_STUB = 0.4
RING_MARGIN = 1.0
BRIDGE = 1.0
GRID = 10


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


@dataclass
class Source:
    cell: db.Cell
    ports: dict


@dataclass
class End:
    net: str
    box: db.Box
    above: bool


@dataclass
class Plan:
    area_um2: float
    drains: dict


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
    return Source(cell, ports)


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


def channel_height(ends):
    _, count = assign(ends)
    return 2 * um(CHANNEL_MARGIN) + count * um(TRACK_WIDTH + TRACK_SPACE) - um(TRACK_SPACE)


def route(cell, ends, bottom, top):
    """Metal4 tracks in the channel from bottom to top, one a net, and a Metal3 stub from each end's port."""
    placed, count = assign(ends)
    pitch = um(TRACK_WIDTH + TRACK_SPACE)
    if top - bottom < 2 * um(CHANNEL_MARGIN) + count * pitch - um(TRACK_SPACE):
        raise FloorplanError(f"the channel is {(top - bottom) * tech.DBU:.2f} um high, too low for {count} tracks")
    wires = {}
    for net, index in placed.items():
        y = top - um(CHANNEL_MARGIN) - index * pitch - um(TRACK_WIDTH)
        stubs = [end for end in ends if end.net == net]
        track = db.Box(min(end.box.left for end in stubs), y, max(end.box.right for end in stubs),
                       y + um(TRACK_WIDTH))
        wiring.rect(cell, "Metal4", track)
        wires[net] = [("Metal4", track)]
        for end in stubs:
            stub = db.Box(end.box.left, track.bottom, end.box.right, end.box.bottom) if end.above \
                else db.Box(end.box.left, end.box.top, end.box.right, track.top)
            wiring.rect(cell, "Metal3", stub)
            wires[net].append(("Metal3", stub))

        # one via array where stubs of the net meet the track, however many stubs overlap there
        sites = db.Region()
        for end in stubs:
            sites.insert(db.Box(end.box.left, track.bottom, end.box.right, track.top))
        for site in sites.merged().each():
            wiring.cut_array(cell, "Via3", site.bbox().enlarged(-um(RULES["V3.c1"]), -um(RULES["V3.c1"])))
    return wires


def transform(cell, orientation, left, bottom):
    """The transformation that turns cell by orientation and puts its box's lower left corner at (left, bottom)."""
    turned = cell.bbox().transformed(db.Trans(orientation))
    return db.Trans(orientation, db.Vector((left - turned.left) // GRID * GRID, (bottom - turned.bottom) // GRID * GRID))


def place(sources, name, left, bottom):
    source = sources[name]
    trans = transform(source.cell, ORIENTATION[name], left, bottom)
    ports = {net: [box.transformed(trans) for box in boxes] for net, boxes in source.ports.items()}
    return Placed(name, source.cell, trans, ports)


def edge_ports(placed, net, edge):
    """Port bars of net that reach the placed cell's bottom or top edge."""
    box = placed.box
    found = [bar for bar in placed.ports.get(net, [])
             if (edge == "bottom" and bar.bottom == box.bottom) or (edge == "top" and bar.top == box.top)]
    if not found:
        raise FloorplanError(f"{placed.name} brings {net} to no port on its {edge} edge")
    return found


def cross_bar(placed, net):
    """For a cell that wires may cross, its top port of net carried down over the cell to its bottom edge."""
    bar = edge_ports(placed, net, "top")[0]
    return db.Box(bar.left, placed.box.bottom, bar.right, bar.top)


def link_sites(follower, count):
    """x spans of count links over the follower, clear of its own Metal3."""
    taken = sorted(bar for boxes in follower.ports.values() for bar in boxes)
    box = follower.box
    width, space = um(LINK_WIDTH), um(LINK_SPACE)
    sites = []
    x = box.left + space
    while len(sites) < count:
        site = db.Box(x, 0, x + width, 0)
        clash = [bar for bar in taken if bar.left < site.right + space and site.left < bar.right + space]
        if clash:
            x = max(bar.right for bar in clash) + space
            continue
        if site.right > box.right - space:
            raise FloorplanError(f"the follower has room for {len(sites)} of {count} links")
        sites.append(site)
        x = site.right + space
    return sites


def layout_plan(sources, middle, top_row):
    """The left edge of every cell; the rows' heights follow from the channels."""
    # the drains' risers centred over the load's X and Y, so that both wires are mirror images
    probe = place(sources, "nmos_load", 0, 0)
    probe_pairs = place(sources, "input_pairs", 0, 0)
    jogs = probe.ports["X"][0] + probe.ports["Y"][0]
    risers = probe_pairs.ports["X"][0] + probe_pairs.ports["Y"][0]
    pairs_left = jogs.center().x - risers.center().x
    left = {"nmos_load": 0, "input_pairs": pairs_left}
    x = probe_pairs.box.moved(db.Vector(pairs_left, 0)).right + um(CELL_GAP)
    for name in middle:
        left[name] = x
        x += sources[name].cell.bbox().transformed(db.Trans(ORIENTATION[name])).width() + um(CELL_GAP)
    x = min(left.values())
    for name in top_row:
        left[name] = x
        x += sources[name].cell.bbox().transformed(db.Trans(ORIENTATION[name])).width() + um(CELL_GAP)
    return left


def channel_ends(placed, links):
    """Ends of the lower and upper channels: the port bars on the edges that face them, and the links."""
    def ends_of(item, nets, edge, above):
        return [End(net, edge_ports(item, net, edge)[0], above) for net in nets]

    lower = ends_of(placed["nmos_load"], LOWER["nmos_load"], "top", False)
    upper = []
    for name in ("input_pairs", "follower", "compensation"):
        lower += ends_of(placed[name], LOWER[name], "bottom", True)
        upper += ends_of(placed[name], UPPER.get(name, []), "top", False)
    for net, site in links.items():
        lower.append(End(net, site, True))
        upper.append(End(net, site, False))
    upper += ends_of(placed["pmos_bias"], UPPER["pmos_bias"], "bottom", True)
    upper += ends_of(placed["feedback"], ["FB", "VREF"], "bottom", True)
    upper.append(End("OUT", cross_bar(placed["feedback"], "OUT"), True))
    return lower, upper


def split(ends):
    """Ends of nets that need a track, and ends of nets that have no other end."""
    counts = {}
    for end in ends:
        counts[end.net] = counts.get(end.net, 0) + 1
    return [end for end in ends if counts[end.net] > 1], [end for end in ends if counts[end.net] == 1]


def build_plan(folder, middle, top_row):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)
    sources = {name: read_cell(layout, name, folder) for name in CELLS}
    left = layout_plan(sources, middle, top_row)

    # channel heights from the cells' x alone
    flat = {name: place(sources, name, left[name], 0) for name in CELLS}
    sites = link_sites(flat["follower"], len(LINKS))
    lower, upper = (split(ends)[0] for ends in channel_ends(flat, dict(zip(LINKS, sites))))

    # rows upwards; a placed cell may sit one grid step below where it was asked to
    load = place(sources, "nmos_load", left["nmos_load"], 0)
    middle_row = {name: place(sources, name, left[name], load.box.top + channel_height(lower) + GRID)
                  for name in ("input_pairs",) + middle}
    channel_low = (load.box.top, min(item.box.bottom for item in middle_row.values()))
    raised = max(item.box.top for item in middle_row.values())
    top_row_cells = {name: place(sources, name, left[name], raised + channel_height(upper) + GRID)
                     for name in top_row}
    channel_up = (raised, min(item.box.bottom for item in top_row_cells.values()))
    placed = {"nmos_load": load, **middle_row, **top_row_cells}
    for item in placed.values():
        top.insert(db.CellInstArray(item.cell.cell_index(), item.trans))

    # links over the follower, and OUT over the feedback array
    links = {net: db.Box(site.left, channel_low[1], site.right, channel_up[0]) for net, site in zip(LINKS, sites)}
    for link in links.values():
        wiring.rect(top, "Metal3", link)
    wiring.rect(top, "Metal3", cross_bar(placed["feedback"], "OUT"))

    lower, upper = channel_ends(placed, links)
    (lower, lower_labels), (upper, upper_labels) = split(lower), split(upper)
    wires = route(top, lower, *channel_low)
    wires.update(route(top, upper, *channel_up))

    # nets with a single end get a labelled stub in the channel
    for end in lower_labels + upper_labels:
        if end.net not in PORTS:
            raise FloorplanError(f"net {end.net} has one end only")
        edge = end.box.bottom if end.above else end.box.top
        low, high = (edge - um(LABEL_STUB), edge) if end.above else (edge, edge + um(LABEL_STUB))
        stub = wiring.rect(top, "Metal3", db.Box(end.box.left, low, end.box.right, high))
        wiring.label(top, end.net, "Metal3", stub)
    for net in PORTS:
        if net in wires:
            wiring.label(top, net, "Metal4", wires[net][0][1])

    # the outer ring, joined on Metal1 to the ring of every cell
    everything = top.bbox().enlarged(um(RING_MARGIN), um(RING_MARGIN))
    ring = guard_ring(layout, everything, "p", "VSS", name="preamp_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    bridge_rings(layout, top, placed, ring)
    vss_track(top, ring, channel_low)

    box = top.dbbox()
    drains = {net: drain_length(wires[net], placed["input_pairs"].ports[net][0], load.ports[net][0])
              for net in ("X", "Y")}
    return layout, top, Plan(box.width() * box.height(), drains)


def ring_bars(layout, placed):
    """The Metal1 bars of a placed cell's outermost ring, by side."""
    region = db.Region(placed.cell.begin_shapes_rec(tech.layer(layout, "Metal1"))).transformed(placed.trans)
    box = placed.box
    band = um(0.4)
    bands = {
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + band),
        "top": db.Box(box.left, box.top - band, box.right, box.top),
        "left": db.Box(box.left, box.bottom, box.left + band, box.top),
        "right": db.Box(box.right - band, box.bottom, box.right, box.top),
    }
    bars = {}
    for side, area in bands.items():
        pieces = [polygon.bbox() for polygon in (region & db.Region(area)).merged().each()]
        if pieces:
            bars[side] = max(pieces, key=lambda piece: max(piece.width(), piece.height()))
    return bars


def bridge_rings(layout, top, placed, ring):
    """Metal1 from each cell's ring to the outer ring where they face each other, or else to a neighbour's ring."""
    across = [port.box for port in ring.ports if port.box.width() > port.box.height()]
    upright = [port.box for port in ring.ports if port.box.height() > port.box.width()]
    outer = {"bottom": min(across, key=lambda box: box.bottom), "top": max(across, key=lambda box: box.top),
             "left": min(upright, key=lambda box: box.left), "right": max(upright, key=lambda box: box.right)}
    opposite = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}
    bars = {name: ring_bars(layout, item) for name, item in placed.items()}
    reach = um(RING_MARGIN + 0.5)
    for name, sides in bars.items():
        joined = False
        for side, bar in sides.items():
            target = outer.get(side)
            if target is not None and gap_between(bar, target, side) <= reach:
                metal1_bridge(top, bar, target, side)
                joined = True
        if joined:
            continue
        for other, other_sides in bars.items():
            if other == name:
                continue
            for side, bar in sides.items():
                target = other_sides.get(opposite[side])
                if target is not None and 0 <= gap_between(bar, target, side) <= um(CELL_GAP + 0.5) \
                        and overlap(bar, target, side) > um(BRIDGE):
                    metal1_bridge(top, bar, target, side)
                    joined = True
                    break
            if joined:
                break
        if not joined:
            raise FloorplanError(f"the ring of {name} faces neither the outer ring nor another cell's ring")


def gap_between(bar, target, side):
    return {"bottom": bar.bottom - target.top, "top": target.bottom - bar.top,
            "left": bar.left - target.right, "right": target.left - bar.right}[side]


def overlap(bar, target, side):
    if side in ("bottom", "top"):
        return min(bar.right, target.right) - max(bar.left, target.left)
    return min(bar.top, target.top) - max(bar.bottom, target.bottom)


def metal1_bridge(top, bar, target, side):
    """A strip of BRIDGE width at the middle of the span that the two bars share.

    It reaches half a ring width into each bar and no further, because a strip that ends
    beyond a bar's inner edge leaves a notch against the cell's own ties to its ring.
    """
    half = um(BRIDGE) // 2
    reach = um(RING_WIDTH) // 2
    if side in ("bottom", "top"):
        middle = (max(bar.left, target.left) + min(bar.right, target.right)) // 2 // GRID * GRID
        low, high = (target.top - reach, bar.bottom + reach) if side == "bottom" else \
            (bar.top - reach, target.bottom + reach)
        wiring.rect(top, "Metal1", db.Box(middle - half, low, middle + half, high))
    else:
        middle = (max(bar.bottom, target.bottom) + min(bar.top, target.top)) // 2 // GRID * GRID
        low, high = (target.right - reach, bar.left + reach) if side == "left" else \
            (bar.right - reach, target.left + reach)
        wiring.rect(top, "Metal1", db.Box(low, middle - half, high, middle + half))


def vss_track(top, ring, channel):
    """VSS as a Metal4 track on the outer ring's left bar beside the lower channel, with vias down to its Metal1."""
    left_bar = min((port.box for port in ring.ports if port.box.height() > port.box.width()), key=lambda box: box.left)
    site = db.Box(left_bar.left, channel[0], left_bar.right, channel[1])
    wiring.rect(top, "Metal2", site)
    wiring.rect(top, "Metal3", site)
    track = wiring.rect(top, "Metal4", site)
    for cut, rule in (("Via1", "V1.c1"), ("Via2", "V2.c1"), ("Via3", "V3.c1")):
        wiring.cut_array(top, cut, site.enlarged(-um(RULES[rule]), -um(RULES[rule])))
    wiring.label(top, "VSS", "Metal4", track)


def drain_length(wires, upper, lower):
    """Length in um of a drain wire, from the pair's riser down to the track, along it and up to the mirror."""
    stubs = [box for layer, box in wires if layer == "Metal3"]
    down = next(box for box in stubs if box.left == upper.left and box.right == upper.right)
    up = next(box for box in stubs if box.left == lower.left and box.right == lower.right)
    return (down.height() + up.height() + abs(down.center().x - up.center().x)) * tech.DBU


def build(folder="build/gds", report=None):
    """The arrangement of least area of those the search builds; report gets each one's box or error."""
    for name in CELLS:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise FloorplanError(f"{path}: no such GDS; run make gds")
    best = None
    for middle, top_row in itertools.product(MIDDLE, TOP):
        try:
            layout, top, plan = build_plan(folder, middle, top_row)
        except FloorplanError as error:
            if report is not None:
                report.append((middle, top_row, None, str(error)))
            continue
        if report is not None:
            report.append((middle, top_row, top.dbbox(), None))
        # ties go to the arrangement listed first, which keeps feedback beside pair F
        if best is None or round(plan.area_um2) < round(best[2].area_um2):
            best = (layout, top, plan)
    if best is None:
        raise FloorplanError("no arrangement could be built")
    layout, top, plan = best
    return layout, top, plan.drains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of the built cells")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    report = []
    try:
        layout, top, drains = build(arguments.gds, report)
    except FloorplanError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        for middle, top_row, box, error in report:
            rows = f"middle input_pairs {' '.join(middle)}, top {' '.join(top_row)}"
            if box is None:
                print(f"{CELL}: {rows}: not built, {error}")
            else:
                print(f"{CELL}: {rows}: {box.width():.2f} x {box.height():.2f} um, "
                      f"{box.width() * box.height():.0f} um2")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, ring included")
    print(f"{CELL}: drains from the pairs to the mirror, X {drains['X']:.2f} um and Y {drains['Y']:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
