import re
import sys
from dataclasses import dataclass, field

import numpy as np

LIMIT = 0.25
GRADIENT = 0.06
UNITS = 63
BIAS_CELLS = 8
LEAVES = ("unit_cell", "dummy_cell", "bias_cell")
PINS = ("ROW", "ROWP", "COL", "VBN")

METALS = {"metal2": (69, 20), "metal3": (70, 20), "metal4": (71, 20)}
VIAS = {"via2": ((69, 44), "metal2", "metal3"), "via3": ((70, 44), "metal3", "metal4")}
LABELS = {"metal2": (69, 5), "metal3": (70, 5), "metal4": (71, 5)}


class OrderError(Exception):
    pass


@dataclass(eq=False)
class Cell:
    kind: str
    x: float
    y: float
    lines: dict = field(default_factory=dict)
    bias: "Cell" = None
    k: int = None
    j: int = None
    code: int = None

    def where(self):
        return f"{self.kind} at ({self.x:.2f}, {self.y:.2f})"


# inl arithmetic

def levels(currents):
    return np.concatenate([[0.0], np.cumsum(np.asarray(currents, dtype=float))])


def end_point_inl(levels):
    return inl_at(levels)[0]


def inl_at(levels):
    levels = np.asarray(levels, dtype=float)
    lsb = levels[-1] / (len(levels) - 1)
    deviation = np.abs(levels - lsb * np.arange(len(levels))) / lsb
    code = int(np.argmax(deviation))
    return float(deviation[code]), code


def worst(figures):
    name = max(figures, key=lambda key: figures[key][0])
    return name, figures[name]


def verdict(figure):
    return "PASS" if figure <= LIMIT else "FAIL"


# gradients

def gradients(box, size=GRADIENT):
    left, bottom, right, top = box
    xc, yc = (left + right) / 2, (bottom + top) / 2
    width, height = right - left, top - bottom

    def along(x, y, across, down):
        return size * (across * (x - xc) / width + down * (y - yc) / height)

    return {
        "x": lambda x, y: along(x, y, 1, 0),
        "y": lambda x, y: along(x, y, 0, 1),
        "diagonal": lambda x, y: along(x, y, 0.5, 0.5),
        "antidiagonal": lambda x, y: along(x, y, 0.5, -0.5),
    }


def unit_currents(units, gradient, row_term=None):
    # row_term gives the error of the mirror output that feeds a bias cell; without it every row is exact
    currents = np.zeros(UNITS)
    for unit in units:
        offset = row_term(unit.bias) if row_term else 0.0
        currents[unit.code - 1] = 1 + offset + gradient(unit.x, unit.y) - gradient(unit.bias.x, unit.bias.y)
    return currents


def figures(units, box, row_term=None):
    result = {}
    for name, gradient in gradients(box).items():
        result[name] = inl_at(levels(unit_currents(units, gradient, row_term)))
    return result


# connectivity

def extract(path):
    # imported here so that the inl arithmetic also runs on a python without klayout
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise OrderError(f"cannot read {path}: {error}") from None
    top = layout.cell("matrix")
    if top is None:
        raise OrderError(f"{path} has no cell matrix")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in METALS.items()}
    for name, (number, lower, upper) in VIAS.items():
        via = l2n.make_layer(layout.layer(*number), name)
        l2n.connect(via)
        l2n.connect(layers[lower], via)
        l2n.connect(via, layers[upper])
    for name, number in LABELS.items():
        l2n.connect(layers[name])
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(*number), f"{name} label"))
    l2n.include_floating_subcircuits = True
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name("matrix")
    if circuit is None:
        raise OrderError(f"{path}: no circuit for cell matrix")
    placed = sum(instance.size() for instance in top.each_inst() if instance.cell.name in LEAVES)
    cells = []
    box = None
    for subcircuit in circuit.each_subcircuit():
        leaf = subcircuit.circuit_ref()
        if leaf.name not in LEAVES:
            continue
        outline = layout.cell(leaf.name).dbbox().transformed(subcircuit.trans)
        box = outline if box is None else box + outline
        centre = outline.center()
        cell = Cell(leaf.name, centre.x, centre.y)
        for pin in leaf.each_pin():
            if pin.name() in PINS:
                net = subcircuit.net_for_pin(pin.id())
                if net is not None:
                    cell.lines[pin.name()] = (net.cluster_id, net.name)
        cells.append(cell)
    if len(cells) != placed:
        raise OrderError(f"{path}: {placed} leaf instances but {len(cells)} in the netlist")
    if box is None:
        raise OrderError(f"{path}: matrix holds no unit, dummy or bias cell")
    return cells, (box.left, box.bottom, box.right, box.top)


