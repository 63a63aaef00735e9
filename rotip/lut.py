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
from rotip.gmid import length_error, table_path

WIDTH_UM = 10.0
STEP_V = 0.01
NOISE_HZ = 1e3
OUTPUTS = ("ids", "gm", "gds", "gmb", "cgg", "sid", "sfl")

DEVICES = {
    "sg13_hv_nmos": ("sg13g2_hv_nmos_psp",
                     (0.45, 0.5, 0.6, 0.7, 0.8, 1, 1.2, 1.5, 1.75, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8, 10)),
    "sg13_hv_pmos": ("sg13g2_hv_pmos_psp",
                     (0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1, 1.2, 1.5, 1.75, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8, 10)),
}

# a length past the model's 10 um is a series stack of equal devices, each of these lengths
STACKS = (1, 2, 3, 4)
STACK_LENGTHS = (2, 2.5, 3, 4, 5, 6, 7, 8, 9, 10)

# greatest spread of the channel currents along a stack for which the chain is trusted
CHAIN_SPREAD = 0.01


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


def instance(device, index, position=None):
    """The model instance of length index; position counts up a stack from its source."""
    name = f"xm{index}" if position is None else f"xm{index}_{position}"
    return f"n.{name}.n{device}"


def positions(stack):
    return [None] if stack == 1 else list(range(stack))


def sweep_netlist(device, condition, lengths, stack=1):
    corner = CONDITIONS[condition]
    nmos = device.endswith("nmos")
    lines = [
        f"* {device} {condition} stack {stack}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp_c}",
        f"vs s 0 {0 if nmos else corner.vdd_v}",
        f"vd d 0 {corner.vdd_v / 2}",
    ]

    # nmos gate rises from ground, pmos gate falls from the supply
    lines.append("vgs g s 0" if nmos else "vgs s g 0")

    # every device of a stack has its bulk on the source rail
    for index, length in enumerate(lengths):
        if stack == 1:
            lines.append(f"xm{index} d g s s {device} w={WIDTH_UM}u l={length}u ng=1")
            continue
        nodes = ["s"] + [f"m{index}_{position}" for position in range(1, stack)] + ["d"]
        for position in range(stack):
            lines.append(f"xm{index}_{position} {nodes[position + 1]} g {nodes[position]} s {device} "
                         f"w={WIDTH_UM}u l={length}u ng=1")

    saves = [f"@{instance(device, index, position)}[{name}]"
             for index in range(len(lengths)) for position in positions(stack) for name in OUTPUTS]
    for start in range(0, len(saves), 6):
        lines.append(".save " + " ".join(saves[start:start + 6]))

    # ngspice's default gmin of 1 pS from every inner node to ground draws several pA from a pmos
    # stack, whose inner nodes sit near the supply, and hides weak inversion below a nanoampere
    if stack > 1:
        lines.append(".option gmin=1e-15")
    lines += [f".dc vgs 0 {corner.vdd_v} {STEP_V}", ".end", ""]
    return "\n".join(lines)


def chain(gm, gmb, gds):
    """gm and gds of a series stack, and the gain from each device's noise current to the drain.

    The arrays run over the devices first, bottom one (on the source rail) first. The inner nodes
    are solved with the gate and the stack's drain driven in turn, the drain at AC ground otherwise.
    """
    count = len(gm)
    if count == 1:
        return gm[0], gds[0], np.ones_like(gm)

    # rise of a device's current for a unit fall of its source node
    into_source = gm + gmb + gds
    inner = count - 1
    shape = gm.shape[1:]
    matrix = np.zeros(shape + (inner, inner))
    drive = np.zeros(shape + (inner, 2 + count))
    for node in range(1, count):
        row = node - 1
        matrix[..., row, row] = -(into_source[node] + gds[node - 1])
        if node < inner:
            matrix[..., row, row + 1] = gds[node]
        if node > 1:
            matrix[..., row, row - 1] = into_source[node - 1]
        drive[..., row, 0] = gm[node - 1] - gm[node]
        drive[..., row, 2 + node - 1] = 1.0
        drive[..., row, 2 + node] = -1.0
    drive[..., inner - 1, 1] = -gds[count - 1]
    try:
        voltages = np.linalg.solve(matrix, drive)[..., 0, :]
    except np.linalg.LinAlgError as error:
        raise LutError(f"the nodal equations of the stack cannot be solved ({error})") from None

    gains = gds[0][..., None] * voltages[..., 2:]
    gains[..., 0] += 1.0
    return gm[0] + gds[0] * voltages[..., 0], gds[0] * voltages[..., 1], np.moveaxis(gains, -1, 0)


def vgs_points(vdd_v):
    return np.round(np.arange(round(vdd_v / STEP_V) + 1) * STEP_V, 6)


