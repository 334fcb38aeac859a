# ----------------------------------------------------------------------------
# compensation_array.py  Hand-placed layout of the Cc and Rc trim array
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes, in step with cells/compensation_array.spice
# ----------------------------------------------------------------------------

# Each switch is a TG whose n and p halves share one finger count.
#               w_n    l_n   w_p    l_p   fingers
CC_SWITCH = [(1,     0.15, 2,     0.35, 1),     # bit 0
             (2,     0.15, 4,     0.35, 1),
             (4,     0.15, 8,     0.35, 1),
             (8,     0.15, 16,    0.35, 2),
             (16,    0.15, 32,    0.35, 4),
             (32,    0.15, 64,    0.35, 8)]     # bit 5
BYPASS    = [(144,   0.15, 288,   0.35, 32),    # Rc bit 0
             (72,    0.15, 144,   0.35, 16),
             (36,    0.15, 72,    0.35, 8),
             (18,    0.15, 36,    0.35, 4)]     # Rc bit 3
INVERTER  = (0.42,   0.15, 0.84,  0.15)
CAP_SIDE  = 5.48                                # cap_mim_m3_1, 60 fF
RES_W     = 5.73                                # res_high_po_5p73, the 100 Ohm unit
RES_L     = 0.51

# Cc units, top row first; D is the spare position, shorted to vg. The MSB
# takes one colour of the checkerboard, so every lower unit has the same MSB
# neighbours and the plate-to-plate coupling does not disturb the steps.
PLAN = """
4 5 3 5 2 5 4 5
5 1 5 4 5 4 5 3
4 5 3 5 4 5 4 5
5 3 5 0 5 4 5 2
2 5 4 5 D 5 3 5
5 4 5 4 5 3 5 4
3 5 4 5 4 5 1 5
5 4 5 2 5 3 5 4
"""

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
          "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
          "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
          "lvtn": (125, 44)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

PITCH_X, PITCH_Y = 7.24, 7.00       # the wider pitch makes room for the bottom-plate tab
ARRAY_X, ARRAY_Y = 1.0, 18.6        # lower left capm of the dummy ring
TRACK_SLOT = {5: 0, 3: 1, 1: 2, 0: 3, 2: 4, 4: 5}
RES_X, RES_Y = 74.0, 18.9           # lower left poly of the first Rc unit
RES_PITCH = 4.94

