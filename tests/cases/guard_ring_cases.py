# Writes the GDS cases of tests/guard_rings.test: guard_ring_cases.py FOLDER LATCH_GDS
import os
import sys

import klayout.db as db

# the check's own layers, so that the cases are drawn on what it reads
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))
from guard_rings import DEEP_NWELL, DIFF, NSDM, NWELL, POLY, PSDM, TAP  # noqa: E402

# all lengths in nm, on the kit's 5 nm grid
GRID = 5
TAP_SPACE = 270
RING_WIDTH = 290
IMPLANT = 125
WELL_ENCLOSURE = 180

# hole of the standard ring, around a device at the origin
HOLE = (-1200, -1000, 1200, 1000)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))


# a gate of 150 by 600 at (x, y), with its source and drain and their implant
def device(layout, cell, kind, x=0, y=0):
    box(layout, cell, DIFF, x - 500, y - 300, x + 500, y + 300)
    box(layout, cell, POLY, x - 75, y - 430, x + 75, y + 430)
    implant = NSDM if kind == "n" else PSDM
    box(layout, cell, implant, x - 500 - IMPLANT, y - 300 - IMPLANT, x + 500 + IMPLANT, y + 300 + IMPLANT)


# tap ring around a hole, with an optional gap of the given width in the
# bottom side starting at x = -140; gap 0 leaves two pieces that abut
def ring(layout, cell, kind, hole=HOLE, gap=None, implant_gap=None, implant=None):
    x1, y1, x2, y2 = hole
    width = RING_WIDTH
    sides = [(x1 - width, y2, x2 + width, y2 + width), (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    if gap is None:
        sides.append((x1 - width, y1 - width, x2 + width, y1))
    else:
        sides.append((x1 - width, y1 - width, -140, y1))
        sides.append((-140 + gap, y1 - width, x2 + width, y1))
    for side in sides:
        box(layout, cell, TAP, *side)

    if implant is None:
        implant = PSDM if kind == "p" else NSDM
    outer = db.Region(db.Box(x1 - width - IMPLANT, y1 - width - IMPLANT, x2 + width + IMPLANT, y2 + width + IMPLANT))
    inner = db.Region(db.Box(x1 + IMPLANT, y1 + IMPLANT, x2 - IMPLANT, y2 - IMPLANT))
    shape = outer - inner
    if implant_gap is not None:
        shape -= db.Region(db.Box(-140, y1 - width - IMPLANT, -140 + implant_gap, y1 + IMPLANT))
    cell.shapes(layout.layer(*implant)).insert(shape)


def well_around_ring(layout, cell, hole=HOLE, left=None):
    x1, y1, x2, y2 = hole
    reach = RING_WIDTH + WELL_ENCLOSURE
    if left is None:
        left = x1 - reach
    box(layout, cell, NWELL, left, y1 - reach, x2 + reach, y2 + reach)


def write(layout, folder, name):
    layout.write(os.path.join(folder, name + ".gds"))


def single(folder, name, draw):
    layout = new_layout()
    cell = layout.create_cell(name)
    draw(layout, cell)
    write(layout, folder, name)


def nmos_cases(folder):
    single(folder, "nmos_closed", lambda l, c: (device(l, c, "n"), ring(l, c, "p")))
    single(folder, "nmos_abutted", lambda l, c: (device(l, c, "n"), ring(l, c, "p", gap=0)))
    single(folder, "nmos_gap_grid", lambda l, c: (device(l, c, "n"), ring(l, c, "p", gap=GRID)))
    single(folder, "nmos_gap_space", lambda l, c: (device(l, c, "n"), ring(l, c, "p", gap=TAP_SPACE + GRID)))
    single(folder, "nmos_no_ring", lambda l, c: device(l, c, "n"))
    single(folder, "nmos_implant_gap",
           lambda l, c: (device(l, c, "n"), ring(l, c, "p", implant_gap=TAP_SPACE + GRID)))
    single(folder, "nmos_ring_nsdm", lambda l, c: (device(l, c, "n"), ring(l, c, "p", implant=NSDM)))

    # gate on the hole's edge, then one grid step over the ring
    x1, y1, x2, y2 = HOLE
    single(folder, "nmos_gate_on_edge",
           lambda l, c: (device(l, c, "n"), ring(l, c, "p", hole=(x1, -300, x2, y2))))
    single(folder, "nmos_gate_over_ring",
           lambda l, c: (device(l, c, "n"), ring(l, c, "p", hole=(x1, -300 + GRID, x2, y2))))

    # two devices, each judged on its own, with the ring around either
    for name, ringed in (("nmos_left_ringed", -3000), ("nmos_right_ringed", 3000)):
        def draw(layout, cell, ringed=ringed):
            device(layout, cell, "n", -3000)
            device(layout, cell, "n", 3000)
            ring_cell = layout.create_cell("ring")
            ring(layout, ring_cell, "p")
            cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans(ringed, 0)))
        single(folder, name, draw)


