"""Sizes of the preamplifier from its targets and the gm/ID tables."""

import argparse
import contextlib
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rotip import gmid, rppd

GENERATOR = "cells/preamp/sizing.py"
BOLTZMANN = 1.380649e-23

CONDITIONS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
VDD = {"tt": 3.3, "ss_hot": 2.97, "ff_cold": 3.63, "ss_cold": 2.97, "ff_hot": 2.97}
TEMPERATURE = {"tt": 27, "ss_hot": 85, "ff_cold": -40, "ss_cold": -40, "ff_hot": 85}
BUDGET_CONDITION = "ss_hot"

# limits of the specification
NOISE_LIMIT_UV = 3.0
SUPPLY_LIMIT_UA = 120.0
GAIN = 40.0
GAIN_BAND = 0.03
AREA_LIMIT_UM2 = 120000.0
BAND_HZ = (300.0, 10e3)
NEF_BAND_HZ = 9.7e3

# design targets that leave margin to the limits
NOISE_DESIGN_UV = 2.7
DROOP = 0.002
PHASE_MARGIN_DEG = 60.0
PAIR_MISMATCH_3SIGMA = 0.01
RATIO_SIGMA = 0.0015
TAIL_HEADROOM_V = 0.1
SATURATION_MARGIN_V = 0.05

# bias tree in units of IBIAS, every ratio a whole number of at most seven
IBIAS_A = 4e-6
MAX_RATIO = 7
RATIOS = {
    "reference": 1,
    "nmos_bias": 1,
    "cascode_bias": 1,
    "tail_p": 6,
    "tail_f": 6,
    "second_load": 2,
    "follower_source": 2,
}

# operating point of each kind of device
MIRROR_GM_ID = 5.0
# the first sizing asks 1500 um2 of gate a mirror device and not the 3000 of the first estimate, because two
# devices of 10 um in series reach only about 1800 um2 at a gm/ID of 5 and 24 uA
MIRROR_AREA_UM2 = 1500.0
SOURCE_GM_ID = 8.0
CASCODE_GM_ID = 14.0
FOLLOWER_GM_ID = 18.0
SINK_GM_ID = 8.0

# kit facts: hv mismatch of sg13g2_moshv_mismatch.lib (sigma over the root of W L in um2), and the cmim density
PMOS_AVT_V_UM = 4.5e-3
PMOS_ABETA_UM = 0.4e-2
NMOS_AVT_V_UM = 7e-3
NMOS_ABETA_UM = 0.5e-2
MIM_F_PER_UM2 = 1.5e-15
MIM_UNIT_UM = 20.0
UNIT_OHM = 2000.0
R1_UNITS = 39
R2_UNITS = 4
CLOAD_F = 30e-12

# rppd sheet resistance and cmim density of each condition's kit corner against typical, from cornerRES.lib
# (234, 260 and 286 ohm) and cornerCAP.lib (0.9, 1 and 1.1 times 1.5 fF/um2)
RESISTOR_CORNER = {"tt": 1.0, "ss_hot": 1.1, "ff_cold": 0.9, "ss_cold": 0.9, "ff_hot": 1.1}
MIM_CORNER = {"tt": 1.0, "ss_hot": 1.1, "ff_cold": 0.9, "ss_cold": 0.9, "ff_hot": 1.1}
MAX_MILLER_UNITS = 40

# model range of the kit's hv devices, um
MODEL_RANGE = gmid.MODEL_RANGE
FINGER_WIDTH_RANGE = gmid.FINGER_WIDTH_RANGE

# geometry
MAX_INPUT_FINGERS = 80
INPUT_ROWS = 2
INPUT_LENGTHS = [1.0, 2.0, 3.0, 4.0, 6.0, 8.0]
INPUT_WIDTHS = [250.0, 400.0, 500.0, 600.0, 700.0, 750.0, 800.0]
SOURCE_LENGTHS = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0]
SHORT_LENGTH = 1.0

