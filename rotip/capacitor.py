"""Parallel arrays of cap_cmim units, and their capacitance from the kit's ngspice model."""

import ast
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rotip import devices, tech, wiring
from rotip.primitive import Port, Primitive
from rotip.tech import DBU, RULES, um

# The kit allows a MIM from 1.14 um wide (MIM.a, and cmim_minLW in
# libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json) up to 5625 um2 a
# device (MIM.g). Magic's generator clamps w and l to 2.00 to 30.0 um without an
# error (wmin and wmax of sg13g2::cap_cmim_defaults in
# libs.tech/magic/ihp-sg13g2-cap.tcl), so a unit outside that range is refused.
MIN_UNIT = 2.0
MAX_UNIT = 30.0
GRID = 0.005

# strap width and tab length in um, and the longest side of a picked array over its shortest
STRAP = 2.0
TAB = 2.0
ASPECT = 2.0

MODELS = Path("libs.tech/ngspice/models")
CORNER_FILE = "cornerCAP.lib"
CORNERS = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}
SUBCIRCUIT = "cap_cmim"

# capacitor model parameters that would change C = CJ w l + 2 CJSW (w + l)
UNHANDLED = ("cap", "narrow", "short", "del", "di", "thick")


class CapacitorError(ValueError):
    pass


# limits

def check_units(units):
    if isinstance(units, bool) or not isinstance(units, numbers.Integral):
        raise CapacitorError(f"the unit count must be a whole number, got {units!r}")
    if units < 1:
        raise CapacitorError(f"the unit count must be at least 1, got {units}")


def check_unit(unit_um):
    if not MIN_UNIT <= unit_um <= MAX_UNIT:
        raise CapacitorError(
            f"cap_cmim unit of {unit_um} um is outside the generator's {MIN_UNIT} to {MAX_UNIT} um")
    if abs(unit_um / GRID - round(unit_um / GRID)) > 1e-6:
        raise CapacitorError(f"cap_cmim unit of {unit_um} um is not on the {GRID} um grid")


def check_columns(columns):
    if isinstance(columns, bool) or not isinstance(columns, numbers.Integral):
        raise CapacitorError(f"columns must be a whole number, got {columns!r}")
    if columns < 1:
        raise CapacitorError(f"columns must be at least 1, got {columns}")


# array

@dataclass(frozen=True)
class UnitGeometry:
    plate: db.Box
    top: db.Box
    mim: db.Box


def unit_geometry(cell, unit_um):
    layout = cell.layout()
    boxes = {}
    for name in ("Metal5", "TopMetal1", "MIM"):
        region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
        if region.is_empty():
            raise CapacitorError(f"{cell.name} draws no {name}")
        boxes[name] = region.bbox()
    geometry = UnitGeometry(boxes["Metal5"], boxes["TopMetal1"], boxes["MIM"])
    if geometry.mim.width() != um(unit_um) or geometry.mim.height() != um(unit_um):
        raise CapacitorError(
            f"{cell.name} draws a MIM of {geometry.mim.width() * DBU} by {geometry.mim.height() * DBU} um "
            f"for a unit of {unit_um} um")
    if min(geometry.top.width(), geometry.top.height()) < um(RULES["TM1.a"]):
        raise CapacitorError(f"{cell.name} draws a top plate narrower than TM1.a")
    return geometry


