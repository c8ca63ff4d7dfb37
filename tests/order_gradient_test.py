import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "layout"))
sys.path.insert(0, str(root / "tests" / "cases"))

import matrix_fixture
import order_gradient as gradient

MATRIX = root / "build" / "gds" / "matrix.gds"
DAC6 = root / "build" / "gds" / "dac6.gds"
CELLS = root / "build" / "gds"
TILER = root / "target" / "release" / "bigsteer"
PATCH = root / "tests" / "cases" / "sequential_columns.patch"
MIRROR_PATCH = root / "tests" / "cases" / "sequential_mirror.patch"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc")]

failures = []
misses = []
count = 0


def expect(name, condition, detail=""):
    global count
    count += 1
    if not condition:
        failures.append(f"{name}: {detail}" if detail else name)


def problem(path):
    try:
        gradient.check(path)
    except gradient.OrderError as error:
        return str(error)
    return None


def run_steps(label, steps, cwd=root):
    for step in steps:
        try:
            run = subprocess.run(step, cwd=cwd, capture_output=True, text=True)
        except OSError as error:
            run = subprocess.CompletedProcess(step, 127, "", str(error))
        output = (run.stderr or run.stdout).strip()
        expect(f"{label}: {Path(step[0]).name} failed: {output[-2000:]}", run.returncode == 0)
        if run.returncode != 0:
            return False
    return True


def must_fail(label, path, reason):
    # a pass here is listed and kept out of the exit status
    global count
    found = problem(path)
    expect(f"{label}: {found}", found is None)
    if found is not None:
        return None
    results = gradient.check(path)
    name, (figure, code) = gradient.worst(results)
    count += 1
    if gradient.verdict(figure) == "PASS":
        misses.append(f"{label}: worst {figure:.4f} LSB ({name} gradient) passes the {gradient.LIMIT} LSB limit. {reason}")
    return results


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout)
    layout.write(str(target))


def bumped(early, late, first=4, second=40):
    currents = [1.0] * gradient.UNITS
    currents[first] += early
    currents[first + 1] -= early
    currents[second] += late
    currents[second + 1] -= late
    return gradient.levels(currents)


# sequential columns under the x gradient: a unit sits -4..-1 or +1..+4 pitches from its bias
# cell and a pitch is 16 of the 144 um array, so d = 0.06 / 9 = 0.00667 a pitch. A row's partial
# sums are -4, -7, -9, -10, -9, -7, -4, 0 d. The dummy (+4 d) never turns on, so
# level(63) = 63 - 4 d and the end-point line sits 4 d / 63 a code below the ideal one.
# Worst at code 4: (10 - 4 x 4 / 63) d / (1 - 4 d / 63) = 9.746 x 0.00667 / 0.99958 = 0.0650 LSB
pitch = 0.06 / 9
by_hand = (10 - 4 * 4 / 63) * pitch / (1 - 4 * pitch / 63)


# sequential mirror outputs under the strip gradient alone: the stand-in reference places them at
# -4..-1 and +1..+4 pitches from the strip's centre, a pitch 20 of its 200 um, so e = 0.06 / 10 =
# 0.006 a pitch. The rows' partial sums are -4, -7, -9, -10, -9, -7, -4, 0 e, 8 units a row, and
# row line 7 has 7 units, so level(63) = 63 - 4 e and the end-point line sits 4 e / 63 a code low.
# Worst at code 32: (8 x 10 - 32 x 4 / 63) e / (1 - 4 e / 63) = 77.968 x 0.006 / 0.99962 = 0.4680 LSB
STEPS = [-4, -3, -2, -1, 1, 2, 3, 4]


def strip_by_hand(step):
    return (80 - 128 / 63) * step / (1 - 4 * step / 63)


def step_for(figure):
    return figure / (80 - 128 / 63 + 4 * figure / 63)


def near_hand(name, results):
    figure = results["x"][0]
    expect(f"{name}: x gradient {figure:.4f} LSB against {by_hand:.4f} by hand",
           abs(figure - by_hand) <= 0.02 * by_hand)