def pmos_cases(folder):
    x1, y1, x2, y2 = HOLE
    single(folder, "pmos_closed",
           lambda l, c: (device(l, c, "p"), ring(l, c, "n"), well_around_ring(l, c)))
    single(folder, "pmos_no_ring",
           lambda l, c: (device(l, c, "p"), well_around_ring(l, c)))
    single(folder, "pmos_ring_outside_well",
           lambda l, c: (device(l, c, "p"), ring(l, c, "n"), box(l, c, NWELL, -800, -600, 800, 600)))

    # well edge across the ring's left side, then on its inner edge
    single(folder, "pmos_well_sliver",
           lambda l, c: (device(l, c, "p"), ring(l, c, "n"), well_around_ring(l, c, left=x1 - GRID)))
    single(folder, "pmos_well_short",
           lambda l, c: (device(l, c, "p"), ring(l, c, "n"), well_around_ring(l, c, left=x1)))

    # ring in a well of its own, touching the device's well or one grid step from it
    for name, space in (("pmos_wells_touch", 0), ("pmos_wells_apart", GRID)):
        def draw(layout, cell, space=space):
            device(layout, cell, "p")
            ring(layout, cell, "n")
            reach = RING_WIDTH + WELL_ENCLOSURE
            outer = db.Region(db.Box(x1 - reach, y1 - reach, x2 + reach, y2 + reach))
            inner = db.Region(db.Box(x1 + WELL_ENCLOSURE, y1 + WELL_ENCLOSURE,
                                     x2 - WELL_ENCLOSURE, y2 - WELL_ENCLOSURE))
            cell.shapes(layout.layer(*NWELL)).insert(outer - inner)
            inset = WELL_ENCLOSURE + space
            box(layout, cell, NWELL, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        single(folder, name, draw)


def other_cases(folder):
    single(folder, "no_device", lambda l, c: ring(l, c, "p"))
    single(folder, "straddle",
           lambda l, c: (device(l, c, "p"), ring(l, c, "n"), box(l, c, NWELL, -2000, -2000, 0, 2000)))
    single(folder, "deep_nwell",
           lambda l, c: (device(l, c, "n"), ring(l, c, "p"), box(l, c, DEEP_NWELL, 5000, 5000, 8000, 8000)))
    write(new_layout(), folder, "no_cell")

    # device and ring in cells of their own, placed rotated
    layout = new_layout()
    top = layout.create_cell("hierarchy")
    nmos = layout.create_cell("nmos")
    device(layout, nmos, "n")
    ring_cell = layout.create_cell("ring")
    ring(layout, ring_cell, "p")
    for child in (nmos, ring_cell):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, 10000, 5000)))
    write(layout, folder, "hierarchy")

    # two top cells, one without its ring
    layout = new_layout()
    good = layout.create_cell("good")
    device(layout, good, "n")
    ring(layout, good, "p")
    bad = layout.create_cell("bad")
    device(layout, bad, "n", 20000, 0)
    write(layout, folder, "two_tops")

    # garbled files
    with open(os.path.join(folder, "text.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    with open(os.path.join(folder, "nmos_closed.gds"), "rb") as handle:
        stream = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(stream[:len(stream) // 2])


def flat_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*layer)))


# the latch with a gap in its lowest p+ ring, and without its n+ rings
def latch_cases(folder, path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    tap = flat_region(layout, top, TAP)
    psdm = flat_region(layout, top, PSDM)
    nsdm = flat_region(layout, top, NSDM)
    nwell = flat_region(layout, top, NWELL)
    rings = [p for p in ((tap & psdm) - nwell).merged().each() if p.holes() > 0]
    lowest = min(rings, key=lambda polygon: polygon.bbox().bottom).bbox()
    middle = lowest.center().y
    slot = db.Box(lowest.left - GRID, middle - 140, lowest.left + RING_WIDTH + GRID, middle - 140 + TAP_SPACE + GRID)

    for name, cut in (("latch_gap", db.Region(slot)), ("latch_no_nring", tap & nsdm)):
        variant = db.Layout()
        variant.read(path)
        variant_top = variant.top_cell()
        index = variant.find_layer(*TAP)
        variant.clear_layer(index)
        variant_top.shapes(index).insert(tap - cut)
        write(variant, folder, name)


def main(arguments):
    if len(arguments) != 2:
        print("usage: guard_ring_cases.py FOLDER LATCH_GDS", file=sys.stderr)
        return 2
    folder, latch = arguments
    os.makedirs(folder, exist_ok=True)
    nmos_cases(folder)
    pmos_cases(folder)
    other_cases(folder)
    latch_cases(folder, latch)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