def unit_gap(geometry):
    """Space between neighbouring bottom plates, in database units."""
    plate_to_top = min(geometry.top.left - geometry.plate.left, geometry.plate.right - geometry.top.right,
                       geometry.top.bottom - geometry.plate.bottom, geometry.plate.top - geometry.top.top)
    plate_to_mim = min(geometry.mim.left - geometry.plate.left, geometry.plate.right - geometry.mim.right,
                       geometry.mim.bottom - geometry.plate.bottom, geometry.plate.top - geometry.mim.top)
    gap = max(um(RULES["M5.f"]),
              um(RULES["MIM.b"]) - 2 * plate_to_mim,
              um(RULES["TM1.b"]) - 2 * plate_to_top,
              um(RULES["MIM.e"]) - plate_to_mim - plate_to_top)
    step = um(GRID)
    return -(-gap // step) * step


def outline(units, columns, plate, gap):
    """Width and height of the array's bounding box, tabs included."""
    rows = -(-units // columns)
    return columns * (plate + gap) - gap + um(TAB), rows * (plate + gap) - gap


def choose_columns(units, plate, gap, candidates=None):
    """The column count whose bounding box is least, of the arrays within ASPECT.

    plate and gap are in database units. Ties go to the squarer array, then to
    fewer columns. When no candidate is within ASPECT, the least area of all wins.
    """
    check_units(units)
    candidates = list(range(1, units + 1) if candidates is None else candidates)
    if not candidates:
        raise CapacitorError("no column counts to choose from")
    for columns in candidates:
        check_columns(columns)

    def key(columns):
        width, height = outline(units, columns, plate, gap)
        ratio = max(width, height) / min(width, height)
        return (ratio > ASPECT, width * height, ratio, columns)

    return min(candidates, key=key)


def capacitor_array(layout, units, unit_um, nets=("TOP", "BOTTOM"), columns=None, name=None):
    """A number of cap_cmim units, each unit_um square, joined in parallel.

    Without columns, choose_columns picks the grid. Units fill it from the
    bottom left, row by row. Metal5 straps join the bottom plates and TopMetal1
    straps the top plates, along each row and up the first column, so the array
    holds exactly two nets. A TopMetal1 tab (nets[0]) and a Metal5 tab (nets[1])
    stick out of the left side of the bottom left unit, and these tabs are the
    ports. The grid's lower left corner is at the origin and the tabs reach to
    x = -TAB.

    The returned Primitive carries two more attributes: grid, the (columns, rows)
    drawn, and free_slots, a list of the Metal5 outlines that the missing units of
    the last row would take (empty when units fill the grid). No strap crosses a
    free slot, and the neighbouring plates keep the array's gap to it.
    """
    check_units(units)
    check_unit(unit_um)
    if columns is not None:
        check_columns(columns)
    top_net, bottom_net = nets
    if top_net == bottom_net:
        raise CapacitorError(f"the two plates need two nets, got {top_net!r} twice")

    spec = devices.DeviceSpec("cap_cmim", unit_um, unit_um)
    unit = devices.instantiate(layout, spec)
    geometry = unit_geometry(unit, unit_um)
    plate = geometry.plate.width()
    gap = unit_gap(geometry)
    pitch = plate + gap
    if columns is None:
        columns = choose_columns(units, plate, gap)
    rows = -(-units // columns)
    cell = layout.create_cell(name or f"capacitor_{spec.key()}_{units}_{columns}")

    # units, with the grid's lower left plate corner at the origin
    def shift(column, row):
        return db.Vector(column * pitch - geometry.plate.left, row * pitch - geometry.plate.bottom)

    for index in range(units):
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(shift(index % columns, index // columns))))

    # bottom straps run along the plates' lower and left edges and top straps along
    # the upper and right edges, which keeps them apart except on the smallest units
    top = geometry.top.moved(shift(0, 0))
    plate_box = geometry.plate.moved(shift(0, 0))
    top_strap = min(um(STRAP), top.width(), top.height())
    bottom_strap = min(um(STRAP), plate // 2)

    for row in range(rows):
        present = min(columns, units - row * columns)
        for column in range(present - 1):
            x = column * pitch
            y = row * pitch
            wiring.rect(cell, "Metal5", db.Box(x + plate, y, x + pitch, y + bottom_strap))
            wiring.rect(cell, "TopMetal1",
                        db.Box(x + top.right, y + top.top - top_strap, x + pitch + top.left, y + top.top))
    for row in range(rows - 1):
        y = row * pitch
        wiring.rect(cell, "Metal5", db.Box(0, y + plate, bottom_strap, y + pitch))
        wiring.rect(cell, "TopMetal1",
                    db.Box(top.right - top_strap, y + top.top, top.right, y + pitch + top.bottom))

    # port tabs
    wiring.rect(cell, "Metal5", db.Box(-um(TAB), 0, 0, bottom_strap))
    wiring.rect(cell, "TopMetal1", db.Box(-um(TAB), top.top - top_strap, top.left, top.top))
    ports = [
        Port(top_net, "TopMetal1", db.Box(-um(TAB), top.top - top_strap, 0, top.top)),
        Port(bottom_net, "Metal5", db.Box(-um(TAB), 0, 0, bottom_strap)),
    ]

    array = Primitive(cell, ports, devices=[spec] * units)
    array.grid = (columns, rows)
    array.free_slots = [plate_box.moved(db.Vector((index % columns) * pitch, (index // columns) * pitch))
                        for index in range(units, rows * columns)]
    return array


# capacitance

@dataclass(frozen=True)
class ModelTerms:
    carea: float       # F/um2
    cperi: float       # F/um
    source: str


TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|[tgkmunpf])?(?![\w.])"
    r"|(?P<name>[a-z_]\w*)|(?P<op>[-+*/()]))", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ASSIGNMENT = re.compile(r"(\w+)\s*=(?!=)")
ARITHMETIC = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant,
              ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub, ast.UAdd)


def evaluate(text, lookup, where):
    """Value of a SPICE expression of numbers, names and + - * /."""
    text = text.strip().strip("'{}").strip()
    pieces = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise CapacitorError(f"cannot read {text!r} in {where}")
        if match["number"]:
            pieces.append(repr(float(match["number"]) * SUFFIX.get((match["suffix"] or "").lower(), 1)))
        elif match["name"]:
            pieces.append(repr(lookup(match["name"].lower())))
        else:
            pieces.append(match["op"])
        position = match.end()
    try:
        tree = ast.parse(" ".join(pieces), mode="eval")
    except SyntaxError:
        raise CapacitorError(f"cannot read {text!r} in {where}") from None
    if not pieces or not all(isinstance(node, ARITHMETIC) for node in ast.walk(tree)):
        raise CapacitorError(f"cannot read {text!r} in {where}")
    try:
        return float(eval(compile(tree, where, "eval"), {"__builtins__": {}}))
    except ZeroDivisionError:
        raise CapacitorError(f"{text!r} in {where} divides by zero") from None


def spice_lines(path):
    """Lines of a SPICE file with comments dropped and '+' continuations joined."""
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def assignments(text):
    """name = value pairs, each value running to the next name, so that it may hold spaces."""
    found = list(ASSIGNMENT.finditer(text))
    values = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        values[match.group(1).lower()] = text[match.end():end].strip()
    return values


def corner_section(path, section):
    """Parameter expressions and included files of one .LIB section."""
    expressions = {}
    includes = []
    inside = False
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
            inside = True
        elif keyword == ".endl" and inside:
            break
        elif inside and keyword == ".param":
            expressions.update(assignments(line[len(words[0]):]))
        elif inside and keyword in (".include", ".inc"):
            includes.append(Path(path).parent / line.split(None, 1)[1].strip().strip("'\""))
    else:
        if not inside:
            raise CapacitorError(f"{path} has no section {section}")
        raise CapacitorError(f"section {section} of {path} has no .ENDL")
    return expressions, includes


def subcircuit_card(lines, path):
    """The scale factor and the capacitor elements of the cap_cmim subcircuit."""
    body = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == SUBCIRCUIT:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    if body is None:
        raise CapacitorError(f"{path} has no subcircuit {SUBCIRCUIT}")
    raise CapacitorError(f"subcircuit {SUBCIRCUIT} of {path} has no .ends")


def model_terms(corner="typ", path=None):
    """Area and perimeter terms of one cap_cmim at a corner, read from the kit's model.

    path is the corner file (default: cornerCAP.lib of the kit). The terms hold
    at the model's TNOM, as its TC1 and TC2 are left out.
    """
    if corner not in CORNERS:
        raise CapacitorError(f"unknown cap_cmim corner '{corner}', the kit has {', '.join(CORNERS)}")
    section = CORNERS[corner]
    path = Path(path) if path is not None else tech.kit_root() / MODELS / CORNER_FILE
    if not path.is_file():
        raise CapacitorError(f"no capacitor corner file at {path}")
    expressions, includes = corner_section(path, section)
    where = f"section {section} of {path}"

    def parameter(name, seen=()):
        if name in seen:
            raise CapacitorError(f"parameter {name} refers to itself in {where}")
        if name not in expressions:
            raise CapacitorError(f"parameter {name} is not set in {where}")
        return evaluate(expressions[name], lambda inner: parameter(inner, seen + (name,)), where)

    # find the subcircuit among the included files, and its model card beside it
    for include in includes:
        if not include.is_file():
            raise CapacitorError(f"{path} includes {include}, which is missing")
    holders = [(include, spice_lines(include)) for include in includes]
    holders = [(include, lines) for include, lines in holders
               if any(re.match(rf"\.subckt\s+{SUBCIRCUIT}\b", line, re.IGNORECASE) for line in lines)]
    if not holders:
        raise CapacitorError(f"no file of {where} holds subcircuit {SUBCIRCUIT}")
    model_file, lines = holders[0]
    body = subcircuit_card(lines, model_file)

    local = {}
    for line in body:
        if line.split()[0].lower() == ".param":
            local.update(assignments(line[len(line.split()[0]):]))
    if "sf" not in local:
        raise CapacitorError(f"subcircuit {SUBCIRCUIT} of {model_file} sets no sf")
    scale = evaluate(local["sf"], parameter, f"{SUBCIRCUIT} of {model_file}")

    elements = [line for line in body if line[0].lower() == "c"]
    if not elements:
        raise CapacitorError(f"subcircuit {SUBCIRCUIT} of {model_file} has no capacitor")
    model_names = set()
    for element in elements:
        words = element.split()
        options = {key: value.replace(" ", "").lower() for key, value in assignments(element).items()}
        if (len(words) < 4 or options.get("l") != "l/sf" or options.get("w") != "w/sf"
                or options.get("scale", "1") != "1"):
            raise CapacitorError(
                f"{SUBCIRCUIT} of {model_file} does not draw its capacitor as l=l/sf w=w/sf scale=1: {element}")
        model_names.add(words[3].lower())
    if len(model_names) != 1:
        raise CapacitorError(f"{SUBCIRCUIT} of {model_file} uses several models: {', '.join(sorted(model_names))}")
    model = model_names.pop()

    cards = [line for line in lines if re.match(rf"\.model\s+{re.escape(model)}\s", line, re.IGNORECASE)]
    if len(cards) != 1:
        raise CapacitorError(f"{model_file} has {len(cards)} model cards for {model}, not one")
    values = assignments(cards[0].replace("(", " ").replace(")", " "))
    for name in UNHANDLED:
        if name in values:
            raise CapacitorError(f"model {model} in {model_file} sets {name.upper()}, which capacitance() leaves out")
    for name in ("cj", "cjsw"):
        if name not in values:
            raise CapacitorError(f"model {model} in {model_file} has no {name.upper()}")
    card = f"model {model} of {model_file}"
    carea = evaluate(values["cj"], parameter, card)
    cperi = evaluate(values["cjsw"], parameter, card)

    # the model sees lengths in units of sf metres
    per_um = 1e-6 / scale
    return ModelTerms(carea * per_um ** 2, cperi * per_um, f"{where} and {card}")


def capacitance(unit_um, units, corner="typ"):
    """Capacitance in farads of units cap_cmim units of unit_um square in parallel."""
    check_unit(unit_um)
    check_units(units)
    terms = model_terms(corner)
    return units * (terms.carea * unit_um ** 2 + terms.cperi * 4 * unit_um)
