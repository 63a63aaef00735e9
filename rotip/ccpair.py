"""Common-centroid pairs: two matched devices sharing a source, in cross-coupled rows."""

import klayout.db as db

from rotip import devices, tech, wiring
from rotip.gmid import FINGER_WIDTH_RANGE, MODEL_RANGE
from rotip.guard_ring import clearance_box, guard_ring
from rotip.mosfet import finger_row
from rotip.primitive import Port, Primitive
from rotip.tech import RULES, um

ROW_GAP = 0.3
NETS = ("GA", "GB", "S", "DA", "DB")

# a centre dummy reaches its source strip on metal1 below the gate pads, kept clear of the
# unused pad of the finger to its left
TIE_REACH = 0.3

# thick oxide closer than this must be one shape (rule TGO.e)
OXIDE_MERGE = 0.86


class PairError(ValueError):
    pass


def unit_order(units, exchanged=False):
    """Sides of the two-finger units of one row, ABBA repeated, A first."""
    pattern = ["A", "B", "B", "A"]
    order = [pattern[index % 4] for index in range(units)]
    if exchanged:
        order = ["B" if side == "A" else "A" for side in order]
    return order


def exchange(order):
    return [{"A": "B", "B": "A"}.get(side, side) for side in order]


def alternating(first, pairs):
    """pairs two-finger runs, first side first, then the sides in turn."""
    order = []
    side = first
    for _ in range(pairs):
        order += [side, side]
        side = "B" if side == "A" else "A"
    return order


