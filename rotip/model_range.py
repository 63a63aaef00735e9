"""Devices of a schematic netlist that lie outside the valid range of the kit's hv models."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# the bounds are the kit's statement in libs.tech/ngspice/models/cornerMOShv.lib ("Valid range for model"):
# L from 0.45 um (nmos) or 0.40 um (pmos) to 10 um, W from 0.30 um to 10 um
from rotip.gmid import FINGER_WIDTH_RANGE, MODEL_RANGE

# xschem writes sizes to 0.01 um, so half a step tells a bound met from one passed
# and absorbs the float error of w / ng
TOLERANCE_UM = 0.005

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    length_um: float
    width_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.width_um / self.fingers


@dataclass(frozen=True)
class Finding:
    netlist: str
    device: Device
    bounds: tuple

    def __str__(self):
        return f"{self.netlist}: {self.device.path} {self.device.model}: {', '.join(self.bounds)}"


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def joined_lines(path):
    """Lines of a netlist with their continuations joined, each with the number of its first line."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for index, text in enumerate(path.read_text().splitlines(), 1):
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{index}: a continuation line with no line to continue")
            lines[-1][1].append(text[1:])
        else:
            lines.append((index, [text]))
    return [(index, " ".join(parts)) for index, parts in lines]


def words_of(text):
    words = []
    for word in text.split():
        if word == "$" or word.startswith(";") or word.startswith("//"):
            break
        words.append(word)
    return words


def read(path):
    """Subcircuits of a netlist by name, each with its ports and elements, and the elements outside them."""
    subcircuits = {}
    outside = []
    current = None
    for index, text in joined_lines(path):
        words = words_of(text)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{index}: .subckt inside subcircuit {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{index}: a .subckt line without a name")
            current = words[1]
            if current in subcircuits:
                raise NetlistError(f"{path}:{index}: subcircuit {current} is defined twice")
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{index}: .ends outside a subcircuit")
            current = None
        elif keyword[0] in "mx":
            (outside if current is None else subcircuits[current]).append((index, words))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{path}: no subcircuit")
    return subcircuits, outside


def parameters(path, index, words):
    found = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        key, _, value = word.partition("=")
        key = key.lower()
        if key in found:
            raise NetlistError(f"{path}:{index}: {words[0]} gives {key} twice")
        found[key] = value
    return found


def device(path, index, words, where):
    name = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[4].lower() not in MODEL_RANGE:
        raise NetlistError(f"{path}:{index}: {name} is not written as NAME D G S B MODEL followed by parameters")
    model = nodes[4].lower()
    given = parameters(path, index, words)
    for key in ("w", "l"):
        if key not in given:
            raise NetlistError(f"{path}:{index}: {name} has no {key}")

    values = {}
    for key, default in (("w", None), ("l", None), ("ng", "1"), ("m", "1")):
        text = given.get(key, default)
        try:
            values[key] = number(text)
        except ValueError:
            raise NetlistError(f"{path}:{index}: {name} has {key}={text}, which is not a number") from None

    # ngspice can drop m on a subcircuit, so the project repeats instances instead
    if values["m"] != 1:
        raise NetlistError(f"{path}:{index}: {name} has m={given['m']}, and only m=1 is used here")
    fingers = values["ng"]
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{path}:{index}: {name} has ng={given['ng']}, which is not a whole number of fingers")
    if values["w"] <= 0 or values["l"] <= 0:
        raise NetlistError(f"{path}:{index}: {name} has a size of zero or less")
    return Device(f"{where}{name}", model, values["l"] * 1e6, values["w"] * 1e6, int(fingers))


def devices(path, top=None):
    """Every hv device of a netlist by instance path, from top or from every subcircuit that nothing calls."""
    subcircuits, outside = read(path)

    def is_hv(words):
        return any(word.lower() in MODEL_RANGE for word in words[1:] if "=" not in word)

    def called(words):
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and nodes and nodes[-1] in subcircuits:
            return nodes[-1]
        return None

    def models_known(index, words):
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "m" and not is_hv(words):
            model = nodes[-1] if nodes else "no model"
            raise NetlistError(f"{path}:{index}: {words[0]} is a {model}, which is none of {', '.join(MODEL_RANGE)}")

    found = []

    def walk(elements, where, stack):
        for index, words in elements:
            models_known(index, words)
            if is_hv(words):
                found.append(device(path, index, words, where))
                continue
            name = called(words)
            if name is None:
                continue
            if name in stack:
                raise NetlistError(f"{path}:{index}: subcircuit {name} calls itself through {words[0]}")
            walk(subcircuits[name], f"{where}{words[0]}/", stack | {name})

    if top is not None:
        if top not in subcircuits:
            raise NetlistError(f"{path}: no subcircuit {top}")
        walk(subcircuits[top], f"{top}/", {top})
        return found

    instanced = {called(words) for elements in [outside, *subcircuits.values()] for _, words in elements}
    roots = [name for name in subcircuits if name not in instanced]
    if not roots:
        raise NetlistError(f"{path}: every subcircuit is called by another, so none is the top")
    walk(outside, "", set())
    for name in roots:
        walk(subcircuits[name], f"{name}/", {name})
    return found


def bounds_passed(item):
    passed = []
    low, high = MODEL_RANGE[item.model]
    if item.length_um < low - TOLERANCE_UM:
        passed.append(f"length {um(item.length_um)} um under {um(low)} um")
    if item.length_um > high + TOLERANCE_UM:
        passed.append(f"length {um(item.length_um)} um over {um(high)} um")
    low, high = FINGER_WIDTH_RANGE
    finger = f"finger width {um(item.finger_um)} um (w {um(item.width_um)} um, ng {item.fingers})"
    if item.finger_um < low - TOLERANCE_UM:
        passed.append(f"{finger} under {um(low)} um")
    if item.finger_um > high + TOLERANCE_UM:
        passed.append(f"{finger} over {um(high)} um")
    return passed


def out_of_range(path, top=None):
    findings = []
    for item in devices(path, top):
        passed = bounds_passed(item)
        if passed:
            findings.append(Finding(str(path), item, tuple(passed)))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rotip.model_range",
                                     description="hv devices outside the model range of the kit")
    parser.add_argument("netlists", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        findings = [finding for path in arguments.netlists for finding in out_of_range(path)]
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    print(f"devices_out_of_range = {len(findings)}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
