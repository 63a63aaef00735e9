"""Pictures of a plain and an S-folded pair cell for doc/ccpair.rst, drawn from the built GDS.

The PNG files are generated: run `python cells/cc_block/picture.py` after `make gds`, and
commit them with this script.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rotip import checks  # noqa: E402

SCRIPT = "cells/cc_block/picture.py"

# cell, picture and its size in pixels, about the cell's aspect
PICTURES = [
    ("cc_p8", "doc/ccpair_plain.png", (960, 300)),
    ("cc_p16_r2", "doc/ccpair_folded.png", (800, 440)),
]


class PictureError(RuntimeError):
    pass


def draw(gds, cell, out, size):
    import klayout.lay as lay
    from PIL import Image, PngImagePlugin

    checks.read(gds, cell)
    out = Path(out)
    if not out.parent.is_dir():
        raise PictureError(f"{out.parent}: no such folder")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), *size)

    # the image names its generator and its source
    image = Image.open(out).convert("P", palette=Image.ADAPTIVE, colors=64)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", SCRIPT)
    text.add_text("Source", f"{gds}, written by make gds")
    text.add_text("Description", f"layout of {cell}, drawn by {SCRIPT} from {gds}")
    image.save(out, pnginfo=text, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    arguments = parser.parse_args(argv)
    try:
        for cell, out, size in PICTURES:
            gds = arguments.gds.format(cell=cell)
            draw(gds, cell, out, size)
            print(f"{out}: {cell} from {gds}")
    except (checks.CheckError, PictureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
