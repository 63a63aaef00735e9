"""Current mirrors of whole units of one device, interdigitated, with an optional cascode row."""

from dataclasses import dataclass, field

import klayout.db as db

from rotip import devices, tech, wiring
from rotip.guard_ring import clearance_box, drop_onto, guard_ring
from rotip.gmid import FINGER_WIDTH_RANGE, MODEL_RANGE
from rotip.mosfet import finger_row
from rotip.primitive import Port, Primitive
from rotip.tech import RULES, um

MAX_UNITS = 7
ROW_GAP = 0.3
BLOCK_GAP = 0.6
JOG_WIDTH = 0.4
JOG_SPACE = 0.4
JOG_CLEARANCE = 0.6
EXIT_DROP = 1.2
EXIT_PAD = 0.4
TAP_WIDTH = 0.4
TAP_SPACE = 0.4
SUBSTRATE_BAR = 1.0
OXIDE_MERGE = 0.9


class MirrorError(ValueError):
    pass


@dataclass(frozen=True)
class Cascode:
    """Cascode units over some branches: drains maps a branch's drain net to the cascode's drain net."""
    width: float
    length: float
    gate: str
    drains: dict
    fingers: int = 2


def check_unit(device, unit_width, length, fingers, stack=1):
    """The finger width of a unit, which must lie in the model range like its length."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise MirrorError(f"a unit has an even number of fingers, 2 or more, got {fingers!r}")
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise MirrorError(f"a stack is a whole number of devices, 1 or more, got {stack!r}")
    for name, value in (("unit width", unit_width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise MirrorError(f"{device}: {name} must be a positive number of um, got {value!r}")
    finger_width = round(unit_width / fingers, 3)
    check_range(device, finger_width, length)
    return finger_width


def check_range(device, finger_width, length):
    if device not in MODEL_RANGE:
        raise MirrorError(f"no model range is known for {device!r}, only for {', '.join(MODEL_RANGE)}")
    for name, value, (low, high) in (("length", length, MODEL_RANGE[device]),
                                     ("finger width", finger_width, FINGER_WIDTH_RANGE)):
        if value < low - 1e-9:
            raise MirrorError(f"{device}: {name} {value:g} um is below the model range's {low:g} um")
        if value > high + 1e-9:
            remedy = "a longer device is drawn as a stack" if name == "length" else "a wider unit takes more fingers"
            raise MirrorError(f"{device}: {name} {value:g} um is above the model range's {high:g} um, and {remedy}")


def inner_net(net, position):
    return f"{net}S{position}"


def check_branches(branches):
    if not isinstance(branches, list) or not branches:
        raise MirrorError(f"a mirror needs a list of (drain net, units) branches, got {branches!r}")
    nets = []
    for branch in branches:
        if not (isinstance(branch, tuple) and len(branch) == 2 and isinstance(branch[0], str) and branch[0]):
            raise MirrorError(f"a branch is (drain net, units), got {branch!r}")
        net, units = branch
        if isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= MAX_UNITS:
            raise MirrorError(f"branch {net} must have 1 to {MAX_UNITS} whole units, got {units!r}")
        nets.append(net)
    twice = sorted({net for net in nets if nets.count(net) > 1})
    if twice:
        raise MirrorError(f"branch {', '.join(twice)} is listed more than once")


def spread(counts):
    """The units of several branches in one sequence, each branch's units evenly apart."""
    keyed = []
    for order, (net, count) in enumerate(counts):
        keyed += [((index + 0.5) / count, order, net) for index in range(count)]
    return [net for _, _, net in sorted(keyed)]


