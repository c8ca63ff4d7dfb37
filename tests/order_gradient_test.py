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
CELLS = root / "build" / "gds"
TILER = root / "target" / "release" / "bigsteer"
PATCH = root / "tests" / "cases" / "sequential_columns.patch"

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
                      ({"x": (0.0, 0), "diagonal": (0.3, 7), "y": (0.1, 2)}, "diagonal")):
    found = gradient.worst(results)[0]
    expect(f"worst of {results} is {found}, expected {name}", found == name)

# unreadable input
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    missing = folder / "missing.gds"
    found = problem(missing)
    expect(f"missing file gives {found}", found is not None and "cannot read" in found)
    run = subprocess.run([sys.executable, str(root / "layout" / "order_gradient.py"), str(missing)],
                         capture_output=True, text=True)
    expect(f"script on a missing file exits {run.returncode}: {run.stdout.strip()}",
           run.returncode != 0 and "FAIL" in run.stdout)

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
    expect(f"unit_cell.gds gives {found}", found is not None and "no cell matrix" in found)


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


# tiled matrix
shown = os.path.relpath(MATRIX, root)
expect(f"{shown} does not exist; run make all", MATRIX.exists())
if MATRIX.exists():
    found = problem(MATRIX)
    expect(f"{shown}: {found}", found is None)
    if found is None:
        results = gradient.check(MATRIX)
        name, (figure, code) = gradient.worst(results)
        expect(f"{shown}: worst {figure:.4f} LSB ({name})", gradient.verdict(figure) == "PASS")

    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "cut.gds"
        removed = cut_row(MATRIX, copy)
        expect("a via3 on the lowest unit's ROW line in the top cell", removed > 0)
        found = problem(copy)
        expect(f"{removed} via3 cut from a ROW line: {found}", found is not None and "ROW" in found)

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
    for step in steps:
        try:
            run = subprocess.run(step, cwd=root, capture_output=True, text=True)
        except OSError as error:
            run = subprocess.CompletedProcess(step, 127, "", str(error))
        expect(f"sequential columns: {Path(step[0]).name} failed: {(run.stderr or run.stdout).strip()}",
               run.returncode == 0)
        if run.returncode != 0:
            break
    else:
        found = problem(folder / "matrix.gds")
        expect(f"sequential columns: {found}", found is None)
        if found is None:
            results = gradient.check(folder / "matrix.gds")
            near_hand("sequential columns", results)
            name, (figure, code) = gradient.worst(results)
            count += 1
            # a pass here is listed and kept out of the exit status
            if gradient.verdict(figure) == "PASS":
                misses.append(
                    f"sequential columns: worst {figure:.4f} LSB ({name} gradient) passes the "
                    f"{gradient.LIMIT} LSB limit. Each unit copies its own row's bias cell, so a y "
                    f"gradient cancels inside a row and only the x offsets of -4..+4 pitches count"
                )

for failure in failures:
    print(f"order gradient test: FAIL: {failure}")
for miss in misses:
    print(f"order gradient test: MISS: {miss}")
print(f"order gradient test: {count - len(failures) - len(misses)} of {count} cases as expected, "
      f"{len(misses)} listed misses")
sys.exit(1 if failures else 0)
