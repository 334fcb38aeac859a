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
CC_SWITCH = [(2,     0.15, 4,     0.35, 1),     # bit 0
             (4,     0.15, 8,     0.35, 1),
             (8,     0.15, 16,    0.35, 2),
             (16,    0.15, 32,    0.35, 4),
             (32,    0.15, 64,    0.35, 8),
             (64,    0.15, 128,   0.35, 16)]    # bit 5
BYPASS    = [(60,    0.15, 480,   0.35, 30),    # Rc bit 0, drive side
             (30,    0.15, 240,   0.35, 15),    # Rc bit 1, drive side
             (10,    0.15, 80,    0.35, 10),    # Rc bit 2, vg side
             (5,     0.15, 40,    0.35, 5)]     # Rc bit 3, vg side
WELL_TIE  = (2,      0.35)                      # pfet_01v8_lvt in the bypass well
WELL_OFF  = (0.84,   0.15)                      # pfet_01v8 in a vdd well
INVERTER  = (0.42,   0.15, 0.84,  0.15)
CAP_SIDE  = 5.48                                # cap_mim_m3_1, 60 fF
RES_W     = 5.73                                # res_high_po_5p73, the 100 Ohm unit
RES_L     = 0.51

# Cc units, top row first; D is the spare position, shorted to ctop. The MSB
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
TRACK_SLOT = {5: 0, 3: 1, 1: 2, 0: 3, 2: 4, 4: 5}
RES_PITCH = 4.94
RES_X = 75.0                        # left poly of column A, vg side
VDD_X = 72.0                        # vdd riser beside the right ring column


class Row:
    """Heights of a switch row: n fingers up from ndiff, p fingers down from pdiff."""

    def __init__(self, base, max_wn, max_wp, lower, upper):
        self.base, self.max_wn, self.max_wp = base, max_wn, max_wp
        self.ndiff = base + 1.65
        self.nwell = self.ndiff + max_wn + 0.35
        self.pdiff = self.nwell + 0.2 + max_wp
        self.nbar = (base + 1.0, base + 1.4)
        self.pbar = (self.pdiff + 0.25, self.pdiff + 0.65)
        self.lbus = (base + lower[0], base + lower[1])
        self.ubus = (base + upper[0], base + upper[1])
        self.top = self.pdiff + 1.75


# switch rows below and above the array
DRIVE_ROW = Row(0.0, 4.0, 16.0, (2.0, 3.2), (8.6, 9.8))
ARRAY_X, ARRAY_Y = 1.0, DRIVE_ROW.top + 1.15      # lower left capm of the dummy ring
VG_ROW = Row(ARRAY_Y + 69.0, 1.0, 8.0, (4.0, 5.2), (7.6, 8.8))
RES_TOP = VG_ROW.base - 1.0         # top of the vg-side Rc columns
BYPASS_END = RES_X + RES_W + 5.87  # last finger of the bit 2 gate, over the vg end of Rc

COLUMN_B = RES_X + RES_W + 0.5
TAP_X = COLUMN_B + RES_W + 0.9      # substrate tap beside column B, vss down to the bottom rail

# rcode lines of the top row at its foot, then down the right edge
CODE_Y = {3: 2.3, 2: 2.85}
CODE_X = {3: TAP_X + 0.75, 2: TAP_X + 1.3}
CELL_RIGHT = CODE_X[2] + 0.17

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


def contacts(x, y1, y2, mcon=True):
    """A column of diffusion contacts with li, and mcons over them unless the net stays on li."""
    cuts = grid(y1 + 0.06, y2 - 0.06, 0.17, 0.34)
    for y in cuts:
        square("licon", x, y, 0.17)
    if mcon:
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

