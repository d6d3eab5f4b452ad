#!/usr/bin/env python3
# Writes build/layout/sar_cdac.gds, or the path given. Run with $PYTHON_EXE.

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
for folder in ("python", "python/pycell4klayout-api/source/python", "python/sg13g2_pycell_lib"):
    sys.path.insert(0, f"{KIT}/{folder}")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# GRID
# Per side (P left, N mirrored right) 17 columns by 16 rows in a ring of dummies. The S/H block is the
# inner 4 x 4 of rows 6 to 9, C5 to C8 take the inner four places of rows 5 and 10, CC the rest. Both
# S/H blocks border the driver channel between the sides, where every switched bottom has its pin.
UNIT = "3.2u"     # MIM side
PITCH_X = 5.0     # plates 0.6 um apart, TopMetal1 2.48 um apart
PITCH_Y = 8.4     # a 4.0 um channel between rows for the tracks
COLS, ROWS = 17, 16
JUMPER = 2.0      # Metal3 jumper pitch beside the channel, 0.2 um wide, 1.8 um apart
JUMPER_0 = 4.6    # first jumper from the inner MIM edge, clear of the TopMetal1 stubs
STRIP = 9.4       # inner MIM edge to the channel edge: the jumpers and the pins
FRAME = 2.0       # VSS frame width on Metal5 and TopMetal1
GAP_SH = 2.6      # extra gap beside the S/H block, for its TopMetal2 bar
# The drivers and samplers of both sides are placed in the channel later. Each side needs a lane of
# about 16 um (eight sar_shdrv, four Main drivers and the sampler switches in a column beside their pins,
# the sampler's boost cap_cmim about 10 um square) and the two lanes share 8 um of VREFP, VCM, VREFN,
# VDD and VSS rails between them.
CHANNEL_W = 40.0
GAP_MID = 2 * STRIP + CHANNEL_W + 3.2 - PITCH_X   # extra pitch between the sides

# GROUPS
SH_NETS = ["Ca1", "Ca2", "Ca3", "Ca4", "C1", "C2", "C3", "C4"]
MAIN_NETS = ["C5", "C6", "C7", "C8"]
# The 1-Cu capacitors take the column beside the channel. Ca1, C1, Ca2 and C2 take point-symmetric pairs
# of the 3 x 4 places beyond it, so the four share one centroid: Ca1 a corner pair and the middle pair,
# C1 the other corner pair and an edge pair, Ca2 and C2 one pair each. Each Main capacitor lies on one
# row, so its bottom needs no jumper past the S/H block: C5 fills row 5, C6 the middle pair of row 10
# with C8 beside the channel. C5 and C6 are centred on the S/H block across the columns, and their rows
# sit 2.5 rows below and above its centre.
SH_BLOCK = {6: "Ca1 C2 C1 C3", 7: "C1 Ca1 Ca2 Ca3", 8: "Ca2 Ca1 C1 Ca4", 9: "C1 C2 Ca1 C4"}
MAIN_BLOCK = {5: "C5 C5 C5 C5", 10: "C7 C6 C6 C8"}
# CHANNEL gives the channel (numbered by the row below it) that each row's units reach. ORDER lists the
# tracks of each channel from the bottom. Every track runs in to the driver channel. A net with tracks in
# more than one channel joins them on a Metal3 jumper beside the driver channel (JUMPERS, from the block
# out), and only its track in EXIT goes on to the pin. Only S/H nets need jumpers, within rows 6 to 9.
CHANNEL = {5: 4, 6: 6, 7: 7, 8: 7, 9: 8, 10: 10}
ORDER = {4: "C5", 6: "C3 C2 Ca1 C1", 7: "Ca2 Ca3 Ca4 C1 Ca1", 8: "C4 C1 Ca1 C2", 10: "C8 C6 C7"}
JUMPERS = ["Ca1", "C1", "C2"]
EXIT = {"Ca1": 7, "C1": 7, "C2": 6}

