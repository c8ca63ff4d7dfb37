import sys
from pathlib import Path

import klayout.db as db

METAL3 = (70, 20)
METAL4 = (71, 20)
VIA3 = (70, 44)
LABEL3 = (70, 5)
LABEL4 = (71, 5)

WIDTH = 16.0
HEIGHT = 23.4
BIAS_COLUMN = 4
CENTRE_OUT = [3, 4, 2, 5, 1, 6, 0, 7]


def lines(cell, layout):
    found = {}
    for label, metal in ((LABEL3, METAL3), (LABEL4, METAL4)):
        for shape in cell.shapes(layout.layer(*label)).each():
            point = shape.dtext.position()
            for line in cell.shapes(layout.layer(*metal)).each():
                box = line.dbbox()
                if box.contains(point):
                    found[shape.text_string] = box
    return found


def build(cells, out, rows=CENTRE_OUT, columns=CENTRE_OUT):
    layout = db.Layout()
    layout.read(str(Path(cells) / "unit_cell.gds"))
    layout.read(str(Path(cells) / "bias_cell.gds"))
    unit = layout.cell("unit_cell")
    bias = layout.cell("bias_cell")
    dummy = layout.create_cell("dummy_cell")
    dummy.copy_tree(unit)
    top = layout.create_cell("matrix")
    ports = lines(unit, layout)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(layer, name, x, y):
        top.shapes(layout.layer(*layer)).insert(db.DText(name, x, y))

    def via(x, y):
        box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # leaf instances
    for row in range(8):
        k = rows.index(row)
        for position in range(9):
            column = position if position < BIAS_COLUMN else position - 1
            if position == BIAS_COLUMN:
                cell = bias
            elif k == 7 and columns.index(column) == 7:
                cell = dummy
            else:
                cell = unit
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(position * WIDTH, row * HEIGHT)))

    # left channel: R0..R6, VDD and VSS tracks on metal4
    track = {f"R{index}": -1.0 - 0.8 * index for index in range(7)}
    track["VDD"] = -1.0 - 0.8 * 7
    track["VSS"] = -1.0 - 0.8 * 8
    left = track["VSS"] - 0.5
    bottom = -1.0 - 0.8 * 8
    for name, x in track.items():
        y1 = bottom - 0.5 if name == "VSS" else 0
        box(METAL4, x - 0.15, y1, x + 0.15, 8 * HEIGHT)
        label(LABEL4, name, x, 4 * HEIGHT)
    for row in range(8):
        k = rows.index(row)
        for port, name in (("ROW", f"R{k}" if k < 7 else "VSS"), ("ROWP", f"R{k - 1}" if k > 0 else "VDD")):
            line = ports[port]
            y1, y2 = row * HEIGHT + line.bottom, row * HEIGHT + line.top
            box(METAL3, left, y1, 0, y2)
            via(track[name], (y1 + y2) / 2)

    # bottom channel: C0..C6 and VSS tracks on metal3
    rails = {f"C{index}": -1.0 - 0.8 * index for index in range(7)}
    rails["VSS"] = bottom
    for name, y in rails.items():
        x1 = left if name == "VSS" else 0
        box(METAL3, x1, y - 0.15, 9 * WIDTH, y + 0.15)
        if name != "VSS":
            label(LABEL3, name, 4.5 * WIDTH, y)
    via(track["VSS"], bottom)
    line = ports["COL"]
    for position in range(9):
        if position == BIAS_COLUMN:
            continue
        column = position if position < BIAS_COLUMN else position - 1
        j = columns.index(column)
        x1, x2 = position * WIDTH + line.left, position * WIDTH + line.right
        box(METAL4, x1, bottom - 0.5, x2, 0)
        via((x1 + x2) / 2, rails[f"C{j}" if j < 7 else "VSS"])

    # right channel: VBC stubs
    line = ports["VBC"]
    for row in range(8):
        y1, y2 = row * HEIGHT + line.bottom, row * HEIGHT + line.top
        box(METAL3, 9 * WIDTH, y1, 9 * WIDTH + 2, y2)
        label(LABEL3, f"VBC{rows.index(row)}", 9 * WIDTH + 1, (y1 + y2) / 2)

    layout.write(str(out))


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2], columns=list(range(8)) if "--sequential" in sys.argv else CENTRE_OUT)