# ctop: met4 mesh over the active units
for column in range(1, 9):
    for row in range(1, 9):
        x, y = capm_origin(column, row)
        if column < 8:
            box("met4", x + CAP_SIDE - 0.5, y + CAP_SIDE / 2 - 0.5, x + PITCH_X + 0.5, y + CAP_SIDE / 2 + 0.5)
        if row < 8:
            box("met4", x + CAP_SIDE / 2 - 0.5, y + CAP_SIDE - 0.5, x + CAP_SIDE / 2 + 0.5, y + PITCH_Y + 0.5)

def ring_gap(column):
    return capm_origin(column + 1, 0)[0] - (PITCH_X - CAP_SIDE) / 2


# top row start: every bit takes 6.125 um before its gate and 2.275 um after it
bypass_x = BYPASS_END - 0.64 * (BYPASS[2][4] + BYPASS[3][4]) - 2 * 6.125 - 2.275
ctop_bus_x = bypass_x + 1.825 + 4.3 + 0.32 * BYPASS[3][4]
strap_column = min(range(1, 8), key=lambda column: abs(ring_gap(column) - ctop_bus_x))

# dummy ring: plates merged into one met3 frame, tops joined in met4, all on vss,
# open where ctop leaves through the top ring and through the right one
ring = [(column, row) for column in range(10) for row in range(10) if column in (0, 9) or row in (0, 9)]
x0, y0 = capm_origin(0, 0)
x9, y9 = capm_origin(9, 9)
for band in ((x0, y0, x9 + CAP_SIDE, y0 + CAP_SIDE), (x0, y9, x9 + CAP_SIDE, y9 + CAP_SIDE),
             (x0, y0, x0 + CAP_SIDE, y9 + CAP_SIDE), (x9, y0, x9 + CAP_SIDE, y9 + CAP_SIDE)):
    box("met3", band[0] - 0.14, band[1] - 0.14, band[2] + 0.14, band[3] + 0.14)
for column, row in ring:
    mim_unit(column, row)
    x, y = capm_origin(column, row)
    if (column + 1, row) in ring and row in (0, 9) and not (row == 9 and column == strap_column):
        box("met4", x + CAP_SIDE - 0.5, y + CAP_SIDE / 2 - 0.5, x + PITCH_X + 0.5, y + CAP_SIDE / 2 + 0.5)
        square("via3", x + CAP_SIDE + (PITCH_X - CAP_SIDE) / 2, y + CAP_SIDE / 2, 0.2)
    if (column, row + 1) in ring and column in (0, 9) and not (column == 9 and row == 8):
        box("met4", x + CAP_SIDE / 2 - 0.5, y + CAP_SIDE - 0.5, x + CAP_SIDE / 2 + 0.5, y + PITCH_Y + 0.5)
        square("via3", x + CAP_SIDE / 2, y + CAP_SIDE + (PITCH_Y - CAP_SIDE) / 2, 0.2)

# ----------------------------------------------------------------------------
# Switch rows: code inverters and TGs
# ----------------------------------------------------------------------------

def inverter(row, xg, drives_pbar):
    """Code inverter at gate x; the input joins the n bar (Cc) or the p bar (bypass). Returns the input's y."""
    wn, ln, wp, lp = INVERTER
    box("diff", xg - 0.645, row.ndiff, xg + 0.645, row.ndiff + wn)
    box("diff", xg - 0.645, row.pdiff - wp, xg + 0.645, row.pdiff)
    for x in (xg - 0.5, xg + 0.5):
        contacts(x, row.ndiff, row.ndiff + wn)
        contacts(x, row.pdiff - wp, row.pdiff)
    box("met1", xg - 0.645, row.base + 0.4, xg - 0.355, row.ndiff + wn)
    box("met1", xg - 0.645, row.pdiff - wp, xg - 0.355, row.pdiff + 1.1)
    if drives_pbar:
        box("poly", xg - ln / 2, row.nbar[0], xg + ln / 2, row.pdiff + 0.13)
        poly_contact(xg + 0.5, row.pbar[0] + 0.2)
        box("met1", xg + 0.355, row.ndiff, xg + 0.645, row.pbar[1])
        y_in = row.base + 1.2
    else:
        box("poly", xg - ln / 2, row.ndiff - 0.13, xg + ln / 2, row.pbar[1])
        poly_contact(xg + 0.5, row.base + 1.2)
        box("met1", xg + 0.355, row.nbar[0], xg + 0.645, row.pdiff)
        y_in = row.base + 3.3
    poly_contact(xg, y_in)
    return y_in


