import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        return f"cannot read {path}: {error}"
    cell = layout.cell(top_name) if top_name else layout.top_cell()
    if cell is None:
        return f"{path} has no cell {top_name}"

    ring = (region(layout, cell, TAP) & region(layout, cell, PSDM)) - region(layout, cell, NWELL)
    devices = (region(layout, cell, DIFF) + region(layout, cell, POLY)) - ring
    if devices.is_empty():
        return f"{top_name or cell.name} has no devices to guard"
    if ring.is_empty():
        return "no p+ tap in the block"

    # the ring is the p+ tap loop whose inside holds every device shape
    for polygon in ring.each():
        if polygon.holes() == 0:
            continue
        inside = db.Region(db.Polygon(list(polygon.each_point_hull()))) - ring
        if (devices - inside).is_empty():
            contacts = region(layout, cell, LICON) & db.Region(polygon)
            if contacts.is_empty():
                return "the p+ ring has no contacts"
            return None
    if all(polygon.holes() == 0 for polygon in ring.each()):
        return "the p+ tap forms no closed loop"
    return "no closed p+ loop holds every device of the block"


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: guard_ring.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    problem = check(arguments[0], arguments[1] if len(arguments) == 2 else None)
    if problem:
        print(f"guard ring: FAIL: {problem}")
        return 1
    print("guard ring: closed p+ ring around every device")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
