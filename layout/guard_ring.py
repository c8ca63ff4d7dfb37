import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)


def region(layout, cell, layer, trans=None, skip=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index)
    if skip is not None:
        shapes.unselect_cells([skip.cell_index()])
    found = db.Region(shapes).merged()
    return found.transformed(trans) if trans is not None else found


def placements(layout, cell, top):
    if cell.cell_index() == top.cell_index():
        return [db.ICplxTrans()]
    found = []
    for parent in cell.each_parent_inst():
        outer = placements(layout, layout.cell(parent.parent_cell_index()), top)
        for trans in parent.child_inst().cell_inst.each_cplx_trans():
            found.extend(above * trans for above in outer)
    return found


def check(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        return f"cannot read {path}: {error}"
    cell = layout.cell(top_name) if top_name else layout.top_cell()
    if cell is None:
        return f"{path} has no cell {top_name}"
    name = top_name or cell.name

    # a block placed in a top cell is checked where it lies, against everything else there
    top = cell
    trans = None
    if not cell.is_top():
        tops = layout.top_cells()
        if len(tops) != 1:
            return f"{path} holds {len(tops)} top cells, expected one"
        top = tops[0]
        found = placements(layout, cell, top)
        if len(found) != 1:
            return f"{top.name} holds {len(found)} instances of {name}, expected 1"
        trans = found[0]

    wells = region(layout, top, NWELL)
    ring = (region(layout, cell, TAP, trans) & region(layout, cell, PSDM, trans)) - wells
    devices = (region(layout, cell, DIFF, trans) + region(layout, cell, POLY, trans)) - ring
    if devices.is_empty():
        return f"{name} has no devices to guard"
    if ring.is_empty():
        return "no p+ tap in the block"

    # the ring is the p+ tap loop whose inside holds every device shape
    for polygon in ring.each():
        if polygon.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if not (devices - (hull - ring)).is_empty():
            continue
        contacts = region(layout, cell, LICON, trans) & db.Region(polygon)
        if contacts.is_empty():
            return "the p+ ring has no contacts"
        if top is not cell:
            foreign = (region(layout, top, DIFF, skip=cell) + region(layout, top, POLY, skip=cell)
                       + region(layout, top, NWELL, skip=cell))
            intruders = foreign & hull
            if not intruders.is_empty():
                where = intruders.bbox().to_dtype(layout.dbu)
                return (f"a device or well of {top.name} outside {name} lies inside or on the ring "
                        f"at ({where.left:.2f}, {where.bottom:.2f}; {where.right:.2f}, {where.top:.2f})")
        return None
    if all(polygon.holes() == 0 for polygon in ring.each()):
        return "the p+ tap forms no closed loop"
    return "no closed p+ loop holds every device of the block"


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: guard_ring.py GDS [CELL]", file=sys.stderr)
        return 2
    problem = check(arguments[0], arguments[1] if len(arguments) == 2 else None)
    if problem:
        print(f"guard ring: FAIL: {problem}")
        return 1
    print("guard ring: closed p+ ring around every device")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