def switch(row, x0, size):
    """TG with nf + 1 met1 strips, alternately on the lower and upper met2 bus."""
    wn, ln, wp, lp, nf = size
    wn, wp = wn / nf, wp / nf
    assert wn <= row.max_wn and wp <= row.max_wp, size
    x_end = x0 + 0.64 * nf
    box("diff", x0 - 0.145, row.ndiff, x_end + 0.145, row.ndiff + wn)
    box("diff", x0 - 0.145, row.pdiff - wp, x_end + 0.145, row.pdiff)
    for finger in range(nf + 1):
        x = x0 + 0.64 * finger
        contacts(x, row.ndiff, row.ndiff + wn)
        contacts(x, row.pdiff - wp, row.pdiff)
        box("met1", x - 0.145, row.ndiff, x + 0.145, row.pdiff)
        for y in grid(*(row.lbus if finger % 2 == 0 else row.ubus), 0.15, 0.8):
            square("via1", x, y, 0.15)
    for finger in range(nf):
        x = x0 + 0.32 + 0.64 * finger
        box("poly", x - ln / 2, row.nbar[0], x + ln / 2, row.ndiff + wn + 0.13)
        box("poly", x - lp / 2, row.pdiff - wp - 0.13, x + lp / 2, row.pbar[1])
    box("lvtn", x0 + 0.32 - lp / 2 - 0.18, row.ndiff - 0.18, x_end - 0.32 + lp / 2 + 0.18, row.pdiff + 0.18)
    return x_end


def bus(net, level, left, right):
    old = buses.get(net, (level, left, right))
    buses[net] = (level, min(old[1], left), max(old[2], right))


def rails(row, left, right, vdd_taps):
    """vss tap and rail along the foot, vdd rail along the head with its taps."""
    base, head = row.base, row.pdiff + 1.3
    box("tap", left, base + 0.15, right, base + 0.65)
    box("psdm", left - 0.125, base + 0.025, right + 0.125, base + 0.775)
    for x in grid(left, right, 0.17, 0.34):
        square("licon", x, base + 0.4, 0.17)
    for x in grid(left + 0.1, right - 0.1, 0.17, 0.36):
        square("mcon", x, base + 0.4, 0.17)
    box("li", left, base + 0.23, right, base + 0.57)
    for tap_left, tap_right in vdd_taps:
        box("tap", tap_left, head - 0.25, tap_right, head + 0.25)
        box("nsdm", tap_left - 0.125, head - 0.375, tap_right + 0.125, head + 0.375)
        for x in grid(tap_left, tap_right, 0.17, 0.34):
            square("licon", x, head, 0.17)
        for x in grid(tap_left + 0.1, tap_right - 0.1, 0.17, 0.36):
            square("mcon", x, head, 0.17)
        box("li", tap_left, head - 0.17, tap_right, head + 0.17)


def placed(cursor, size, bit):
    """Leftmost start at or after cursor whose upper bus reaches a track of this bit: (start, column)."""
    width = 1.06 + 0.64 * size[4] + 0.145 + 0.645
    for column in range(1, 9):
        x = track_x(column, bit)
        if x >= cursor:
            return max(cursor, x + 0.33 - width), column


def well_tap(row, x, height):
    """n-tap of a bit well; the one at the far end keeps the widest gate within LU.3's 15 um."""
    box("tap", x - 0.205, row.pdiff - height, x + 0.205, row.pdiff)
    box("nsdm", x - 0.33, row.pdiff - height - 0.125, x + 0.33, row.pdiff + 0.125)
    contacts(x, row.pdiff - height, row.pdiff, mcon=False)
    well_taps.append((x, row.pdiff - height))


