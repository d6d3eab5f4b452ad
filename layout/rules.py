#!/usr/bin/env python3
# rules.py GDS prints one figure per rule. It exits 1 on a violation and 2 when the GDS can't be read.

import sys

import klayout.db as db

# LU.B
# N+ is Activ not under pSD, or under nSD. A substrate tie is Activ under pSD, outside an n-well, with a
# contact. Ties grow by 20 um (KLayout's sizing, octagonal corners), and N+ left over is a violation. The
# worst distance is found by halving, to 0.05 um.
NWELL, ACTIV, NSD, PSD, CONT = (31, 0), (1, 0), (7, 0), (14, 0), (6, 0)
LU_B_UM = 20.0

# WIDE-METAL SPACING
# A space check with projection metrics, kept where the parallel run is over the rule's and one edge lies
# on a part of a line wider than the rule's width (the metal opened by just over half that width).
# (name, layer, wider than, parallel run over, min space), in um
WIDE_RULES = [("M1.e", (8, 0), 0.3, 1.0, 0.22)]
for _n, _ld in (("M2", (10, 0)), ("M3", (30, 0)), ("M4", (50, 0)), ("M5", (67, 0))):
    WIDE_RULES.append((f"{_n}.e", _ld, 0.39, 1.0, 0.24))
for _n, _ld in (("M1", (8, 0)), ("M2", (10, 0)), ("M3", (30, 0)), ("M4", (50, 0)), ("M5", (67, 0))):
    WIDE_RULES.append((f"{_n}.f", _ld, 10.0, 10.0, 0.6))
WIDE_RULES.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0))


class ReadError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:   # klayout raises RuntimeError on a missing or garbled file
        raise ReadError(f"can't read {path}: {err}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReadError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, ld):
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    reg = db.Region(top.begin_shapes_rec(index))
    reg.merge()
    return reg


def lu_b(layout, top):
    """(N+ area outside n-wells in um2, worst distance to a tie in um or None, violating parts)."""
    um = 1.0 / layout.dbu
    nwell, activ = region(layout, top, NWELL), region(layout, top, ACTIV)
    nsd, psd, cont = region(layout, top, NSD), region(layout, top, PSD), region(layout, top, CONT)
    nplus = ((activ - psd) + (activ & nsd)) - nwell
    nplus.merge()
    area = nplus.area() / um ** 2
    if nplus.is_empty():
        return 0.0, None, 0
    ties = ((activ & psd) - nsd - nwell).interacting(cont)
    if ties.is_empty():
        return area, float("inf"), nplus.count()
    left = nplus - ties.sized(round(LU_B_UM * um))
    low, high = 0.0, LU_B_UM if left.is_empty() else 1000.0
    if not (nplus - ties.sized(round(high * um))).is_empty():
        return area, float("inf"), left.count()
    while high - low > 0.05:
        mid = (low + high) / 2
        if (nplus - ties.sized(round(mid * um))).is_empty():
            high = mid
        else:
            low = mid
    return area, high, left.count()


def wide_space(layout, top, ld, wider, run, space):
    """(violations, least space found among qualifying pairs in um or None)."""
    um = 1.0 / layout.dbu
    metal = region(layout, top, ld)
    if metal.is_empty():
        return 0, None
    half = int(wider * um) // 2 + 1
    wide_edges = (metal.sized(-half).sized(half) & metal).edges()
    pairs = metal.space_check(round(space * um), False, db.Metrics.Projection, None,
                              round(run * um) + 1, None)
    count, least = 0, None
    for pair in pairs.each():
        on_wide = any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second))
        if on_wide:
            count += 1
            least = pair.distance() / um if least is None else min(least, pair.distance() / um)
    return count, least


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py GDS", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1])
    except ReadError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    failed = False

    area, worst, left = lu_b(layout, top)
    print(f"lu_b_nplus_um2 = {area:.3f}")
    if worst is None:
        print("LU.b: this layout has no N+ area outside an n-well, so no part needs a substrate tie")
    else:
        print(f"lu_b_worst_um = {worst:.2f}" if worst != float("inf") else "lu_b_worst_um = inf")
        print(f"lu_b_violations = {left}")
        failed |= left > 0

    for name, ld, wider, run, space in WIDE_RULES:
        count, least = wide_space(layout, top, ld, wider, run, space)
        key = name.replace(".", "_").lower()
        print(f"{key}_violations = {count}" + (f"  (least space {least:.3f} um)" if least is not None else ""))
        failed |= count > 0

    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
