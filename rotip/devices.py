"""Device layouts from Magic's sg13g2 generators, cached by their parameters."""

import csv
import hashlib
import json
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rotip import tech

CACHE = Path("build/devices")

# the fingers are left unconnected and unlabelled, so that callers strap them
MOS_OPTIONS = {
    "guard": 0,
    "full_metal": 0,
    "viasrc": 0,
    "viadrn": 0,
    "viagate": 0,
    "topc": 1,
    "botc": 1,
    "doports": 0,
}

# no guard ring, as the cell draws its own; 'bar 0' keeps rule CntB.h1, and 'guard 1' would
# turn a cap_cmim into a cap_rfcmim
RPPD_OPTIONS = {"m": 1, "nx": 1, "guard": 0, "bar": 0, "doports": 0}
CMIM_OPTIONS = {"guard": 0, "doports": 0}

GENERATORS = {
    "sg13_hv_pmos": ("magic", "sg13g2::sg13_hv_pmos", MOS_OPTIONS),
    "sg13_hv_nmos": ("magic", "sg13g2::sg13_hv_nmos", MOS_OPTIONS),
    "rppd": ("magic", "sg13g2::rppd", RPPD_OPTIONS),
    "cap_cmim": ("magic", "sg13g2::cap_cmim", CMIM_OPTIONS),
}
MOS = {"sg13_hv_pmos", "sg13_hv_nmos"}


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceSpec:
    device: str
    w: float
    l: float
    nf: int = 1

    def __post_init__(self):
        if self.device not in GENERATORS:
            raise DeviceError(f"no generator for device '{self.device}'")
        if self.nf < 1 or self.w <= 0 or self.l <= 0:
            raise DeviceError(f"{self.device}: w, l and nf must be positive, got {self.w}, {self.l}, {self.nf}")
        if self.device not in MOS and self.nf != 1:
            raise DeviceError(f"{self.device} has no fingers, got nf = {self.nf}")

    @property
    def generator(self):
        return GENERATORS[self.device]

    def parameters(self):
        _, _, options = self.generator
        if self.device in MOS:
            return {"w": round(self.w, 3), "l": round(self.l, 3), "nf": self.nf, **options}
        return {"w": round(self.w, 3), "l": round(self.l, 3), **options}

    def key(self, kit=tech.KIT):
        text = json.dumps([kit, self.device, self.generator[1], self.parameters()], sort_keys=True)
        return hashlib.sha1(text.encode()).hexdigest()[:12]

    def cell_name(self):
        return f"{self.device}_{self.key()}"

    def describe(self):
        tool, command, _ = self.generator
        return f"{tool} {command}"


def gds_path(spec, cache=None):
    return Path(cache or CACHE) / f"{spec.cell_name()}.gds"


def magic_script(specs, cache):
    lines = []
    for index, spec in enumerate(specs):
        parameters = " ".join(f"{name} {value}" for name, value in spec.parameters().items())
        target = (Path(cache) / f"{spec.cell_name()}.raw.gds").resolve()
        lines += [
            f"load holder_{index} -silent",
            "box 0 0 0 0",
            f"magic::gencell {spec.generator[1]} device_{index} {parameters}",
            f"load [lindex [cellname list children holder_{index}] 0]",
            f"gds write {target}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def build(specs, cache=None, kit=tech.KIT):
    """Draw every spec not cached yet, in one Magic process."""
    root = tech.kit_root(kit)
    cache = Path(cache or CACHE)
    cache.mkdir(parents=True, exist_ok=True)
    wanted = sorted(set(specs), key=lambda spec: spec.cell_name())
    missing = [spec for spec in wanted if not gds_path(spec, cache).is_file()]
    if missing:
        script = cache / f"draw_{missing[0].key()}.tcl"
        script.write_text(magic_script(missing, cache))
        log = script.with_suffix(".log")
        # magic crashes without a HOME, and a user's own .magicrc must not change the devices
        home = cache / "home"
        home.mkdir(exist_ok=True)
        environment = dict(os.environ, HOME=str(home.resolve()))
        with open(log, "w") as handle:
            try:
                result = subprocess.run(
                    ["magic", "-dnull", "-noconsole", "-rcfile", str(root / tech.MAGICRC), script.name],
                    cwd=cache, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                    env=environment)
            except FileNotFoundError:
                raise DeviceError("magic is not on PATH") from None
        if result.returncode != 0:
            raise DeviceError(f"magic exited with {result.returncode}, see {log}")
        for spec in missing:
            finish(spec, cache, log)
    return {spec: gds_path(spec, cache) for spec in wanted}


def finish(spec, cache, log):
    raw = Path(cache) / f"{spec.cell_name()}.raw.gds"
    if not raw.is_file() or raw.stat().st_size == 0:
        raise DeviceError(f"{spec.describe()} wrote no layout for {spec.cell_name()} ({raw}), see {log}")
    layout = db.Layout()
    layout.read(str(raw))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise DeviceError(f"{raw} does not hold one non-empty device cell")
    top = tops[0]
    top.name = spec.cell_name()
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    if spec.device == "rppd":
        # Magic writes rppd without the EXTBlock that the kit's decks need over the body
        body = db.Region(top.begin_shapes_rec(tech.layer(layout, "PolyRes")))
        if body.is_empty():
            raise DeviceError(f"{raw} draws no rppd body (PolyRes)")
        top.shapes(tech.layer(layout, "EXTBlock")).insert(body.merged())
    layout.write(str(gds_path(spec, cache)))
    raw.unlink()


def instantiate(layout, spec, cache=None):
    """The device's cell in layout, read from the cache."""
    existing = layout.cell(spec.cell_name())
    if existing is not None:
        return existing
    path = gds_path(spec, cache)
    if not path.is_file():
        build([spec], cache)
    source = db.Layout()
    source.read(str(path))
    if source.dbu != layout.dbu:
        raise DeviceError(f"{path} has a database unit of {source.dbu}, not {layout.dbu}")
    cell = layout.create_cell(spec.cell_name())
    cell.copy_tree(source.cell(spec.cell_name()))
    return cell


def write_csv(path, records):
    """One row per placed device: the instance, its parameters and generator."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["instance", "device", "w_um", "l_um", "nf", "generator", "cell"])
        for name, spec in records:
            writer.writerow([name, spec.device, spec.w, spec.l, spec.nf, spec.describe(), spec.cell_name()])


def specs_of(layout_files, sizes_path):
    """The device specs that each cell's layout.py asks for."""
    import importlib.util

    wanted = []
    for path in layout_files:
        loader = importlib.util.spec_from_file_location(Path(path).parent.name + "_layout", path)
        if loader is None:
            raise DeviceError(f"{path}: not a layout script")
        module = importlib.util.module_from_spec(loader)
        loader.loader.exec_module(module)
        if not hasattr(module, "device_specs"):
            raise DeviceError(f"{path}: has no device_specs()")
        wanted += module.device_specs(Path(sizes_path))
    return wanted


def main(argv=None):
    import argparse
    import sys

    from rotip.sizes import SizesError

    parser = argparse.ArgumentParser(description="draw every device of the given cells in one Magic run")
    parser.add_argument("layouts", nargs="+")
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--cache", default=None)
    arguments = parser.parse_args(argv)
    try:
        built = build(specs_of(arguments.layouts, arguments.sizes), arguments.cache)
    except (DeviceError, SizesError, tech.KitError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for spec, path in built.items():
        print(f"{path}: {spec.describe()} w={spec.w} l={spec.l} nf={spec.nf}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
