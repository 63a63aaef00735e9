"""Layers and rule values of IHP SG13G2, from the SG13G2 layout rules document."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "HeatRes": (52, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "SalBlock": (28, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# rule values in um, keyed by the rule names of the layout rules document
RULES = {
    "NW.b1": 1.8,           # pwell width between wells of different nets
    "NW.e": 0.24,           # nwell enclosure of n+ tie outside thick oxide
    "NW.f": 0.24,           # nwell space to p+ substrate tie outside thick oxide
    "Act.a": 0.15,
    "Act.b": 0.21,
    "TGO.b": 0.27,          # thick oxide space to activ outside it
    "pSD.c1": 0.03,         # psd enclosure of p+ activ in pwell
    "pSD.d1": 0.03,         # psd space to n+ activ in nwell
    "pSD.a": 0.31,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.g1": 0.09,         # psd space to a contact on n+ activ
    "Cnt.g2": 0.09,         # psd overlap of a contact on p+ activ
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,          # metal1 endcap enclosure of a contact
    "M1.e": 0.22,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.e": 0.24,
    "M2.c1": 0.05,          # metal2 endcap enclosure of via1
    "M3.a": 0.20,
    "M3.b": 0.21,
    "M3.e": 0.24,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "V2.a": 0.19,
    "V2.b": 0.22,
    "V2.c": 0.005,
    "V2.c1": 0.05,
    "V3.a": 0.19,
    "V3.b": 0.22,
    "V3.c": 0.005,
    "V3.c1": 0.05,
    "LU.a": 20.0,           # p+ activ in nwell to its nwell tie, at most
    "M5.f": 0.60,           # metal5 space where a line is over 10 um wide and runs over 10 um
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "MIM.b": 0.60,
    "MIM.e": 0.60,          # topmetal1 space to mim
}
MAGICRC = Path("libs.tech/magic/ihp-sg13g2.magicrc")


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    """The kit's folder under PDK_ROOT; a kit that is not there stops the build."""
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported, only {KIT}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / MAGICRC).is_file():
        raise KitError(f"kit '{kit}' has no Magic set-up at {root / MAGICRC}")
    return root


def um(value):
    """Microns to database units."""
    return int(round(value / DBU))


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)
