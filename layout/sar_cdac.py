#!/usr/bin/env python3
# Writes build/layout/sar_cdac.gds (or the path given); run with $PYTHON_EXE.

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
for folder in ("python", "python/pycell4klayout-api/source/python", "python/sg13g2_pycell_lib"):
    sys.path.insert(0, f"{KIT}/{folder}")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# GRID
# Per side (P left, N mirrored right) 17 columns by 16 rows in a ring of dummies. The S/H block is the
# inner 4 x 4 of rows 6 to 9, C5 to C8 take the inner four places of rows 5 and 10, CC the rest.
UNIT = "3.2u"     # MIM side
PITCH_X = 5.0     # plates 0.6 um apart, TopMetal1 2.48 um apart
PITCH_Y = 8.4     # a 4.0 um channel holds eight Metal4 tracks
COLS, ROWS = 17, 16
TRACK = 0.45      # Metal4 track pitch, 0.2 um wide
SLOTS = 4         # tracks for one row, on its half of the channel
JUMPER = 0.45     # Metal3 jumper pitch, 0.2 um wide
FRAME = 2.0       # VSS frame width on Metal5 and TopMetal1
GAP_SH = 2.6      # extra gap beside the S/H block, for its TopMetal2 ends and bar
GAP_MID = 4.6     # extra gap between the sides, for both TopMetal2 ends

# GROUPS
SH_NETS = ["Ca1", "Ca2", "Ca3", "Ca4", "C1", "C2", "C3", "C4"]
MAIN_NETS = ["C5", "C6", "C7", "C8"]
# Point-symmetric pairs of like places: the groups of four take the diagonals (a corner pair and a centre
# pair each), the others one pair of row ends or of row middles; end columns read low and middle rows high,
# so each group averages out.
SH_BLOCK = {6: "Ca1 C2 C3 C1", 7: "Ca2 Ca1 C1 Ca3", 8: "Ca4 C1 Ca1 Ca2", 9: "C1 C4 C2 Ca1"}
MAIN_BLOCK = {5: "C5 C6 C7 C5", 10: "C5 C8 C6 C5"}
STUB_UP = {6, 8, 10}   # these rows reach the channel above, the others the one below

