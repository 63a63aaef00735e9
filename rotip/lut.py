"""gm/ID tables of the kit's 3.3 V devices, from DC sweeps in ngspice."""

import argparse
import math
import os
import queue
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from rotip import tech

WIDTH_UM = 10.0
STEP_V = 0.01
NOISE_HZ = 1e3
OUTPUTS = ("ids", "gm", "gds", "cgg", "sid", "sfl")

# long devices reach a low gm/ID at a large gate area, which the mirror load needs
LONG = (12.5, 16, 20, 25, 32, 40, 50, 64, 80)
DEVICES = {
    "sg13_hv_nmos": ("sg13g2_hv_nmos_psp",
                     (0.45, 0.5, 0.6, 0.7, 0.8, 1, 1.2, 1.5, 1.75, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8, 10) + LONG),
    "sg13_hv_pmos": ("sg13g2_hv_pmos_psp",
                     (0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1, 1.2, 1.5, 1.75, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8, 10) + LONG),
}


@dataclass(frozen=True)
class Condition:
    process: str
    vdd_v: float
    temp_c: float


CONDITIONS = {
    "tt": Condition("tt", 3.3, 27),
    "ss_hot": Condition("ss", 2.97, 85),
    "ff_cold": Condition("ff", 3.63, -40),
    "ss_cold": Condition("ss", 2.97, -40),
    "ff_hot": Condition("ff", 2.97, 85),
}


class LutError(RuntimeError):
    pass


def models():
    return tech.kit_root() / "libs.tech" / "ngspice"


def prepare(folder):
    """A run folder with the kit's ngspice start-up file beside the netlists."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(models() / ".spiceinit", folder / ".spiceinit")
    return folder


def run(netlist, folder):
    """One batch run of ngspice on one thread, and its raw file read back."""
    # the kit's .spiceinit finds the models through $PDK, which names another kit here;
    # idle OpenMP threads of the model libraries spin, and slow parallel runs by tens of times
    # where the runs outnumber the cores, so they are told to sleep
    os.environ["PDK"] = tech.KIT
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OMP_WAIT_POLICY"] = "passive"
    NGspiceSimulator.set_compatibility_mode("")
    netlist = Path(folder).resolve() / netlist
    raw = netlist.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    try:
        code = NGspiceSimulator.run(netlist, ["-D", "num_threads=1"], cwd=netlist.parent, exe_log=True)
    except SpiceSimulatorError as error:
        raise LutError(f"{netlist}: ngspice cannot be run ({error})") from None
    log = netlist.with_suffix(".log")
    tail = log.read_text(errors="replace").splitlines()[-15:] if log.is_file() else []
    if code != 0:
        raise LutError(f"{netlist}: ngspice failed with code {code}\n" + "\n".join(tail))
    if not raw.is_file():
        raise LutError(f"{raw}: ngspice wrote no raw file\n" + "\n".join(tail))
    return traces(raw)


def traces(raw_path):
    """Every vector of every plot in a raw file, by its plain lower-case name."""
    try:
        raw = RawRead(str(raw_path), dialect="ngspice")
    except (OSError, ValueError, SpiceReadException) as error:
        raise LutError(f"{raw_path}: cannot be read as a raw file ({error})") from None
    vectors = {}
    for plot in raw.plots:
        for name in plot.get_trace_names():
            plain = name.lower()
            match = re.fullmatch(r"[vi]\((.*)\)", plain)
            if match and (match.group(1).startswith("@") or match.group(1).endswith("total")):
                plain = match.group(1)
            vectors[plain] = np.real(np.asarray(plot.get_trace(name).get_wave(), dtype=complex))

    # spicelib returns no plots, without an error, for a file that is not a raw file
    if not vectors:
        raise LutError(f"{raw_path}: raw file holds no vectors")
    return vectors


def flicker_exponent(device):
    """The frequency exponent efo of the device's model card."""
    model, _ = DEVICES[device]
    path = models() / "models" / "sg13g2_moshv_parm.lib"
    if not path.is_file():
        raise LutError(f"{path}: model library is missing")
    card = []
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if line.startswith("."):
            inside = words[:2] == [".model", model]
        elif inside and line.startswith("+"):
            card.append(line[1:])
    match = re.search(r"\befo\s*=\s*(\S+)", " ".join(card))
    if not match:
        raise LutError(f"{path}: no efo in the card of {model}")
    try:
        exponent = float(match.group(1))
    except ValueError:
        exponent = math.nan
    if not exponent > 0 or not math.isfinite(exponent):
        raise LutError(f"{path}: efo {match.group(1)} of {model} is not a positive number")
    return exponent


def instance(device, index):
    return f"n.xm{index}.n{device}"


