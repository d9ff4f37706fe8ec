# Guard ring check layouts

import os
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "capm": (89, 44),
          "tap": (65, 44), "li1": (67, 20), "met1": (68, 20)}
RING_LAYERS = ("tap", "li1", "met1")

# Diffusion of one device with its gate, the poly ending 0.13 um past the diffusion
UNIT_DIFF = (0, 0, 4, 2)
UNIT_POLY = (1.8, -0.13, 2.2, 2.13)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    indexes = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    return layout, indexes


def paint(layout, indexes, cell, layer, x1, y1, x2, y2):
    cell.shapes(indexes[layer]).insert(db.DBox(x1, y1, x2, y2))


def unit(layout, indexes, name="unit", boxes=(("diff", UNIT_DIFF), ("poly", UNIT_POLY))):
    cell = layout.create_cell(name)
    for layer, box in boxes:
        paint(layout, indexes, cell, layer, *box)
    return cell


# Draw a ring of tap, li1 and met1 around a box, as four overlapping sides.
# Spacing is one number or (left, bottom, right, top); a layer named in gaps
# leaves a 0.5 um cut in its top side.
def ring(layout, indexes, cell, box, spacing=0.3, width=0.5, gaps=(), kissing=False):
    left, bottom, right, top = spacing if isinstance(spacing, tuple) else (spacing,) * 4
    x1, y1, x2, y2 = box
    ix1, iy1, ix2, iy2 = x1 - left, y1 - bottom, x2 + right, y2 + top
    ox1, oy1, ox2, oy2 = ix1 - width, iy1 - width, ix2 + width, iy2 + width
    cut = (ix1 + ix2) / 2
    for layer in RING_LAYERS:
        if layer in gaps:
            tops = [(ox1, iy2, cut - 0.25, oy2), (cut + 0.25, iy2, ox2, oy2)]
        else:
            tops = [(ox1, iy2, ox2, oy2)]
        if kissing and layer == "tap":
            # Left side and bottom meet at one corner point only
            sides = [(ix1, oy1, ox2, iy1), (ox1, iy1, ix1, oy2)]
        else:
            sides = [(ox1, oy1, ox2, iy1), (ox1, iy1, ix1, iy2)]
        sides += [(ix2, iy1, ox2, iy2)] + tops
        for side in sides:
            paint(layout, indexes, cell, layer, *side)


def place(parent, child, x, y, rotation=0):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, False, x, y)))


def moved(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


# Place one unit at the origin inside a ring drawn in the top cell
def ringed_unit(spacing=0.3, gaps=(), kissing=False):
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    place(top, unit(layout, indexes), 0, 0)
    ring(layout, indexes, top, UNIT_DIFF, spacing, gaps=gaps, kissing=kissing)
    return layout


# Add a tooth to a ring 1 um out, reaching d um from the diffusion's corner on both axes
def tooth(d):
    layout = ringed_unit(1.0)
    indexes = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    top = layout.cell("top")
    for layer in RING_LAYERS:
        paint(layout, indexes, top, layer, 4 + d, 2 + d, 5, 3)
    return layout


def outside():
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    place(top, unit(layout, indexes), 0, 0)
    ring(layout, indexes, top, moved(UNIT_DIFF, 20, 0))
    return layout


# Add contents that a ring around the first device does not hold
def partial(extra):
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    cell = unit(layout, indexes, boxes=(("diff", UNIT_DIFF), ("poly", UNIT_POLY), extra))
    place(top, cell, 0, 0)
    ring(layout, indexes, top, UNIT_DIFF)
    return layout


def capacitor(extra=()):
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    cell = unit(layout, indexes, "mim", (("capm", (0, 0, 5, 5)),) + tuple(extra))
    place(top, cell, 0, 0)
    ring(layout, indexes, top, (0, 0, 5, 5), 1.0)
    return layout


def metal_only():
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    place(top, unit(layout, indexes, "wires", (("met1", (0, 0, 4, 2)),)), 0, 0)
    ring(layout, indexes, top, UNIT_DIFF)
    return layout


# Place two units, the ringed one first or last
def two_placements(ringed_first):
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    cell = unit(layout, indexes)
    ringed, bare = (0, 20) if ringed_first else (20, 0)
    for x in ((ringed, bare) if ringed_first else (bare, ringed)):
        place(top, cell, x, 0)
    ring(layout, indexes, top, moved(UNIT_DIFF, ringed, 0))
    return layout


# Draw ring and devices as subcells of the named cell, as hausmag::mirror does
def ring_in_cell():
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    block = layout.create_cell("ringed_unit")
    guard = layout.create_cell("ringed_unit_ring")
    ring(layout, indexes, guard, UNIT_DIFF)
    place(block, guard, 0, 0)
    place(block, unit(layout, indexes), 0, 0)
    place(top, block, 5, 5)
    return layout


# Draw the ring in the parent block, one level below the top
def ring_in_parent():
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    block = layout.create_cell("block")
    place(block, unit(layout, indexes), 0, 0)
    ring(layout, indexes, block, UNIT_DIFF)
    place(top, block, 10, 5)
    return layout


# Turn a unit by 90 degrees and ring its turned footprint
def rotated():
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    place(top, unit(layout, indexes), 30, 0, rotation=1)
    ring(layout, indexes, top, (28, 0, 30, 4))
    return layout


# Place an array of three units and ring those marked in ringed
def array(ringed=(True, True, True)):
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    cell = unit(layout, indexes)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(10, 0),
                                 db.DVector(0, 10), 3, 1))
    for index, has_ring in enumerate(ringed):
        if has_ring:
            ring(layout, indexes, top, moved(UNIT_DIFF, 10 * index, 0))
    return layout