# switch row, heights above the vss rail
NBAR, PBAR = (1.0, 1.4), (15.95, 16.35)
NDIFF, PDIFF = 1.65, 15.7           # bottom of n fingers, top of p fingers
LBUS, UBUS = (3.2, 6.2), (9.0, 12.0)
NWELL_Y = 6.5
MAX_WN, MAX_WP = 4.5, 9.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("compensation_array")
index = {name: layout.layer(*pair) for name, pair in {**LAYERS, **{f"{k}.text": v for k, v in TEXT.items()}}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(round(min(x1, x2), 3), round(min(y1, y2), 3),
                                            round(max(x1, x2), 3), round(max(y1, y2), 3)))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(layer, text, x, y):
    top.shapes(index[f"{layer}.text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def grid(x1, x2, size, pitch):
    """Centres of as many cuts of size at pitch as fit in [x1, x2], centred."""
    count = int((x2 - x1 - size) / pitch + 1e-9) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    return [start + n * pitch for n in range(count)]


def via_stack(x, y, lowest, highest):
    """Vias from lowest metal up to highest at (x, y), two by two."""
    cuts = {"met1": ("via1", 0.15, 0.32), "met2": ("via2", 0.2, 0.4), "met3": ("via3", 0.2, 0.4)}
    metals = ["met1", "met2", "met3", "met4"]
    for metal in metals[metals.index(lowest):metals.index(highest)]:
        cut, size, pitch = cuts[metal]
        for dx in (-pitch / 2, pitch / 2):
            for dy in (-pitch / 2, pitch / 2):
                square(cut, x + dx, y + dy, size)
        square(metals[metals.index(metal) + 1], x, y, pitch + size + 0.2)
        square(metal, x, y, pitch + size + 0.2)


def contacts(x, y1, y2):
    """A column of diffusion contacts with li and mcons over them."""
    cuts = grid(y1 + 0.06, y2 - 0.06, 0.17, 0.34)
    for y in cuts:
        square("licon", x, y, 0.17)
    for y in grid(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36):
        square("mcon", x, y, 0.17)
    box("li", x - 0.085, cuts[0] - 0.165, x + 0.085, cuts[-1] + 0.165)


def poly_contact(x, y):
    box("poly", x - 0.165, y - 0.2, x + 0.165, y + 0.2)
    square("licon", x, y, 0.17)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    square("mcon", x, y, 0.17)


# ----------------------------------------------------------------------------
# Cc array: 8 x 8 units in a ring of dummies
# ----------------------------------------------------------------------------

rows = [line.split() for line in PLAN.strip().splitlines()]
bits = {(column + 1, 8 - row): rows[row][column] for row in range(8) for column in range(8)}
unit_count = [sum(1 for bit in bits.values() if bit == str(k)) for k in range(6)]
assert unit_count == [1, 2, 4, 8, 16, 32], unit_count


def capm_origin(column, row):
    return ARRAY_X + column * PITCH_X, ARRAY_Y + row * PITCH_Y


def track_x(column, bit):
    return capm_origin(column, 0)[0] + 0.95 + 0.85 * TRACK_SLOT[bit]


def mim_unit(column, row):
    """capm, the top plate's via3 field and met4."""
    x, y = capm_origin(column, row)
    box("capm", x, y, x + CAP_SIDE, y + CAP_SIDE)
    for vx in grid(x, x + CAP_SIDE, 0.2, 0.8):
        for vy in grid(y, y + CAP_SIDE, 0.2, 0.8):
            square("via3", vx, vy, 0.2)
    box("met4", x + 0.1, y + 0.1, x + CAP_SIDE - 0.1, y + CAP_SIDE - 0.1)


collector_y = {bit: ARRAY_Y + 0.5 + 0.85 * bit for bit in range(6)}
hop_y = ARRAY_Y + 5.7
track_top = {}
for (column, row), bit in bits.items():
    x, y = capm_origin(column, row)
    middle = y + CAP_SIDE / 2
    mim_unit(column, row)
    box("met3", x - 0.14, y - 0.14, x + CAP_SIDE + 0.14, y + CAP_SIDE + 0.14)
    box("met3", x - 0.41, middle - 0.25, x, middle + 0.25)
    if bit == "D":
        square("via3", x - 0.24, middle, 0.2)
        continue
    # bottom plate: tab via2 and via1 down to met1, li stub across to its track
    square("via2", x - 0.24, middle, 0.2)
    box("met2", x - 0.39, middle - 0.185, x + 0.45, middle + 0.185)
    square("via1", x + 0.225, middle, 0.15)
    box("met1", x + 0.09, middle - 0.165, x + 0.635, middle + 0.165)
    wired = int(bit)
    tx = track_x(column, wired) + 0.165
    square("mcon", x + 0.49, middle, 0.17)
    square("mcon", tx, middle, 0.17)
    box("li", x + 0.375, middle - 0.115, tx + 0.115, middle + 0.115)
    track_top[column, wired] = max(track_top.get((column, wired), 0), middle + 0.165)

# tracks in met1, then met2 to the collectors under the bottom dummy row
for (column, bit), y_top in track_top.items():
    x = track_x(column, bit)
    box("met1", x, hop_y - 0.165, x + 0.33, y_top)
    square("via1", x + 0.165, hop_y, 0.15)
    box("met2", x, collector_y[bit] - 0.165, x + 0.33, hop_y + 0.165)
    square("via1", x + 0.165, collector_y[bit], 0.15)

# vss met1 wherever two tracks or two collectors run side by side, tied to the left strap
slot_bit = {slot: bit for bit, slot in TRACK_SLOT.items()}
box("met1", 0.15, ARRAY_Y + 5.12, capm_origin(8, 0)[0] + 5.6, ARRAY_Y + 5.38)
square("via1", 0.4, ARRAY_Y + 5.25, 0.15)
for column in range(1, 9):
    for slot in range(5):
        pair = [(column, slot_bit[slot]), (column, slot_bit[slot + 1])]
        if all(key in track_top for key in pair):
            x = track_x(column, slot_bit[slot]) + 0.59
            box("met1", x - 0.1, ARRAY_Y + 5.2, x + 0.1, min(track_top[key] for key in pair))
for bit in range(5):
    y = collector_y[bit] + 0.425
    box("met1", 0.2, y - 0.1, capm_origin(8, 0)[0] + 5.6, y + 0.1)
    box("met1", 0.15, y - 0.165, 0.65, y + 0.165)
    square("via1", 0.4, y, 0.15)

# vg: met4 mesh over the active units, and a strap out through the top ring
for column in range(1, 9):
    for row in range(1, 9):
        x, y = capm_origin(column, row)
        if column < 8:
            box("met4", x + CAP_SIDE - 0.5, y + CAP_SIDE / 2 - 0.5, x + PITCH_X + 0.5, y + CAP_SIDE / 2 + 0.5)
        if row < 8:
            box("met4", x + CAP_SIDE / 2 - 0.5, y + CAP_SIDE - 0.5, x + CAP_SIDE / 2 + 0.5, y + PITCH_Y + 0.5)
strap_x = capm_origin(5, 0)[0] - (PITCH_X - CAP_SIDE) / 2
top_edge = capm_origin(0, 9)[1] + CAP_SIDE + 0.3
box("met4", strap_x - 0.3, capm_origin(0, 8)[1] + CAP_SIDE / 2, strap_x + 0.3, top_edge)
label("met4", "vg", strap_x, top_edge - 0.3)

# dummy ring: plates merged into one met3 frame, tops joined in met4, all on vss
ring = [(column, row) for column in range(10) for row in range(10) if column in (0, 9) or row in (0, 9)]
x0, y0 = capm_origin(0, 0)
x9, y9 = capm_origin(9, 9)
for band in ((x0, y0, x9 + CAP_SIDE, y0 + CAP_SIDE), (x0, y9, x9 + CAP_SIDE, y9 + CAP_SIDE),
             (x0, y0, x0 + CAP_SIDE, y9 + CAP_SIDE), (x9, y0, x9 + CAP_SIDE, y9 + CAP_SIDE)):
    box("met3", band[0] - 0.14, band[1] - 0.14, band[2] + 0.14, band[3] + 0.14)
for column, row in ring:
    mim_unit(column, row)
    x, y = capm_origin(column, row)
    if (column + 1, row) in ring and row in (0, 9) and not (row == 9 and column == 4):
        box("met4", x + CAP_SIDE - 0.5, y + CAP_SIDE / 2 - 0.5, x + PITCH_X + 0.5, y + CAP_SIDE / 2 + 0.5)
        square("via3", x + CAP_SIDE + (PITCH_X - CAP_SIDE) / 2, y + CAP_SIDE / 2, 0.2)
    if (column, row + 1) in ring and column in (0, 9):
        box("met4", x + CAP_SIDE / 2 - 0.5, y + CAP_SIDE - 0.5, x + CAP_SIDE / 2 + 0.5, y + PITCH_Y + 0.5)
        square("via3", x + CAP_SIDE / 2, y + CAP_SIDE + (PITCH_Y - CAP_SIDE) / 2, 0.2)

# ----------------------------------------------------------------------------
# Switch row: inverter and TG per bit, under the array
# ----------------------------------------------------------------------------

def inverter(xg, drives_pbar):
    """Code inverter at gate x; the input joins the n bar (Cc) or the p bar (bypass)."""
    wn, ln, wp, lp = INVERTER
    box("diff", xg - 0.645, NDIFF, xg + 0.645, NDIFF + wn)
    box("diff", xg - 0.645, PDIFF - wp, xg + 0.645, PDIFF)
    for x in (xg - 0.5, xg + 0.5):
        contacts(x, NDIFF, NDIFF + wn)
        contacts(x, PDIFF - wp, PDIFF)
    box("met1", xg - 0.645, 0.4, xg - 0.355, NDIFF + wn)
    box("met1", xg - 0.645, PDIFF - wp, xg - 0.355, 16.8)
    if drives_pbar:
        box("poly", xg - ln / 2, NBAR[0], xg + ln / 2, PDIFF + 0.13)
        poly_contact(xg, 1.2)
        pin_top = NBAR[1]
        poly_contact(xg + 0.5, 16.15)
        box("met1", xg + 0.355, NDIFF, xg + 0.645, PBAR[1])
    else:
        box("poly", xg - ln / 2, NDIFF - 0.13, xg + ln / 2, PBAR[1])
        poly_contact(xg, 2.6)
        pin_top = 2.8
        poly_contact(xg + 0.5, 1.2)
        box("met1", xg + 0.355, NBAR[0], xg + 0.645, PDIFF)
    box("met1", xg - 0.16, pin_top - 0.4, xg + 0.16, pin_top)
    square("via1", xg, pin_top - 0.2, 0.15)
    box("met2", xg - 0.15, 0, xg + 0.15, pin_top)


def switch(x0, size, lower, upper):
    """TG with nf + 1 met1 strips, alternately on the lower and upper met2 bus."""
    wn, ln, wp, lp, nf = size
    wn, wp = wn / nf, wp / nf
    assert wn <= MAX_WN and wp <= MAX_WP, size
    x_end = x0 + 0.64 * nf
    box("diff", x0 - 0.145, NDIFF, x_end + 0.145, NDIFF + wn)
    box("diff", x0 - 0.145, PDIFF - wp, x_end + 0.145, PDIFF)
    for finger in range(nf + 1):
        x = x0 + 0.64 * finger
        contacts(x, NDIFF, NDIFF + wn)
        contacts(x, PDIFF - wp, PDIFF)
        box("met1", x - 0.145, NDIFF, x + 0.145, PDIFF)
        bus = lower if finger % 2 == 0 else upper
        for y in grid(*bus, 0.15, 0.8):
            square("via1", x, y, 0.15)
    for finger in range(nf):
        x = x0 + 0.32 + 0.64 * finger
        box("poly", x - ln / 2, NBAR[0], x + ln / 2, NDIFF + wn + 0.13)
        box("poly", x - lp / 2, PDIFF - wp - 0.13, x + lp / 2, PBAR[1])
    box("lvtn", x0 + 0.32 - lp / 2 - 0.18, NDIFF - 0.18, x_end - 0.32 + lp / 2 + 0.18, PDIFF + 0.18)
    return x_end


def placed(cursor, size, bit):
    """Leftmost start at or after cursor whose upper bus reaches a track of this bit: (start, column)."""
    width = 1.06 + 0.64 * size[4] + 0.145 + 0.645
    for column in range(1, 9):
        x = track_x(column, bit)
        if x >= cursor:
            return max(cursor, x + 0.33 - width), column


def bus(net, level, left, right):
    old = buses.get(net, (level, left, right))
    buses[net] = (level, min(old[1], left), max(old[2], right))


buses, riser_column = {}, {}
cursor = row_start = 1.2
for bit, size in enumerate(CC_SWITCH):
    start, riser_column[bit] = placed(cursor, size, bit)
    riser = track_x(riser_column[bit], bit)
    xg = start + 0.645
    inverter(xg, drives_pbar=True)
    x_end = switch(xg + 1.06, size, LBUS, UBUS)
    box("poly", xg - 0.075, NBAR[0], x_end - 0.32 + 0.075, NBAR[1])
    box("poly", xg + 0.335, PBAR[0], x_end - 0.32 + 0.175, PBAR[1])
    box("met2", start, UBUS[0], x_end + 0.145, UBUS[1])
    bus("cnode", LBUS, start, x_end + 0.145)
    box("met2", riser, UBUS[1] - 0.5, riser + 0.33, collector_y[bit] + 0.165)
    square("via1", riser + 0.165, collector_y[bit], 0.15)
    label("met2", f"ccode{bit}", xg, 0.2)
    cursor = x_end + 0.145 + 0.27

# collectors, from the riser to every column that holds the bit
for bit, y in collector_y.items():
    xs = [track_x(column, bit) for column in range(1, 9) if (column, bit) in track_top or column == riser_column[bit]]
    box("met1", min(xs) - 0.1, y - 0.165, max(xs) + 0.43, y + 0.165)

# bypass chain: cnode | b3 | rc3 | b2 | rc2 | b1 | rc1 | b0 | drive
for bit, lower, upper in ((3, "cnode", "rc3"), (2, "rc2", "rc3"), (1, "rc2", "rc1"), (0, "drive", "rc1")):
    xg = cursor + 0.645
    inverter(xg, drives_pbar=False)
    x_end = switch(xg + 1.06, BYPASS[bit], LBUS, UBUS)
    box("poly", xg + 0.335, NBAR[0], x_end - 0.32 + 0.075, NBAR[1])
    box("poly", xg - 0.075, PBAR[0], x_end - 0.32 + 0.175, PBAR[1])
    bus(lower, LBUS, xg + 0.915, x_end + 0.145)
    bus(upper, UBUS, xg + 0.915, x_end + 0.145)
    label("met2", f"rcode{bit}", xg, 0.2)
    cursor = x_end + 0.145 + 0.27
row_end = cursor - 0.27
for level, left, right in buses.values():
    box("met2", left, level[0], right, level[1])

# wells, implants, taps and rails
box("nwell", row_start - 0.6, NWELL_Y, row_end + 0.6, 17.45)
box("nsdm", row_start - 0.5, NDIFF - 0.125, row_end + 0.5, NDIFF + MAX_WN + 0.125)
box("psdm", row_start - 0.5, PDIFF - MAX_WP - 0.125, row_end + 0.5, PDIFF + 0.125)
box("tap", 0.3, 0.15, row_end + 0.5, 0.65)
box("psdm", 0.175, 0.025, row_end + 0.625, 0.775)
box("tap", row_start - 0.3, 16.75, row_end + 0.3, 17.25)
box("nsdm", row_start - 0.425, 16.625, row_end + 0.425, 17.375)
for x in grid(0.3, row_end + 0.5, 0.17, 0.34):
    square("licon", x, 0.4, 0.17)
for x in grid(0.4, row_end + 0.4, 0.17, 0.36):
    square("mcon", x, 0.4, 0.17)
for x in grid(row_start - 0.3, row_end + 0.3, 0.17, 0.34):
    square("licon", x, 17.0, 0.17)
for x in grid(row_start - 0.2, row_end + 0.2, 0.17, 0.36):
    square("mcon", x, 17.0, 0.17)
box("li", 0.3, 0.23, row_end + 0.5, 0.57)
box("li", row_start - 0.3, 16.83, row_end + 0.3, 17.17)
box("met1", 0.1, 0.0, row_end + 0.5, 0.8)
box("met1", row_start - 0.3, 16.6, row_end + 0.3, 17.4)
label("met1", "vss", 0.4, 0.4)
label("met1", "vdd", row_start, 17.0)

# guard lines and ring to vss up the left edge
box("met2", 0.1, 0.1, 0.7, ARRAY_Y + 6.44)
square("via1", 0.4, 0.4, 0.15)
box("met2", 0.1, ARRAY_Y + 6.04, 2.5, ARRAY_Y + 6.44)
square("via2", 2.1, ARRAY_Y + 6.24, 0.2)

# ----------------------------------------------------------------------------
# Rc: two columns of res_high_po units in series, up then down
# ----------------------------------------------------------------------------

def resistor(x, y):
    body = y + 2.08
    box("poly", x, y, x + RES_W, body + RES_L + 2.08)
    box("polyres", x, body, x + RES_W, body + RES_L)
    for head in (body - 2.08, body + RES_L):
        for cx in grid(x, x + RES_W, 0.19, 0.71):
            box("licon", cx - 0.095, head + (0.08 if head < body else 0), cx + 0.095,
                head + (2.08 if head < body else 2.0))
        for cx in grid(x + 0.08, x + RES_W - 0.08, 0.17, 0.36):
            for cy in grid(head + 0.1, head + 1.98, 0.17, 0.36):
                square("mcon", cx, cy, 0.17)
    box("li", x, y, x + RES_W, body + 0.08)
    box("li", x, body + RES_L - 0.08, x + RES_W, body + RES_L + 2.08)
    box("met1", x + 0.02, y + 0.06, x + RES_W - 0.02, body + 0.025)
    box("met1", x + 0.02, body + RES_L - 0.025, x + RES_W - 0.02, body + RES_L + 2.02)


column_b = RES_X + RES_W + 0.5
positions = [(RES_X, p) for p in range(8)] + [(column_b, p) for p in range(7, 0, -1)]
for x, p in positions:
    resistor(x, RES_Y + p * RES_PITCH)
for x, p in positions:
    if (x, p + 1) in positions:
        box("met1", x + 0.02, RES_Y + p * RES_PITCH + 2.5, x + RES_W - 0.02, RES_Y + (p + 1) * RES_PITCH + 2.1)
y_turn = RES_Y + 7 * RES_PITCH
box("met1", RES_X + 1.0, y_turn + 2.8, column_b + 1.0, y_turn + 4.5)
height = RES_Y + 7 * RES_PITCH + 2 * 2.08 + RES_L
box("rpm", RES_X - 0.2, RES_Y - 0.2, column_b + RES_W + 0.2, height + 0.2)
box("psdm", RES_X - 0.11, RES_Y - 0.11, column_b + RES_W + 0.11, height + 0.11)
box("npc", RES_X - 0.095, RES_Y - 0.095, column_b + RES_W + 0.095, height + 0.095)

# substrate tap beside the second column, to the vss rail
tap_x = column_b + RES_W + 0.9
box("tap", tap_x - 0.205, RES_Y, tap_x + 0.205, height)
box("psdm", tap_x - 0.33, RES_Y - 0.125, tap_x + 0.33, height + 0.125)
contacts(tap_x, RES_Y, height)
box("met1", tap_x - 0.145, 0.0, tap_x + 0.145, height)
box("met1", row_end, 0.0, tap_x + 0.145, 0.8)

# taps of the segments down to the switch row: met4 over column A, met3 along the row
joints = {"drive": (RES_Y + 1.0, 0), "rc1": (RES_Y + RES_PITCH - 0.14, 1), "rc2": (RES_Y + 3 * RES_PITCH - 0.14, 2),
          "rc3": (RES_Y + 7 * RES_PITCH - 0.14, 3), "cnode": (RES_Y + RES_PITCH + 1.0, None)}
runs = {"cnode": (3.3, 4.0), "rc2": (4.35, 5.05), "drive": (5.4, 6.1), "rc3": (9.1, 9.8), "rc1": (10.15, 10.85)}
for name, (y_joint, slot) in joints.items():
    x = RES_X + 0.7 + 1.35 * slot if slot is not None else column_b + 1.0
    y_run = sum(runs[name]) / 2
    via_stack(x, y_joint, "met1", "met4")
    box("met4", x - 0.4, y_run - 0.35, x + 0.4, y_joint + 0.4)
    via_stack(x, y_run, "met3", "met4")
    target = min(x, buses[name][2] - 0.5)
    box("met3", min(x, target) - 0.4, runs[name][0], x + 0.4, runs[name][1])
    via_stack(target, y_run, "met2", "met3")
box("met4", RES_X + 0.3, 1.5, RES_X + 1.1, 6.1)
box("met4", RES_X + 0.3, 1.5, tap_x + 0.145, 2.3)
label("met4", "drive", tap_x, 1.9)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/compensation_array.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
print(f"{out}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