def bypass_gate(row, cursor, bit, nets, line_y, tap_height):
    """Inverter and well-off pfet in a vdd well, then the gate and its well tie in the bit's own well."""
    xg = cursor + 1.825
    lower, upper, tie = nets
    tie_level = row.lbus if tie == lower else row.ubus
    y_in = inverter(row, xg, drives_pbar=False)
    box("met1", xg - 0.16, line_y - 0.16, xg + 0.16, y_in + 0.165)
    square("via1", xg, line_y, 0.15)

    # well-off pfet beside the inverter's pfet, gate on the inverter output
    wp, lp = WELL_OFF
    box("diff", xg - 1.645, row.pdiff - wp, xg - 0.645, row.pdiff)
    contacts(xg - 1.5, row.pdiff - wp, row.pdiff, mcon=False)
    y_gate = row.pdiff - wp - 0.45
    box("poly", xg - 1.0 - lp / 2, y_gate, xg - 1.0 + lp / 2, row.pdiff + 0.13)
    poly_contact(xg - 1.0, y_gate)
    box("met1", xg - 1.16, y_gate - 0.165, xg + 0.645, y_gate + 0.165)
    box("nwell", xg - 1.825, row.pdiff - 1.6, xg + 0.825, row.top)
    vdd_taps.append((xg - 1.645, xg + 0.645))

    # n-tap and well tie in the bit's own well
    wt, lt = WELL_TIE
    ntap_x, drain_x, source_x = xg + 2.48, xg + 3.1, xg + 3.74
    well_tap(row, ntap_x, tap_height)
    box("diff", drain_x - 0.145, row.pdiff - wt, source_x + 0.145, row.pdiff)
    contacts(drain_x, row.pdiff - wt, row.pdiff, mcon=False)
    contacts(source_x, row.pdiff - wt, row.pdiff)
    box("poly", drain_x + 0.32 - lt / 2, row.pdiff - wt - 0.13, drain_x + 0.32 + lt / 2, row.pbar[1])
    box("met1", source_x - 0.145, tie_level[0], source_x + 0.145, row.pdiff)
    for y in grid(*tie_level, 0.15, 0.8):
        square("via1", source_x, y, 0.15)
    bus(tie, tie_level, source_x - 0.145, source_x + 0.145)
    well_y = row.pdiff - wt - 0.6
    box("li", xg - 1.585, well_y - 0.15, drain_x + 0.085, well_y + 0.15)
    for x in (xg - 1.5, ntap_x, drain_x):
        box("li", x - 0.085, well_y - 0.15, x + 0.085, row.pdiff - 0.5)

    # the gate, in the same well
    x_end = switch(row, xg + 4.3, BYPASS[bit])
    box("lvtn", drain_x + 0.32 - lt / 2 - 0.18, row.ndiff - 0.18, xg + 4.3, row.pdiff + 0.18)
    box("poly", xg + 0.335, row.nbar[0], x_end - 0.32 + 0.075, row.nbar[1])
    box("poly", xg - 0.075, row.pbar[0], x_end - 0.32 + 0.175, row.pbar[1])
    well_tap(row, x_end + 0.62, tap_height)
    box("nwell", xg + 2.095, row.nwell, x_end + 1.005, row.pdiff + 0.18)
    bus(lower, row.lbus, xg + 4.155, x_end + 0.145)
    bus(upper, row.ubus, xg + 4.155, x_end + 0.145)
    return xg, x_end