# the schematic draws the mirror load and the second stage as series stacks of exactly two
MIRROR_STACK = 2
MIRROR_LENGTHS = [4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
STACKS = {"sg13_hv_nmos": (MIRROR_STACK,)}

# the bias array draws 18 units in two rows of 9, and a row holds at most 40 fingers with its two dummies
BIAS_ROW_UNITS = 9
BIAS_ROW_FINGERS = 40
MAX_UNIT_FINGERS = (BIAS_ROW_FINGERS - 2) // BIAS_ROW_UNITS
# as for the inputs, one finger of 80 is still more than the 1 % width tolerance of lvs
MAX_FOLLOWER_FINGERS = 80

# finger rule of each drawn device as (multiple, one finger allowed, most); the mirror's count is a
# multiple of 4 because each of its devices is drawn as two groups that share their drain
FINGER_RULES = {
    "input": (2 * INPUT_ROWS, False, MAX_INPUT_FINGERS),
    "mirror": (4, False, None),
    "second": (2, False, None),
    "reference": (2, False, MAX_UNIT_FINGERS),
    "cascode_p": (2, False, None),
    "cascode_bias": (2, True, None),
    "sink": (2, False, None),
    "follower": (2, False, MAX_FOLLOWER_FINGERS),
}
# devices that are drawn from another's unit
SHARED_UNITS = {"nmos_bias": "reference", "tail_p": "reference", "tail_f": "reference",
                "second_load": "reference", "follower_source": "reference", "cascode_f": "cascode_p",
                "sink_diode": "sink"}


class SizingError(RuntimeError):
    pass


class CompensationError(SizingError):
    """No Miller capacitor up to the most units keeps both the phase margin and the droop."""


def thermal_voltage(condition):
    return gmid.thermal_voltage(TEMPERATURE[condition])


def check_ratios(ratios):
    for name, ratio in ratios.items():
        if not isinstance(ratio, int) or not 1 <= ratio <= MAX_RATIO:
            raise SizingError(f"branch {name}: ratio {ratio} to IBIAS is not a whole number from 1 to {MAX_RATIO}")


def check_fingers(fingers, rows=INPUT_ROWS):
    if fingers > MAX_INPUT_FINGERS:
        raise SizingError(f"input device of {fingers} fingers, above {MAX_INPUT_FINGERS}")
    if fingers % (2 * rows):
        raise SizingError(f"input device of {fingers} fingers does not fold into {rows} rows of two-finger units")


def fingers_for(name, kind, width):
    """The fewest fingers of at most 10 um that the device's drawing allows."""
    if name not in FINGER_RULES:
        raise SizingError(f"{name}: no finger rule for this device")
    step, single, most = FINGER_RULES[name]
    low, high = FINGER_WIDTH_RANGE
    if not width > 0 or not math.isfinite(width):
        raise SizingError(f"{name} ({kind}): width {width} um is not a positive number")
    needed = max(1, math.ceil(width / high - 1e-9))
    fingers = 1 if single and needed == 1 else step * math.ceil(needed / step)
    if most is not None and fingers > most:
        raise SizingError(f"{name} ({kind}): {width:g} um needs {needed} fingers of at most {high:g} um, "
                          f"more than the {most} that it may have")
    if width / fingers < low - 1e-9:
        raise SizingError(f"{name} ({kind}): {width:g} um in {fingers} fingers gives fingers of "
                          f"{width / fingers:.3f} um, below the model range's {low:.2f} um")
    return fingers


def check_length(name, kind, length):
    if kind not in MODEL_RANGE:
        raise SizingError(f"{name}: no model range for a device of kind {kind}")
    low, high = MODEL_RANGE[kind]
    if not math.isfinite(length):
        raise SizingError(f"{name} ({kind}): length {length} um is not a number")
    if not low - 1e-9 <= length <= high + 1e-9:
        bound = f"above the model range's {high:g} um" if length > high else f"below the model range's {low:g} um"
        raise SizingError(f"{name} ({kind}): length {length:g} um is {bound}")


def check_range(name, device):
    """Refuses a device whose length or finger width lies outside the kit's model range."""
    check_length(name, device.kind, device.length)
    if isinstance(device.fingers, bool) or not isinstance(device.fingers, int) or device.fingers < 1:
        raise SizingError(f"{name} ({device.kind}): {device.fingers!r} fingers is not a whole number of 1 or more")
    low, high = FINGER_WIDTH_RANGE
    finger = device.width / device.fingers
    if not low - 1e-9 <= finger <= high + 1e-9:
        bound = f"below the model range's {low:.2f} um" if finger < low else \
            f"above the model range's {high:g} um"
        raise SizingError(f"{name} ({device.kind}): {device.width:g} um in {device.fingers} fingers gives "
                          f"fingers of {finger:.3f} um, {bound}")


def place_fingers(design):
    """Finger counts of every device, each checked against the model range."""
    for name in FINGER_RULES:
        if name in design.devices:
            device = design.devices[name]
            device.fingers = fingers_for(name, device.kind, device.width)
    for name, unit in SHARED_UNITS.items():
        if name in design.devices and unit in design.devices:
            design.devices[name].fingers = design.devices[unit].fingers
    for name, device in design.devices.items():
        check_range(name, device)


def check_mirror(gm_id, area_um2):
    if not gm_id <= MIRROR_GM_ID + 1e-6:
        raise SizingError(f"mirror at a gm/ID of {gm_id:.2f}, above {MIRROR_GM_ID}")
    if not area_um2 >= MIRROR_AREA_UM2 - 1e-6:
        raise SizingError(f"mirror gate of {area_um2:.0f} um2, below {MIRROR_AREA_UM2:.0f}")


def pair_mismatch(area_um2, gm_id):
    """Three-sigma relative difference of two tail currents of this gate area."""
    threshold = PMOS_AVT_V_UM / math.sqrt(area_um2)
    beta = PMOS_ABETA_UM / math.sqrt(area_um2)
    return 3 * math.sqrt(2) * math.hypot(gm_id * threshold, beta)


def droop(closed_loop_hz, frequency_hz=BAND_HZ[1]):
    return 1 - 1 / math.sqrt(1 + (frequency_hz / closed_loop_hz) ** 2)


@dataclass
class Device:
    """One device, or units of it in parallel; width is a unit's, length one device's of a series stack."""
    kind: str
    width: float
    length: float
    current: float
    units: int = 1
    fingers: int = 1
    stack: int = 1

    @property
    def unit_current(self):
        return self.current / self.units

    @property
    def area(self):
        return self.width * self.length * self.stack * self.units


@dataclass
class Design:
    devices: dict = field(default_factory=dict)
    miller_units: int = 0
    nulling_units: int = 0
    unit_width: float = 0.0
    unit_length: float = 0.0
    unit_sigma: float = 0.0
    ratio_sigma: float = 0.0
    dropped: dict = field(default_factory=dict)

    @property
    def miller_f(self):
        return self.miller_units * MIM_UNIT_UM ** 2 * MIM_F_PER_UM2


def load_tables(folder):
    """Single-device tables keyed (kind, condition), stack tables keyed (kind, condition, stack)."""
    luts = {(kind, condition): gmid.Table.load(kind, condition, folder)
            for kind in ("sg13_hv_nmos", "sg13_hv_pmos") for condition in CONDITIONS}
    for kind, stacks in STACKS.items():
        for stack in stacks:
            for condition in CONDITIONS:
                luts[(kind, condition, stack)] = gmid.Table.load(kind, condition, folder, stack=stack)
    return luts


def lookup(luts, kind, condition, stack=1):
    key = (kind, condition) if stack == 1 else (kind, condition, stack)
    if key not in luts:
        shape = "" if stack == 1 else f" stack of {stack}"
        raise SizingError(f"no gm/ID table of {kind}{shape} at {condition}")
    return luts[key]


def table_of(luts, device, condition):
    """The table of the device, of a series stack where it is one."""
    return lookup(luts, device.kind, condition, device.stack)


class Point:
    """Operating point of one device at one condition, from the tables."""

    def __init__(self, luts, device, condition):
        table = table_of(luts, device, condition)
        state = table.at_density(device.length, device.unit_current / device.width)
        self.gm_id = state["gm_id"]
        if not self.gm_id > 0:
            raise SizingError(f"{device.kind} at L = {device.length:g} um, {condition}: gm/ID {self.gm_id} "
                              f"from {table.path} is not positive")
        self.vgs = state["vgs_v"]
        self.vsat = 2 / self.gm_id
        self.gm = self.gm_id * device.current
        self.gds = state["gds_id"] * device.current
        self.cgg = state["cgg_w"] * device.width * device.units
        self.noise_rms = table.input_noise_rms(device.unit_current, device.width, device.length, *BAND_HZ) \
            / math.sqrt(device.units)


def noise_split(luts, design, condition):
    """Input-referred noise of each contributor over the band, V rms."""
    inputs = Point(luts, design.devices["input"], condition)
    mirror = Point(luts, design.devices["mirror"], condition)
    r1 = UNIT_OHM * R1_UNITS
    r2 = UNIT_OHM * R2_UNITS / 4
    temperature = TEMPERATURE[condition] + 273.15
    split = {
        "input devices": 2 * inputs.noise_rms,
        "mirror": math.sqrt(2) * mirror.noise_rms * mirror.gm / inputs.gm,
        "divider": math.sqrt(4 * BOLTZMANN * temperature * r1 * r2 / (r1 + r2) * (BAND_HZ[1] - BAND_HZ[0])),
    }
    split["total"] = math.sqrt(sum(value ** 2 for value in split.values()))
    return split


# threshold and beta coefficients of each kind, V um and um
MISMATCH = {"sg13_hv_pmos": (PMOS_AVT_V_UM, PMOS_ABETA_UM), "sg13_hv_nmos": (NMOS_AVT_V_UM, NMOS_ABETA_UM)}
# the mismatch samples run at tt only
OFFSET_CONDITION = "tt"


def current_mismatch(luts, device, condition):
    """Relative sigma of one device's drain current at a fixed gate voltage, and the device's gm/ID."""
    if device.kind not in MISMATCH:
        raise SizingError(f"offset: no mismatch coefficients for a device of kind {device.kind}")
    try:
        table = table_of(luts, device, condition)
    except SizingError as error:
        raise SizingError(f"offset: {error}") from None
    if not device.width > 0 or not device.area > 0:
        raise SizingError(f"offset: {device.kind} of {device.width:g} x {device.length:g} um has no gate")
    gm_id = table.at_density(device.length, device.unit_current / device.width)["gm_id"]
    if not gm_id > 0 or not math.isfinite(gm_id):
        raise SizingError(f"offset: {device.kind} of {device.width:g} x {device.length:g} um at a gm/ID of "
                          f"{gm_id:g} from the table at {condition}")
    # a stack matches as one device of its whole gate
    threshold, beta = MISMATCH[device.kind]
    return math.hypot(gm_id * threshold, beta) / math.sqrt(device.area), gm_id


def offset_split(luts, design, condition=OFFSET_CONDITION):
    """Input-referred offset sigma of each contributor, V."""
    missing = [name for name in ("input", "mirror") if name not in design.devices]
    if missing:
        raise SizingError(f"offset: the design has no {' or '.join(missing)} device")
    inputs, mirror = design.devices["input"], design.devices["mirror"]
    input_spread, input_gm_id = current_mismatch(luts, inputs, condition)
    mirror_spread, _ = current_mismatch(luts, mirror, condition)

    # The tails and their cascodes feed both sides of their pair alike, so their mismatch is the pair
    # mismatch of the gain error and not an offset. The second stage and the follower are divided by the
    # first stage's gain of about 2000, and the kit's 3 nm width and length mismatch a finger moves the
    # total by under 1 %, so both are left out.
    split = {
        "input devices": 2 * input_spread / input_gm_id,
        "mirror": math.sqrt(2) * mirror_spread * mirror.current / (input_gm_id * inputs.current),
    }
    split["total"] = math.sqrt(sum(value ** 2 for value in split.values()))
    return split


def input_device(width, length):
    fingers = fingers_for("input", "sg13_hv_pmos", width)
    return Device("sg13_hv_pmos", width, length, IBIAS_A * RATIOS["tail_p"] / 2, 1, fingers)


def size_inputs(luts, design):
    """Least input gate area that keeps the noise within the design figure at ss_hot."""
    candidates = [(width, length) for length in INPUT_LENGTHS for width in INPUT_WIDTHS]
    best = None
    dropped = []
    for width, length in candidates:
        design.devices["input"] = input_device(width, length)
        try:
            total = noise_split(luts, design, BUDGET_CONDITION)["total"]
        except gmid.TableError as error:
            dropped.append((width, length, str(error)))
            continue
        if total * 1e6 <= NOISE_DESIGN_UV and (best is None or width * length < best[0] * best[1]):
            best = (width, length)
    design.dropped["size_inputs"] = (dropped, len(candidates))
    if candidates and len(dropped) == len(candidates):
        raise SizingError(f"size_inputs: all {len(candidates)} candidates are outside the tables ({dropped[0][2]})")
    if best is None:
        raise SizingError(f"no input size keeps the noise within {NOISE_DESIGN_UV} uVrms at {BUDGET_CONDITION}")
    design.devices["input"] = input_device(*best)
    check_fingers(design.devices["input"].fingers)


def size_mirror(luts, design):
    """NMOS load at a gm/ID of 5 or less, at the shortest unit length of its stack that gives it enough gate."""
    current = IBIAS_A * (RATIOS["tail_p"] + RATIOS["tail_f"]) / 2
    table = lookup(luts, "sg13_hv_nmos", BUDGET_CONDITION, MIRROR_STACK)
    chosen = None
    for length in sorted(MIRROR_LENGTHS):
        # narrower means deeper in strong inversion, so round the width down
        width = math.floor(table.width_for(current, length, MIRROR_GM_ID) * 10) / 10
        if width * length * MIRROR_STACK >= MIRROR_AREA_UM2:
            chosen = (width, length, table.at_density(length, current / width)["gm_id"])
            break
    if chosen is None:
        raise SizingError(f"no mirror of {MIRROR_STACK} devices of {max(MIRROR_LENGTHS):g} um or less gives "
                          f"{MIRROR_AREA_UM2:.0f} um2 at a gm/ID of {MIRROR_GM_ID}")
    width, length, gm_id = chosen
    check_mirror(gm_id, width * length * MIRROR_STACK)
    place_mirror(design, width, length)


def place_mirror(design, width, length):
    """The mirror load and the second stage, each a stack of devices of the given length."""
    current = IBIAS_A * (RATIOS["tail_p"] + RATIOS["tail_f"]) / 2
    design.devices["mirror"] = Device("sg13_hv_nmos", width, length, current, stack=MIRROR_STACK)

    # second stage at the mirror's current density, so that the gates match and the offset is zero
    second = IBIAS_A * RATIOS["second_load"]
    design.devices["second"] = Device("sg13_hv_nmos", round(width * second / current, 2), length, second,
                                      stack=MIRROR_STACK)


def size_sources(luts, design, lengths=None):
    """PMOS unit of the bias tree, long enough that two tails match."""
    table = lookup(luts, "sg13_hv_pmos", BUDGET_CONDITION)
    chosen = None
    for length in sorted(lengths or SOURCE_LENGTHS):
        check_length("reference", "sg13_hv_pmos", length)

        # judge the width that is written, as rounding it down can take the tails past the limit
        width = round(table.width_for(IBIAS_A, length, SOURCE_GM_ID), 2)
        if pair_mismatch(width * length * RATIOS["tail_p"], SOURCE_GM_ID) <= PAIR_MISMATCH_3SIGMA:
            chosen = (width, length)
            break
    if chosen is None:
        raise SizingError(f"no unit length gives tails matched within {PAIR_MISMATCH_3SIGMA:.1%} at three sigma")
    width, length = chosen
    for name in ("reference", "nmos_bias", "tail_p", "tail_f", "second_load", "follower_source"):
        ratio = RATIOS[name]
        design.devices[name] = Device("sg13_hv_pmos", width, length, IBIAS_A * ratio, ratio)

    # tail cascodes, one unit to each tail unit
    cascode = round(table.width_for(IBIAS_A, SHORT_LENGTH, CASCODE_GM_ID), 2)
    for name in ("cascode_p", "cascode_f"):
        design.devices[name] = Device("sg13_hv_pmos", cascode, SHORT_LENGTH, IBIAS_A * RATIOS["tail_p"],
                                      RATIOS["tail_p"])

    # nmos sink of the cascode bias branch and its diode
    sink = round(lookup(luts, "sg13_hv_nmos", BUDGET_CONDITION).width_for(IBIAS_A, length, SINK_GM_ID), 2)
    design.devices["sink_diode"] = Device("sg13_hv_nmos", sink, length, IBIAS_A)
    design.devices["sink"] = Device("sg13_hv_nmos", sink, length, IBIAS_A)

    # a weak diode whose gate puts the tails' drains at their saturation voltage plus margin
    wanted = table.at(SHORT_LENGTH, CASCODE_GM_ID)["vgs_v"] + 2 / SOURCE_GM_ID + TAIL_HEADROOM_V
    low, high = table.gm_id_range(SHORT_LENGTH)
    reach = table.at(SHORT_LENGTH, high)["vgs_v"], table.at(SHORT_LENGTH, low)["vgs_v"]
    if not reach[0] <= wanted <= reach[1]:
        raise SizingError(f"cascode bias diode cannot reach a VGS of {wanted:.3f} V, "
                          f"its table spans {reach[0]:.3f} to {reach[1]:.3f} V at L = {SHORT_LENGTH:g} um")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if table.at(SHORT_LENGTH, middle)["vgs_v"] > wanted:
            low = middle
        else:
            high = middle
    bias = round(table.width_for(IBIAS_A, SHORT_LENGTH, 0.5 * (low + high)), 2)
    design.devices["cascode_bias"] = Device("sg13_hv_pmos", bias, SHORT_LENGTH, IBIAS_A)


def size_follower(luts, design):
    table = lookup(luts, "sg13_hv_pmos", BUDGET_CONDITION)
    current = IBIAS_A * RATIOS["follower_source"]
    width = round(table.width_for(current, SHORT_LENGTH, FOLLOWER_GM_ID), 1)
    design.devices["follower"] = Device("sg13_hv_pmos", width, SHORT_LENGTH, current)


def compensation_misses(luts, design):
    """The phase margin and droop figures of the compensation that miss, at every condition."""
    found = []
    for condition in CONDITIONS:
        motion = dynamics(luts, design, condition)
        margin = motion["phase_margin_deg"]
        if not margin >= PHASE_MARGIN_DEG:
            found.append(f"{condition}: phase margin {margin:.1f} deg, below {PHASE_MARGIN_DEG}")
        loss = droop(motion["closed_loop_hz"])
        if not loss <= DROOP:
            found.append(f"{condition}: droop {loss:.3%} at {BAND_HZ[1] / 1e3:g} kHz, above {DROOP:.1%}")
    return found


def size_compensation(luts, design, most=MAX_MILLER_UNITS):
    """Fewest Miller units that keep the phase margin and the droop at every condition, nulling resistor at 1/gm2."""
    second = Point(luts, design.devices["second"], "tt")
    design.nulling_units = max(1, round(1 / second.gm / UNIT_OHM))
    if most < 1:
        raise SizingError(f"at most {most} Miller units leaves no capacitor to size")
    for units in range(1, most + 1):
        design.miller_units = units
        missed = compensation_misses(luts, design)
        if not missed:
            return
        if units == 1:
            fewest = missed
    raise CompensationError(f"no Miller capacitor of 1 to {most} units keeps {PHASE_MARGIN_DEG:g} deg of phase "
                            f"margin and the droop within {DROOP:.1%} at every condition: 1 unit misses "
                            f"({fewest[0]}), {most} units miss ({missed[0]})")


def size_divider(design, unit=None):
    unit = unit or rppd.size_unit(UNIT_OHM, RATIO_SIGMA)
    design.unit_width, design.unit_length = unit.width, unit.length
    design.ratio_sigma, design.unit_sigma = unit.ratio_sigma, unit.unit_sigma


# the point of least built area that cells/preamp/search.py measured, as choice.toml names it
CHOICE = Path("cells/preamp/choice.toml")
CHOICE_KEYS = ("input_width_um", "input_length_um", "mirror_gm_id", "mirror_unit_length_um", "source_length_um",
               "ibias_ua", "tail_ratio", "unit_ohm")


@contextlib.contextmanager
def bias_point(ibias_ua, tail_ratio, unit_ohm):
    """IBIAS, the ratio of both tails and the rppd unit set for the steps of the sizing, and put back after."""
    global IBIAS_A, RATIOS, UNIT_OHM
    if not (isinstance(tail_ratio, int) or float(tail_ratio).is_integer()):
        raise SizingError(f"tail ratio {tail_ratio} is not a whole number")
    ratios = dict(RATIOS, tail_p=int(tail_ratio), tail_f=int(tail_ratio))
    check_ratios(ratios)
    if not ibias_ua > 0 or not unit_ohm > 0:
        raise SizingError(f"IBIAS {ibias_ua} uA and rppd unit {unit_ohm} ohm must be above zero")
    saved = IBIAS_A, RATIOS, UNIT_OHM
    IBIAS_A, RATIOS, UNIT_OHM = ibias_ua * 1e-6, ratios, float(unit_ohm)
    try:
        yield
    finally:
        IBIAS_A, RATIOS, UNIT_OHM = saved


def read_choice(path):
    """The searched point that the sizes are drawn at, from the choice file."""
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: choice file is missing; cells/preamp/search.py measures the point to write there")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: cannot be read as TOML ({error})") from None
    point = table.get("choice")
    if not isinstance(point, dict):
        raise SizingError(f"{path}: table [choice] is missing")
    values = []
    for key in CHOICE_KEYS:
        value = point.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{path}: key choice.{key} is missing or not a positive number ({value!r})")
        values.append(float(value))
    unknown = sorted(set(point) - set(CHOICE_KEYS))
    if unknown:
        raise SizingError(f"{path}: unknown key choice.{', choice.'.join(unknown)}")
    return tuple(values)


