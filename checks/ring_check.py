# Closed guard ring check

import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    print("ring_check: the klayout Python module is missing, run the check with $PYTHON_EXE",
          file=sys.stderr)
    sys.exit(2)

USAGE = "usage: ring_check.py GDS CELL [CELL ...] [--top NAME]"

DIFF = (65, 20)
POLY = (66, 20)
CAPM = (89, 44)
TAP = (65, 44)
LI1 = (67, 20)
MET1 = (68, 20)

# Kit's diffusion to tap spacing, the least that hausmag::guard_ring draws
CLEARANCE_UM = 0.27

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def parse_arguments(arguments):
    positional = []
    top = None
    index = 0
    while index < len(arguments):
        word = arguments[index]
        if word == "--top":
            if index + 1 >= len(arguments):
                raise InputError("--top needs a cell name\n" + USAGE)
            top = arguments[index + 1]
            index += 2
            continue
        if word.startswith("-"):
            raise InputError(f"unknown option '{word}'\n" + USAGE)
        positional.append(word)
        index += 1
    if not positional:
        raise InputError("no GDS file given\n" + USAGE)
    if len(positional) == 1:
        raise InputError("no cell names given, so nothing would be checked\n" + USAGE)
    return positional[0], list(dict.fromkeys(positional[1:])), top


def read_layout(path):
    if not os.path.exists(path):
        raise InputError(f"GDS file '{path}' does not exist")
    if not os.path.isfile(path):
        raise InputError(f"GDS file '{path}' is not a file")
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise InputError(f"cannot read GDS file '{path}': {error.strerror}")
    if header != GDS_HEADER:
        raise InputError(f"'{path}' is not a GDS file: it does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read GDS file '{path}': {error}")
    return layout


def find_top(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"top cell '{name}' is not in the GDS")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise InputError(f"the GDS has no single top cell (top cells: {names}), name one with --top")
    return tops[0]


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# Find every placement of a cell under the top, as its transformation into the top
def placements(top, cell):
    found = []
    if cell.cell_index() == top.cell_index():
        found.append(db.ICplxTrans())
    walk = top.begin_instances_rec()
    while not walk.at_end():
        if walk.inst_cell().cell_index() == cell.cell_index():
            found.append(walk.trans() * walk.inst_trans())
        walk.next()
    found.sort(key=lambda trans: (trans.disp.x, trans.disp.y, str(trans)))
    return found


# Find the closed tap loops whose hole holds every content shape, innermost first
def enclosing_loops(tap, contents):
    loops = []
    partial = False
    for polygon in tap.each():
        for hole_index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(hole_index))))
            if (contents - hole).is_empty():
                loops.append((hole.area(), polygon))
            elif not (contents & hole).is_empty():
                partial = True
    loops.sort(key=lambda item: item[0])
    return [polygon for _, polygon in loops], partial


def point_to_edge(point, edge):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return math.hypot(point.x - edge.p1.x, point.y - edge.p1.y)
    t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2
    t = min(1.0, max(0.0, t))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


# Measure the least distance between two edge sets in database units. Diffusion lies
# inside the hole, so no edges cross and the least distance ends at a vertex.
def least_distance(edges, others):
    least = math.inf
    for edge in edges.each():
        for other in others.each():
            least = min(least,
                        point_to_edge(edge.p1, other), point_to_edge(edge.p2, other),
                        point_to_edge(other.p1, edge), point_to_edge(other.p2, edge))
    return least


def count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def where(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def judge(contents, diffusion, tap, li1, met1, dbu):
    if contents.is_empty():
        return False, "holds no diffusion, poly or MIM to enclose"
    loops, partial = enclosing_loops(tap, contents)
    if not loops:
        if partial:
            return False, "no closed tap loop holds all of it, a loop holds only part of it"
        return False, "no closed tap loop around it"

    # Judge the innermost loop, the one next to the devices
    loop = db.Region(loops[0])
    reasons = []
    for name, cover in (("li1", li1), ("met1", met1)):
        gaps = (loop - cover).merged()
        if not gaps.is_empty():
            reasons.append(f"{name} leaves the tap loop uncovered in {count(gaps.count(), 'place')}, "
                           f"the first at {where(next(gaps.each()).bbox(), dbu)}")
    if diffusion.is_empty():
        clearance = "no diffusion inside"
    else:
        distance = least_distance(diffusion.edges(), loop.edges())
        clearance = f"clearance {distance * dbu:.3f} um"
        if distance * dbu < CLEARANCE_UM - 1e-9:
            reasons.append(f"diffusion is {distance * dbu:.3f} um from the tap loop, below the "
                           f"kit's diffusion to tap spacing of {CLEARANCE_UM:.3f} um")
    if reasons:
        return False, "; ".join(reasons)
    return True, f"closed tap, li1 and met1 ring, {clearance}"


def run(arguments):
    path, names, top_name = parse_arguments(arguments)
    layout = read_layout(path)
    top = find_top(layout, top_name)
    cells = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"cell '{name}' is not in {path}")
        found = placements(top, cell)
        if not found:
            raise InputError(f"cell '{name}' has no placement under the top cell '{top.name}'")
        cells.append((cell, found))

    # Flatten the ring layers of the whole top once
    dbu = layout.dbu
    tap = layer_region(layout, top, TAP).merged(True, 0)
    li1 = layer_region(layout, top, LI1)
    met1 = layer_region(layout, top, MET1)

    # Judge each placement
    total = 0
    failed = 0
    for cell, found in cells:
        diffusion = layer_region(layout, cell, DIFF)
        contents = diffusion + layer_region(layout, cell, POLY) + layer_region(layout, cell, CAPM)
        for number, trans in enumerate(found, 1):
            passed, text = judge(contents.transformed(trans), diffusion.transformed(trans),
                                 tap, li1, met1, dbu)
            total += 1
            failed += not passed
            verdict = "PASS" if passed else "FAIL"
            print(f"{verdict} {cell.name} #{number} at ({trans.disp.x * dbu:.3f}, "
                  f"{trans.disp.y * dbu:.3f}): {text}")

    checked = f"{count(total, 'placement')} of {count(len(cells), 'cell')} under '{top.name}' in {path}"
    if failed:
        print(f"ring check FAIL: {failed} of {checked} failed")
        return 1
    print(f"ring check PASS: {checked}")
    return 0


def main(arguments):
    try:
        return run(arguments)
    except InputError as error:
        print(f"ring_check: {error}", file=sys.stderr)
    except Exception as error:
        # A crash must stop the check, never read as a pass
        print(f"ring_check: stopped by {type(error).__name__}: {error}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
