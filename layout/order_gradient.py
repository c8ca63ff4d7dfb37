import re
import sys
from dataclasses import dataclass, field

import numpy as np

LIMIT = 0.25
GRADIENT = 0.06
UNITS = 63
BIAS_CELLS = 8
LEAVES = ("unit_cell", "dummy_cell", "bias_cell")
PINS = ("ROW", "ROWP", "COL", "VBN", "VBC")
OUTPUT = re.compile(r"IB[0-7]")

METALS = {"metal2": (69, 20), "metal3": (70, 20), "metal4": (71, 20)}
VIAS = {"via2": ((69, 44), "metal2", "metal3"), "via3": ((70, 44), "metal3", "metal4")}
LABELS = {"metal2": (69, 5), "metal3": (70, 5), "metal4": (71, 5)}

# device layers of the reference, for the mirror outputs under the IB pins
FRONT = {
    "diff": (65, 20), "poly": (66, 20), "nwell": (64, 20), "psdm": (94, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20),
}
STACK = ("licon", "li", "mcon", "metal1", "via1", "metal2")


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


@dataclass(eq=False)
class Output:
    name: str
    pin: tuple
    device: tuple
    strip: float
    net: int = None
    bias: Cell = None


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


def unit_currents(units, gradient=None, strip=None, sign=0):
    # strip maps a bias cell to the place of its mirror output along the reference, -0.5 to 0.5
    currents = np.zeros(UNITS)
    for unit in units:
        row = 1 + sign * GRADIENT * strip[unit.bias] if sign else 1.0
        offset = gradient(unit.x, unit.y) - gradient(unit.bias.x, unit.bias.y) if gradient else 0.0
        currents[unit.code - 1] = row * (1 + offset)
    return currents


def figures(units, box, strip=None):
    cases = {name: (gradient, 0) for name, gradient in gradients(box).items()}
    if strip is not None:
        cases["strip"] = (None, 1)
        for name, gradient in gradients(box).items():
            cases[f"{name} + strip"] = (gradient, 1)
            cases[f"{name} - strip"] = (gradient, -1)
    return {name: inl_at(levels(unit_currents(units, gradient, strip, sign)))
            for name, (gradient, sign) in cases.items()}


# connectivity

def read(path):
    # imported here so that the inl arithmetic also runs on a python without klayout
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise OrderError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise OrderError(f"{path} holds {len(tops)} top cells, expected one, dac6 or matrix")
    top = tops[0]
    if top.name not in ("dac6", "matrix"):
        raise OrderError(f"{path}: top cell {top.name} is neither dac6 nor matrix")
    if layout.cell("matrix") is None:
        raise OrderError(f"{path} has no cell matrix")
    return layout, top


def connect(layout, top):
    import klayout.db as db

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
    # the netlist lives as long as its extractor
    return l2n


def matrix_cells(layout, netlist, path):
    circuit = netlist.circuit_by_name("matrix")
    if circuit is None:
        raise OrderError(f"{path}: no circuit for cell matrix")
    placed = sum(instance.size() for instance in layout.cell("matrix").each_inst() if instance.cell.name in LEAVES)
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


# mirror outputs

def mirror_devices(layout, names, path):
    # the reference alone, flattened, with its p devices. Each output's place is the area-weighted
    # centre of the gate fingers whose source or drain reaches its IB pin.
    import klayout.db as db

    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("reference")
    cell.copy_tree(layout.cell("reference"))
    cell.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {name: l2n.make_layer(flat.layer(*number), name) for name, number in FRONT.items()}
    diffusion = layers["diff"] & layers["psdm"] & layers["nwell"]
    gate = diffusion & layers["poly"]
    terminals = diffusion - layers["poly"]
    l2n.register(gate, "gate")
    l2n.register(terminals, "source and drain")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": terminals, "G": gate, "P": layers["poly"]})
    chain = [terminals] + [layers[name] for name in STACK]
    for layer in chain + [layers["poly"]]:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["poly"], layers["licon"])
    l2n.connect(layers["metal2"], l2n.make_text_layer(flat.layer(*LABELS["metal2"]), "metal2 label"))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name("reference")
    places = {}
    for name in names:
        net = circuit.net_by_name(name) if circuit else None
        fingers = [terminal.device() for terminal in net.each_terminal()
                   if terminal.terminal_def().name in ("S", "D")] if net else []
        if not fingers:
            raise OrderError(f"{path}: no p device drains into the {name} pin of reference")
        areas = [finger.parameter("W") * finger.parameter("L") for finger in fingers]
        total = sum(areas)
        places[name] = (sum(area * finger.trans.disp.x for area, finger in zip(areas, fingers)) / total,
                        sum(area * finger.trans.disp.y for area, finger in zip(areas, fingers)) / total)
    return places