def size_point(luts, unit, width, length, mirror_gm_id, mirror_length, source_length):
    """The sizes of one point of the search, through the steps of the sizing; mirror_length is one device's."""
    check_ratios(RATIOS)
    design = Design()
    size_divider(design, unit)
    current = IBIAS_A * (RATIOS["tail_p"] + RATIOS["tail_f"]) / 2
    check_length("input", "sg13_hv_pmos", length)
    check_length("mirror", "sg13_hv_nmos", mirror_length)
    check_length("reference", "sg13_hv_pmos", source_length)
    design.devices["input"] = input_device(width, length)
    check_fingers(design.devices["input"].fingers)

    # narrower means deeper in strong inversion, so round the width down
    table = lookup(luts, "sg13_hv_nmos", BUDGET_CONDITION, MIRROR_STACK)
    place_mirror(design, math.floor(table.width_for(current, mirror_length, mirror_gm_id) * 10) / 10, mirror_length)
    size_sources(luts, design, [source_length])
    size_follower(luts, design)
    size_compensation(luts, design)
    place_fingers(design)
    return design


def point_misses(luts, design):
    """Every budget that the design misses, with the design margins of the sizing."""
    found = list(low_margins(luts, design))
    for condition in CONDITIONS:
        figures = budgets(luts, design, condition)
        noise = figures["noise"]["total"] * 1e6
        if not noise <= NOISE_DESIGN_UV:
            found.append(f"{condition}: noise {noise:.3f} uVrms, above the design figure {NOISE_DESIGN_UV}")
        margin = figures["dynamics"]["phase_margin_deg"]
        if not margin >= PHASE_MARGIN_DEG:
            found.append(f"{condition}: phase margin {margin:.1f} deg, below {PHASE_MARGIN_DEG}")
    return found


