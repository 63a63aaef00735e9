"""A picture of the built preamplifier layout for the datasheet, with its area figures."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import checks, revision  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "cells/preamp/picture.py"
MOS = {"sg13_hv_pmos", "sg13_hv_nmos"}


class PictureError(RuntimeError):
    pass


def commit():
    try:
        return revision.commit(ROOT)
    except revision.RevisionError as error:
        raise PictureError(str(error)) from None


def target():
    # make exports MAKELEVEL to its recipes, and only the picture target runs this script
    return "make picture" if "MAKELEVEL" in os.environ else "run outside make"


def gate_area(netlist, cell):
    """Sum of w l in um2 over the MOS devices of cell in a SPICE netlist, through its subcircuits."""
    cells = checks.subcircuits(netlist)
    if cell not in cells:
        raise PictureError(f"{netlist}: no subcircuit {cell}")
    total = 0.0

    def walk(name, depth):
        nonlocal total
        if depth > 20:
            raise PictureError(f"{netlist}: subcircuit {name} calls itself")
        for words in cells[name][1]:
            names = [word for word in words[1:] if "=" not in word]
            if not names or words[0][0].lower() not in "xm":
                continue
            if names[-1] in MOS:
                values = dict(word.lower().split("=", 1) for word in words if "=" in word)
                try:
                    total += micron(values["w"]) * micron(values["l"])
                except (KeyError, ValueError):
                    raise PictureError(f"{netlist}: {words[0]} has no readable w and l") from None
            elif names[-1] in cells:
                walk(names[-1], depth + 1)

    walk(cell, 0)
    return total


def micron(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/preamp.gds")
    parser.add_argument("--netlist", default="build/netlist/preamp.spice")
    parser.add_argument("--out", default="doc/preamp_layout.png")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = checks.read(arguments.gds, "preamp")
        area = gate_area(arguments.netlist, "preamp")
        name = commit()
        import klayout.lay as lay

        view = lay.LayoutView()
        view.load_layout(str(arguments.gds), True)
        view.max_hier()
        view.zoom_fit()
        out = Path(arguments.out)
        if not out.parent.is_dir():
            raise PictureError(f"{out.parent}: no such folder")
        view.save_image(str(out), 1600, 640)
    except (checks.CheckError, PictureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the image carries its generator, as the datasheet's plots do
    from PIL import Image, PngImagePlugin

    image = Image.open(out)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", f"{SCRIPT} ({target()})")
    text.add_text("Source", f"{arguments.gds}, written by make gds")
    text.add_text("Description", f"layout of the preamplifier, drawn by {SCRIPT} ({target()}) from {arguments.gds} "
                                 f"at commit {name}")
    text.add_text("Commit", name)
    image.save(out, pnginfo=text)

    box = cell.dbbox()
    print(f"{out}: written by {SCRIPT} ({target()}) from {arguments.gds} at commit {name}")
    print(f"preamp: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"gate {area:.0f} um2, gate area over cell area {area / (box.width() * box.height()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
