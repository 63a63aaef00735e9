"""Multi-finger transistors: one generated device row with its fingers strapped."""

from dataclasses import dataclass

import klayout.db as db

from rotip import devices, tech, wiring
from rotip.primitive import Gate, Port, Primitive
from rotip.tech import RULES, um

BUS_WIDTH = 0.5


@dataclass
class RowGeometry:
    activ: db.Box
    gates: list
    strips: list
    top_pads: list
    bottom_pads: list


def read_geometry(cell):
    """Fingers, diffusion strips and gate pads of a generated device, left to right."""
    layout = cell.layout()

    def boxes(name):
        region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
        return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: box.left)

    actives = boxes("Activ")
    if len(actives) != 1:
        raise devices.DeviceError(f"{cell.name}: expected one active area, found {len(actives)}")
    activ = actives[0]
    gates = [box for box in boxes("GatPoly") if box.overlaps(activ)]
    metal = boxes("Metal1")
    strips = [box for box in metal if box.bottom < activ.center().y < box.top]
    top = [box for box in metal if box.bottom > activ.top]
    bottom = [box for box in metal if box.top < activ.bottom]
    if len(strips) != len(gates) + 1 or len(top) != len(gates) or len(bottom) != len(gates):
        raise devices.DeviceError(
            f"{cell.name}: {len(gates)} fingers with {len(strips)} strips, "
            f"{len(top)} top and {len(bottom)} bottom gate pads")
    return RowGeometry(activ, gates, strips, sorted(top, key=lambda b: b.left), sorted(bottom, key=lambda b: b.left))


def pad_via_box(pad, above):
    """A via1 site on a gate pad, grown away from the active area."""
    size = um(RULES["V1.a"])
    enclosure = um(RULES["V1.c"])
    if above:
        bottom = pad.bottom + enclosure
        return db.Box(pad.left + um(RULES["V1.c1"]), bottom, pad.right - um(RULES["V1.c1"]), bottom + size)
    top = pad.top - enclosure
    return db.Box(pad.left + um(RULES["V1.c1"]), top - size, pad.right - um(RULES["V1.c1"]), top)