LAYERS = {"Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
TEXT = {"Metal2": (10, 25), "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


def leaves(net):
    """The channel whose track of a net goes on to its pin."""
    if net in EXIT:
        return EXIT[net]
    return next(c for c, order in ORDER.items() if net in order.split())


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
    return round(x, 3)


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
        if right and right[1] == bottom == "VSS" and g != COLS - 1:   # nothing crosses the channel
            box("Metal5", x + 3.7, y - 0.6, column_x(g + 1) - 0.5, y + 3.8)

    # Main plates joined by one strap over the outer column
    for g, side in ((0, "P"), (2 * COLS - 1, "N")):
        x = column_x(g)
        box("TopMetal1", x + 0.34, 0.34, x + 2.86, (ROWS - 1) * PITCH_Y + 2.86)
        label("TopMetal1", f"TM{side}", x + 1.6, (ROWS // 2) * PITCH_Y + 1.6)

    # S/H plates take a TopVia2 on every unit and TopMetal2 along each row, past the ends by as much as
    # over a neighbour, so that every S/H unit sees the same metal over its bottom plate. A bar joins the rows.
    for x, y, g, side, col, row, top_net, bottom in places:
        if top_net.startswith("TSH"):
            box("TopVia2", x + 1.15, y + 1.15, x + 2.05, y + 2.05)
    for side in "PN":
        rows = sorted(SH_BLOCK)
        outer, inner = (COLS - 4, COLS - 1) if side == "P" else (COLS + 3, COLS)
        if side == "P":
            left, right = column_x(outer) - 3.0, column_x(inner) + 3.2 + 4.0
            bar = left
        else:
            left, right = column_x(inner) - 4.0, column_x(outer) + 3.2 + 3.0
            bar = right - 2.0
        for row in rows:
            box("TopMetal2", left, row * PITCH_Y + 0.6, right, row * PITCH_Y + 2.6)
        # The units beside the channel have no S/H neighbour there. A TopMetal1 stub on the S/H plate,
        # where a neighbour's top plate would be, gives their bottoms the same fringe to the top plate as
        # the others have; without it the 1-Cu capacitors read 0.1 LSB light.
        stub = column_x(inner) + 5.0 if side == "P" else column_x(inner) - 3.8
        for row in rows:
            y = row * PITCH_Y
            box("TopMetal1", stub, y + 0.65, stub + 2.0, y + 2.55)
            box("TopVia2", stub + 0.55, y + 1.15, stub + 1.45, y + 2.05)
        box("TopMetal2", bar, rows[0] * PITCH_Y + 0.6, bar + 2.0, rows[-1] * PITCH_Y + 2.6)
        label("TopMetal2", f"TSH{side}", bar + 1.0, rows[1] * PITCH_Y + 1.6)

    # SHIELDS
    # The row channels between the S/H block and the Main rows carry no track. A VSS line on TopMetal1 in
    # each, from the CC column beside the S/H block to past its TopMetal2, halves the Main plate's
    # coupling to the S/H plate. It is tied down through one Metal5 tab to the CC bottom plates of that
    # column; a Metal5 line along the channel took nothing more off the S/H plate and added to the bottoms.
    for side in "PN":
        sign = 1 if side == "P" else -1
        outer, inner = (COLS - 4, COLS - 1) if side == "P" else (COLS + 3, COLS)
        tie = column_x(outer - sign) + 1.6
        end = (column_x(inner) + 3.2 + 5.0) if side == "P" else (column_x(inner) - 5.0)
        for channel, row in ((min(SH_BLOCK) - 1, min(SH_BLOCK) - 1), (max(SH_BLOCK), max(SH_BLOCK) + 1)):
            mid = channel * PITCH_Y + 5.8
            y_plate = row * PITCH_Y + (3.8 if row == channel else -0.6)
            box("Metal5", tie - 0.6, y_plate, tie + 0.6, mid + (0.6 if row == channel else -0.6))
            box("TopVia1", tie - 0.21, mid - 0.21, tie + 0.21, mid + 0.21)
            box("TopMetal1", tie - sign * 1.0, mid - 1.0, end, mid + 1.0)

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
    # A switched unit drops a Metal5 stub across the channel beside its row, onto the track of its net
    # there. Tracks run across their own 4-column block to the driver channel, Metal4 and Metal2 in
    # turn. A net with tracks in more than one channel joins them on its Metal3 jumper beside the block.
    def stub_x(row):
        """Stubs up and stubs down sit apart, for two rows that share a channel."""
        return 1.05 if CHANNEL[row] == row else 2.15

    tracks = {}   # side -> channel -> {net: [via x of each unit]}
    for x, y, g, side, col, row, top_net, bottom in places:
        if bottom != "VSS":
            tracks.setdefault(side, {}).setdefault(CHANNEL[row], {}).setdefault(bottom, []).append(x + stub_x(row))

    for side in "PN":
        sign = 1 if side == "P" else -1   # towards the driver channel
        inner = column_x(COLS - 1) + 3.2 if side == "P" else column_x(COLS)
        edge = inner + sign * STRIP       # the array's edge of the channel
        names = {f"BSH{side}{k}": net for k, net in enumerate(SH_NETS)}
        names.update({f"BM{side}{k}": net for k, net in enumerate(MAIN_NETS)})
        nets = {net: bottom for bottom, net in names.items()}
        where = {}   # net -> {track y: (outermost via x, metal)}
        for channel, order in ORDER.items():
            order = order.split()
            low, high = channel * PITCH_Y + 3.8, (channel + 1) * PITCH_Y - 0.6
            here = {names[b]: xs for b, xs in tracks[side].get(channel, {}).items()}
            step = round((high - low) / (len(order) + 1), 2)   # on the 5 nm grid
            for i, net in enumerate(order):
                yt = round(low + (i + 1) * step, 3)
                xs = here[net]
                far = min(xs) if side == "P" else max(xs)
                metal = "Metal4" if i % 2 == 0 else "Metal2"
                where.setdefault(net, {})[yt] = far, metal
                for xu in xs:
                    box("Via4", xu - 0.095, yt - 0.095, xu + 0.095, yt + 0.095)
                    if metal == "Metal2":
                        box("Metal4", xu - 0.2, yt - 0.2, xu + 0.2, yt + 0.2)
                        box("Via3", xu - 0.095, yt - 0.095, xu + 0.095, yt + 0.095)
                        box("Metal3", xu - 0.2, yt - 0.2, xu + 0.2, yt + 0.2)
                        box("Via2", xu - 0.095, yt - 0.095, xu + 0.095, yt + 0.095)
            # stubs cross the channel as far as its furthest track, so that every unit of a channel
            # carries the same Metal5
            for x, y, g, s, col, row, top_net, bottom in places:
                if s != side or bottom == "VSS" or CHANNEL[row] != channel:
                    continue
                xs = x + stub_x(row)
                if row == channel:
                    box("Metal5", xs - 0.15, y + 3.7, xs + 0.15, low + len(order) * step + 0.15)
                else:
                    box("Metal5", xs - 0.15, y - 0.5, xs + 0.15, low + step - 0.15)

        for net, ys in where.items():
            exit_y = next(yt for yt in ys if int(yt // PITCH_Y) == leaves(net))
            k = JUMPERS.index(net) if net in JUMPERS else None
            xj = inner + sign * (JUMPER_0 + JUMPER * k) if k is not None else None
            for yt, (far, metal) in ys.items():
                end = edge if yt == exit_y else xj + sign * 0.15
                box(metal, far - sign * 0.15, yt - 0.1, end, yt + 0.1)
                if k is not None:
                    via = "Via3" if metal == "Metal4" else "Via2"
                    box(via, xj - 0.095, yt - 0.095, xj + 0.095, yt + 0.095)
            if k is not None:
                box("Metal3", xj - 0.1, min(ys) - 0.15, xj + 0.1, max(ys) + 0.15)
            label(ys[exit_y][1], nets[net], edge - sign * 0.2, exit_y)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    size = top.dbbox()
    return f"{size.width():.1f} x {size.height():.1f} um"


if __name__ == "__main__":
    size = draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_cdac.gds")
    print(f"sar_cdac {size}, {len(grid())} units with dummies")
