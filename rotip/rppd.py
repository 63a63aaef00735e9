"""Resistance and mismatch of the kit's rppd resistor, taken from its ngspice model."""

import math
import os
import re
import shutil
import statistics
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from rotip import tech

# rppd_minW and rppd_minL of the kit's pycell technology file
MIN_WIDTH = 0.5
MIN_LENGTH = 0.5

# a square is the typical sheet resistance (rsh_rppd of res_typ), whatever the corner
SQUARE_OHM = 260.0

# widest body that narrowest_width tries
WIDEST = 10.0

# Magic draws the body out from its centre on its own 5 nm grid, so the drawn length is a whole
# number of 10 nm steps (51.755 um is drawn 51.76 um) and lengths are solved on that step
GRID = 0.01

CORNERS = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
MISMATCH = "res_typ_mismatch"

CURRENT = 1e-6
DIVIDER_VOLTAGE = 0.1
FIT_SQUARES = (2, 40)
SAMPLES = 1000
SEED = 1
MAX_INSTANCES = 5000

WIDTHS = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 3.0, 3.5, 4.0)
PELGROM_WIDTHS = (0.5, 1.0, 2.0, 4.0)
PELGROM_SQUARES = (4, 16)
PELGROM_SEED = 2

SPICEINIT = Path("libs.tech/ngspice/.spiceinit")
PROBE = re.compile(r"^(v\([\w.]+\)) = (\S+)$")


class RppdError(RuntimeError):
    pass


@dataclass(frozen=True)
class Unit:
    width: float
    length: float
    resistance: float
    unit_sigma: float
    ratio_sigma: float

    @property
    def area(self):
        return self.width * self.length


def check_width(width_um):
    if not width_um >= MIN_WIDTH:
        raise RppdError(f"rppd width {width_um} um is below the kit's minimum of {MIN_WIDTH} um")


def check_length(length_um):
    if not length_um >= MIN_LENGTH:
        raise RppdError(f"rppd length {length_um} um is below the kit's minimum of {MIN_LENGTH} um")


def on_grid(length_um):
    return round(round(length_um / GRID) * GRID, 3)


def section(corner):
    if corner not in CORNERS:
        raise RppdError(f"unknown rppd corner '{corner}', the kit has {', '.join(CORNERS)}")
    return CORNERS[corner]


def instance(name, plus, minus, width_um, length_um):
    return f"X{name} {plus} {minus} 0 rppd w={round(width_um, 4)}u l={round(length_um, 4)}u"


# ngspice runs