def implants(row, left, right, keep_out=()):
    """n and p select over the row, p open over the n-taps of the bit wells and both open over keep_out."""
    nsdm = db.Region(db.DBox(left, row.ndiff - 0.125, right, row.ndiff + row.max_wn + 0.125).to_itype(layout.dbu))
    psdm = db.Region(db.DBox(left, row.pdiff - row.max_wp - 0.125, right, row.pdiff + 0.125).to_itype(layout.dbu))
    for x, bottom in well_taps:
        psdm -= db.Region(db.DBox(x - 0.33, min(bottom - 1, row.pdiff - row.max_wp - 1), x + 0.33,
                                  row.pdiff + 1).to_itype(layout.dbu))
    for x1, x2 in keep_out:
        hole = db.Region(db.DBox(x1, row.base, x2, row.top).to_itype(layout.dbu))
        nsdm -= hole
        psdm -= hole
    # an opening drops the slivers left between the holes
    for region in (nsdm, psdm):
        region.size(-190).size(190)
    top.shapes(index["nsdm"]).insert(nsdm)
    top.shapes(index["psdm"]).insert(psdm)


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


def resistor_column(x, y, count):
    """count units in series, bottom to top; returns the top of the last unit."""
    for unit in range(count):
        resistor(x, y + unit * RES_PITCH)
        if unit:
            box("met1", x + 0.02, y + (unit - 1) * RES_PITCH + 2.5, x + RES_W - 0.02, y + unit * RES_PITCH + 2.1)
    return y + (count - 1) * RES_PITCH + 2 * 2.08 + RES_L


def resistor_implants(x1, y1, x2, y2):
    box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)




# ----------------------------------------------------------------------------
# Bottom row: Cc switches from cnode, then the drive-side Rc up to the drive pin
# ----------------------------------------------------------------------------

row = DRIVE_ROW
buses, riser_column = {}, {}
vdd_taps, well_taps = [], []
cursor = row_start = 1.2

# the order that packs every switch under a track of its own bit
for bit in (5, 3, 2, 1, 0, 4):
    size = CC_SWITCH[bit]
    start, riser_column[bit] = placed(cursor, size, bit)
    riser = track_x(riser_column[bit], bit)
    xg = start + 0.645
    y_in = inverter(row, xg, drives_pbar=True)
    box("met1", xg - 0.16, y_in - 0.2, xg + 0.16, y_in + 0.2)
    square("via1", xg, y_in, 0.15)
    box("met2", xg - 0.15, 0, xg + 0.15, y_in + 0.2)
    x_end = switch(row, xg + 1.06, size)
    box("poly", xg - 0.075, row.nbar[0], x_end - 0.32 + 0.075, row.nbar[1])
    box("poly", xg + 0.335, row.pbar[0], x_end - 0.32 + 0.175, row.pbar[1])
    box("met2", start, row.ubus[0], x_end + 0.145, row.ubus[1])
    bus("cnode", row.lbus, start, x_end + 0.145)
    box("met2", riser, row.ubus[1] - 0.5, riser + 0.33, collector_y[bit] + 0.165)
    square("via1", riser + 0.165, collector_y[bit], 0.15)
    label("met2", f"ccode{bit}", xg, 0.2)
    cursor = x_end + 0.145 + 0.27
cc_end = cursor - 0.27
box("nwell", row_start - 0.6, row.nwell, cc_end + 0.8, row.top)
vdd_taps.append((row_start - 0.3, cc_end + 0.3))

# collectors, from the riser to every column that holds the bit
for bit, y in collector_y.items():
    xs = [track_x(column, bit) for column in range(1, 9) if (column, bit) in track_top or column == riser_column[bit]]
    box("met1", min(xs) - 0.1, y - 0.165, max(xs) + 0.43, y + 0.165)

# The three drive-side Rc units stand in the row between the two gates with
# cnode at their foot, so cnode never leaves the bus of the Cc switches.
xg, gate_end = bypass_gate(row, cc_end + 0.8, 1, ("cnode", "rc1", "rc1"), row.base + 1.2, row.max_wp - 0.2)
rcode_pins = {1: xg}
res_x = gate_end + 2.005
res_y = row.base + 1.4
res_top = resistor_column(res_x, res_y, 3)
resistor_implants(res_x, res_y, res_x + RES_W, res_top)
xg, gate_end = bypass_gate(row, res_x + RES_W + 1.0, 0, ("drive", "rc1", "drive"), row.base + 1.2, row.max_wp - 0.2)
rcode_pins[0] = xg
row_end = gate_end + 1.005
for bit, x in rcode_pins.items():
    box("met2", x - 0.15, 0, x + 0.15, row.base + 1.4)
    label("met2", f"rcode{bit}", x, 0.2)

