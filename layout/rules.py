import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the kit (sg13g2.map)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_UM = 20.0
CIRCLE_POINTS = 256

# name, layer, rules as (wider than, run above, space, key suffix) in um
METALS = [
    ("metal1", (8, 0), [(0.3, 1.0, 0.22, ""), (10.0, 10.0, 0.6, "_10um")]),
    ("metal2", (10, 0), [(0.39, 1.0, 0.24, ""), (10.0, 10.0, 0.6, "_10um")]),
    ("metal3", (30, 0), [(0.39, 1.0, 0.24, ""), (10.0, 10.0, 0.6, "_10um")]),
    ("metal4", (50, 0), [(0.39, 1.0, 0.24, ""), (10.0, 10.0, 0.6, "_10um")]),
    ("metal5", (67, 0), [(0.39, 1.0, 0.24, ""), (10.0, 10.0, 0.6, "_10um")]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0, "")]),
]


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {cell_name}")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.B
def reach(ties, distance_dbu):
    # The circle's corners lie on the radius, so the reach is slightly short and the
    # distance found is never below the true one.
    circle = db.Polygon([db.Point(round(distance_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(distance_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle).merged()


def farthest(nplus, ties, dbu):
    """Largest distance from a point of nplus to the nearest tie, in um, by bisection."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > 0.002:
        middle = (low + high) / 2
        if (nplus - reach(ties, middle / dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell, failures):
    # N+ area outside a well is the kit's nact_fet: Activ without pSD or nSD:block, outside
    # NWell and PWell:block. A tie is the kit's ptap (Activ and pSD outside those wells) that
    # also holds a Cont, because npn13G2 draws an uncontacted p+ ring that ptap would count.
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    wells = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    psd = flat(layout, cell, PSD)
    nplus = (activ - psd - flat(layout, cell, NSD_BLOCK) - wells).merged()
    ties = (activ & psd) - wells
    ties = ties.interacting(flat(layout, cell, CONT)).merged()

    if nplus.is_empty():
        print("lu_b: no N+ area outside a well")
        failures.append("lu_b measured nothing")
        return
    if ties.is_empty():
        print(f"lu_b: no substrate tie for {nplus.count()} N+ areas")
        failures.append("lu_b")
        return

    worst = farthest(nplus, ties, dbu)
    violating = nplus.interacting(nplus - reach(ties, LU_B_UM / dbu)).count()
    print(f"lu_b_worst_um = {worst:.3f} (rule {LU_B_UM:g})")
    print(f"lu_b_violations = {violating}")
    if violating:
        failures.append("lu_b")


# WIDE-LINE SPACING
def wide_space(metal, wider, run, search, dbu):
    """Count of wide parts and the smallest space beside them in um, None if nothing within search."""
    half = round(wider / dbu / 2)
    wide = metal.sized(-half).sized(half)
    pairs = wide.edges().separation_check(metal.edges(), round(search / dbu),
                                          metrics=db.Metrics.Projection,
                                          min_projection=round(run / dbu) + 1)
    spaces = [pair.distance() * dbu for pair in pairs.each()]
    return wide.count(), min(spaces, default=None)


def spacing(layout, cell, failures):
    measured = False
    for name, layer, rules in METALS:
        metal = flat(layout, cell, layer)
        if metal.is_empty():
            print(f"{name}: no shapes")
            continue
        measured = True
        for wider, run, space, suffix in rules:
            key = f"wide_space_{name}{suffix}"
            count, worst = wide_space(metal, wider, run, 2 * space, layout.dbu)
            if not count:
                print(f"{key}: no line wider than {wider:g} um")
            elif worst is None:
                print(f"{key}: no space below {2 * space:g} um beside lines wider than "
                      f"{wider:g} um over a run above {run:g} um")
            else:
                print(f"{key}_worst_um = {worst:.3f} (rule {space:g})")
                if worst < space - 1e-9:
                    failures.append(key)
    if not measured:
        print("wide_space: no shapes on Metal1 to Metal5 or TopMetal2")
        failures.append("wide_space measured nothing")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.rules",
                                     description="LU.b and wide-line spacing of a flattened cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    failures = []
    latchup(layout, cell, failures)
    spacing(layout, cell, failures)
    print(f"rules = {'FAIL' if failures else 'PASS'}")
    if failures:
        print(f"rules: failed {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