def sweep_netlist(device, condition, lengths):
    corner = CONDITIONS[condition]
    nmos = device.endswith("nmos")
    lines = [
        f"* {device} {condition}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp_c}",
        f"vs s 0 {0 if nmos else corner.vdd_v}",
        f"vd d 0 {corner.vdd_v / 2}",
    ]

    # nmos gate rises from ground, pmos gate falls from the supply
    lines.append("vgs g s 0" if nmos else "vgs s g 0")
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g s s {device} w={WIDTH_UM}u l={length}u ng=1")

    saves = [f"@{instance(device, index)}[{name}]" for index in range(len(lengths)) for name in OUTPUTS]
    for start in range(0, len(saves), 6):
        lines.append(".save " + " ".join(saves[start:start + 6]))
    lines += [f".dc vgs 0 {corner.vdd_v} {STEP_V}", ".end", ""]
    return "\n".join(lines)


def vgs_points(vdd_v):
    return np.round(np.arange(round(vdd_v / STEP_V) + 1) * STEP_V, 6)


def sweep(device, condition, lengths, folder):
    """Tables of one device at one condition, from one run in folder."""
    corner = CONDITIONS[condition]
    name = f"{device}_{condition}"
    (Path(folder) / f"{name}.cir").write_text(sweep_netlist(device, condition, lengths))
    vectors = run(f"{name}.cir", folder)

    raw = Path(folder) / f"{name}.raw"
    vgs = vgs_points(corner.vdd_v)
    axis = vectors.get("v(v-sweep)")
    if axis is None:
        raise LutError(f"{raw}: vector v(v-sweep) is missing")
    if axis.shape != vgs.shape or not np.allclose(np.abs(axis), vgs, atol=1e-6):
        raise LutError(f"{raw}: the sweep does not run over 0 to {corner.vdd_v} V in {len(vgs)} points")

    # the model reports currents in the device's own sense, so a pmos ids is positive too;
    # gm keeps its sign, since leakage turns it negative at the lowest VGS of a cold fast pmos
    grid = {key: np.empty((len(lengths), len(vgs))) for key in OUTPUTS}
    for index in range(len(lengths)):
        for key in OUTPUTS:
            vector = f"@{instance(device, index)}[{key}]"
            if vector not in vectors:
                raise LutError(f"{raw}: vector {vector} is missing")
            values = vectors[vector]
            if values.shape != vgs.shape:
                raise LutError(f"{raw}: vector {vector} has {values.size} points, {len(vgs)} expected")
            if not np.all(np.isfinite(values)):
                raise LutError(f"{raw}: vector {vector} has values that are not finite")
            if key in ("ids", "sid", "sfl") and np.any(values <= 0):
                raise LutError(f"{raw}: vector {vector} is not positive")
            grid[key][index] = values

    current = grid["ids"]
    exponent = flicker_exponent(device)
    return {
        "device": np.str_(device),
        "condition": np.str_(condition),
        "process": np.str_(corner.process),
        "vdd_v": corner.vdd_v,
        "vds_v": corner.vdd_v / 2,
        "temp_c": corner.temp_c,
        "width_um": WIDTH_UM,
        "noise_hz": NOISE_HZ,
        "flicker_exponent": exponent,
        "lengths_um": np.asarray(lengths, dtype=float),
        "vgs_v": vgs,
        "id_w": current / WIDTH_UM,
        "gm_id": grid["gm"] / current,
        "gds_id": grid["gds"] / current,
        "cgg_w": grid["cgg"] / WIDTH_UM,
        "thermal_w": grid["sid"] / WIDTH_UM,
        "flicker_w": grid["sfl"] / NOISE_HZ ** exponent / WIDTH_UM,
    }


def write(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez(partial, **table)
    partial.replace(path)
    return path


def build(out, jobs=4, devices=None, conditions=None, lengths=None):
    """Every table of devices by conditions into out, one run folder a worker."""
    if jobs < 1:
        raise LutError(f"jobs must be at least 1, got {jobs}")
    devices = list(DEVICES if devices is None else devices)
    conditions = list(CONDITIONS if conditions is None else conditions)
    if not devices or not conditions or (lengths is not None and len(lengths) == 0):
        raise LutError("a build needs at least one device, condition and length")
    for device in devices:
        if device not in DEVICES:
            raise LutError(f"unknown device '{device}', the tables cover {', '.join(DEVICES)}")
    for condition in conditions:
        if condition not in CONDITIONS:
            raise LutError(f"unknown condition '{condition}', the tables cover {', '.join(CONDITIONS)}")
    out = Path(out)
    folders = queue.Queue()
    for worker in range(jobs):
        folders.put(prepare(out / "runs" / f"worker{worker}"))

    def task(device, condition):
        folder = folders.get()
        try:
            table = sweep(device, condition, DEVICES[device][1] if lengths is None else lengths, folder)
        finally:
            folders.put(folder)
        return write(table, out / f"{device}_{condition}.npz")

    pairs = [(device, condition) for device in devices for condition in conditions]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, device, condition) for device, condition in pairs]
        return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rotip.lut")
    parser.add_argument("--out", default="build/lut")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        paths = build(arguments.out, arguments.jobs)
    except (LutError, tech.KitError) as error:
        print(f"lut: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    print(f"{len(paths)} tables in {time.monotonic() - start:.1f} s with {arguments.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
