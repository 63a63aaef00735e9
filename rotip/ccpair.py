"""Common-centroid pairs: two matched devices sharing a source, in ABBA rows."""

import klayout.db as db

from rotip import devices, wiring
from rotip.mosfet import finger_row
from rotip.primitive import Port, Primitive
from rotip.tech import RULES, um

ROW_GAP = 0.3


def unit_order(units, exchanged=False):
    """Sides of the two-finger units of one row, ABBA repeated, A first."""
    pattern = ["A", "B", "B", "A"]
    order = [pattern[index % 4] for index in range(units)]
    if exchanged:
        order = ["B" if side == "A" else "A" for side in order]
    return order


def row_spec(device, finger_width, length, fingers, rows=1, dummies=1):
    """The generated device of one row."""
    if rows < 1 or fingers % (2 * rows):
        raise ValueError(f"{fingers} fingers a side do not fold into {rows} rows of two-finger units")
    if dummies not in (0, 1):
        raise ValueError(f"dummies must be 0 or 1, got {dummies}")
    return devices.DeviceSpec(device, finger_width, length, 2 * fingers // rows + 2 * dummies)


def ccpair(layout, device, finger_width, length, fingers, rows=1, dummies=1, name=None,
           nets=("GA", "GB", "S", "DA", "DB"), join_rows=True):
    """Two devices of fingers each, units of two fingers with a shared drain.

    Rows are stacked upwards and each row after the first has the sides
    exchanged, so that a folded pair is a cross-quad. Without join_rows the rows'
    buses are left for the caller to join.
    """
    gate_a, gate_b, source, drain_a, drain_b = nets
    spec = row_spec(device, finger_width, length, fingers, rows, dummies)
    units = fingers // rows
    cell = layout.create_cell(name or f"ccpair_{spec.key()}_{rows}")
    device_cell = devices.instantiate(layout, spec)
    pitch = device_cell.bbox().height() + um(ROW_GAP)
    gate_of = {"A": gate_a, "B": gate_b}
    drain_of = {"A": drain_a, "B": drain_b}

    gates = []
    row_buses = []
    outlines = []
    for row in range(rows):
        order = unit_order(units, exchanged=row % 2 == 1)
        strips = [source]
        gate_nets = []
        for side in order:
            strips += [drain_of[side], source]
            gate_nets += [gate_of[side]] * 2
        strips = [source] * dummies + strips + [source] * dummies
        gate_nets = [source] * dummies + gate_nets + [source] * dummies
        geometry, buses, row_gates = finger_row(
            cell, spec, gate_nets, strips, {gate_a}, {gate_b}, [drain_a, source, drain_b],
            origin=(0, row * pitch))
        gates += row_gates
        row_buses.append(buses)
        outlines.append(geometry.activ)

    ports = []
    keys = [(gate_a, True), drain_a, source, drain_b, (gate_b, False)]
    for buses in row_buses:
        for key in keys:
            ports.append(Port(key[0] if isinstance(key, tuple) else key, "Metal2", buses[key]))
    if rows > 1 and join_rows:
        ports += risers(cell, row_buses, keys)
    return Primitive(cell, ports, [gate for gate in gates if not gate.dummy], [spec] * rows, outlines)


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