def hold_below_chain(currents, *arrays):
    """Holds the rows of arrays flat below the lowest VGS where the stack still carries one current.

    Deep in weak inversion the leakage of the inner nodes parts the devices' currents and the chain
    no longer holds, so a table's gm/ID branch must end there. currents runs over the devices first.
    """
    spread = currents.max(axis=0) / currents.min(axis=0)
    for row, parted in enumerate(spread > 1 + CHAIN_SPREAD):
        if parted[-1]:
            raise LutError(f"the devices of stack row {row} carry currents that differ by more than "
                           f"{CHAIN_SPREAD:.0%} at the top of the sweep")
        low = np.flatnonzero(parted)
        if len(low) == 0:
            continue
        start = low[-1] + 1
        for array in arrays:
            array[row, :start] = array[row, start]


def sweep(device, condition, lengths, folder, stack=1):
    """Tables of one device or stack at one condition, from one run in folder."""
    corner = CONDITIONS[condition]
    name = table_path("", device, condition, stack).stem
    (Path(folder) / f"{name}.cir").write_text(sweep_netlist(device, condition, lengths, stack))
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
    grid = {key: np.empty((stack, len(lengths), len(vgs))) for key in OUTPUTS}
    for index in range(len(lengths)):
        for order, position in enumerate(positions(stack)):
            for key in OUTPUTS:
                vector = f"@{instance(device, index, position)}[{key}]"
                if vector not in vectors:
                    raise LutError(f"{raw}: vector {vector} is missing")
                values = vectors[vector]
                if values.shape != vgs.shape:
                    raise LutError(f"{raw}: vector {vector} has {values.size} points, {len(vgs)} expected")
                if not np.all(np.isfinite(values)):
                    raise LutError(f"{raw}: vector {vector} has values that are not finite")
                if key in ("ids", "sid", "sfl") and np.any(values <= 0):
                    raise LutError(f"{raw}: vector {vector} is not positive")
                grid[key][order, index] = values

    # the drain current is the top device's, and the noise of each device reaches the drain
    # through the gain of its place in the stack
    try:
        gm, gds, gains = chain(grid["gm"], grid["gmb"], grid["gds"])
    except LutError as error:
        raise LutError(f"{raw}: {error}") from None
    current = grid["ids"][-1]
    thermal = np.sum(gains**2 * grid["sid"], axis=0)
    flicker = np.sum(gains**2 * grid["sfl"], axis=0)
    cgg = np.sum(grid["cgg"], axis=0)
    if stack > 1:
        try:
            hold_below_chain(grid["ids"], current, gm, gds, cgg, thermal, flicker)
        except LutError as error:
            raise LutError(f"{raw}: {error}") from None
    if not all(np.all(np.isfinite(array)) for array in (gm, gds, thermal, flicker)):
        raise LutError(f"{raw}: the nodal equations of the stack give values that are not finite")

    exponent = flicker_exponent(device)
    return {
        "device": np.str_(device),
        "condition": np.str_(condition),
        "stack": stack,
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
        "gm_id": gm / current,
        "gds_id": gds / current,
        "cgg_w": cgg / WIDTH_UM,
        "thermal_w": thermal / WIDTH_UM,
        "flicker_w": flicker / NOISE_HZ ** exponent / WIDTH_UM,
    }


def write(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez(partial, **table)
    partial.replace(path)
    return path


def lengths_of(device, stack, lengths=None):
    if lengths is not None:
        return tuple(lengths)
    return DEVICES[device][1] if stack == 1 else STACK_LENGTHS


def build(out, jobs=4, devices=None, conditions=None, lengths=None, stacks=None):
    """Every table of devices by conditions by stack counts into out, one run folder a worker."""
    if jobs < 1:
        raise LutError(f"jobs must be at least 1, got {jobs}")
    devices = list(DEVICES if devices is None else devices)
    conditions = list(CONDITIONS if conditions is None else conditions)
    stacks = list(STACKS if stacks is None else stacks)
    if not devices or not conditions or not stacks or (lengths is not None and len(lengths) == 0):
        raise LutError("a build needs at least one device, condition, stack count and length")
    for device in devices:
        if device not in DEVICES:
            raise LutError(f"unknown device '{device}', the tables cover {', '.join(DEVICES)}")
    for condition in conditions:
        if condition not in CONDITIONS:
            raise LutError(f"unknown condition '{condition}', the tables cover {', '.join(CONDITIONS)}")
    for stack in stacks:
        if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
            raise LutError(f"a stack count must be a whole number of 1 or more, got {stack!r}")
    for device in devices:
        for stack in stacks:
            for length in lengths_of(device, stack, lengths):
                error = length_error(device, float(length), stack)
                if error:
                    raise LutError(error)

    out = Path(out)
    folders = queue.Queue()
    for worker in range(jobs):
        folders.put(prepare(out / "runs" / f"worker{worker}"))

    def task(device, condition, stack):
        folder = folders.get()
        try:
            table = sweep(device, condition, lengths_of(device, stack, lengths), folder, stack)
        finally:
            folders.put(folder)
        return write(table, table_path(out, device, condition, stack))

    tasks = [(device, condition, stack) for device in devices for condition in conditions for stack in stacks]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, *key) for key in tasks]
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
