import sys
from pathlib import Path

import klayout.db as db

METAL1 = (68, 20)
VIA1 = (68, 44)
METAL2 = (69, 20)
VIA2 = (69, 44)
METAL3 = (70, 20)
METAL4 = (71, 20)
VIA3 = (70, 44)
LABEL2 = (69, 5)
LABEL3 = (70, 5)
LABEL4 = (71, 5)
DIFF = (65, 20)
POLY = (66, 20)
NWELL = (64, 20)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
BOUNDARY = (235, 4)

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


def stand_in(out, names, pitch=20.0, height=20.0):
    # one p device per name along x at an even pitch. A named device drains up to a metal 2 pin of
    # that name at the top edge, and None stands for the mirror input.
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("reference")
    width = pitch * (len(names) + 1)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box(BOUNDARY, 0, 0, width, height)
    box(NWELL, 0.5, 2, width - 0.5, height - 2)
    for index, name in enumerate(names):
        x = pitch * (index + 1)
        box(DIFF, x - 2, 5, x + 2, 13)
        box(PSDM, x - 2.2, 4.8, x + 2.2, 13.2)
        box(POLY, x - 0.25, 4, x + 0.25, 14)
        if name is None:
            continue
        drain = x + 1.2
        box(LICON, drain - 0.085, 8.915, drain + 0.085, 9.085)
        box(LI, drain - 0.2, 8.7, drain + 0.2, 9.3)
        box(MCON, drain - 0.085, 8.915, drain + 0.085, 9.085)
        box(METAL1, drain - 0.2, 8.7, drain + 0.2, 9.3)
        box(VIA1, drain - 0.13, 8.87, drain + 0.13, 9.13)
        box(METAL2, drain - 0.14, 8.7, drain + 0.14, height)
        cell.shapes(layout.layer(*LABEL2)).insert(db.DText(name, drain, height - 0.3))
    layout.write(str(out))


def dac6(matrix, reference, out, cut=None):
    # the reference is turned 90 degrees with its top edge facing the matrix. IB(k) runs on metal 2
    # to its own metal 3 track, along it, and on metal 4 to the VBC(k) stub.
    layout = db.Layout()
    layout.read(str(matrix))
    source = db.Layout()
    source.read(str(reference))
    core = layout.cell("matrix")
    strip = layout.create_cell("reference")
    strip.copy_tree(source.cell("reference"))
    top = layout.create_cell("dac6")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut_at(layer, x, y):
        box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    stubs = {}
    for label in core.shapes(layout.layer(*LABEL3)).each():
        if label.is_text() and label.text_string.startswith("VBC"):
            point = label.dtext.position()
            stubs[label.text_string[3:]] = point
    pins = {}
    for label in strip.shapes(layout.layer(*LABEL2)).each():
        if label.is_text() and label.text_string.startswith("IB"):
            pins[label.text_string[2:]] = label.dtext.position()

    edge = core.dbbox().right
    outline = strip.dbbox()
    x0 = edge + 1.0 + 0.8 * len(pins) + 1.0
    y0 = core.dbbox().center().y - outline.center().x
    place = db.DCplxTrans(1, 90, False, x0 + outline.top, y0)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(strip.cell_index(), place))

    for index, k in enumerate(sorted(pins)):
        stub = stubs[k]
        pin = place * pins[k]
        track = edge + 1.0 + 0.8 * index
        cut_at(VIA3, stub.x, stub.y)
        box(METAL4, stub.x - 0.3, stub.y - 0.15, track + 0.3, stub.y + 0.15)
        cut_at(VIA3, track, stub.y)
        low, high = sorted((stub.y, pin.y))
        box(METAL3, track - 0.15, low - 0.15, track + 0.15, high + 0.15)
        cut_at(VIA2, track, pin.y)
        if cut != f"IB{k}":
            box(METAL2, track - 0.3, pin.y - 0.14, x0 + 0.3, pin.y + 0.14)
    layout.write(str(out))


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2], columns=list(range(8)) if "--sequential" in sys.argv else CENTRE_OUT)
