"""Layout of mir_p1, the PMOS mirror of ratio 1:1, plain; written by cells/mir_block/mir_cells.py --write."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "mir_block"))

import mir_cells  # noqa: E402

CELL = "mir_p1"


def device_specs(size_path=mir_cells.SIZES):
    return mir_cells.device_specs(CELL, size_path)


def build(size_path=mir_cells.SIZES):
    layout, top, built = mir_cells.build(CELL, size_path)
    return layout, top, built


if __name__ == "__main__":
    sys.exit(mir_cells.main(CELL, build))
