import sys
from pathlib import Path

import klayout.db as db


def box(layout, cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def ring(layout, cell, gap=False, contacts=True):
    sides = [(0, 0, 20, 1), (0, 19, 20, 20), (0, 0, 1, 20), (19, 0, 20, 20)]
    if gap:
        sides[1] = (0, 19, 9, 20)
        sides.append((11, 19, 20, 20))
    for x1, y1, x2, y2 in sides:
        box(layout, cell, (65, 44), x1, y1, x2, y2)
        box(layout, cell, (94, 20), x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for step in range(1, 19, 2) if contacts else []:
        box(layout, cell, (66, 44), step + 0.4, 0.4, step + 0.57, 0.57)


def devices(layout, cell, x=5):
    box(layout, cell, (65, 20), x, 5, x + 4, 9)
    box(layout, cell, (66, 20), x + 1.5, 4.5, x + 2, 9.5)


def write(path, build):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("reference")
    build(layout, cell)
    layout.write(str(path))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "closed.gds", lambda l, c: (ring(l, c), devices(l, c)))
    write(folder / "broken.gds", lambda l, c: (ring(l, c, gap=True), devices(l, c)))
    write(folder / "no_ring.gds", lambda l, c: devices(l, c))
    write(folder / "outside.gds", lambda l, c: (ring(l, c), devices(l, c), devices(l, c, x=25)))
    write(folder / "uncontacted.gds", lambda l, c: (ring(l, c, contacts=False), devices(l, c)))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tests/rings")
