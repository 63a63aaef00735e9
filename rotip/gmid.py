"""Sizing by gm/ID from the tables that rotip.lut writes."""

import math
import zipfile
from pathlib import Path

import numpy as np

FOLDER = Path("build/lut")
ARRAYS = ("id_w", "gm_id", "gds_id", "cgg_w", "thermal_w", "flicker_w")
SCALARS = ("device", "stack", "vds_v", "vdd_v", "temp_c", "process", "noise_hz", "flicker_exponent")
NUMBERS = ("vds_v", "vdd_v", "temp_c", "noise_hz", "flicker_exponent")
LOGARITHMIC = ("id_w", "thermal_w", "flicker_w")

# valid lengths and finger widths of the kit's hv models, um
MODEL_RANGE = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
FINGER_WIDTH_RANGE = (0.30, 10.0)


class TableError(ValueError):
    pass


def table_path(folder, device, condition, stack=1):
    """The file of one table: a single device, or a series stack of stack devices."""
    name = f"{device}_{condition}" if stack == 1 else f"{device}_stack{stack}_{condition}"
    return Path(folder) / f"{name}.npz"


def length_error(device, length_um, stack=1):
    """Why length_um is outside the model range of device, or None."""
    if device not in MODEL_RANGE:
        return f"unknown device '{device}', the model range covers {', '.join(MODEL_RANGE)}"
    low, high = MODEL_RANGE[device]
    if not math.isfinite(length_um):
        return f"{device}: length {length_um} um is not a number"
    if length_um < low - 1e-9:
        return f"{device}: length {length_um:g} um is below the model range's {low:g} um"
    if length_um > high + 1e-9:
        remedy = "draw a series stack" if stack == 1 else f"draw a stack of more than {stack} devices"
        return f"{device}: length {length_um:g} um is above the model range's {high:g} um; {remedy}"
    return None


