"""Pictures of a plain and a cascoded mirror cell for the datasheet, drawn from the built GDS."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rotip import checks, revision  # noqa: E402

SCRIPT = "cells/mir_block/picture.py"
CELLS = {"mir_n4": "doc/mirror_plain.png", "mir_n4c": "doc/mirror_cascoded.png"}
WIDTH = 900


class PictureError(RuntimeError):
    pass


def draw(gds, cell_name, out):
    layout, cell = checks.read(gds, cell_name)
    box = cell.dbbox()
    height = max(60, round(WIDTH * box.height() / box.width()))
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), WIDTH, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args(argv)
    try:
        name = revision.commit(ROOT)
        if not Path(arguments.doc).is_dir():
            raise PictureError(f"{arguments.doc}: no such folder")
        drawn = {}
        for cell_name, target in CELLS.items():
            gds = Path(arguments.gds.format(cell=cell_name))
            out = Path(arguments.doc) / Path(target).name
            drawn[cell_name] = (gds, out, draw(gds, cell_name, out))
    except (checks.CheckError, revision.RevisionError, PictureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the image carries its generator
    from PIL import Image, PngImagePlugin

    for cell_name, (gds, out, box) in drawn.items():
        image = Image.open(out)
        text = PngImagePlugin.PngInfo()
        text.add_text("Software", SCRIPT)
        text.add_text("Source", f"{gds}, written by make gds")
        text.add_text("Description", f"layout of {cell_name}, drawn by {SCRIPT} from {gds} at commit {name}")
        text.add_text("Commit", name)
        image.save(out, pnginfo=text, optimize=True)
        print(f"{out}: {cell_name}, {box.width():.2f} x {box.height():.2f} um, written by {SCRIPT} at commit {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
