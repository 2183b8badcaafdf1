# Checks that every MOS device of a GDS lies inside a closed guard ring of its own kind
import os
import sys

import klayout.db as db

# sky130 GDS layers (layer, datatype), as the kit's KLayout DRC deck
# (libs.tech/klayout/drc/sky130A_mr.drc) and Magic's GDS output read them
NWELL = (64, 20)
DEEP_NWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# first record of every GDS stream: length 6, HEADER, two-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise InputError(f"no GDS file {path}")
    with open(path, "rb") as handle:
        start = handle.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        raise InputError(f"{path} is not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        raise InputError(f"{path} holds no cell")
    return layout


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# each hole of a ring shape as a polygon of its own
def holes(ring):
    result = db.Region()
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            result.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return result


def closed_rings(ring):
    return sum(1 for polygon in ring.each() if polygon.holes() > 0)


def where(layout, polygon):
    centre = polygon.bbox().center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


def check_cell(layout, cell):
    layer = {name: shapes(layout, cell, value) for name, value in
             [("nwell", NWELL), ("deep_nwell", DEEP_NWELL), ("diff", DIFF), ("tap", TAP),
              ("poly", POLY), ("nsdm", NSDM), ("psdm", PSDM)]}
    nwell = layer["nwell"]
    failures = []
    devices = []

    def device_failure(gate, kind, problem):
        centre = gate.bbox().center()
        devices.append(((centre.y, centre.x), f"{cell.name}: {kind} at {where(layout, gate)} {problem}"))

    # A deep n-well isolates p-wells that would need rings of their own.
    if not layer["deep_nwell"].is_empty():
        failures.append(f"{cell.name}: deep n-well is drawn, which this check does not handle")

    # gates, sorted by well
    gates = (layer["poly"] & layer["diff"]).merged()
    if gates.is_empty():
        failures.append(f"{cell.name}: no device (poly over diff) to check")
    pmos = gates.inside(nwell)
    rest = gates.not_inside(nwell)
    nmos = rest.not_overlapping(nwell)
    for gate in rest.overlapping(nwell).each():
        device_failure(gate, "device", "straddles an n-well edge")

    # p+ ring in the substrate around NMOS
    p_ring = ((layer["tap"] & layer["psdm"]) - nwell).merged()
    for gate in nmos.not_inside(holes(p_ring)).each():
        device_failure(gate, "NMOS device", "is not inside a closed p+ tap ring")

    # n+ ring around PMOS, in the PMOS's own well
    n_rings = 0
    n_tap = layer["tap"] & layer["nsdm"]
    for well in nwell.each():
        well = db.Region(well)
        n_ring = (n_tap & well).merged()
        n_rings += closed_rings(n_ring)
        for gate in pmos.inside(well).not_inside(holes(n_ring)).each():
            device_failure(gate, "PMOS device", "is not inside a closed n+ tap ring in its n-well")

    # devices bottom up, then left to right
    failures += [text for _, text in sorted(devices)]
    print(f"{cell.name}: devices {nmos.count()} NMOS and {pmos.count()} PMOS, "
          f"closed rings {closed_rings(p_ring)} p+ and {n_rings} n+")
    for failure in failures:
        print(failure)
    return len(failures)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: guard_rings.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout = read_layout(arguments[0])
        if len(arguments) == 2:
            if not layout.has_cell(arguments[1]):
                raise InputError(f"no cell {arguments[1]} in {arguments[0]}")
            cells = [layout.cell(arguments[1])]
        else:
            cells = layout.top_cells()
    except InputError as error:
        print(f"guard rings: {error}", file=sys.stderr)
        return 2

    failures = sum(check_cell(layout, cell) for cell in cells)
    if failures:
        print(f"guard rings: FAIL, {failures} failures")
        return 1
    print("guard rings: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