def single_row(fingers):
    """One row whose sides each centre on the row's middle, or a PairError."""
    if fingers % 4 == 0:
        return [side for side in unit_order(fingers) for _ in range(2)]
    if fingers % 4 == 2:
        # A at both ends, on its drain
        return ["A"] + alternating("B", fingers - 1) + ["A"]
    if fingers % 4 == 3:
        # 2N + 1 positions, the right half the left one mirrored with the sides exchanged
        left = ["A"] + alternating("B", (fingers - 1) // 2)
        return left + ["D"] + exchange(left)[::-1]
    # every run between two sources holds an even count of fingers, so each side's first moment
    # about the centre dummy is odd and never zero
    raise PairError(f"N = {fingers} fingers a side in 1 row: an odd N is centred on one row of 2N + 1 "
                    f"positions only when N + 1 is a multiple of 4 (3, 7, 11, ...)")


def finger_order(fingers, rows=1):
    """Sides of the fingers of each row, left to right and bottom row first, end dummies left out.

    A and B name the sides and D a dummy at the row centre. Rows after the first
    alternate with the sides exchanged, a cross-quad for two or more rows.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int) or isinstance(rows, bool) or not isinstance(rows, int):
        raise PairError(f"fingers and rows must be whole numbers, got {fingers!r} and {rows!r}")
    if fingers < 2:
        raise PairError(f"N = {fingers} finger(s) a side in {rows} row(s): a pair needs at least 2 fingers a "
                        f"side, since one finger a side has no common centroid")
    if rows < 1 or (rows > 1 and rows % 2):
        raise PairError(f"N = {fingers} fingers a side in {rows} rows: a pair takes 1 row or an even count of "
                        f"rows, each pair of rows a cross-quad")
    if rows == 1:
        return [single_row(fingers)]
    if fingers % rows:
        raise PairError(f"N = {fingers} fingers a side do not fold into {rows} rows: each row needs the same "
                        f"count of fingers of both sides")
    share = fingers // rows
    if share % 2 == 0:
        first = [side for side in unit_order(share) for _ in range(2)]
    else:
        # an odd share ends the row on both drains, A on the left and B on the right
        first = ["A"] + alternating("B", share - 1) + ["B"]
    return [exchange(first) if row % 2 else first for row in range(rows)]


def strip_nets(order, nets=NETS):
    """Diffusion strip nets of a row of sides, the source shared between the sides."""
    _, _, source, drain_a, drain_b = nets
    drains = {"A": drain_a, "B": drain_b}
    run = next((index for index, side in enumerate(order) if side != order[0]), len(order))
    strip = source if run % 2 == 0 else drains[order[0]]
    strips = [strip]
    for index, side in enumerate(order):
        if side == "D":
            if strip != source:
                raise PairError(f"row {''.join(order)}: the dummy at {index} sits on {strip}, not the source")
        elif strip == source:
            strip = drains[side]
        elif strip == drains[side]:
            strip = source
        else:
            raise PairError(f"row {''.join(order)}: finger {index} of side {side} meets the drain {strip}")
        strips.append(strip)
    return strips


def row_nets(order, dummies=1, nets=NETS):
    """Gate and strip nets of one row with its end dummies; every dummy is tied to its strip."""
    gate_a, gate_b, source = nets[:3]
    strips = strip_nets(order, nets)
    gates = [{"A": gate_a, "B": gate_b, "D": source}[side] for side in order]
    return ([strips[0]] * dummies + gates + [strips[-1]] * dummies,
            [strips[0]] * dummies + strips + [strips[-1]] * dummies)


def dummy_nets(fingers, rows=1, dummies=1, nets=NETS):
    """The net of every dummy of the pair, row by row: gate, source and drain all on it."""
    found = []
    for order in finger_order(fingers, rows):
        gate_nets, _ = row_nets(order, dummies, nets)
        found += [net for net in gate_nets if net not in nets[:2]]
    return found


def check_range(device, finger_width, length):
    if device not in MODEL_RANGE:
        raise PairError(f"no model range for device '{device}', only {', '.join(MODEL_RANGE)}")
    low, high = MODEL_RANGE[device]
    if not low - 1e-9 <= length <= high + 1e-9:
        raise PairError(f"{device}: length {length:g} um is outside the model range, {low:g} to {high:g} um")
    low, high = FINGER_WIDTH_RANGE
    if not low - 1e-9 <= finger_width <= high + 1e-9:
        raise PairError(f"{device}: finger width {finger_width:g} um is outside the model range, "
                        f"{low:g} to {high:g} um")


def row_spec(device, finger_width, length, fingers, rows=1, dummies=1):
    """The generated device of one row."""
    if dummies not in (0, 1):
        raise PairError(f"dummies must be 0 or 1, got {dummies}")
    check_range(device, finger_width, length)
    order = finger_order(fingers, rows)[0]
    return devices.DeviceSpec(device, finger_width, length, len(order) + 2 * dummies)


def tie_centre(cell, geometry, finger):
    """Join the gate of an inner dummy to the strip on its left, on metal1."""
    strip = geometry.strips[finger]
    pad = geometry.top_pads[finger]
    neighbour = geometry.top_pads[finger - 1]
    left = max(strip.left, neighbour.right + um(RULES["M1.b"]))
    if left + um(RULES["M1.a"]) > strip.right:
        raise PairError(f"no room for the centre dummy's tie between the pads at {neighbour} and {pad}")
    reach = um(TIE_REACH)
    wiring.rect(cell, "Metal1", db.Box(left, strip.top - reach, pad.left + reach, pad.top))


def ccpair(layout, device, finger_width, length, fingers, rows=1, dummies=1, name=None,
           nets=NETS, join_rows=True):
    """Two devices of fingers each, sharing a source, with a dummy at both ends of every row.

    Rows are stacked upwards and each row after the first has the sides
    exchanged, so that a folded pair is a cross-quad. Without join_rows the rows'
    buses are left for the caller to join.
    """
    gate_a, gate_b, source, drain_a, drain_b = nets
    spec = row_spec(device, finger_width, length, fingers, rows, dummies)
    cell = layout.create_cell(name or f"ccpair_{spec.key()}_{rows}")
    device_cell = devices.instantiate(layout, spec)
    pitch = device_cell.bbox().height() + um(ROW_GAP)

    gates = []
    row_buses = []
    outlines = []
    for row, order in enumerate(finger_order(fingers, rows)):
        gate_nets, strips = row_nets(order, dummies, nets)
        try:
            geometry, buses, row_gates = finger_row(
                cell, spec, gate_nets, strips, {gate_a}, {gate_b}, [drain_a, source, drain_b],
                origin=(0, row * pitch))
        except ValueError as error:
            raise PairError(f"{device} fingers of {finger_width:g} x {length:g} um: {error}") from None
        if row == 0:
            # the gate buses of an nmos row reach past its device, so the rows part by their buses;
            # these are up to 0.5 um wide and run the whole row, so the space is M2.e, not M2.b
            span = max(bus.top for bus in buses.values()) - min(bus.bottom for bus in buses.values())
            pitch = max(pitch, -(-(span + um(RULES["M2.e"])) // 10) * 10)
        for index, side in enumerate(order):
            if side == "D":
                tie_centre(cell, geometry, index + dummies)
        gates += [gate for gate in row_gates if gate.net in (gate_a, gate_b)]
        row_buses.append(buses)
        outlines.append(geometry.activ)

    ports = []
    keys = [(gate_a, True), drain_a, source, drain_b, (gate_b, False)]
    for buses in row_buses:
        for key in keys:
            ports.append(Port(key[0] if isinstance(key, tuple) else key, "Metal2", buses[key]))
    if rows > 1 and join_rows:
        ports += risers(cell, row_buses, keys)
    merge_oxide(cell)
    return Primitive(cell, ports, gates, [spec] * rows, outlines)


def merge_oxide(cell):
    """Close a thick-oxide gap between rows that is narrower than the kit's merge distance."""
    layout = cell.layout()
    oxide = db.Region(cell.begin_shapes_rec(tech.layer(layout, "ThickGateOx"))).merged()
    boxes = sorted((polygon.bbox() for polygon in oxide.each()), key=lambda box: box.bottom)
    for below, above in zip(boxes, boxes[1:]):
        if 0 < above.bottom - below.top < um(OXIDE_MERGE):
            wiring.rect(cell, "ThickGateOx", db.Box(min(below.left, above.left), below.top,
                                                    max(below.right, above.right), above.bottom))


def risers(cell, row_buses, keys):
    """Metal3 risers over the left end of the rows, one a net, joining the rows' buses."""
    width = um(0.4)
    step = width + um(RULES["M3.e"])
    left = min(bus.left for buses in row_buses for bus in buses.values())
    bottom = min(bus.bottom for buses in row_buses for bus in buses.values())
    top = max(bus.top for buses in row_buses for bus in buses.values())
    ports = []
    for order, key in enumerate(keys):
        net = key[0] if isinstance(key, tuple) else key
        x = left + um(RULES["M3.b"]) + order * step
        riser = wiring.rect(cell, "Metal3", db.Box(x, bottom, x + width, top))
        ports.append(Port(net, "Metal3", riser))
        for buses in row_buses:
            bus = buses[key]
            site = db.Box(x, bus.bottom, x + width, bus.top).enlarged(-um(RULES["V2.c1"]), -um(RULES["V2.c"]))
            wiring.cut_array(cell, "Via2", site)
    return ports


def tie_well(cell, bus, bar):
    """Carry a source bus over the n-well ring's side and drop onto it."""
    wiring.rect(cell, "Metal2", db.Box(bar.left, bus.bottom, bus.left, bus.top))
    site = db.Box(bar.left, bus.bottom, bar.right, bus.top)
    wiring.cut_array(cell, "Via1", site.enlarged(-um(RULES["V1.c1"]), -um(RULES["M2.c1"])))


def pair_cell(layout, name, device, finger_width, length, fingers, rows=1):
    """A pair as a cell of its own: rings, ports GA GB DA DB S and VSS labelled in the top cell.

    An hv PMOS pair sits in an n-well tied to its source, inside a p+ ring on
    VSS; an hv NMOS pair sits inside the p+ ring alone. Returns the top cell, the
    pair and one (instance, spec) record a row.
    """
    top = layout.create_cell(name)
    pair = ccpair(layout, device, finger_width, length, fingers, rows, name=f"{name}_pair")
    top.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans()))
    across = [(below.top + above.bottom) // 2 for below, above in zip(pair.rows, pair.rows[1:])]

    if device == "sg13_hv_pmos":
        # an n+ bar between the rows keeps every p+ point within the latch-up distance
        well = guard_ring(layout, clearance_box(pair.cell), "n", "S", name=f"{name}_well", across=across)
        top.insert(db.CellInstArray(well.cell.cell_index(), db.Trans()))
        sides = [port.box for port in well.ports if port.box.height() > port.box.width()]
        left_bar = min(sides, key=lambda box: box.left)
        for port in pair.ports:
            if port.net == "S" and port.layer == "Metal2":
                tie_well(top, port.box, left_bar)
    ring = guard_ring(layout, clearance_box(top, substrate=True), "p", "VSS", name=f"{name}_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))

    # one label a net, on the risers of a folded pair
    metal = "Metal3" if rows > 1 else "Metal2"
    for net in NETS:
        port = next(port for port in pair.ports if port.net == net and port.layer == metal)
        wiring.label(top, net, metal, port.box)

    # the gate buses run close under the ring's top bar, so VSS leaves on the left bar
    left_bar = min((port.box for port in ring.ports if port.box.height() > port.box.width()), key=lambda box: box.left)
    vss = wiring.rect(top, "Metal2", left_bar)
    wiring.cut_array(top, "Via1", left_bar.enlarged(-um(RULES["V1.c"]), -um(RULES["V1.c1"])))
    wiring.label(top, "VSS", "Metal2", vss)
    records = [(f"{name}_pair/row{row}", spec) for row, spec in enumerate(pair.devices)]
    return top, pair, records