def outputs(layout, top, netlist, cells, path):
    import klayout.db as db

    instances = {}
    for name in ("matrix", "reference"):
        found = [instance for instance in top.each_inst() if instance.cell.name == name]
        count = sum(instance.size() for instance in found)
        if count != 1:
            raise OrderError(f"{path}: dac6 holds {count} {name} instances, expected 1")
        instances[name] = found[0]
    reference = layout.cell("reference")
    trans = instances["reference"].dcplx_trans

    pins = {}
    for shape in reference.shapes(layout.layer(*LABELS["metal2"])).each():
        if shape.is_text() and OUTPUT.fullmatch(shape.text_string):
            pins.setdefault(shape.text_string, []).append(shape.dtext.position())
    expected = [f"IB{k}" for k in range(BIAS_CELLS)]
    if sorted(pins) != expected or any(len(places) != 1 for places in pins.values()):
        found = ", ".join(f"{name} x {len(places)}" for name, places in sorted(pins.items())) or "none"
        raise OrderError(f"{path}: reference labels mirror outputs {found}, expected IB0 to IB7 once each")
    devices = mirror_devices(layout, expected, path)

    # nets of dac6 that the reference's and the matrix's pins reach
    circuits = {name: netlist.circuit_by_name(name) for name in ("dac6", "matrix", "reference")}
    placed = {}
    for name in ("matrix", "reference"):
        found = [subcircuit for subcircuit in circuits["dac6"].each_subcircuit()
                 if subcircuit.circuit_ref().name == name] if circuits["dac6"] else []
        if len(found) != 1:
            raise OrderError(f"{path}: {len(found)} {name} instances in the dac6 netlist")
        placed[name] = found[0]
    outer = {}
    for pin in circuits["matrix"].each_pin():
        inner = circuits["matrix"].net_for_pin(pin.id())
        net = placed["matrix"].net_for_pin(pin.id())
        if inner is not None and net is not None:
            outer[inner.cluster_id] = net.cluster_id

    box = reference.dbbox()
    along = 0 if box.width() >= box.height() else 1
    centre = (box.center().x, box.center().y)[along]
    length = (box.width(), box.height())[along]
    result = []
    for name in expected:
        net = circuits["reference"].net_by_name(name)
        reached = None
        for reference_pin in net.each_pin() if net else []:
            found = placed["reference"].net_for_pin(reference_pin.pin_id())
            if found is not None:
                reached = found.cluster_id
        device = devices[name]
        result.append(Output(name, trans * pins[name][0], trans * db.DPoint(*device),
                             (device[along] - centre) / length, reached))

    # each bias cell fed by exactly one mirror output
    joined = {}
    for output in result:
        if output.net is not None:
            joined.setdefault(output.net, []).append(output.name)
    for names in joined.values():
        if len(names) > 1:
            raise OrderError(f"{path}: the mirror outputs {' and '.join(names)} are joined in dac6")
    biases = [cell for cell in cells if cell.kind == "bias_cell"]
    for output in result:
        reached = [bias for bias in biases
                   if "VBC" in bias.lines and output.net is not None and outer.get(bias.lines["VBC"][0]) == output.net]
        if len(reached) > 1:
            raise OrderError(f"{path}: {output.name} reaches {len(reached)} bias cells")
        output.bias = reached[0] if reached else None
    loose = [output.name for output in result if output.bias is None]
    for bias in biases:
        fed = [output for output in result if output.bias is bias]
        if not fed:
            lines = sorted({cell.k for cell in cells if cell.bias is bias})
            rows = ", ".join(str(k) for k in lines)
            verb = "reaches" if len(loose) == 1 else "reach"
            detail = f"; {', '.join(loose)} {verb} no bias cell" if loose else ""
            raise OrderError(f"{path}: {bias.where()} (row line {rows}) has no mirror output{detail}")
    return result


def survey(path):
    layout, top = read(path)
    extractor = connect(layout, top)
    netlist = extractor.netlist()
    cells, box = matrix_cells(layout, netlist, path)
    units = assign(cells)
    feeds = outputs(layout, top, netlist, cells, path) if top.name == "dac6" else None
    return units, box, feeds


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


def check(path):
    units, box, feeds = survey(path)
    strip = {output.bias: output.strip for output in feeds} if feeds is not None else None
    return figures(units, box, strip)


def main(arguments):
    if len(arguments) != 1:
        print("usage: order_gradient.py GDS", file=sys.stderr)
        return 2
    try:
        units, box, feeds = survey(arguments[0])
    except OrderError as error:
        print(f"order gradient: FAIL: {error}")
        return 1
    for output in feeds or []:
        lines = ", ".join(str(k) for k in sorted({unit.k for unit in units if unit.bias is output.bias}))
        print(f"{output.name}: device at ({output.device.x:.2f}, {output.device.y:.2f}), pin at "
              f"({output.pin.x:.2f}, {output.pin.y:.2f}), {output.strip:+.4f} of the strip from its centre, "
              f"feeds the {output.bias.where()} of row line {lines}")
    strip = {output.bias: output.strip for output in feeds} if feeds is not None else None
    results = figures(units, box, strip)
    for name, (figure, code) in results.items():
        print(f"{name} gradient: {figure:.4f} LSB at code {code}")
    name, (figure, code) = worst(results)
    result = verdict(figure)
    print(f"worst: {figure:.4f} LSB ({name} gradient, {GRADIENT:.0%}) against {LIMIT} LSB: {result}")
    return 0 if result == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