# limit, just past it on each side
for offset, expected in ((0.2501, "FAIL"), (0.2499, "PASS"), (-0.2501, "FAIL"), (-0.2499, "PASS")):
    figure = gradient.end_point_inl(bumped(offset, 0.0))
    found = gradient.verdict(figure)
    expect(f"inl {figure:.5f} LSB gives {found}, expected {expected}", found == expected)

# worst code, larger error first and last, either sign
for early, late, worst_code in ((0.1, -0.2, 41), (-0.2, 0.1, 5), (0.2, 0.1, 5), (-0.1, 0.2, 41)):
    figure, code = gradient.inl_at(bumped(early, late))
    expect(f"errors {early} at code 5 and {late} at code 41 give {figure:.4f} LSB at code {code}",
           abs(figure - max(abs(early), abs(late))) < 1e-9 and code == worst_code)

# worst gradient, in both orders
for results, name in (({"x": (0.1, 3), "y": (0.2, 9)}, "y"), ({"x": (0.2, 3), "y": (0.1, 9)}, "x"),
                      ({"x": (0.0, 0), "diagonal": (0.3, 7), "y": (0.1, 2)}, "diagonal"),
                      ({"x + strip": (0.3, 5), "x - strip": (0.2, 5)}, "x + strip"),
                      ({"x + strip": (0.2, 5), "x - strip": (0.3, 5)}, "x - strip")):
    found = gradient.worst(results)[0]
    expect(f"worst of {results} is {found}, expected {name}", found == name)

def refused_missing(missing, what):
    found = problem(missing)
    expect(f"missing {what} gives {found}", found is not None and "cannot read" in found)
    run = subprocess.run([sys.executable, str(root / "layout" / "order_gradient.py"), str(missing)],
                         capture_output=True, text=True)
    expect(f"script on a missing {what} exits {run.returncode}: {run.stdout.strip()}",
           run.returncode != 0 and "FAIL" in run.stdout)


