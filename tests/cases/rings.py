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


def placed(path, intruder=None, twice=False, gap=False):
    # the block turned 90 degrees in a dac6-like top, its ring then over x 30..50 and y 10..30,
    # beside a decoder stand-in with devices of its own
    layout = db.Layout()
    layout.dbu = 0.005
    block = layout.create_cell("reference")
    ring(layout, block, gap=gap)
    devices(layout, block)
    decoder = layout.create_cell("therm3")
    devices(layout, decoder)
    top = layout.create_cell("dac6")
    top.insert(db.DCellInstArray(block.cell_index(), db.DCplxTrans(1, 90, False, 50, 10)))
    top.insert(db.DCellInstArray(decoder.cell_index(), db.DTrans(db.DVector(55, 10))))
    if twice:
        top.insert(db.DCellInstArray(block.cell_index(), db.DCplxTrans(1, 90, False, 100, 10)))
    if intruder == "device":
        box(layout, top, (65, 20), 33, 24, 36, 27)
        box(layout, top, (66, 20), 34.3, 23.5, 34.7, 27.5)
    if intruder == "well":
        box(layout, decoder, (64, 20), -23, 2, -19, 6)
    if intruder == "crossing well":
        box(layout, decoder, (64, 20), -10, 8, 2, 12)
    layout.write(str(path))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "closed.gds", lambda l, c: (ring(l, c), devices(l, c)))
    write(folder / "broken.gds", lambda l, c: (ring(l, c, gap=True), devices(l, c)))
    write(folder / "no_ring.gds", lambda l, c: devices(l, c))
    write(folder / "outside.gds", lambda l, c: (ring(l, c), devices(l, c), devices(l, c, x=25)))
    write(folder / "uncontacted.gds", lambda l, c: (ring(l, c, contacts=False), devices(l, c)))
    placed(folder / "placed.gds")
    placed(folder / "placed_device.gds", intruder="device")
    placed(folder / "placed_well.gds", intruder="well")
    placed(folder / "placed_crossing_well.gds", intruder="crossing well")
    placed(folder / "placed_twice.gds", twice=True)
    placed(folder / "placed_broken.gds", gap=True)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tests/rings")