# switching order

def row_index(name, previous):
    if previous and name == "VDD":
        return 0
    if not previous and name == "VSS":
        return 7
    match = re.fullmatch(r"R([0-6])", name or "")
    if match is None:
        return None
    return int(match.group(1)) + (1 if previous else 0)


def column_index(name):
    if name == "VSS":
        return 7
    match = re.fullmatch(r"C([0-6])", name or "")
    return int(match.group(1)) if match else None


def line_name(cell, pin):
    if pin not in cell.lines:
        raise OrderError(f"{cell.where()}: {pin} reaches nothing outside the cell")
    name = cell.lines[pin][1]
    if not name:
        raise OrderError(f"{cell.where()}: {pin} reaches no named line")
    if "," in name:
        raise OrderError(f"{cell.where()}: {pin} reaches the shorted lines {name}")
    return name


def assign(cells):
    units = [cell for cell in cells if cell.kind == "unit_cell"]
    dummies = [cell for cell in cells if cell.kind == "dummy_cell"]
    biases = [cell for cell in cells if cell.kind == "bias_cell"]
    if (len(units), len(dummies), len(biases)) != (UNITS, 1, BIAS_CELLS):
        raise OrderError(
            f"{len(units)} unit, {len(dummies)} dummy and {len(biases)} bias cells, "
            f"expected {UNITS}, 1 and {BIAS_CELLS}"
        )

    # bias path
    supplies = {}
    for bias in biases:
        if "VBN" not in bias.lines:
            raise OrderError(f"{bias.where()}: VBN reaches nothing outside the cell")
        supplies.setdefault(bias.lines["VBN"][0], []).append(bias)

    taken = {}
    for cell in units + dummies:
        row = line_name(cell, "ROW")
        previous = line_name(cell, "ROWP")
        column = line_name(cell, "COL")
        k = row_index(row, False)
        if k is None:
            raise OrderError(f"{cell.where()}: ROW line {row} is no row line")
        if row_index(previous, True) != k:
            raise OrderError(f"{cell.where()}: ROWP line {previous} does not follow ROW line {row}")
        j = column_index(column)
        if j is None:
            raise OrderError(f"{cell.where()}: COL line {column} is no column line")

        if "VBN" not in cell.lines:
            raise OrderError(f"{cell.where()}: VBN reaches nothing outside the cell")
        sources = supplies.get(cell.lines["VBN"][0], [])
        if len(sources) != 1:
            raise OrderError(f"{cell.where()}: VBN reaches {len(sources)} bias cells")

        if (k, j) in taken:
            raise OrderError(f"{cell.where()} and {taken[(k, j)].where()} are both at row {k}, column {j}")
        taken[(k, j)] = cell
        cell.k, cell.j, cell.code, cell.bias = k, j, 8 * k + j + 1, sources[0]

    codes = {unit.code for unit in units}
    for code in range(1, UNITS + 1):
        if code not in codes:
            raise OrderError(f"no unit cell turns on at code {code}")
    return units


def check(path, row_term=None):
    cells, box = extract(path)
    return figures(assign(cells), box, row_term)


def main(arguments):
    if len(arguments) != 1:
        print("usage: order_gradient.py GDS", file=sys.stderr)
        return 2
    try:
        results = check(arguments[0])
    except OrderError as error:
        print(f"order gradient: FAIL: {error}")
        return 1
    for name, (figure, code) in results.items():
        print(f"{name} gradient: {figure:.4f} LSB at code {code}")
    name, (figure, code) = worst(results)
    result = verdict(figure)
    print(f"worst: {figure:.4f} LSB ({name} gradient, {GRADIENT:.0%}) against {LIMIT} LSB: {result}")
    return 0 if result == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
