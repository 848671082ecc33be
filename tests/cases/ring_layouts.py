import sys

import klayout.db as db

ACTIV = (1, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

# ring pieces as in mag/, in nm: 1 um steps of 0.4 um wide tap and metal
STEP = 1000
WIDTH = 400
SELECT_OVERLAP = 30
WELL_OVERLAP = 620

# the guarded cell and the inner edge of its ring, in steps
CORE = db.Box(0, 0, 3000, 3000)
INNER = (-1, -1, 4, 4)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def shapes(layout, cell, number):
    return cell.shapes(layout.layer(*number))


def core_cell(layout, name="core"):
    cell = layout.create_cell(name)
    shapes(layout, cell, ACTIV).insert(CORE)
    shapes(layout, cell, METAL1).insert(CORE)
    shapes(layout, cell, PSD).insert(CORE.enlarged(SELECT_OVERLAP))
    return cell


def tap(layout, cell, box, kind, metal=True, active=True):
    if active:
        shapes(layout, cell, ACTIV).insert(box)
    if metal:
        shapes(layout, cell, METAL1).insert(box)
    if kind == "psub":
        shapes(layout, cell, PSD).insert(box.enlarged(SELECT_OVERLAP))
    elif kind == "nwell":
        shapes(layout, cell, NWELL).insert(box.enlarged(WELL_OVERLAP))


def piece_cells(layout, kind):
    side = layout.cell(f"{kind}_side")
    if side is None:
        side = layout.create_cell(f"{kind}_side")
        tap(layout, side, db.Box(0, 0, STEP, WIDTH), kind)
        corner = layout.create_cell(f"{kind}_corner")
        tap(layout, corner, db.Box(0, 0, WIDTH, WIDTH), kind)
    return side, layout.cell(f"{kind}_corner")


def place(parent, cell, x, y, rotation=db.Trans.R0):
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, x, y)))


# a ring of abutting pieces whose inner edge is x1 y1 x2 y2 in steps, less
# the side pieces whose lower left corners are listed in missing
def ring(layout, parent, kind, inner=INNER, missing=(), corner=None):
    side, corner_cell = piece_cells(layout, kind)
    x1, y1, x2, y2 = (STEP * n for n in inner)
    for x in range(x1, x2, STEP):
        for y in (y1 - WIDTH, y2):
            if (x, y) not in missing:
                place(parent, side, x, y)
    for y in range(y1, y2, STEP):
        for x in (x1, x2 + WIDTH):
            if (x - WIDTH, y) not in missing:
                place(parent, side, x, y, db.Trans.R90)
    for x, y in ((x1 - WIDTH, y1 - WIDTH), (x2, y1 - WIDTH), (x1 - WIDTH, y2)):
        place(parent, corner_cell, x, y)

    # a corner given as (tap, metal) is drawn in parent as squares of those
    # sizes from its inner corner, which meet each side along their size
    if corner is None:
        place(parent, corner_cell, x2, y2)
    else:
        for size, metal in zip(corner, (False, True)):
            if size:
                tap(layout, parent, db.Box(x2, y2, x2 + size, y2 + size), kind, metal=metal, active=not metal)


def ringed_core(kind, **options):
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, core_cell(layout), 0, 0)
    ring(layout, top, kind, **options)
    return layout, top


# one bottom side piece drawn in top with a gap in the tap or the metal
def gapped_ring(kind, gap, tap_gap, metal_gap):
    x, y = 0, INNER[1] * STEP - WIDTH
    layout, top = ringed_core(kind, missing=[(x, y)])
    left = db.Box(x, y, x + 300, y + WIDTH)
    right = db.Box(x + 300 + gap, y, x + STEP, y + WIDTH)
    whole = db.Box(x, y, x + STEP, y + WIDTH)
    for box in (left, right):
        tap(layout, top, box, kind, metal=metal_gap, active=tap_gap)
    tap(layout, top, whole, kind, metal=not metal_gap, active=not tap_gap)
    return layout


def whole_psub():
    return ringed_core("psub")[0]


def whole_nwell():
    return ringed_core("nwell")[0]


def open_side():
    return ringed_core("psub", missing=[(1000, 4000)])[0]


def tap_gap_under():
    return gapped_ring("psub", 390, tap_gap=True, metal_gap=False)


def tap_gap_over():
    return gapped_ring("psub", 410, tap_gap=True, metal_gap=False)


def metal_gap_under():
    return gapped_ring("psub", 390, tap_gap=False, metal_gap=True)


def metal_gap_over():
    return gapped_ring("psub", 410, tap_gap=False, metal_gap=True)


def ring_beside():
    return ringed_core("psub", inner=(5, -1, 10, 4))[0]


# active and metal with neither select nor well
def bare_ring():
    return ringed_core("bare")[0]


# p+ tap in the well is no well tap
def nwell_under_psd():
    layout, top = ringed_core("nwell")
    shapes(layout, top, PSD).insert(top.bbox().enlarged(SELECT_OVERLAP))
    return layout


def two_loops():
    layout, top = ringed_core("psub")
    ring(layout, top, "psub", inner=(-3, -3, 6, 6))
    return layout


# an n core in a psub ring below a p core in an nwell ring, as in tg
def two_rings(broken=None):
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, core_cell(layout, "core_n"), 0, 0)
    place(top, core_cell(layout, "core_p"), 0, 10000)
    ring(layout, top, "psub", missing=[(1000, -1400)] if broken == "psub" else [])
    ring(layout, top, "nwell", inner=(-1, 9, 4, 14), missing=[(1000, 14000)] if broken == "nwell" else [])
    return layout


def two_rings_whole():
    return two_rings()


def two_rings_broken_psub():
    return two_rings("psub")


def two_rings_broken_nwell():
    return two_rings("nwell")


# a corner without tap leaves its two sides touching at a point, which merges
# them into one polygon
def corner_without_tap_psub():
    return ringed_core("psub", corner=(0, WIDTH))[0]


def corner_without_tap_nwell():
    return ringed_core("nwell", corner=(0, WIDTH))[0]


# the sides of a drawn corner meet it along exactly the width, or one
# database unit less
def corner_drawn_full():
    return ringed_core("psub", corner=(WIDTH, WIDTH))[0]


def corner_tap_short():
    return ringed_core("psub", corner=(WIDTH - 1, WIDTH))[0]


def corner_metal_short():
    return ringed_core("psub", corner=(WIDTH, WIDTH - 1))[0]


def core_unplaced():
    layout, top = ringed_core("psub")
    core_cell(layout, "spare")
    return layout


CASES = {
    function.__name__: function
    for function in (
        whole_psub, whole_nwell, open_side, tap_gap_under, tap_gap_over, metal_gap_under, metal_gap_over,
        ring_beside, bare_ring, nwell_under_psd, two_loops, core_unplaced,
        two_rings_whole, two_rings_broken_psub, two_rings_broken_nwell,
        corner_without_tap_psub, corner_without_tap_nwell, corner_drawn_full, corner_tap_short, corner_metal_short,
    )
}


def write(case, path):
    CASES[case]().write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: ring_layouts.py CASE GDS, CASE one of {' '.join(sorted(CASES))}")
    write(*sys.argv[1:])