# Rc joints on the buses, drive by met3 from the top unit
lbus_y = sum(row.lbus) / 2
bus("cnode", row.lbus, res_x, res_x + 3.0)
for x in (res_x + 0.5, res_x + 1.3, res_x + 2.1):
    square("via1", x, lbus_y, 0.15)
    square("via1", x + 0.4, sum(row.ubus) / 2, 0.15)
bus("drive", row.lbus, res_x + 3.9, res_x + 5.0)
drive_tap = (res_x + 4.6, res_top - 1.04)
via_stack(*drive_tap, "met1", "met3")
via_stack(drive_tap[0], lbus_y, "met2", "met3")
box("met3", drive_tap[0] - 0.3, lbus_y, drive_tap[0] + 0.3, drive_tap[1])
for level, left, right in buses.values():
    box("met2", left, level[0], right, level[1])

implants(row, row_start - 0.5, row_end - 0.05, [(res_x - 0.9, res_x + RES_W + 0.9)])
rails(row, 0.3, row_end - 0.2, vdd_taps)
box("met1", 0.1, 0.0, TAP_X + 0.145, 0.8)
box("met1", row_start - 0.3, row.pdiff + 0.9, row_end, row.pdiff + 1.7)
label("met1", "vss", 0.4, 0.4)
label("met1", "vdd", row_start, row.pdiff + 1.3)
assert row_end + 0.3 < TAP_X - 0.145, row_end

# drive: up to met4 at the end of bit 0's bus, out to the right edge
drive_x = gate_end - 0.6
via_stack(drive_x, lbus_y, "met2", "met4")
box("met4", drive_x - 0.4, lbus_y - 0.4, CELL_RIGHT, lbus_y + 0.4)
label("met4", "drive", CELL_RIGHT - 0.4, lbus_y)

# guard lines and ring to vss up the left edge
box("met2", 0.1, 0.1, 0.7, ARRAY_Y + 6.44)
square("via1", 0.4, 0.4, 0.15)
box("met2", 0.1, ARRAY_Y + 6.04, 2.5, ARRAY_Y + 6.44)
square("via2", 2.1, ARRAY_Y + 6.24, 0.2)

# ----------------------------------------------------------------------------
# Top row: bit 3 at ctop, bit 2 at vg over the end of Rc
# ----------------------------------------------------------------------------

row = VG_ROW
buses, vdd_taps, well_taps = {}, [], []
cursor = bypass_x
for bit, nets in ((3, ("ctop", "rc3", "rc3")), (2, ("vg", "rc3", "vg"))):
    line_y = row.base + CODE_Y[bit]
    xg, gate_end = bypass_gate(row, cursor, bit, nets, line_y, WELL_TIE[0])

    # rcode in on met2 along the foot, down the right edge
    box("met2", xg - 0.2, line_y - 0.17, CODE_X[bit] + 0.17, line_y + 0.17)
    box("met2", CODE_X[bit] - 0.17, 0, CODE_X[bit] + 0.17, line_y + 0.17)
    label("met2", f"rcode{bit}", CODE_X[bit], 0.2)
    cursor = gate_end + 1.005 + 1.27
bypass_end = cursor - 1.27
assert abs(gate_end - BYPASS_END) < 1e-6, gate_end
for level, left, right in buses.values():
    box("met2", left, level[0], right, level[1])

implants(row, bypass_x + 0.05, bypass_end - 0.05)
rails(row, bypass_x + 0.3, bypass_end - 0.2, vdd_taps)
box("met1", bypass_x + 0.1, row.pdiff + 0.9, bypass_end, row.pdiff + 1.7)

