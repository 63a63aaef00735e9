"""Layout checks that extraction cannot make, read from the built GDS."""

from pathlib import Path

import klayout.db as db

from rotip import tech

CONDUCTORS = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
LABELS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}


class CheckError(RuntimeError):
    pass


def read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell_name} is empty")
    return layout, cell


def gates_by_net(layout, cell):
    """Every gate (poly over active) of cell, with the labelled net of its poly."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(tech.layer(layout, name), name) for name in CONDUCTORS + ["Activ"]}
    for metal, text in LABELS.items():
        label = extractor.make_text_layer(tech.layer(layout, text), text)
        extractor.connect(layers[metal], label)
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    gates = (layers["GatPoly"] & layers["Activ"]).merged()
    found = []
    for polygon in gates.each():
        centre = polygon.bbox().center()
        net = extractor.probe_net(layers["GatPoly"], centre)
        name = net.expanded_name() if net is not None else ""
        found.append((name, polygon))
    return found


def gate_centroids(path, cell_name, nets):
    """Gate-area-weighted centroid of each net's gates, in database units."""
    layout, cell = read(path, cell_name)
    sums = {net: [0, 0, 0] for net in nets}
    for name, polygon in gates_by_net(layout, cell):
        if name in sums:
            area = polygon.area()
            centre = polygon.bbox().center()
            sums[name][0] += area
            sums[name][1] += area * centre.x
            sums[name][2] += area * centre.y
    missing = [net for net, total in sums.items() if total[0] == 0]
    if missing:
        raise CheckError(f"{path}: no gate on net {', '.join(missing)} in {cell_name}")
    return {net: (x / area, y / area) for net, (area, x, y) in sums.items()}


def gate_widths(path, cell_name):
    """Summed channel width of the gates on each net, in um."""
    layout, cell = read(path, cell_name)
    widths = {}
    for name, polygon in gates_by_net(layout, cell):
        box = polygon.bbox()
        widths[name] = widths.get(name, 0.0) + box.height() * layout.dbu
    return widths