# unreadable input
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    refused_missing(folder / "missing.gds", "file")

    garbled = folder / "garbled.gds"
    data = (CELLS / "unit_cell.gds").read_bytes()
    garbled.write_bytes(data[: len(data) // 2])
    found = problem(garbled)
    expect(f"truncated file gives {found}", found is not None and "cannot read" in found)

    text = folder / "text.gds"
    text.write_text("matrix\n")
    found = problem(text)
    expect(f"text file gives {found}", found is not None and "cannot read" in found)

    found = problem(CELLS / "unit_cell.gds")
    expect(f"unit_cell.gds gives {found}", found is not None and "neither dac6 nor matrix" in found)


# order checks on cell records
def records():
    cells = []
    for k in range(8):
        bias = gradient.Cell("bias_cell", 72.0, 23.4 * k + 11.7, {"VBN": (100 + k, "")})
        cells.append(bias)
        for j in range(8):
            lines = {
                "ROW": (k, f"R{k}" if k < 7 else "VSS"),
                "ROWP": (k + 10, f"R{k - 1}" if k > 0 else "VDD"),
                "COL": (j + 20, f"C{j}" if j < 7 else "VSS"),
                "VBN": (100 + k, ""),
            }
            kind = "dummy_cell" if k == 7 and j == 7 else "unit_cell"
            cells.append(gradient.Cell(kind, 16.0 * j + 8, 23.4 * k + 11.7, lines))
    return cells


def assigned(change):
    cells = records()
    change(cells)
    try:
        gradient.assign(cells)
    except gradient.OrderError as error:
        return str(error)
    return None


def unit(cells, k, j):
    return [cell for cell in cells if cell.kind != "bias_cell"][8 * k + j]


def rename(k, j, pin, name):
    return lambda cells: unit(cells, k, j).lines.update({pin: (999, name)})


def swap_dummy(cells):
    dummy, other = unit(cells, 7, 7), unit(cells, 2, 3)
    dummy.lines, other.lines = other.lines, dummy.lines


cases = [
    ("valid records", lambda cells: None, None),
    ("one unit fewer", lambda cells: cells.remove(unit(cells, 3, 3)), "62 unit, 1 dummy and 8 bias"),
    ("one bias cell fewer", lambda cells: cells.pop(0), "7 bias"),
    ("unnamed ROW", rename(2, 5, "ROW", ""), "ROW reaches no named line"),
    ("unreached COL", lambda cells: unit(cells, 4, 1).lines.pop("COL"), "COL reaches nothing"),
    ("shorted rows", rename(2, 5, "ROW", "R1,R2"), "shorted"),
    ("ROWP out of step", rename(2, 5, "ROWP", "R3"), "does not follow"),
    ("stray column", rename(2, 5, "COL", "VDD"), "no column line"),
    ("two cells at one place", rename(2, 5, "COL", "C6"), "both at row 2, column 6"),
    ("VBN off the bias cells", rename(2, 5, "VBN", ""), "VBN reaches 0 bias cells"),
    ("dummy in place of a unit", swap_dummy, "no unit cell turns on at code 20"),
]
for name, change, expected in cases:
    found = assigned(change)
    if expected is None:
        expect(f"{name}: {found}", found is None)
    else:
        expect(f"{name}: expected '{expected}', got {found}", found is not None and expected in found)


# the strip term on cell records: row line k's bias cell fed from place STEPS[k] x step
def strip_figures(steps, step, collocated=False):
    cells = records()
    if collocated:
        for cell in cells:
            cell.x = 72.0
    units = gradient.assign(cells)
    biases = [cell for cell in cells if cell.kind == "bias_cell"]
    strip = {bias: steps[k] * step / gradient.GRADIENT for k, bias in enumerate(biases)}
    return gradient.figures(units, (0.0, 0.0, 144.0, 187.2), strip)


results = strip_figures(STEPS, 0.006)
figure = results["strip"][0]
expect(f"records, sequential mirror: strip {figure:.4f} LSB against {strip_by_hand(0.006):.4f} by hand",
       abs(figure - strip_by_hand(0.006)) <= 0.02 * strip_by_hand(0.006))

# limit with the strip term, the matrix terms nil because every unit sits on its bias cell
for target, expected in ((0.2501, "FAIL"), (0.2499, "PASS")):
    results = strip_figures(STEPS, step_for(target), collocated=True)
    name, (figure, code) = gradient.worst(results)
    found = gradient.verdict(figure)
    expect(f"strip {target} LSB by hand reads {figure:.5f} LSB ({name}) and gives {found}, expected {expected}",
           found == expected and abs(figure - target) < 1e-6)

# sequential columns and mirror outputs: the x term adds to the strip's in one sign, so the worst
# combination flips with the mirror order
picks = []
for steps in (STEPS, STEPS[::-1]):
    results = strip_figures(steps, 0.006)
    name, (figure, code) = gradient.worst(results)
    picks.append(name)
    expect(f"worst of {name} {figure:.4f} LSB beats strip {results['strip'][0]:.4f} and x {results['x'][0]:.4f}",
           figure > results["strip"][0] and figure > results["x"][0])
expect(f"worst combinations {picks}, expected x + strip, then x - strip", picks == ["x + strip", "x - strip"])


# fixture drawn from the leaf cells, independent of the tiler
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    centred = folder / "centre_out.gds"
    sequential = folder / "sequential.gds"
    matrix_fixture.build(CELLS, centred)
    matrix_fixture.build(CELLS, sequential, columns=list(range(8)))
    results = gradient.check(centred)
    expect(f"fixture, centre-out: {gradient.worst(results)}",
           gradient.verdict(gradient.worst(results)[1][0]) == "PASS")
    near_hand("fixture, sequential columns", gradient.check(sequential))


def drop_reference(layout):
    layout.prune_cell(layout.cell("reference").cell_index(), -1)


def drop_label(name):
    def change(layout):
        labels = layout.cell("reference").shapes(layout.layer(69, 5))
        for shape in [shape for shape in labels.each() if shape.is_text() and shape.text_string == name]:
            labels.erase(shape)
    return change


# dac6 fixtures: a reference turned beside the fixture matrix, IB(k) wired to VBC(k)
REFERENCE = CELLS / "reference.gds"
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    matrix = folder / "matrix.gds"
    matrix_fixture.build(CELLS, matrix)

    stand_in = folder / "stand_in.gds"
    matrix_fixture.stand_in(stand_in, ["IB0", "IB1", "IB2", "IB3", None, "IB4", "IB5", "IB6", "IB7"])
    matrix_fixture.dac6(matrix, stand_in, folder / "stand_in_dac6.gds")
    results = gradient.check(folder / "stand_in_dac6.gds")
    figure = results["strip"][0]
    expect(f"fixture, stand-in sequential mirror: strip {figure:.4f} LSB against {strip_by_hand(0.006):.4f} by hand",
           abs(figure - strip_by_hand(0.006)) <= 0.02 * strip_by_hand(0.006))
    figure = gradient.worst(results)[1][0]
    expect(f"fixture, stand-in sequential mirror: worst {figure:.4f} LSB passes", gradient.verdict(figure) == "FAIL")

    designed = folder / "dac6.gds"
    matrix_fixture.dac6(matrix, REFERENCE, designed)
    found = problem(designed)
    expect(f"fixture dac6: {found}", found is None)
    if found is None:
        results = gradient.check(designed)
        name, (figure, code) = gradient.worst(results)
        expect(f"fixture dac6: worst {figure:.4f} LSB ({name})", gradient.verdict(figure) == "PASS")
        expect(f"fixture dac6: no strip term in {sorted(results)}", "x - strip" in results)

        matrix_fixture.dac6(matrix, REFERENCE, folder / "cut.gds", cut="IB3")
        found = problem(folder / "cut.gds")
        expect(f"fixture dac6, IB3 cut: {found}",
               found is not None and "(row line 3) has no mirror output" in found and "IB3" in found)

        garbled = folder / "garbled.gds"
        data = designed.read_bytes()
        garbled.write_bytes(data[: len(data) // 2])
        found = problem(garbled)
        expect(f"truncated dac6 gives {found}", found is not None and "cannot read" in found)

        edited(designed, folder / "lone.gds", drop_reference)
        found = problem(folder / "lone.gds")
        expect(f"dac6 without a reference gives {found}", found is not None and "0 reference instances" in found)

        edited(designed, folder / "unlabelled.gds", drop_label("IB5"))
        found = problem(folder / "unlabelled.gds")
        expect(f"reference without IB5 gives {found}", found is not None and "expected IB0 to IB7" in found)

    refused_missing(folder / "missing" / "dac6.gds", "dac6")


def cut_row(source, target):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("matrix")
    leaf = layout.cell("unit_cell")
    label = next(shape.dtext.position() for shape in leaf.shapes(layout.layer(70, 5)).each()
                 if shape.is_text() and shape.text_string == "ROW")
    line = next(shape.dbbox() for shape in leaf.shapes(layout.layer(70, 20)).each()
                if shape.dbbox().contains(label))
    instance = min((instance for instance in top.each_inst() if instance.cell.name == "unit_cell"),
                   key=lambda instance: (instance.dbbox().bottom, instance.dbbox().left))
    band = line.transformed(instance.dcplx_trans)
    vias = top.shapes(layout.layer(70, 44))
    cut = [shape for shape in vias.each() if band.bottom <= shape.dbbox().center().y <= band.top]
    for shape in cut:
        vias.erase(shape)
    layout.write(str(target))
    return len(cut)


def tiled(path, cut, what, caught):
    """The built GDS passes, and a copy with one line cut is refused with the reason `caught`."""
    shown = os.path.relpath(path, root)
    expect(f"{shown} does not exist; run make all", path.exists())
    if not path.exists():
        return
    found = problem(path)
    expect(f"{shown}: {found}", found is None)
    if found is None:
        results = gradient.check(path)
        name, (figure, code) = gradient.worst(results)
        expect(f"{shown}: worst {figure:.4f} LSB ({name})", gradient.verdict(figure) == "PASS")
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "cut.gds"
        removed = cut(path, copy)
        expect(what, removed > 0)
        found = problem(copy)
        expect(f"{removed} shapes cut, {what}: {found}", found is not None and caught(found))


# tiled matrix
tiled(MATRIX, cut_row, "a via3 on the lowest unit's ROW line in the top cell", lambda found: "ROW" in found)



def cut_output(source, target, name):
    # top-level metal 2 and via 2 on the pin's own wire, where the tiler's wire meets it
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("dac6")
    reference = layout.cell("reference")
    label = next(shape.dtext.position() for shape in reference.shapes(layout.layer(69, 5)).each()
                 if shape.is_text() and shape.text_string == name)
    wire = next(shape.dbbox() for shape in reference.shapes(layout.layer(69, 20)).each()
                if shape.dbbox().contains(label))
    instance = next(instance for instance in top.each_inst() if instance.cell.name == "reference")
    region = wire.transformed(instance.dcplx_trans)
    removed = 0
    for layer in ((69, 20), (69, 44)):
        shapes = top.shapes(layout.layer(*layer))
        for shape in [shape for shape in shapes.each() if shape.dbbox().overlaps(region)]:
            shapes.erase(shape)
            removed += 1
    layout.write(str(target))
    return removed


# tiled dac6
tiled(DAC6, lambda source, target: cut_output(source, target, "IB3"), "top-level metal 2 or via 2 on the IB3 pin",
      lambda found: "(row line 3) has no mirror output" in found and "IB3" in found)

# sequential mirror outputs: the reference rebuilt by Magic, then beside the tiled matrix in the
# fixture and tiled into dac6
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    for name in ("layout/reference.tcl", "layout/common.tcl", "layout/place.tcl", "netlist/reference.spice"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, folder / name)
    built = folder / "build" / "gds"
    reason = "Outputs in row order along the strip must fail (R17)"
    steps = [
        ["patch", "-s", "-p1", "-d", str(folder), "-i", str(MIRROR_PATCH)],
        MAGIC + ["layout/reference.tcl"],
    ]
    if run_steps("sequential mirror", steps, cwd=folder):
        expect("sequential mirror: Magic wrote no reference.gds", (built / "reference.gds").exists())
    if (built / "reference.gds").exists() and MATRIX.exists():
        matrix_fixture.dac6(MATRIX, built / "reference.gds", folder / "fixture_dac6.gds")
        must_fail("sequential mirror beside the tiled matrix", folder / "fixture_dac6.gds", reason)

        for leaf in CELLS.glob("*.gds"):
            if leaf.name not in ("reference.gds", "matrix.gds", "dac6.gds"):
                shutil.copy(leaf, built / leaf.name)
        tile = [str(TILER), "tile", "--order", str(root / "design" / "order.toml"), "--cells", str(built),
                "--out", str(built / "matrix.gds"), "--lef", str(folder / "build" / "lef" / "matrix.lef")]
        if run_steps("sequential mirror", [tile]):
            tiled = built / "dac6.gds"
            expect("sequential mirror: the tiler wrote no dac6.gds", tiled.exists())
            if tiled.exists():
                must_fail("sequential mirror", tiled, reason)

# sequential columns through the tiler
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    (folder / "design").mkdir()
    shutil.copy(root / "design" / "order.toml", folder / "design" / "order.toml")
    steps = [
        ["patch", "-s", "-p1", "-d", str(folder), "-i", str(PATCH)],
        [str(TILER), "tile", "--order", str(folder / "design" / "order.toml"), "--cells", str(CELLS),
         "--out", str(folder / "matrix.gds"), "--lef", str(folder / "matrix.lef")],
    ]
    if run_steps("sequential columns", steps):
        results = must_fail("sequential columns", folder / "matrix.gds",
                            "Each unit copies its own row's bias cell, so a y gradient cancels inside a row "
                            "and only the x offsets of -4..+4 pitches count")
        if results is not None:
            near_hand("sequential columns", results)

for failure in failures:
    print(f"order gradient test: FAIL: {failure}")
for miss in misses:
    print(f"order gradient test: MISS: {miss}")
print(f"order gradient test: {count - len(failures) - len(misses)} of {count} cases as expected, "
      f"{len(misses)} listed misses")
sys.exit(1 if failures else 0)