def finger_row(cell, spec, gate_nets, strip_nets, top_nets, bottom_nets, bus_nets, origin=(0, 0)):
    """Place one generated row and strap it.

    gate_nets has one net a finger and strip_nets one a diffusion strip. A finger
    whose gate net equals its outer strip's net is a dummy and is tied there with
    metal1. The diffusion buses run on metal2 across the fingers in the order of
    bus_nets, top first; gate buses run on metal2 above and below the pads.
    """
    layout = cell.layout()
    device = devices.instantiate(layout, spec)
    geometry = read_geometry(device)
    count = len(geometry.gates)
    if len(gate_nets) != count or len(strip_nets) != count + 1:
        raise ValueError(f"{spec.cell_name()} has {count} fingers, got {len(gate_nets)} gate and {len(strip_nets)} strip nets")
    shift = db.Trans(db.Vector(*origin))
    cell.insert(db.CellInstArray(device.cell_index(), shift))
    geometry = RowGeometry(
        geometry.activ.transformed(shift),
        [box.transformed(shift) for box in geometry.gates],
        [box.transformed(shift) for box in geometry.strips],
        [box.transformed(shift) for box in geometry.top_pads],
        [box.transformed(shift) for box in geometry.bottom_pads])
    activ = geometry.activ
    buses = {}
    left = activ.left
    right = activ.right

    # diffusion buses
    strip_low = max(box.bottom for box in geometry.strips)
    strip_high = min(box.top for box in geometry.strips)
    # on the 5 nm grid, as the kit rules want every edge
    pitch = (strip_high - strip_low) // (len(bus_nets) + 1) // 5 * 5
    width = min(um(BUS_WIDTH), (pitch - um(RULES["M2.e"])) // 10 * 10)
    if width < um(RULES["M2.a"]):
        raise ValueError(f"{spec.cell_name()}: fingers too short for {len(bus_nets)} buses")
    for order, net in enumerate(bus_nets):
        centre = strip_high - (order + 1) * pitch
        buses[net] = wiring.rect(cell, "Metal2", db.Box(left, centre - width // 2, right, centre + width // 2))
    for strip, net in zip(geometry.strips, strip_nets):
        if net in buses:
            x = strip.center().x
            y = buses[net].center().y
            half = um(RULES["V1.a"]) // 2
            wiring.cut_array(cell, "Via1", db.Box(x - half, y - half, x + half, y + half))

    # gate buses and dummy ties
    gates = []
    gate_buses = {}
    for finger, net in enumerate(gate_nets):
        gate_box = db.Box(geometry.gates[finger].left, activ.bottom, geometry.gates[finger].right, activ.top)
        outer = None
        if finger == 0:
            outer = 0
        elif finger == count - 1:
            outer = count
        dummy = outer is not None and net == strip_nets[outer]
        gates.append(Gate(net, gate_box, dummy))
        if dummy:
            strip = geometry.strips[outer]
            pad = geometry.top_pads[finger]
            reach = um(0.3)
            if outer == 0:
                tie = db.Box(strip.left, strip.top - reach, pad.left + reach, pad.top)
            else:
                tie = db.Box(pad.right - reach, strip.top - reach, strip.right, pad.top)
            wiring.rect(cell, "Metal1", tie)
            continue
        for above, nets, pads in ((True, top_nets, geometry.top_pads), (False, bottom_nets, geometry.bottom_pads)):
            if net not in nets:
                continue
            site = pad_via_box(pads[finger], above)
            wiring.cut_array(cell, "Via1", site)
            enclosure = um(RULES["V1.c"])
            wiring.rect(cell, "Metal1", pads[finger] + site.enlarged(enclosure, enclosure))
            band = site.enlarged(0, (width - site.height()) // 2)
            box = db.Box(left, band.bottom, right, band.top)
            gate_buses[(net, above)] = gate_buses.get((net, above), box) + box
    for (net, above), box in gate_buses.items():
        nearest = max(bus.top for bus in buses.values()) if above else min(bus.bottom for bus in buses.values())
        gap = box.bottom - nearest if above else nearest - box.top
        if gap < um(RULES["M2.e"]):
            raise ValueError(f"{spec.cell_name()}: gate bus of {net} is {gap} nm from a diffusion bus")
        wiring.rect(cell, "Metal2", box)
    buses.update(gate_buses)
    return geometry, buses, gates


def sd_pattern(fingers, dummies, source, drain):
    """Strip nets S D S D ... with tied dummies at both ends."""
    inner = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    strips = [inner[0]] * dummies + inner + [inner[-1]] * dummies
    return strips


def mosfet(layout, device, width, length, fingers, dummies=1, name=None, nets=("G", "S", "D")):
    """A transistor of total width in fingers, gate strapped above, dummies at both ends."""
    if fingers < 1 or dummies not in (0, 1):
        raise ValueError(f"fingers must be at least 1 and dummies 0 or 1, got {fingers} and {dummies}")
    gate, source, drain = nets
    spec = devices.DeviceSpec(device, width / fingers, length, fingers + 2 * dummies)
    cell = layout.create_cell(name or f"mos_{spec.key()}")
    strips = sd_pattern(fingers, dummies, source, drain)
    gate_nets = [strips[0]] * dummies + [gate] * fingers + [strips[-1]] * dummies
    geometry, buses, gates = finger_row(cell, spec, gate_nets, strips, {gate}, set(), [drain, source])
    ports = [Port(source, "Metal2", buses[source]), Port(drain, "Metal2", buses[drain]),
             Port(gate, "Metal2", buses[(gate, True)])]
    return Primitive(cell, ports, [g for g in gates if not g.dummy], [spec])