# vdd from the bottom row's rail, met4 across the top row
box("met2", VDD_X - 0.3, DRIVE_ROW.pdiff + 0.9, VDD_X + 0.3, row.base + 1.7)
square("via1", VDD_X, DRIVE_ROW.pdiff + 1.3, 0.15)
via_stack(VDD_X, row.base + 1.3, "met2", "met4")
box("met4", VDD_X - 0.4, row.base + 1.3, VDD_X + 0.4, row.pdiff + 1.3)
via_stack(VDD_X, row.pdiff + 1.3, "met1", "met4")

# ctop: from the mesh through the top ring to bit 3's lower bus
strap_x = ring_gap(strap_column)
ctop_y = sum(row.lbus) / 2
assert ctop_bus_x + 1.0 < VDD_X - 0.4, ctop_bus_x
box("met4", strap_x - 0.3, capm_origin(0, 8)[1] + CAP_SIDE / 2, strap_x + 0.3, ctop_y + 0.3)
box("met4", min(strap_x, ctop_bus_x) - 0.3, ctop_y - 0.3, max(strap_x, ctop_bus_x) + 0.3, ctop_y + 0.3)
via_stack(ctop_bus_x, ctop_y, "met2", "met4")

# ----------------------------------------------------------------------------
# vg-side Rc: column A down from ctop, column B up through rc3 to vg
# ----------------------------------------------------------------------------

RES_Y = RES_TOP - 5 * RES_PITCH - 2 * 2.08 - RES_L
resistor_column(RES_X, RES_Y, 6)
resistor_column(COLUMN_B, RES_Y, 6)
box("met1", RES_X + 1.0, RES_Y + 0.2, COLUMN_B + 1.0, RES_Y + 1.9)
resistor_implants(RES_X, RES_Y, COLUMN_B + RES_W, RES_TOP)

# substrate tap beside column B, tied to both vss rails
box("tap", TAP_X - 0.205, RES_Y, TAP_X + 0.205, RES_TOP)
box("psdm", TAP_X - 0.33, RES_Y - 0.125, TAP_X + 0.33, RES_TOP + 0.125)
contacts(TAP_X, RES_Y, RES_TOP)
box("met1", TAP_X - 0.145, 0.0, TAP_X + 0.145, row.base + 0.8)
box("met1", bypass_x, row.base, TAP_X + 0.145, row.base + 0.8)

# ctop end: from the mesh's corner unit through the right ring
corner_x, corner_y = capm_origin(8, 8)
ctop_end = (RES_X + 0.6, RES_Y + 5 * RES_PITCH + 3.59)
gap_y = corner_y + CAP_SIDE + (PITCH_Y - CAP_SIDE) / 2
box("met4", corner_x + 4.5, corner_y + 4.9, corner_x + 5.1, gap_y + 0.3)
box("met4", corner_x + 4.5, gap_y - 0.3, ctop_end[0] + 0.4, gap_y + 0.3)
box("met4", ctop_end[0] - 0.4, gap_y - 0.3, ctop_end[0] + 0.4, ctop_end[1])
via_stack(*ctop_end, "met1", "met4")

# rc3 and vg up to the top row in met4
joints = {"rc3": (COLUMN_B + 1.0, RES_Y + RES_PITCH + 4.77), "vg": (COLUMN_B + 5.0, RES_Y + 5 * RES_PITCH + 3.59)}
for name, (x, y) in joints.items():
    level, left, right = buses[name]
    assert left + 0.4 < x < right - 0.4, name
    via_stack(x, y, "met1", "met4")
    box("met4", x - 0.4, y, x + 0.4, sum(level) / 2)
    via_stack(x, sum(level) / 2, "met2", "met4")
vg_x = joints["vg"][0]
box("met4", vg_x - 0.4, joints["vg"][1], vg_x + 0.4, row.top)
label("met4", "vg", vg_x, row.top - 0.3)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/compensation_array.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
print(f"{out}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