def size(luts, unit=None):
    check_ratios(RATIOS)
    design = Design()
    size_divider(design, unit)
    size_mirror(luts, design)
    size_inputs(luts, design)
    size_sources(luts, design)
    size_follower(luts, design)
    size_compensation(luts, design)
    place_fingers(design)
    return design


def saturation(luts, design, condition):
    """Drain-source voltage less 2/(gm/ID) of every device, V."""
    point = {name: Point(luts, device, condition) for name, device in design.devices.items()}
    vdd = VDD[condition]
    vref = vdd / 2
    source = vref + point["input"].vgs
    cascode_gate = vdd - point["cascode_bias"].vgs
    tail_drain = cascode_gate + point["cascode_p"].vgs
    second_drain = vref - point["follower"].vgs
    mirror_gate = point["mirror"].vgs
    return {
        "input": source - mirror_gate - point["input"].vsat,
        "tail": vdd - tail_drain - point["tail_p"].vsat,
        "cascode": tail_drain - source - point["cascode_p"].vsat,
        "mirror": mirror_gate - point["mirror"].vsat,
        "second": second_drain - point["second"].vsat,
        "second_load": vdd - second_drain - point["second_load"].vsat,
        "follower": vref - point["follower"].vsat,
        "follower_source": vdd - vref - point["follower_source"].vsat,
        "sink": cascode_gate - point["sink"].vsat,
    }