LAYERS = {"Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
TEXT = {"Metal2": (10, 25), "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


def unit_nets(side, col, row):
    """Top and bottom net of one unit; col counts from the outer edge of its side."""
    if col < 0 or col >= COLS or row < 0 or row >= ROWS:
        return "VSS", "VSS"
    inner = col - (COLS - 4)
    if row in SH_BLOCK and inner >= 0:
        return f"TSH{side}", f"BSH{side}{SH_NETS.index(SH_BLOCK[row].split()[inner])}"
    if row in MAIN_BLOCK and inner >= 0:
        return f"TM{side}", f"BM{side}{MAIN_NETS.index(MAIN_BLOCK[row].split()[inner])}"
    return f"TM{side}", "VSS"


def column_x(g):
    """MIM corner of column g, counted from the P dummy column (-1) to the N one (2 COLS)."""
    x = g * PITCH_X
    x += GAP_SH * ((g >= COLS - 4) + (g >= COLS + 4)) + GAP_MID * (g >= COLS)
    return x


def grid():
    """Every position (x, y, g, side, col, row, top, bottom), dummies included."""
    places = []
    for g in range(-1, 2 * COLS + 1):
        side, col = ("P", g) if g < COLS else ("N", 2 * COLS - 1 - g)
        for row in range(-1, ROWS + 1):
            top, bottom = unit_nets(side, col, row)
            places.append((column_x(g), row * PITCH_Y, g, side, col, row, top, bottom))
    return places


def draw(out):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("sar_cdac")
    unit = layout.create_cell("cmim", "SG13_dev", {"w": UNIT, "l": UNIT})
    layer = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
    text = {name: layout.layer(*ld) for name, ld in TEXT.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(name, net, x, y):
        top.shapes(text[name]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    places = grid()
    at = {(g, row): (top_net, bottom) for x, y, g, side, col, row, top_net, bottom in places}

    # UNITS
    for x, y, *_ in places:
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))

    # TOP PLATES
    # Main plates join along each row on TopMetal1; CC and dummy bottoms join on Metal5.
    for x, y, g, side, col, row, top_net, bottom in places:
        right = at.get((g + 1, row))
        if right and right[0] == top_net and top_net.startswith("TM"):
            box("TopMetal1", x + 2.86, y + 0.34, column_x(g + 1) + 0.34, y + 2.86)
        if right and right[1] == bottom == "VSS":
            box("Metal5", x + 3.7, y - 0.6, column_x(g + 1) - 0.5, y + 3.8)

    # Main plates: one column strap over the outer column joins the rows
    for g, side in ((0, "P"), (2 * COLS - 1, "N")):
        x = column_x(g)
        box("TopMetal1", x + 0.34, 0.34, x + 2.86, (ROWS - 1) * PITCH_Y + 2.86)
        label("TopMetal1", f"TM{side}", x + 1.6, (ROWS // 2) * PITCH_Y + 1.6)

    # S/H plates: a TopVia2 on every unit and TopMetal2 along each row, past the ends by as much as over
    # a neighbour, so that every S/H unit sees the same metal over its bottom plate; a bar joins the rows
    for x, y, g, side, col, row, top_net, bottom in places:
        if top_net.startswith("TSH"):
            box("TopVia2", x + 1.15, y + 1.15, x + 2.05, y + 2.05)
    for side in "PN":
        rows = sorted(SH_BLOCK)
        outer, inner = (COLS - 4, COLS - 1) if side == "P" else (COLS + 3, COLS)
        if side == "P":
            left, right = column_x(outer) - 3.0, column_x(inner) + 3.2 + 2.2
            bar = left
        else:
            left, right = column_x(inner) - 2.2, column_x(outer) + 3.2 + 3.0
            bar = right - 2.0
        for row in rows:
            box("TopMetal2", left, row * PITCH_Y + 0.6, right, row * PITCH_Y + 2.6)
        box("TopMetal2", bar, rows[0] * PITCH_Y + 0.6, bar + 2.0, rows[-1] * PITCH_Y + 2.6)
        label("TopMetal2", f"TSH{side}", bar + 1.0, rows[1] * PITCH_Y + 1.6)

    # VSS FRAME
    x0, y0 = -PITCH_X - 0.6, -PITCH_Y - 0.6
    x1, y1 = column_x(2 * COLS) + 3.8, ROWS * PITCH_Y + 3.8
    for name, gap in (("Metal5", -0.05), ("TopMetal1", 0.1)):
        box(name, x0 - FRAME, y0 - FRAME, x0 - gap, y1 + FRAME)
        box(name, x1 + gap, y0 - FRAME, x1 + FRAME, y1 + FRAME)
        box(name, x0 - FRAME, y0 - FRAME, x1 + FRAME, y0 - gap)
        box(name, x0 - FRAME, y1 + gap, x1 + FRAME, y1 + FRAME)
    for x, y, g, side, col, row, top_net, bottom in places:
        via = None
        if col == -1 and row in (-1, ROWS):
            # corner: one piece out to both frame sides, which leaves no notch
            fx = x0 - 0.1 if side == "P" else x1 + 0.1
            fy = y0 - 0.1 if row == -1 else y1 + 0.1
            box("TopMetal1", fx, fy, x + 0.34 if side == "N" else x + 2.86, y + 2.86 if row == -1 else y + 0.34)
            via = (x0 - FRAME / 2 if side == "P" else x1 + FRAME / 2, y + 1.6)
        elif col == -1:
            box("TopMetal1", x0 - 0.1 if side == "P" else x1 + 0.1, y + 0.34, x + 1.6, y + 2.86)
            via = (x0 - FRAME / 2 if side == "P" else x1 + FRAME / 2, y + 1.6)
        elif row in (-1, ROWS):
            box("TopMetal1", x + 0.34, y0 - 0.1 if row == -1 else y1 + 0.1, x + 2.86, y + 1.6)
            via = (x + 1.6, y0 - FRAME / 2 if row == -1 else y1 + FRAME / 2)
        if via:
            box("TopVia1", via[0] - 0.21, via[1] - 0.21, via[0] + 0.21, via[1] + 0.21)
    label("Metal5", "VSS", x0 - FRAME / 2, y0 - FRAME / 2)

    # BOTTOM PLATES
    # A switched unit drops a Metal5 stub into the channel beside its row, onto a Metal4 track of its own
    # net; each row has four slots, nearest first. The tracks run out of the block to a Metal3 jumper of
    # their net beside it, and one Metal2 exit a net runs under the CC rows to the edge, where the port is.
    # Jumpers lie under Metal5 on VSS, clear of the S/H plates' TopMetal2.
    tracks = {}   # net -> {track y: via x of the unit furthest from the jumper}
    for x, y, g, side, col, row, top_net, bottom in places:
        if bottom == "VSS":
            continue
        names = (SH_BLOCK.get(row) or MAIN_BLOCK[row]).split()
        slot = list(dict.fromkeys(names)).index(names[col - (COLS - 4)])
        # every stub as long as the furthest slot's, so that each unit carries the same Metal5
        if row in STUB_UP:
            yt = y + 3.8 + 0.3 + slot * TRACK
            box("Metal5", x + 1.45, y + 3.7, x + 1.75, y + 3.8 + 0.3 + (SLOTS - 1) * TRACK + 0.15)
        else:
            yt = y - 0.6 - 0.3 - slot * TRACK
            box("Metal5", x + 1.45, y - 0.5, x + 1.75, y - 0.6 - 0.3 - (SLOTS - 1) * TRACK - 0.15)
        box("Via4", x + 1.505, yt - 0.095, x + 1.695, yt + 0.095)
        far = tracks.setdefault(bottom, {}).get(yt, x + 1.6)
        tracks[bottom][yt] = max(far, x + 1.6) if side == "P" else min(far, x + 1.6)

    rows = sorted(set(SH_BLOCK) | set(MAIN_BLOCK))
    exits = [row * PITCH_Y + dy for row in rows for dy in (0.6, 2.6)]
    for side in "PN":
        sign = 1 if side == "P" else -1   # towards the block from the jumpers
        edge = column_x(COLS - 4) if side == "P" else column_x(COLS + 3) + 3.2
        nets = sorted((n for n in tracks if n[-2] == side), key=lambda n: sum(tracks[n]) / len(tracks[n]))
        for k, (net, ye) in enumerate(zip(nets, exits)):
            xj = edge - sign * (1.3 + JUMPER * k)
            for yt, xu in tracks[net].items():
                box("Metal4", xj - sign * 0.15, yt - 0.1, xu + sign * 0.15, yt + 0.1)
                box("Via3", xj - 0.095, yt - 0.095, xj + 0.095, yt + 0.095)
            ys = list(tracks[net]) + [ye]
            box("Metal3", xj - 0.1, min(ys) - 0.15, xj + 0.1, max(ys) + 0.15)
            box("Via2", xj - 0.095, ye - 0.095, xj + 0.095, ye + 0.095)
            xe = x0 - FRAME - 1.0 if side == "P" else x1 + FRAME + 1.0
            box("Metal2", xe, ye - 0.15, xj + sign * 0.15, ye + 0.15)
            label("Metal2", net, xe + sign * 0.2, ye)
        # Metal5 on VSS over the jumpers, joined to the CC plates of the column beside the block
        beside = column_x(COLS - 5) - 0.6 if side == "P" else column_x(COLS + 4) + 3.8
        box("Metal5", beside, rows[0] * PITCH_Y - 0.6 - 4.0, edge - sign * 0.9, rows[-1] * PITCH_Y + 3.8 + 4.0)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    size = top.dbbox()
    return f"{size.width():.1f} x {size.height():.1f} um"


if __name__ == "__main__":
    size = draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_cdac.gds")
    print(f"sar_cdac {size}, {len(grid())} units with dummies")