def named_top():
    layout, indexes = new_layout()
    cell = unit(layout, indexes, "unit_top")
    ring(layout, indexes, cell, UNIT_DIFF)
    return layout


# Nest two rings, with met1 open on one of them
def nested(open_ring, inner_first):
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    place(top, unit(layout, indexes), 0, 0)
    rings = [("inner", 0.3), ("outer", 2.0)]
    if not inner_first:
        rings.reverse()
    for name, spacing in rings:
        gaps = ("met1",) if name == open_ring else ()
        ring(layout, indexes, top, UNIT_DIFF, spacing, gaps=gaps)
    return layout


def two_tops():
    layout, indexes = new_layout()
    top = layout.create_cell("top")
    place(top, unit(layout, indexes), 0, 0)
    ring(layout, indexes, top, UNIT_DIFF)
    unit(layout, indexes, "spare")
    return layout


CASES = {
    "closed": lambda: ringed_unit(),
    "tap_gap": lambda: ringed_unit(gaps=("tap",)),
    "li1_gap": lambda: ringed_unit(gaps=("li1",)),
    "met1_gap": lambda: ringed_unit(gaps=("met1",)),
    "corner_kiss": lambda: ringed_unit(kissing=True),
    "outside": outside,
    "partial_diff": lambda: partial(("diff", (10, 0, 14, 2))),
    "partial_poly": lambda: partial(("poly", (1.8, -2, 2.2, 0))),
    "capm_inside": lambda: capacitor(),
    "partial_capm": lambda: capacitor([("capm", (8, 0, 10, 5))]),
    "metal_only": metal_only,
    "clearance_0p27": lambda: ringed_unit(0.27),
    "clearance_0p26": lambda: ringed_unit(0.26),
    "left_0p26": lambda: ringed_unit((0.26, 0.4, 0.4, 0.4)),
    "right_0p26": lambda: ringed_unit((0.4, 0.4, 0.26, 0.4)),
    "left_touching": lambda: ringed_unit((0, 0.4, 0.4, 0.4)),
    "corner_0p283": lambda: tooth(0.2),
    "corner_0p255": lambda: tooth(0.18),
    "left_0p27": lambda: ringed_unit((0.27, 0.4, 0.35, 0.4)),
    "right_0p27": lambda: ringed_unit((0.35, 0.4, 0.27, 0.4)),
    "ringed_first": lambda: two_placements(True),
    "unringed_first": lambda: two_placements(False),
    "ring_in_cell": ring_in_cell,
    "ring_in_parent": ring_in_parent,
    "rotated": rotated,
    "array": lambda: array(),
    "array_last_bare": lambda: array((True, True, False)),
    "named_top": named_top,
    "nested_inner_open": lambda: nested("inner", True),
    "nested_inner_open_drawn_last": lambda: nested("inner", False),
    "nested_outer_open": lambda: nested("outer", True),
    "nested_outer_open_drawn_first": lambda: nested("outer", False),
    "two_tops": two_tops,
}


def main(arguments):
    if len(arguments) != 1:
        print("usage: ring_layouts.py OUTDIR", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for name, build in CASES.items():
        build().write(os.path.join(folder, name + ".gds"))
        print(f"wrote {name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