class Table:
    def __init__(self, path, data):
        self.path = Path(path)
        self.device = str(data["device"])
        self.stack = int(data["stack"])
        self.lengths_um = data["lengths_um"]
        self.vgs_v = data["vgs_v"]
        self.arrays = {name: data[name] for name in ARRAYS}
        self.process = str(data["process"])
        self.vds_v, self.vdd_v, self.temp_c, self.noise_hz, self.flicker_exponent = (
            float(data[name]) for name in NUMBERS)

        # strong to weak inversion only: below the gm/ID peak the leakage takes over
        self.starts = []
        for row, gm_id in enumerate(self.arrays["gm_id"]):
            start = len(gm_id) - 1
            while start > 0 and gm_id[start - 1] > gm_id[start]:
                start -= 1
            if len(gm_id) - start < 2 or np.any(np.diff(self.arrays["id_w"][row, start:]) <= 0):
                raise TableError(f"{self.path}: no usable gm/ID branch at L = {self.lengths_um[row]:g} um")
            self.starts.append(start)

    @classmethod
    def load(cls, device, condition, folder=FOLDER, stack=1):
        """The table of device at condition, of one device (stack 1) or of a series stack."""
        if device not in MODEL_RANGE:
            raise TableError(f"unknown device '{device}', the tables cover {', '.join(MODEL_RANGE)}")
        if isinstance(stack, bool) or not isinstance(stack, (int, np.integer)) or stack < 1:
            raise TableError(f"stack must be a whole number of 1 or more, got {stack!r}")
        path = table_path(folder, device, condition, stack)
        if not path.is_file():
            raise TableError(f"{path}: table is missing (make lut writes it)")
        try:
            with np.load(path, allow_pickle=False) as archive:
                data = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: cannot be read as a table ({error})") from None

        for name in ("lengths_um", "vgs_v") + ARRAYS + SCALARS:
            if name not in data:
                raise TableError(f"{path}: array {name} is missing")
        lengths, vgs = data["lengths_um"], data["vgs_v"]
        if lengths.ndim != 1 or vgs.ndim != 1 or len(lengths) < 1 or len(vgs) < 2:
            raise TableError(f"{path}: lengths_um and vgs_v must be non-empty lists")
        if np.any(np.diff(lengths) <= 0) or np.any(np.diff(vgs) <= 0):
            raise TableError(f"{path}: lengths_um and vgs_v must rise")
        for name in ARRAYS:
            array = data[name]
            if array.shape != (len(lengths), len(vgs)) or not np.all(np.isfinite(array)):
                raise TableError(f"{path}: array {name} is not finite over {len(lengths)} lengths "
                                 f"by {len(vgs)} VGS points")
        for name in LOGARITHMIC:
            if np.any(data[name] <= 0):
                raise TableError(f"{path}: array {name} is not positive")
        for name in NUMBERS:
            try:
                number = float(data[name])
            except (TypeError, ValueError):
                number = math.nan
            if not math.isfinite(number):
                raise TableError(f"{path}: {name} {data[name]} is not a finite number")

        if str(data["device"]) != device:
            raise TableError(f"{path}: table is of device {data['device']}, not {device}")
        try:
            count = float(data["stack"])
        except (TypeError, ValueError):
            count = math.nan
        if count != stack:
            raise TableError(f"{path}: stack {data['stack']} does not match the {stack} "
                             f"device{'s' if stack > 1 else ''} that the file name gives")
        for length in lengths:
            error = length_error(device, float(length), stack)
            if error:
                raise TableError(f"{path}: {error}")
        return cls(path, data)

    def __repr__(self):
        return f"Table({self.path})"

    def _in_range(self, length_um):
        """Refuses a length of one device that the kit's model does not cover."""
        error = length_error(self.device, length_um, self.stack)
        if error:
            raise TableError(error)

    def _row_range(self, row, key):
        values = self.arrays[key][row, self.starts[row]:]
        return min(values[0], values[-1]), max(values[0], values[-1])

    def _row(self, row, key, value):
        start = self.starts[row]
        vgs = self.vgs_v[start:]
        if key == "gm_id":
            at = np.interp(value, self.arrays["gm_id"][row, start:][::-1], vgs[::-1])
        else:
            at = np.interp(math.log(value), np.log(self.arrays["id_w"][row, start:]), vgs)

        state = {"vgs_v": float(at)}
        for name, array in self.arrays.items():
            if name in LOGARITHMIC:
                state[name] = math.exp(np.interp(at, self.vgs_v, np.log(array[row])))
            else:
                state[name] = float(np.interp(at, self.vgs_v, array[row]))
        state[key] = value
        return state

    def _rows(self, length_um):
        """The stored lengths around length_um and the weight of the upper one."""
        self._in_range(length_um)
        low, high = self.lengths_um[0], self.lengths_um[-1]
        if not low - 1e-9 <= length_um <= high + 1e-9:
            raise TableError(f"{self.path}: length {length_um:g} um is outside the table's "
                             f"{low:g} to {high:g} um")
        upper = int(np.searchsorted(self.lengths_um, length_um - 1e-9))
        if upper == 0 or abs(self.lengths_um[upper] - length_um) <= 1e-9:
            return [(upper, 1.0)]
        lower = upper - 1
        weight = (length_um - self.lengths_um[lower]) / (self.lengths_um[upper] - self.lengths_um[lower])
        return [(lower, 1 - weight), (upper, weight)]

    def _span(self, length_um, key):
        ranges = [self._row_range(row, key) for row, _ in self._rows(length_um)]
        return max(low for low, _ in ranges), min(high for _, high in ranges)

    def _state(self, length_um, key, value):
        low, high = self._span(length_um, key)
        if not low <= value <= high:
            unit = "1/V" if key == "gm_id" else "A/um"
            raise TableError(f"{self.path}: {key} {value:g} {unit} is outside the range "
                             f"{low:g} to {high:g} {unit} at L = {length_um:g} um")
        state = dict.fromkeys(("vgs_v",) + ARRAYS, 0.0)
        for row, weight in self._rows(length_um):
            for name, number in self._row(row, key, value).items():
                state[name] += weight * number
        return {name: float(number) for name, number in state.items()}

    def at(self, length_um, gm_id):
        """id_w, vgs_v, gds_id, cgg_w, thermal_w, flicker_w (and gm_id) at length_um and gm_id."""
        return self._state(length_um, "gm_id", gm_id)

    def at_density(self, length_um, id_w):
        """The same at a drain current density id_w, A/um."""
        return self._state(length_um, "id_w", id_w)

    def gm_id_range(self, length_um):
        """The gm/ID the device reaches at length_um, low to high."""
        return self._span(length_um, "gm_id")

    def gm_id_weak(self, length_um=None):
        """The greatest gm/ID the device reaches, at length_um or at any length."""
        if length_um is not None:
            return self.gm_id_range(length_um)[1]
        return max(self._row_range(row, "gm_id")[1] for row in range(len(self.lengths_um)))

    def width_for(self, current_a, length_um, gm_id):
        """Width in um that carries current_a at gm_id."""
        positive(current_a=current_a)
        return current_a / self.at(length_um, gm_id)["id_w"]

    def _noise(self, current_a, width_um, length_um):
        positive(current_a=current_a, width_um=width_um)
        state = self.at_density(length_um, current_a / width_um)
        gm = state["gm_id"] * current_a
        return state["thermal_w"] * width_um / gm**2, state["flicker_w"] * width_um / gm**2

    def input_noise(self, current_a, width_um, length_um, frequency_hz):
        """Input-referred voltage noise density of one device, V^2/Hz."""
        positive(frequency_hz=frequency_hz)
        thermal, flicker = self._noise(current_a, width_um, length_um)
        return thermal + flicker * (self.noise_hz / frequency_hz) ** self.flicker_exponent

    def input_noise_rms(self, current_a, width_um, length_um, low_hz, high_hz):
        """Input-referred noise of one device over low_hz to high_hz, V rms."""
        positive(low_hz=low_hz)
        if high_hz <= low_hz:
            raise TableError(f"band {low_hz:g} to {high_hz:g} Hz is empty")
        thermal, flicker = self._noise(current_a, width_um, length_um)
        exponent = self.flicker_exponent
        if abs(exponent - 1) < 1e-9:
            band = math.log(high_hz / low_hz)
        else:
            band = (high_hz ** (1 - exponent) - low_hz ** (1 - exponent)) / (1 - exponent)
        power = thermal * (high_hz - low_hz) + flicker * self.noise_hz**exponent * band
        return math.sqrt(power)


def positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise TableError(f"{name} must be positive, got {value}")


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