def simulate(circuit, library, probes, seed=None, temp=None):
    """Operating point of circuit with the kit's library loaded, as {probe: volts}, at temp in C or ngspice's 27 C."""
    if len(probes) == 0:
        raise RppdError("a run needs at least one probe")
    root = tech.kit_root()
    spiceinit = root / SPICEINIT
    if not spiceinit.is_file():
        raise RppdError(f"the kit has no ngspice set-up at {spiceinit}")
    deck = [f"* rppd {library}", f".lib cornerRES.lib {library}"]
    if temp is not None:
        deck.append(f".temp {float(temp):g}")
    deck += [*circuit, ".end"]

    # the seed must be set before the netlist is read, since the kit draws its
    # mismatch in parameter expressions; so the netlist is sourced from .control
    control = ["* run", ".control"]
    if seed is not None:
        control.append(f"setseed {int(seed)}")
    control += ["source circuit.cir", "op", "set numdgt=12"]
    control += [f"print {probe}" for probe in probes]
    control += [".endc", ".end"]

    with tempfile.TemporaryDirectory(prefix="rotip-rppd-") as folder:
        folder = Path(folder)
        shutil.copyfile(spiceinit, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as handle:
            handle.write("\nset num_threads=1\n")
        (folder / "circuit.cir").write_text("\n".join(deck) + "\n")
        (folder / "run.sp").write_text("\n".join(control) + "\n")
        # a user's own .spiceinit in HOME must not change the runs
        environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive",
                           HOME=str(folder))
        try:
            result = subprocess.run(
                ["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except FileNotFoundError:
            raise RppdError("ngspice is not on PATH") from None

    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or output.strip()[-300:]
        raise RppdError(f"ngspice failed on {library} (exit {result.returncode}): {detail}")

    wanted = set(probes)
    values = {}
    for line in result.stdout.splitlines():
        match = PROBE.match(line.strip())
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RppdError(f"ngspice printed {line.strip()!r}, which is not a finite number")
            values[match.group(1)] = value
    missing = [probe for probe in probes if probe not in values]
    if missing:
        raise RppdError(f"ngspice printed no value for {', '.join(missing[:5])} on {library}")
    return values


def resistances(sizes, library, seed=None, temp=None):
    """Resistance of each (width, length) pair, each driven by its own small current."""
    if len(sizes) > MAX_INSTANCES:
        raise RppdError(f"{len(sizes)} resistors in one run, the limit is {MAX_INSTANCES}")
    circuit = []
    for index, (width_um, length_um) in enumerate(sizes):
        circuit += [f"I{index} 0 n{index} {CURRENT}", instance(index, f"n{index}", 0, width_um, length_um)]
    values = simulate(circuit, library, [f"v(n{index})" for index in range(len(sizes))], seed, temp)
    return [values[f"v(n{index})"] / CURRENT for index in range(len(sizes))]


def resistance(width_um, length_um, corner="typ", temp=None):
    check_width(width_um)
    check_length(length_um)
    return resistances([(width_um, length_um)], section(corner), temp=temp)[0]


# resistance against length

_fits = {}


def fit(width_um, corner="typ", temp=None):
    """(a, b) of R = a l + b at this width, a in ohm/um and b in ohm, at temp in C or 27 C."""
    check_width(width_um)
    key = (round(width_um, 4), corner, None if temp is None else float(temp))
    if key not in _fits:
        lengths = [on_grid(squares * width_um) for squares in FIT_SQUARES]
        short, long = resistances([(width_um, length) for length in lengths], section(corner), temp=temp)
        slope = (long - short) / (lengths[1] - lengths[0])
        _fits[key] = (slope, short - slope * lengths[0])
    return _fits[key]


def solve(resistance_ohm, width_um, corner="typ"):
    """Body length for resistance_ohm on the drawn grid, short or not."""
    if not resistance_ohm > 0:
        raise RppdError(f"target resistance must be above zero, got {resistance_ohm} ohm")
    check_width(width_um)
    slope, head = fit(width_um, corner)
    return on_grid((resistance_ohm - head) / slope)


def length_for(resistance_ohm, width_um, corner="typ"):
    """Body length that Magic draws for resistance_ohm, within half a grid step (5 nm) of the exact solve."""
    length = solve(resistance_ohm, width_um, corner)
    if length < MIN_LENGTH:
        raise RppdError(
            f"{resistance_ohm} ohm at {width_um} um wide needs {length} um, "
            f"shorter than the kit's minimum of {MIN_LENGTH} um")
    return length


def narrowest_width(resistance_ohm=SQUARE_OHM, corner="typ", widest=WIDEST):
    """Least width on the drawn grid whose body for resistance_ohm is no shorter than the kit's minimum.

    The solved length grows with the width, so the grid of widths is bisected.
    """
    check_width(widest)
    steps = round((widest - MIN_WIDTH) / GRID)

    def width(step):
        return round(MIN_WIDTH + step * GRID, 3)

    def draws(step):
        return solve(resistance_ohm, width(step), corner) >= MIN_LENGTH

    if not draws(steps):
        raise RppdError(f"{resistance_ohm} ohm needs a body shorter than the kit's minimum of {MIN_LENGTH} um "
                        f"at every width up to {widest} um")
    if draws(0):
        return width(0)
    short, long = 0, steps
    while long - short > 1:
        middle = (short + long) // 2
        if draws(middle):
            long = middle
        else:
            short = middle
    return width(long)


# mismatch

def unit_sigma(width_um, length_um, samples=SAMPLES, seed=SEED):
    """Relative standard deviation of one unit under the kit's mismatch model."""
    check_width(width_um)
    check_length(length_um)
    if not 2 <= samples <= MAX_INSTANCES:
        raise RppdError(f"samples must be 2 to {MAX_INSTANCES}, got {samples}")

    # the kit draws its mismatch numbers from a distribution centred on one
    # standard deviation, not zero, so only the spread of the run is used
    values = resistances([(width_um, length_um)] * samples, MISMATCH, seed)
    return statistics.stdev(values) / statistics.mean(values)


def ratio_sigma(unit_sigma, r1_units=39, r2_series=2, r2_parallel=2):
    """Relative sigma of R1/R2 for independent units of the given sigma."""
    if min(r1_units, r2_series, r2_parallel) < 1:
        raise RppdError("each divider arm needs at least one unit")
    return unit_sigma * math.sqrt(1 / r1_units + 1 / (r2_series * r2_parallel))


def divider_ratios(width_um, length_um, samples, seed, r1_units=39, r2_series=2, r2_parallel=2):
    """R1/R2 of samples dividers built from the unit, from one mismatch run."""
    check_width(width_um)
    check_length(length_um)
    units = samples * (r1_units + r2_series * r2_parallel)
    if samples < 2 or units > MAX_INSTANCES:
        raise RppdError(f"{samples} dividers of the unit are outside 2 to {MAX_INSTANCES} resistors")
    circuit = []
    for divider in range(samples):
        top, middle = f"t{divider}", f"m{divider}"
        circuit.append(f"V{divider} {top} 0 {DIVIDER_VOLTAGE}")
        nodes = [top] + [f"a{divider}_{k}" for k in range(1, r1_units)] + [middle]
        for k in range(r1_units):
            circuit.append(instance(f"a{divider}_{k}", nodes[k], nodes[k + 1], width_um, length_um))
        for string in range(r2_parallel):
            nodes = [middle] + [f"b{divider}_{string}_{k}" for k in range(1, r2_series)] + ["0"]
            for k in range(r2_series):
                circuit.append(instance(f"b{divider}_{string}_{k}", nodes[k], nodes[k + 1], width_um, length_um))
    probes = [f"v(m{divider})" for divider in range(samples)]
    values = simulate(circuit, MISMATCH, probes, seed)
    return [(DIVIDER_VOLTAGE - values[probe]) / values[probe] for probe in probes]


_pelgrom = {}


def pelgrom_coefficient():
    """A of sigma = A / sqrt(w l), relative sigma times um, fitted to Monte Carlo units of several sizes."""
    if "a" not in _pelgrom:
        points = []
        for width in PELGROM_WIDTHS:
            for squares in PELGROM_SQUARES:
                length = on_grid(squares * width)
                points.append((width, length, unit_sigma(width, length, seed=PELGROM_SEED)))

        # least squares in relative error, so narrow and wide units weigh alike
        scaled = [sigma * math.sqrt(width * length) for width, length, sigma in points]
        _pelgrom["a"] = sum(1 / value for value in scaled) / sum(1 / value ** 2 for value in scaled)
        _pelgrom["points"] = points
    return _pelgrom["a"]


def pelgrom_sigma(width_um, length_um):
    check_width(width_um)
    check_length(length_um)
    return pelgrom_coefficient() / math.sqrt(width_um * length_um)


def pelgrom_residuals():
    """(width, length, Monte Carlo sigma, area-law sigma) for each fitted size."""
    pelgrom_coefficient()
    return [(width, length, sigma, pelgrom_sigma(width, length)) for width, length, sigma in _pelgrom["points"]]


# unit sizing

def size_unit(resistance_ohm=2000, target_ratio_sigma=0.0015, widths=WIDTHS, corner="typ",
              samples=SAMPLES, seed=SEED):
    """Least-area unit of the width list that meets the ratio target."""
    if not target_ratio_sigma > 0:
        raise RppdError(f"target ratio sigma must be above zero, got {target_ratio_sigma}")
    if len(widths) == 0:
        raise RppdError("no widths to choose from")
    for width in widths:
        check_width(width)

    # the fits are quick and the mismatch runs are not, so the units are tried
    # smallest first and the first that meets the target is the least area
    candidates = sorted(((width, length_for(resistance_ohm, width, corner)) for width in set(widths)),
                        key=lambda pair: (pair[0] * pair[1], pair[0]))
    best = None
    for width, length in candidates:
        sigma = unit_sigma(width, length, samples, seed)
        unit = Unit(width, length, resistance_ohm, sigma, ratio_sigma(sigma))
        if unit.ratio_sigma <= target_ratio_sigma:
            return unit
        if best is None or unit.ratio_sigma < best.ratio_sigma:
            best = unit
    raise RppdError(
        f"no width of {', '.join(str(width) for width in sorted(set(widths)))} um meets a ratio sigma of "
        f"{target_ratio_sigma:.3%}; the best is {best.ratio_sigma:.3%} at {best.width} um by {best.length} um")


if __name__ == "__main__":
    for corner in ("typ", "bcs", "wcs"):
        for width in (0.5, 1.0, 2.0):
            slope, head = fit(width, corner)
            print(f"{corner} w={width} um: a={slope:.3f} ohm/um b={head:.3f} ohm")
    unit = size_unit()
    print(unit, f"area {unit.area:.2f} um2")
    print(f"pelgrom A = {pelgrom_coefficient() * 100:.3f} % um")
    for width, length, sigma, law in pelgrom_residuals():
        print(f"w={width} l={length}: mc {sigma:.4%} law {law:.4%} ({law / sigma - 1:+.1%})")