def dynamics(luts, design, condition):
    """Loop gain, its crossover and the phase margin from the poles and the zero about the crossover."""
    if condition not in MIM_CORNER or condition not in RESISTOR_CORNER:
        raise SizingError(f"{condition}: no rppd and cmim corner of the kit for this condition")
    point = {name: Point(luts, design.devices[name], condition) for name in ("input", "mirror", "second", "follower")}
    inputs, mirror, second, follower = (point[name] for name in ("input", "mirror", "second", "follower"))
    miller = design.miller_f * MIM_CORNER[condition]
    nulling = design.nulling_units * UNIT_OHM * RESISTOR_CORNER[condition]
    r1 = R1_UNITS * UNIT_OHM * RESISTOR_CORNER[condition]
    r2 = R2_UNITS / 4 * UNIT_OHM * RESISTOR_CORNER[condition]
    if not miller > 0 or not nulling > 0:
        raise SizingError(f"{condition}: a Miller capacitor of {design.miller_units} units and a nulling resistor "
                          f"of {design.nulling_units} units leave no loop to judge")

    # The second stage's drain carries the follower's whole gate capacitance, although part of it is
    # bootstrapped, because the junctions and overlaps that the tables leave out make up for it on the
    # extracted netlist.
    gate = second.cgg
    drain = follower.cgg
    follower_conductance = follower.gm + follower.gds + 1 / (r1 + r2)
    poles = {
        "second": second.gm * miller / (2 * math.pi * (gate * drain + miller * (gate + drain))),
        "follower": follower_conductance / (2 * math.pi * CLOAD_F),
        "nulling": 1 / (2 * math.pi * nulling * gate),
        "divider": (r1 + r2) / (2 * math.pi * r1 * r2 * inputs.cgg),
    }

    # the feedback pair's current reaches the second stage half directly and half through the mirror
    mirror_pole = mirror.gm / (2 * math.pi * 2 * mirror.cgg)

    # a resistor short of 1/gm2 leaves a right-half-plane zero of this time constant, a longer one a left one
    zero_time = 2 * math.pi * miller * (1 / second.gm - nulling)

    unity = inputs.gm / (2 * math.pi * miller) / GAIN * follower.gm / follower_conductance

    def loop_gain(frequency):
        value = unity / frequency * math.hypot(1, frequency * zero_time)
        value *= math.hypot(1, frequency / (2 * mirror_pole)) / math.hypot(1, frequency / mirror_pole)
        for pole in poles.values():
            value /= math.hypot(1, frequency / pole)
        return value

    low, high = unity / 1e3, unity * 10
    if not loop_gain(low) > 1 > loop_gain(high):
        raise SizingError(f"{condition}: the loop gain does not cross unity between {low:.3g} and {high:.3g} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if loop_gain(middle) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)

    lag = sum(math.atan(crossover / pole) for pole in poles.values())
    lag += math.atan(crossover / mirror_pole) - math.atan(crossover / (2 * mirror_pole))
    lag += math.atan(crossover * zero_time)
    first_gain = inputs.gm / (inputs.gds + mirror.gds)
    second_gain = second.gm / (second.gds + Point(luts, design.devices["second_load"], condition).gds)
    return {
        "open_loop": first_gain * second_gain,
        "closed_loop_hz": crossover,
        "mirror_pole_hz": mirror_pole,
        "second_pole_hz": poles["second"],
        "follower_pole_hz": poles["follower"],
        "nulling_pole_hz": poles["nulling"],
        "divider_pole_hz": poles["divider"],
        "phase_margin_deg": 90 - math.degrees(lag),
    }


def budgets(luts, design, condition):
    noise = noise_split(luts, design, condition)
    supply = IBIAS_A * sum(RATIOS.values())
    motion = dynamics(luts, design, condition)
    tail_area = design.devices["tail_p"].area
    tail_gm_id = Point(luts, design.devices["tail_p"], condition).gm_id
    gain_error = {
        "resistor ratio": 3 * design.ratio_sigma,
        "loop gain": GAIN / motion["open_loop"],
        "droop": droop(motion["closed_loop_hz"]),
        "pair mismatch": pair_mismatch(tail_area, tail_gm_id),
    }
    gain_error["total"] = sum(gain_error.values())
    temperature = TEMPERATURE[condition] + 273.15
    nef = noise["total"] * math.sqrt(
        2 * supply / (math.pi * thermal_voltage(condition) * 4 * BOLTZMANN * temperature * NEF_BAND_HZ))
    return {"noise": noise, "supply_a": supply, "gain_error": gain_error, "dynamics": motion,
            "saturation": saturation(luts, design, condition), "nef": nef}


# devices that the design holds once and the preamplifier draws more than once
COPIES = {"input": 4, "mirror": 2}


def area_estimate(design):
    """Gate area at the input cell's drawn overhead, MIM units and rppd units with their spacing."""
    gates = sum(device.area * COPIES.get(name, 1) for name, device in design.devices.items())
    capacitor = design.miller_units * (MIM_UNIT_UM + 1.5) ** 2
    resistors = (R1_UNITS + R2_UNITS + design.nulling_units) * (design.unit_width + 1.0) * (design.unit_length + 2.0)
    return 1.5 * gates + capacitor + resistors


def sizes_text(design):
    """The sizes file: no date and rounded values, so that two runs are byte-equal."""
    lines = [f"# generated by {GENERATOR} from the gm/ID tables; make accept-sizes copies it here", ""]
    lines += ["[bias]", f"ibias_ua = {IBIAS_A * 1e6:.1f}"] + [f"{name} = {ratio}" for name, ratio in RATIOS.items()]
    inputs = design.devices["input"]
    lines += ["", "[input]", f"width_um = {inputs.width:.1f}", f"length_um = {inputs.length:.2f}",
              f"fingers = {inputs.fingers}"]
    for name in ("mirror", "second", "reference", "cascode_p", "cascode_bias", "sink", "follower"):
        device = design.devices[name]
        lines += ["", f"[{name}]", f"width_um = {device.width:.2f}", f"length_um = {device.length:.2f}"]
        if name in ("mirror", "second"):
            lines.append(f"stack = {device.stack}")
        lines.append(f"fingers = {device.fingers}")
    lines += ["", "[miller]", f"units = {design.miller_units}", f"unit_um = {MIM_UNIT_UM:.1f}"]
    lines += ["", "[divider]", f"unit_ohm = {UNIT_OHM:.1f}", f"unit_width_um = {design.unit_width:.3f}",
              f"unit_length_um = {design.unit_length:.3f}",
              f"r1_units = {R1_UNITS}", f"r2_units = {R2_UNITS}", f"nulling_units = {design.nulling_units}"]
    return "\n".join(lines) + "\n"


def dropped_lines(design):
    lines = []
    for step, (dropped, total) in design.dropped.items():
        text = f"{step}: {len(dropped)} of {total} candidates dropped"
        if dropped:
            sizes = ", ".join(f"{width:g} x {length:g}" for width, length, _ in dropped)
            text += f", outside the tables ({sizes} um; {dropped[0][2]})"
        lines.append(text)
    return lines


def report(luts, design, out=None):
    out = out or sys.stdout

    def line(text=""):
        print(text, file=out)

    for text in dropped_lines(design):
        line(text)
    line(f"{'device':16} {'kind':13} {'W um':>9} {'L um':>7} {'stack':>5} {'units':>5} {'fingers':>7} "
         f"{'I uA':>7} {'gate um2':>9}")
    for name, device in design.devices.items():
        line(f"{name:16} {device.kind:13} {device.width:9.2f} {device.length:7.2f} {device.stack:5d} "
             f"{device.units:5d} {device.fingers:7d} {device.current * 1e6:7.1f} {device.area:9.0f}")
    line(f"miller {design.miller_units} units of {MIM_UNIT_UM:.0f} um, {design.miller_f * 1e12:.2f} pF; "
         f"nulling resistor {design.nulling_units} units")
    line(f"divider unit {design.unit_width:.3f} x {design.unit_length:.3f} um, unit sigma {design.unit_sigma:.3%}, "
         f"ratio sigma {design.ratio_sigma:.3%} against {RATIO_SIGMA:.3%}")
    area = area_estimate(design)
    line(f"area estimate {area:.0f} um2, margin {AREA_LIMIT_UM2 - area:.0f} um2")
    for condition in CONDITIONS:
        figures = budgets(luts, design, condition)
        noise = figures["noise"]
        errors = figures["gain_error"]
        motion = figures["dynamics"]
        line()
        line(f"{condition}: {VDD[condition]} V, {TEMPERATURE[condition]} C")
        line(f"  supply {figures['supply_a'] * 1e6:.1f} uA, margin {SUPPLY_LIMIT_UA - figures['supply_a'] * 1e6:.1f} uA")
        line("  noise uVrms: " + ", ".join(f"{name} {value * 1e6:.2f}" for name, value in noise.items())
             + f"; margin {NOISE_LIMIT_UV - noise['total'] * 1e6:.2f}")
        line("  gain error %: " + ", ".join(f"{name} {value * 100:.2f}" for name, value in errors.items())
             + f"; margin {(GAIN_BAND - errors['total']) * 100:.2f}")
        line(f"  loop gain {motion['open_loop']:.0f}, closed loop {motion['closed_loop_hz'] / 1e3:.0f} kHz, poles "
             f"mirror {motion['mirror_pole_hz'] / 1e6:.2f}, second {motion['second_pole_hz'] / 1e6:.2f}, "
             f"follower {motion['follower_pole_hz'] / 1e6:.2f}, nulling {motion['nulling_pole_hz'] / 1e6:.2f}, "
             f"divider {motion['divider_pole_hz'] / 1e6:.2f} MHz, phase margin {motion['phase_margin_deg']:.1f} deg")
        line("  saturation margin V: " + ", ".join(f"{name} {value:.2f}" for name, value in figures["saturation"].items()))
        line(f"  NEF {figures['nef']:.2f}")


def low_margins(luts, design):
    """Budgets that the sizing misses at some condition; a figure that is not a number misses."""
    misses = []
    for condition in CONDITIONS:
        figures = budgets(luts, design, condition)
        noise = figures["noise"]["total"] * 1e6
        if not noise <= NOISE_LIMIT_UV:
            misses.append(f"{condition}: noise {noise:.3f} uVrms, above {NOISE_LIMIT_UV}")
        error = figures["gain_error"]["total"]
        if not error <= GAIN_BAND:
            misses.append(f"{condition}: gain error {error:.3%}, above {GAIN_BAND:.0%}")
        for name, value in figures["saturation"].items():
            if not value >= SATURATION_MARGIN_V:
                misses.append(f"{condition}: {name} {value:.3f} V from saturation, below {SATURATION_MARGIN_V}")
        supply = figures["supply_a"] * 1e6
        if not supply <= SUPPLY_LIMIT_UA:
            misses.append(f"{condition}: supply {supply:.3f} uA, above {SUPPLY_LIMIT_UA}")
    area = area_estimate(design)
    if not area <= AREA_LIMIT_UM2:
        misses.append(f"area estimate {area:.0f} um2, above {AREA_LIMIT_UM2:.0f}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the preamplifier from its targets")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--out", default="build/sizes/preamp.toml")
    parser.add_argument("--choice", default=str(CHOICE), help="the searched point to draw, or 'none' for the "
                                                                "first sizing, step by step")
    arguments = parser.parse_args(argv)
    try:
        luts = load_tables(arguments.tables)
        if arguments.choice == "none":
            design = size(luts)
            misses = low_margins(luts, design)
            report(luts, design)
            text = sizes_text(design)
        else:
            point = read_choice(arguments.choice)
            with bias_point(*point[5:]):
                design = size_point(luts, rppd.size_unit(UNIT_OHM, RATIO_SIGMA), *point[:5])
                misses = point_misses(luts, design)
                report(luts, design)
                text = sizes_text(design)
    except (SizingError, gmid.TableError, rppd.RppdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"budget missed: {miss}")
    if misses:
        print(f"error: {len(misses)} budgets missed, {arguments.out} is not written", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