def unit_patterns(branches, rows=1, halves=False):
    """Branch drain nets of the units, row by row from the bottom, left to right.

    One row is a palindrome, with the odd units of the branches in the middle. Two rows
    hold half of every branch each, the upper row the mirror image of the lower, so that
    every branch with an even count is centred in both axes; an odd unit sits at the
    centre of a row. With halves, every unit is placed as two half units, so that every
    branch has an even count and every ratio is centred.
    """
    check_branches(branches)
    if halves:
        branches = [(net, 2 * count) for net, count in branches]
    if rows == 1:
        half = spread([(net, count // 2) for net, count in branches if count // 2])
        middle = [net for net, count in branches if count % 2]
        return [half + middle + half[::-1]]
    if rows != 2:
        raise MirrorError(f"a mirror is drawn in 1 or 2 rows, got {rows!r}")
    odd = [net for net, count in branches if count % 2]
    if len(odd) > 2:
        raise MirrorError(f"two rows centre at most two odd branches, got {', '.join(odd)}")
    half = spread([(net, count // 2) for net, count in branches if count // 2])
    middle = len(half) // 2
    lower = half[:middle] + odd[:1] + half[middle:]
    upper = (half[:middle] + odd[1:2] + half[middle:])[::-1]
    if len(lower) != len(upper):
        raise MirrorError(f"the odd branches {', '.join(odd)} leave the two rows of unequal length")
    return [lower, upper]


def centroid_offsets(patterns):
    """(dx, dy) of each branch's centroid from the array centre, in unit pitches and rows."""
    width = max(len(row) for row in patterns)
    sums = {}
    for row, names in enumerate(patterns):
        start = (width - len(names)) / 2
        for column, net in enumerate(names):
            total = sums.setdefault(net, [0, 0.0, 0.0])
            total[0] += 1
            total[1] += start + column + 0.5 - width / 2
            total[2] += row + 0.5 - len(patterns) / 2
    return {net: (x / count, y / count) for net, (count, x, y) in sums.items()}


@dataclass
class Mirror(Primitive):
    patterns: list = field(default_factory=list)
    offsets: dict = field(default_factory=dict)
    cascode_offsets: dict = field(default_factory=dict)
    jogs: dict = field(default_factory=dict)
    records: list = field(default_factory=list)
    stack: int = 1
    halves: bool = False


def unit_strips(pattern, source, fingers, stack=1):
    """Strip nets of a row of units, each unit fingers wide with its drains between sources.

    A stacked finger is stack gates in series, so S g a g D g b g S is a unit of two
    fingers of a stack of two, with a and b on the branch's inner net.
    """
    strips = [source]
    for net in pattern:
        inner = [inner_net(net, position) for position in range(1, stack)]
        for finger in range(fingers):
            strips += inner + [net] if finger % 2 == 0 else inner[::-1] + [source]
    return strips


@dataclass
class Piece:
    side: str
    spec: devices.DeviceSpec
    gate_nets: list
    strips: list
    top_nets: set
    bus_nets: list
    units: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)


def bus_net(key):
    return key[0] if isinstance(key, tuple) else key


def branch_offsets(pieces, fingers):
    """(dx, dy) in database units of each branch's gate centroid from the centre of the pieces' gates."""
    spread_box = db.Box()
    sums = {}
    for piece in pieces:
        active = [gate for gate in piece.gates if not gate.dummy]
        for index, gate in enumerate(active):
            net = piece.units[index // fingers]
            area = gate.box.width() * gate.box.height()
            total = sums.setdefault(net, [0, 0, 0])
            total[0] += area
            total[1] += area * gate.box.center().x
            total[2] += area * gate.box.center().y
            spread_box += gate.box
    centre = spread_box.center()
    return {net: (x / area - centre.x, y / area - centre.y) for net, (area, x, y) in sums.items()}


def check_crossing(metal2, net, span):
    """A span to a jog runs on Metal2 over the pieces on its way, and must keep clear of their other nets."""
    reach = span.enlarged(um(RULES["M2.b"]), um(RULES["M2.b"]))
    for other, box in metal2:
        if other != net and reach.overlaps(box):
            raise MirrorError(f"the Metal2 wire of {net} to its jog runs within {RULES['M2.b']} um of {other} at "
                              f"y = {box.bottom * tech.DBU:.3f} to {box.top * tech.DBU:.3f} um; "
                              f"the pieces on its way need other finger widths")


def on_grid(value, grid=10):
    return (value // grid) * grid


def mirror(layout, device, unit_width, length, branches, gate, source, rows=1, fingers=2, cascode=None, extras=(),
           side="left", well_taps=False, name=None, stack=1, halves=False):
    """A mirror of whole units, every unit fingers wide with its drain strips inside.

    branches lists (drain net, units); a branch whose drain is the gate net is the
    reference diode. Every row has a dummy finger at each end, tied to the source, which
    must be the bulk so that the dummy has one net on all four terminals. With cascode, a
    row above holds the cascode units of one or two branches, the first at the left and
    the second at the right, each its own diffusion, and a separate dummy at each end on
    the source. extras are further devices, (spec, gate nets, strip nets, top gate nets,
    bus nets) as rotip.mosfet.finger_row takes them, drawn at the left end of the cascode
    row. Every net is brought to a Metal1 jog beside the rows, on side or, for a net that
    the right-hand cascode needs, at both sides, and leaves each jog at its bottom end as a
    Metal3 stub, which is the net's port. well_taps puts an n+ tap between every two rows,
    joined to the source's jogs, for a PMOS mirror in an n-well.

    With stack above 1, every finger is a series stack of that many gates, drawn in one
    row. The inner strips of a branch at one stack position run on a bus of their own
    along the row and get no jog, so that the extracted fingers there are parallel
    devices on the same nets, which LVS merges.

    With halves, every unit is drawn as two groups of fingers / 2 fingers placed apart,
    which centres a branch of an odd unit count, the reference of 1:3 among them.
    """
    if side not in ("left", "right"):
        raise MirrorError(f"jogs stand left or right of the rows, got {side!r}")
    if extras and not cascode:
        raise MirrorError("extra devices are drawn in the cascode row, and there is none")
    check_branches(branches)
    finger_width = check_unit(device, unit_width, length, fingers, stack)
    if halves and fingers % 4:
        raise MirrorError(f"a unit drawn in halves needs a finger count divisible by 4, got {fingers}")
    patterns = unit_patterns(branches, rows, halves)
    group = fingers // 2 if halves else fingers
    drains = [net for net, _ in branches]
    inner = [inner_net(net, position) for net in drains for position in range(1, stack)]
    if stack > 1 and rows > 1:
        raise MirrorError("stacked units are drawn in one row, whose buses strap the inner strips")
    taken = sorted(set(inner) & {gate, source, *drains})
    if taken:
        raise MirrorError(f"inner net {', '.join(taken)} of the stacks is also a net of the mirror")
    gates_per_unit = group * stack
    kind = "half units" if halves else "units"
    pieces = []
    for pattern in patterns:
        spec = devices.DeviceSpec(device, finger_width, length, gates_per_unit * len(pattern) + 2)
        if spec.nf > 40:
            raise MirrorError(f"a row of {len(pattern)} {kind} of {gates_per_unit} gates has {spec.nf} fingers, "
                              f"above 40")
        pieces.append(Piece("mirror", spec, [source] + [gate] * (gates_per_unit * len(pattern)) + [source],
                            [source] + unit_strips(pattern, source, group, stack) + [source], {gate},
                            [net for net in drains if net in pattern] + [source]
                            + [inner_net(net, position) for net in drains if net in pattern
                               for position in range(1, stack)],
                            list(pattern)))

    cascoded = []
    if cascode:
        cascoded = [net for net in drains if net in cascode.drains]
        if not 1 <= len(cascoded) <= 2 or set(cascode.drains) - set(drains):
            raise MirrorError(f"a cascode row covers one or two of the branches {', '.join(drains)}, "
                              f"got {', '.join(cascode.drains)}")
        width = round(cascode.width / cascode.fingers, 3)
        check_range(device, width, cascode.length)
        count = dict(branches)
        row = [Piece("left", *extra) for extra in extras]
        row.append(Piece("left", devices.DeviceSpec(device, width, cascode.length, 1), [source], [source, source],
                         set(), [source]))
        for index, net in enumerate(cascoded):
            units = count[net]
            spec = devices.DeviceSpec(device, width, cascode.length, cascode.fingers * units)
            if spec.nf > 40:
                raise MirrorError(f"the cascode of {net} has {spec.nf} fingers, above 40")
            side = "right" if index == 1 else "left"
            row.append(Piece(side, spec, [cascode.gate] * spec.nf,
                             unit_strips([cascode.drains[net]] * units, net, cascode.fingers), {cascode.gate},
                             [cascode.drains[net], net], [cascode.drains[net]] * units))
        row.append(Piece("right", devices.DeviceSpec(device, width, cascode.length, 1), [source], [source, source],
                         set(), [source]))
        pieces.append(row)

    cell = layout.create_cell(name or f"mirror_{pieces[0].spec.key()}_{rows}" + (f"_stack{stack}" if stack > 1 else ""))
    records = []

    # rows bottom up, each centred on x = 0
    top = None
    taps = []
    for order, entry in enumerate(pieces):
        group = entry if isinstance(entry, list) else [entry]
        boxes = [devices.instantiate(layout, piece.spec).bbox() for piece in group]
        total = sum(box.width() for box in boxes) + um(BLOCK_GAP) * (len(group) - 1)
        x = on_grid(-total // 2)
        base = 0 if top is None else top + um(ROW_GAP)
        if top is not None and well_taps:
            taps.append(base)
            base += um(TAP_WIDTH) + 2 * um(TAP_SPACE)
        for piece, box in zip(group, boxes):
            _, piece.buses, piece.gates = finger_row(cell, piece.spec, piece.gate_nets, piece.strips, piece.top_nets,
                                                     set(), piece.bus_nets,
                                                     origin=(on_grid(x - box.left), on_grid(base - box.bottom)))
            x += box.width() + um(BLOCK_GAP)
            records.append((f"{'cascode' if isinstance(entry, list) else 'row'}{order}", piece.spec))
        top = cell.bbox().top
    flat = [piece for entry in pieces for piece in (entry if isinstance(entry, list) else [entry])]

    # jogs: nets at the left, and at the right too where a right-hand piece needs them
    # the source's jog is the innermost, so that well taps between the rows reach it on Metal1
    order = [source]
    for piece in flat:
        for key in piece.buses:
            if bus_net(key) not in order and bus_net(key) not in inner:
                order.append(bus_net(key))
    needed = {net: set() for net in order}
    for piece in flat:
        if piece.side in ("left", "right"):
            for key in piece.buses:
                if bus_net(key) in needed:
                    needed[bus_net(key)].add(piece.side)
    for net in order:
        needed[net] = needed[net] or {side}
    outline = cell.bbox()
    bottom = outline.bottom - um(EXIT_DROP)
    step = um(JOG_WIDTH + JOG_SPACE)
    jogs = {}
    for side in ("left", "right"):
        nets = [net for net in order if side in needed[net]]
        for index, net in enumerate(nets):
            if side == "left":
                right = outline.left - um(JOG_CLEARANCE) - index * step
                jogs[(net, side)] = db.Box(right - um(JOG_WIDTH), bottom, right, outline.top)
            else:
                left = outline.right + um(JOG_CLEARANCE) + index * step
                jogs[(net, side)] = db.Box(left, bottom, left + um(JOG_WIDTH), outline.top)

    reach = {}
    metal2 = [(bus_net(key), bus) for piece in flat for key, bus in piece.buses.items()]
    for piece in flat:
        for key, bus in piece.buses.items():
            net = bus_net(key)
            if net in inner:
                continue
            sides = [piece.side] if piece.side in ("left", "right") else sorted(needed[net])
            for side in sides:
                jog = jogs[(net, side)]
                span = db.Box(jog.left, bus.bottom, bus.left, bus.top) if side == "left" \
                    else db.Box(bus.right, bus.bottom, jog.right, bus.top)
                check_crossing(metal2, net, span)
                metal2.append((net, span))
                wiring.rect(cell, "Metal2", span)
                site = db.Box(jog.left, bus.bottom, jog.right, bus.top)
                wiring.cut_array(cell, "Via1", site.enlarged(-um(RULES["V1.c1"]), -um(RULES["V1.c"])))
                reach[(net, side)] = max(reach.get((net, side), bottom), bus.top)

    # a net at both sides that no mirror row carries is bridged along the cascode row
    carried = {bus_net(key) for piece in flat if piece.side == "mirror" for key in piece.buses}
    for net in order:
        if needed[net] == {"left", "right"} and net not in carried:
            spans = sorted((bus for piece in flat if piece.side != "mirror" and piece.units
                            for key, bus in piece.buses.items() if bus_net(key) == net), key=lambda box: box.left)
            for left, right in zip(spans, spans[1:]):
                if left.bottom != right.bottom or left.top != right.top:
                    raise MirrorError(f"{net} runs at two heights in the cascode row and cannot be bridged")
                wiring.rect(cell, "Metal2", db.Box(left.right, left.bottom, right.left, left.top))

    # n+ taps between rows for the latch-up distance, tied to the source's jogs
    for y in taps:
        inner = [jog for (net, side), jog in jogs.items() if net == source]
        left = min(jog.left for jog in inner)
        right = max(max(jog.right for jog in inner), outline.right)
        strip = db.Box(left, y + um(TAP_SPACE), right, y + um(TAP_SPACE) + um(TAP_WIDTH))
        wiring.rect(cell, "Metal1", strip)
        tap = db.Box(outline.left, strip.bottom, outline.right, strip.top)
        wiring.rect(cell, "Activ", tap)
        wiring.cut_array(cell, "Cont", tap.enlarged(-um(RULES["Cnt.c"]), -um(RULES["Cnt.c"])), 0.5)

    ports = []
    for (net, side), jog in jogs.items():
        jog = db.Box(jog.left, jog.bottom, jog.right, reach[(net, side)])
        jogs[(net, side)] = wiring.rect(cell, "Metal1", jog)
        pad = db.Box(jog.left, bottom, jog.right, bottom + um(EXIT_PAD))
        wiring.rect(cell, "Metal2", pad)
        wiring.cut_array(cell, "Via1", pad.enlarged(-um(RULES["V1.c"]), -um(RULES["V1.c1"])))
        wiring.cut_array(cell, "Via2", pad.enlarged(-um(RULES["V2.c"]), -um(RULES["V2.c1"])))
        stub = wiring.rect(cell, "Metal3", pad)
        ports.append(Port(net, "Metal3", stub))
        ports.append(Port(net, "Metal1", jogs[(net, side)]))

    mirror_pieces = [entry for entry in pieces if not isinstance(entry, list)]
    gates = [gate for piece in flat for gate in piece.gates if not gate.dummy]
    result = Mirror(cell, ports, gates, [piece.spec for piece in flat], [], patterns=patterns,
                    offsets=branch_offsets(mirror_pieces, gates_per_unit), jogs=jogs, records=records,
                    stack=stack, halves=halves)
    if cascode:
        result.cascode_offsets = branch_offsets([piece for piece in pieces[-1] if piece.units], cascode.fingers)
    return result


def diode(device, width, length, source, net):
    """A one-finger diode on net for the cascode row, as mirror() takes extras, with a dummy on source at its left.

    The finger's gate is tied to its right-hand strip, its drain, by the end tie that a dummy would get.
    """
    check_range(device, width, length)
    spec = devices.DeviceSpec(device, width, length, 2)
    return spec, [source, net], [source, source, net], set(), [net, source]


def mirror_cell(layout, name, device, unit_width, length, branches, gate, source, ports, substrate="VSS",
                **options):
    """A mirror inside its rings, with every port a labelled Metal3 bar down to the cell's bottom edge.

    An NMOS mirror's source is the substrate, inside one p+ ring. A PMOS mirror sits in an
    n-well whose n+ ring is on the source, inside a p+ ring on substrate, whose port bar
    stands on the middle of the ring's bottom side. options go to mirror().
    """
    pmos = device == "sg13_hv_pmos"
    if not pmos and source != substrate:
        raise MirrorError(f"an NMOS mirror's dummies need its source on the substrate {substrate}, got {source}")
    nets = {gate, source, substrate, *(net for net, _ in branches)}
    cascode = options.get("cascode")
    if cascode:
        nets |= {cascode.gate, *cascode.drains.values()}
    for extra in options.get("extras", ()):
        nets |= set(extra[1]) | set(extra[2])
    unknown = [net for net in ports if net not in nets]
    if unknown:
        raise MirrorError(f"{name}: port {', '.join(unknown)} is no net of the mirror")
    top = layout.create_cell(name)
    built = mirror(layout, device, unit_width, length, branches, gate, source, name=f"{name}_mirror",
                   well_taps=pmos, **options)
    top.insert(db.CellInstArray(built.cell.cell_index(), db.Trans()))

    # thick oxide closed over the narrow gaps between rows, which rule TGO.e would count
    oxide = db.Region(built.cell.begin_shapes_rec(tech.layer(layout, "ThickGateOx")))
    grow = um(OXIDE_MERGE) // 2
    gaps = oxide.sized(grow).sized(-grow) - oxide
    if not gaps.is_empty():
        top.shapes(tech.layer(layout, "ThickGateOx")).insert(gaps)

    rings = []
    if pmos:
        rings.append(guard_ring(layout, clearance_box(top), "n", source, name=f"{name}_well_ring"))
        top.insert(db.CellInstArray(rings[-1].cell.cell_index(), db.Trans()))
    rings.append(guard_ring(layout, clearance_box(top, substrate=True), "p", substrate, name=f"{name}_ring"))
    top.insert(db.CellInstArray(rings[-1].cell.cell_index(), db.Trans()))
    edge = rings[-1].cell.bbox().bottom
    source_bar = min((port.box for port in rings[0].ports), key=lambda box: box.bottom)

    # every port leaves its leftmost stub as a Metal3 bar down to the cell edge
    stubs = {}
    for port in built.ports:
        if port.layer != "Metal3":
            continue
        if port.net == source:
            wiring.rect(top, "Metal3", db.Box(port.box.left, source_bar.bottom, port.box.right, port.box.top))
            drop_onto(top, port.box, source_bar)
        if port.net not in stubs or port.box.left < stubs[port.net].left:
            stubs[port.net] = port.box
    bars = {}
    for net in ports:
        if net == substrate and pmos:
            continue
        if net not in stubs:
            raise MirrorError(f"{name}: the mirror brings out no {net}")
        stub = stubs[net]
        bars[net] = wiring.rect(top, "Metal3", db.Box(stub.left, edge, stub.right, stub.top))
        wiring.label(top, net, "Metal3", bars[net])
    if pmos and substrate in ports:
        bottom = min(rings[-1].ports, key=lambda port: port.box.bottom).box
        middle = bottom.center().x // 10 * 10
        half = um(SUBSTRATE_BAR) // 2
        bars[substrate] = wiring.rect(top, "Metal3", db.Box(middle - half, edge, middle + half, bottom.top))
        drop_onto(top, bars[substrate], bottom)
        wiring.label(top, substrate, "Metal3", bars[substrate])
    return top, built
