"""The record that every primitive returns."""

from dataclasses import dataclass, field

import klayout.db as db

from rotip.tech import DBU


@dataclass
class Port:
    net: str
    layer: str
    box: db.Box


@dataclass
class Gate:
    net: str
    box: db.Box
    dummy: bool = False


@dataclass
class Primitive:
    cell: db.Cell
    ports: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    @property
    def area_um2(self):
        box = self.cell.bbox()
        return box.width() * box.height() * DBU * DBU

    @property
    def gate_area_um2(self):
        return sum(gate.box.width() * gate.box.height() for gate in self.gates) * DBU * DBU

    def port(self, net):
        found = [port for port in self.ports if port.net == net]
        if not found:
            raise KeyError(f"{self.cell.name} has no port {net}")
        return found

    def nets(self):
        return sorted({port.net for port in self.ports})
