# ------------------------------------------------------------------------------
# phase_buf.py  layout of the track and latch clock buffer
# ------------------------------------------------------------------------------

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("phase_buf")

LAYERS = {
    "Activ":   (1, 0),  "GatPoly": (5, 0),   "Cont":   (6, 0),
    "Metal1":  (8, 0),  "Via1":    (19, 0),  "Metal2": (10, 0),
    "Via2":    (29, 0), "Metal3":  (30, 0),  "Via3":   (49, 0),
    "Metal4":  (50, 0), "Via4":    (66, 0),  "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# Smallest same-layer gap between two nets, for the self-check at the end
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21,
         "Metal5": 0.21, "TopMetal1": 1.64}

drawn = []

WIRE = 0.3
PAD = 0.39
CUT = 0.19


def rect(name, x1, y1, x2, y2, net=None):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(box)
    if name in SPACE:
        drawn.append((name, net, box))


def owned(name, x1, y1, x2, y2, net):
    """Record metal that a PCell draws, so that the self-check sees it."""
    drawn.append((name, net, db.DBox(x1, y1, x2, y2)))


def square(name, x, y, size, net=None):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def stack(net, x, y, low, high):
    """Vias and landing pads from metal number low up to metal number high."""
    for level in range(low, high + 1):
        square(METALS[level - 1], x, y, PAD, net)
    for level in range(low, high):
        square(CUTS[level - 1], x, y, CUT)


def h3(net, x1, x2, y, width=WIRE):
    rect("Metal3", x1, y - width / 2, x2, y + width / 2, net)


def v4(net, x, y1, y2, width=WIRE):
    rect("Metal4", x - width / 2, y1, x + width / 2, y2, net)


def turn(net, x, y):
    stack(net, x, y, 3, 4)


def place(pcell, params, x, y, rotation=0, flipped=False):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if flipped:
        where = db.DTrans(db.DTrans.M90, db.DVector(x, y))
    else:
        where = db.DTrans(rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), where))
    return cell


def pin(name, net, x1, y1, x2, y2):
    rect(name + ".pin", x1, y1, x2, y2)
    rect(name, x1, y1, x2, y2, net)
    spec = LAYERS[name + ".pin"]
    top.shapes(layout.layer(*spec)).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# ==============================================================================
# Floor plan
# ==============================================================================
# Track path on the left half, latch path on the right, each mirrored about
# its own axis. Rows of HBT pairs run from the input pairs at the top down to
# the followers, over the pull-down resistors and the tail transistors.

WIDTH = 30.8
HEIGHT = 63.4
COLUMN = [4.75, 11.85, 18.95, 26.05]
ROW = {1: 46.3, 2: 38.8, 3: 31.3, 4: 23.8, 5: 16.3}
AXIS_TRACK = 8.3
AXIS_LATCH = 22.5

# terminal offsets of an npn13G2 stack
C_LIFT = 1.8
B_DROP = -1.9

# ==============================================================================
# HBTs
# ==============================================================================

HBT = {
    # row 1: A pair and the C pair
    (1, 0): ("Qa1", "an1", "ap", "ea"),
    (1, 1): ("Qa2", "ap1", "an", "ea"),
    (1, 2): ("Qc1", "sn", "cp", "ec1"),
    (1, 3): ("Qc2", "sp", "cn", "ec2"),
    # row 2: upper AND pair and the D pair
    (2, 0): ("Qu1", "xn", "ap1", "eu"),
    (2, 1): ("Qu2", "xp", "an1", "eu"),
    (2, 2): ("Qd1", "sn", "dp", "ed1"),
    (2, 3): ("Qd2", "sp", "dn", "ed2"),
    # row 3: lower AND pair and the limiter pair
    (3, 0): ("Ql1", "eu", "bp", "el"),
    (3, 1): ("Ql2", "xp", "bn", "el"),
    (3, 2): ("Qm2", "yp", "sn", "em"),
    (3, 3): ("Qm1", "yn", "sp", "em"),
    # row 4: cascodes
    (4, 0): ("Qtcn", "tn", "cb", "xn"),
    (4, 1): ("Qtcp", "tp", "cb", "xp"),
    (4, 2): ("Qmcp", "lp", "cb", "yp"),
    (4, 3): ("Qmcn", "ln", "cb", "yn"),
    # row 5: output followers
    (5, 0): ("Qtn", "ce", "tn", "trkn"),
    (5, 1): ("Qtp", "ce", "tp", "trkp"),
    (5, 2): ("Qlp", "ce", "lp", "latp"),
    (5, 3): ("Qln", "ce", "ln", "latn"),
}

for (row, column), (name, collector, base, emitter) in HBT.items():
    x, y = COLUMN[column], ROW[row]
    place("npn13G2", {"Nx": 1}, x, y)
    owned("Metal1", x - 0.925, y + 1.01, x + 0.925, y + 1.25, collector)
    owned("Metal1", x - 0.975, y - 1.26, x + 0.975, y - 1.02, base)
    owned("Metal1", x - 0.35, y - 0.785, x + 0.35, y + 0.77, emitter)
    owned("Metal2", x - 0.925, y - 0.785, x + 0.925, y + 0.77, emitter)

    # collector and base brought clear of the emitter's Metal2
    rect("Metal1", x - PAD / 2, y + 1.01, x + PAD / 2, y + C_LIFT + PAD / 2, collector)
    stack(collector, x, y + C_LIFT, 1, 3)
    rect("Metal1", x - PAD / 2, y + B_DROP - PAD / 2, x + PAD / 2, y - 1.02, base)
    stack(base, x, y + B_DROP, 1, 3)
    stack(emitter, x, y, 2, 3)


def collector(row, column):
    return COLUMN[column], ROW[row] + C_LIFT


def base(row, column):
    return COLUMN[column], ROW[row] + B_DROP


def emitter(row, column):
    return COLUMN[column], ROW[row]


def trunk(net, x, taps, low=None, high=None):
    """One Metal4 column at x, with a Metal3 branch to every tap."""
    ys = [y for _, y in taps] + [y for y in (low, high) if y is not None]
    v4(net, x, min(ys), max(ys))
    for tap_x, tap_y in taps:
        h3(net, tap_x, x, tap_y)
        turn(net, x, tap_y)


def row_line(net, y, width=WIRE):
    """Metal3 across the terminals of one level of a row of HBTs."""
    h3(net, COLUMN[0], COLUMN[3], y, width)


# ==============================================================================
# Resistors
# ==============================================================================

TOP_B = 56.65      # top end of the lower bank of load resistors
TOP_A = 62.0       # top end of the resistors hanging from vcc
BOTTOM_P = 8.2     # bottom end of the pull-down resistors


def resistor(net_low, net_high, x, width, length, top=None, bottom=None):
    """A vertical rppd centred on x; returns the centres of its two contacts."""
    y0 = top - length if top is not None else bottom
    place("rppd", {"w": f"{width}u", "l": f"{length}u"}, x - width / 2, y0)
    low = (x, y0 - 0.28)
    high = (x, y0 + length + 0.28)
    owned("Metal1", x - width / 2 + 0.02, y0 - 0.43, x + width / 2 - 0.02, y0 - 0.13, net_low)
    owned("Metal1", x - width / 2 + 0.02, y0 + length + 0.13, x + width / 2 - 0.02,
          y0 + length + 0.43, net_high)
    return low, high


def degeneration(net_left, net_right, y, length=3.7, width=0.5):
    """A horizontal rppd centred on the latch axis; returns its contacts."""
    right = AXIS_LATCH + length / 2
    place("rppd", {"w": f"{width}u", "l": f"{length}u"}, right, y - width / 2, 1)
    left_contact = (right - length - 0.28, y)
    right_contact = (right + 0.28, y)
    owned("Metal1", right - length - 0.43, y - width / 2 + 0.02, right - length - 0.13,
          y + width / 2 - 0.02, net_left)
    owned("Metal1", right + 0.13, y - width / 2 + 0.02, right + 0.43, y + width / 2 - 0.02,
          net_right)
    return left_contact, right_contact


# lower bank, loads of the pairs
rtn_low, rtn_high = resistor("tn", "mt", 2.9, 1, 2.06, top=TOP_B)
rap_low, rap_high = resistor("ap1", "ma", 5.6, 1, 5.55, top=TOP_B)
ran_low, ran_high = resistor("an1", "ma", 11.0, 1, 5.55, top=TOP_B)
rtp_low, rtp_high = resistor("tp", "mt", 13.7, 1, 2.06, top=TOP_B)
rmp_low, rmp_high = resistor("lp", "mm", 17.1, 1, 2.06, top=TOP_B)
rsn_low, rsn_high = resistor("sn", "ms", 19.8, 1, 2.24, top=TOP_B)
rsp_low, rsp_high = resistor("sp", "ms", 25.2, 1, 2.24, top=TOP_B)
rmn_low, rmn_high = resistor("ln", "mm", 27.9, 1, 2.06, top=TOP_B)

# upper bank, common-mode resistors from vcc
ra0_low, _ = resistor("ma", "vcc", 7.3, 1, 4.0, top=TOP_A)
rt0_low, _ = resistor("mt", "vcc", 9.3, 1, 1.5, top=TOP_A)
rce_low, _ = resistor("ce", "vcc", 13.0, 4, 3.0, top=TOP_A)
rcb_low, _ = resistor("cb", "vcc", 1.6, 1, 0.55, top=TOP_A)
rs0_low, _ = resistor("ms", "vcc", 21.5, 1, 3.4, top=TOP_A)
rm0_low, _ = resistor("mm", "vcc", 23.5, 1, 1.5, top=TOP_A)

# pull-downs of the outputs
rtkn_low, rtkn_high = resistor("vss", "trkn", 5.0, 0.5, 2.92, bottom=BOTTOM_P)
rtkp_low, rtkp_high = resistor("vss", "trkp", 11.6, 0.5, 2.92, bottom=BOTTOM_P)
rlkp_low, rlkp_high = resistor("vss", "latp", 18.6, 0.5, 3.7, bottom=BOTTOM_P)
rlkn_low, rlkn_high = resistor("vss", "latn", 26.4, 0.5, 3.7, bottom=BOTTOM_P)

# emitter degeneration of the C and D pairs, kept beside their tails
rc_left, rc_right = degeneration("ec1", "ec2", 9.2)
rd_left, rd_right = degeneration("ed1", "ed2", 10.6)

# ------------------------------------------------------------------------------
# common-mode nodes
# ------------------------------------------------------------------------------

RAIL_B = TOP_B + 0.28
rect("Metal1", rap_high[0] - 0.48, RAIL_B - 0.15, ran_high[0] + 0.48, RAIL_B + 0.15, "ma")
rect("Metal1", ra0_low[0] - 0.2, RAIL_B, ra0_low[0] + 0.2, ra0_low[1], "ma")
rect("Metal1", rsn_high[0] - 0.48, RAIL_B - 0.15, rsp_high[0] + 0.48, RAIL_B + 0.15, "ms")
rect("Metal1", rs0_low[0] - 0.2, RAIL_B, rs0_low[0] + 0.2, rs0_low[1], "ms")

# The two tail-side taps share one Metal2 level, split between the halves.
LEVEL_M = rt0_low[1]
for net, left, right, middle in (("mt", rtn_high, rtp_high, rt0_low),
                                 ("mm", rmp_high, rmn_high, rm0_low)):
    rect("Metal2", left[0] - WIRE / 2, LEVEL_M - WIRE / 2, right[0] + WIRE / 2,
         LEVEL_M + WIRE / 2, net)
    for end in (left, right):
        rect("Metal2", end[0] - WIRE / 2, end[1], end[0] + WIRE / 2, LEVEL_M, net)
        stack(net, end[0], end[1], 1, 2)
    stack(net, middle[0], middle[1], 1, 2)

# ==============================================================================
# Capacitors
# ==============================================================================
# The top plate leaves the MIM on TopMetal1 to a TopVia1 beside the Metal5
# bottom plate, and both plates come down through Via4 onto Metal4.

CAP_Y = 54.0


def capacitor(plus, minus, size, centre, plus_x, minus_x):
    x0 = centre - size / 2
    place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x0, CAP_Y - size / 2)
    owned("Metal5", x0 - 0.6, CAP_Y - size / 2 - 0.6, x0 + size + 0.6, CAP_Y + size / 2 + 0.6,
          minus)
    owned("TopMetal1", x0, CAP_Y - size / 2, x0 + size, CAP_Y + size / 2, plus)

    # top plate
    inner = x0 + 0.5 if plus_x < centre else x0 + size - 0.5
    rect("TopMetal1", plus_x, CAP_Y - 0.82, inner, CAP_Y + 0.82, plus)
    if plus_x < centre:
        rect("TopMetal1", plus_x - 0.63, CAP_Y - 0.82, plus_x, CAP_Y + 0.82, plus)
    else:
        rect("TopMetal1", plus_x, CAP_Y - 0.82, plus_x + 0.63, CAP_Y + 0.82, plus)
    square("TopVia1", plus_x, CAP_Y, 0.42)
    square("Metal5", plus_x, CAP_Y, 0.62, plus)
    square("Via4", plus_x, CAP_Y, CUT)
    square("Metal4", plus_x, CAP_Y, PAD, plus)

    # bottom plate
    edge = x0 - 0.6 if minus_x < centre else x0 + size + 0.6
    rect("Metal5", min(edge, minus_x) - 0.25, CAP_Y - 0.2, max(edge, minus_x) + 0.25,
         CAP_Y + 0.2, minus)
    square("Via4", minus_x, CAP_Y, CUT)
    square("Metal4", minus_x, CAP_Y, PAD, minus)


capacitor("ap1", "an1", 3.78, AXIS_TRACK, 5.0, 11.0)
capacitor("sp", "sn", 4.36, AXIS_LATCH, 26.1, 19.8)
rect("Metal4", 5.0, CAP_Y - WIRE / 2, 5.6, CAP_Y + WIRE / 2, "ap1")
rect("Metal4", 25.2, CAP_Y - WIRE / 2, 26.1, CAP_Y + WIRE / 2, "sp")

# ==============================================================================
# Tail transistors
# ==============================================================================
# Every tail is made of w=2u l=0.5u fingers of the unit in the bias diode, so
# the fingers alternate source and drain with the sources on even strips. An
# odd finger count leaves a drain at one end only, so the right device of each
# pair is drawn mirrored and its drains fall on the mirror images of the left.

STRIP_1 = 1.2      # bottom of the fingers in the lower row
STRIP_2 = 4.4      # bottom of the fingers in the upper row
RAIL_MOS = (3.5, 4.1)
GATE_1 = 0.89
GATE_2 = 6.71

TAILS = [
    # name, fingers, left edge, row, drain, drain column, mirrored
    ("Ml", 12, AXIS_TRACK - 6 * 0.88 - 0.15, 1, "el", 8.6, False),
    ("Mm", 12, AXIS_LATCH - 6 * 0.88 - 0.15, 1, "em", 22.5, False),
    ("Ma", 7, AXIS_TRACK - 3.23, 2, "ea", 8.0, False),
    ("Mb", 1, 13.61, 2, "ib", None, False),
    ("Md1", 3, 16.02, 2, "ed1", 19.2, False),
    ("Mc1", 3, 19.26, 2, "ec1", 20.37, False),
    ("Mc2", 3, 22.8, 2, "ec2", 24.63, True),
    ("Md2", 3, 26.04, 2, "ed2", 25.8, True),
]

drain_level = {}
for name, fingers, x0, row, drain, column, mirrored in TAILS:
    y0 = STRIP_1 if row == 1 else STRIP_2
    middle = y0 + 1.0
    x1 = x0 + 0.88 * fingers + 0.3
    params = {"w": f"{2 * fingers}u", "l": "0.5u", "ng": str(fingers)}
    place("nmos", params, x1 if mirrored else x0, y0, flipped=mirrored)

    strips = [x0 + 0.15 + 0.88 * k for k in range(fingers + 1)]
    if mirrored:
        strips.reverse()
    for k, xs in enumerate(strips):
        owned("Metal1", xs - 0.08, y0, xs + 0.08, y0 + 2.0, "vss" if k % 2 == 0 else drain)
        if k % 2 == 0:
            if row == 1:
                rect("Metal1", xs - 0.08, y0 + 2.0, xs + 0.08, RAIL_MOS[0], "vss")
            else:
                rect("Metal1", xs - 0.08, RAIL_MOS[1], xs + 0.08, y0, "vss")

    # gate contacts along a poly bar outside the channel
    bar = (y0 - 0.5, y0 - 0.1) if row == 1 else (y0 + 2.1, y0 + 2.5)
    rect("GatPoly", x0 + 0.34, bar[0], x0 + 0.88 * fingers - 0.04, bar[1])
    for k in range(fingers):
        square("Cont", x0 + 0.59 + 0.88 * k, (bar[0] + bar[1]) / 2, 0.16)

    drains = sorted(strips[1::2])
    if column is None:
        # diode: drain strip joined to the gate line
        rect("Metal1", drains[0] - 0.08, y0 + 2.0, drains[0] + 0.08, GATE_2, "ib")
        continue
    for xs in drains:
        rect("Metal1", xs - 0.145, middle - PAD / 2, xs + 0.145, middle + PAD / 2, drain)
        square("Via1", xs, middle, CUT)
    rect("Metal2", drains[0] - 0.15, middle - 0.15, drains[-1] + 0.15, middle + 0.15, drain)
    tap_x = min(max(column, drains[0]), drains[-1])
    stack(drain, tap_x, middle, 2, 3)
    h3(drain, tap_x, column, middle)
    turn(drain, column, middle)
    drain_level[drain] = middle

# gate lines and their link
rect("Metal1", 3.0, GATE_1 - 0.12, 27.8, GATE_1 + 0.12, "ib")
rect("Metal1", 5.2, GATE_2 - 0.12, 28.85, GATE_2 + 0.12, "ib")
IB_X = 15.4
rect("Metal2", IB_X - WIRE / 2, GATE_1, IB_X + WIRE / 2, GATE_2, "ib")
square("Via1", IB_X, GATE_2, CUT)
square("Metal2", IB_X, GATE_2, PAD, "ib")
stack("ib", IB_X, GATE_1, 1, 4)
v4("ib", IB_X, 0.0, GATE_1)

# ==============================================================================
# Supplies and substrate ties
# ==============================================================================

RAIL_P = (7.3, 7.9)
RAIL_VCC = (62.13, 62.63)
EDGE_LEFT = (0.1, 0.88)
EDGE_RIGHT = (29.82, 30.6)

rect("Metal1", 0.0, RAIL_MOS[0], WIDTH, RAIL_MOS[1], "vss")
rect("Metal1", 0.0, RAIL_P[0], WIDTH, RAIL_P[1], "vss")
for low in (rtkn_low, rtkp_low, rlkp_low, rlkn_low):
    rect("Metal1", low[0] - 0.23, RAIL_P[1] - 0.1, low[0] + 0.23, low[1], "vss")

TIE_TOP = 52.5
for left, right in (EDGE_LEFT, EDGE_RIGHT):
    rect("Metal1", left, RAIL_MOS[0], right, TIE_TOP, "vss")

ties = [(EDGE_LEFT[0], 3.41), (EDGE_RIGHT[0], 3.41)]
ties += [(x, 7.21) for x in (EDGE_LEFT[0], 7.9, 14.6, 21.1, EDGE_RIGHT[0])]
ties += [(edge[0], ROW[row] - 0.39) for row in ROW for edge in (EDGE_LEFT, EDGE_RIGHT)]
ties += [(EDGE_LEFT[0], TIE_TOP - 0.8), (EDGE_RIGHT[0], TIE_TOP - 0.8)]
for x, y in ties:
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, x, y)
    rect("Metal1", x + 0.09, y + 0.09, x + 0.69, y + 0.69, "vss")

# vss on Metal3 along the tail rows
RAIL_VSS3 = (3.3, 4.3)
rect("Metal3", 0.0, RAIL_VSS3[0], WIDTH, RAIL_VSS3[1], "vss")
for x in (1.5, 6.0, 10.5, 14.2, 17.5, 21.5, 26.0, 29.3):
    stack("vss", x, sum(RAIL_MOS) / 2, 1, 3)

# vcc along the top
rect("Metal1", 0.0, RAIL_VCC[0], WIDTH, RAIL_VCC[1], "vcc")
RAIL_VCC3 = (62.2, 63.2)
rect("Metal3", 0.0, RAIL_VCC3[0], WIDTH, RAIL_VCC3[1], "vcc")
for x in (1.0, 4.5, 10.2, 15.5, 20.0, 25.0, 29.8):
    stack("vcc", x, sum(RAIL_VCC) / 2, 1, 3)

# ==============================================================================
# Signal wiring
# ==============================================================================
# Metal3 runs along the rows and Metal4 down the columns. A pair's two
# columns sit mirrored about its half's axis.

# Each input column sits nearer one side's base than the other's, so the
# nearer branch runs on past its base to load both sides with equal Metal3.
def input_pair(positive, negative, x_positive, x_negative, row, left, right):
    trunk(positive, x_positive, [base(row, left)], high=HEIGHT)
    trunk(negative, x_negative, [base(row, right)], high=HEIGHT)
    y = ROW[row] + B_DROP
    run_positive = abs(x_positive - COLUMN[left])
    run_negative = abs(x_negative - COLUMN[right])
    if run_positive < run_negative:
        end = COLUMN[left] - (run_negative - run_positive)
        h3(positive, end, COLUMN[left], y)
    else:
        end = COLUMN[right] + (run_positive - run_negative)
        h3(negative, COLUMN[right], end, y)


# track inputs
input_pair("ap", "an", 6.8, 7.4, 1, 0, 1)
input_pair("bp", "bn", 9.2, 9.8, 3, 0, 1)

# lifted A, crossed between the A pair and the upper AND pair
stack("ap1", rap_low[0], rap_low[1], 1, 4)
trunk("ap1", 5.6, [base(2, 0)], high=CAP_Y)
h3("ap1", 5.6, 12.5, ROW[1] + 0.9)
turn("ap1", 5.6, ROW[1] + 0.9)
trunk("ap1", 12.5, [collector(1, 1)], low=ROW[1] + 0.9)
turn("ap1", 12.5, ROW[1] + 0.9)
stack("an1", ran_low[0], ran_low[1], 1, 4)
trunk("an1", 11.0, [base(2, 1), collector(1, 0)], high=CAP_Y)
h3("an1", COLUMN[0] - 1.3, COLUMN[0], ROW[1] + C_LIFT)

# AND
h3("ea", COLUMN[0], COLUMN[1], ROW[1])
trunk("ea", 8.0, [(8.0, ROW[1])], low=drain_level["ea"])
h3("eu", COLUMN[0], COLUMN[1], ROW[2])
trunk("eu", 7.1, [(7.1, ROW[2]), collector(3, 0)])
h3("el", COLUMN[0], COLUMN[1], ROW[3])
trunk("el", 8.6, [(8.6, ROW[3])], low=drain_level["el"])
trunk("xn", 3.9, [collector(2, 0), emitter(4, 0)])
trunk("xp", 12.7, [collector(2, 1), collector(3, 1), emitter(4, 1)])

# track loads and followers
stack("tn", rtn_low[0], rtn_low[1], 1, 4)
trunk("tn", 2.9, [collector(4, 0), base(5, 0)], high=rtn_low[1])
stack("tp", rtp_low[0], rtp_low[1], 1, 4)
trunk("tp", 13.7, [collector(4, 1), base(5, 1)], high=rtp_low[1])

# latch inputs
input_pair("cp", "cn", 21.0, 21.6, 1, 2, 3)
input_pair("dp", "dn", 22.8, 23.4, 2, 2, 3)

# linear sum
stack("sn", rsn_low[0], rsn_low[1], 1, 4)
trunk("sn", 19.8, [collector(1, 2), collector(2, 2), base(3, 2)], high=CAP_Y)
stack("sp", rsp_low[0], rsp_low[1], 1, 4)
trunk("sp", 25.2, [collector(1, 3), collector(2, 3), base(3, 3)], high=CAP_Y)
stack("ec1", rc_left[0], rc_left[1], 1, 4)
trunk("ec1", 20.37, [emitter(1, 2)], low=drain_level["ec1"])
stack("ec2", rc_right[0], rc_right[1], 1, 4)
trunk("ec2", 24.63, [emitter(1, 3)], low=drain_level["ec2"])
stack("ed1", rd_left[0], rd_left[1], 1, 3)
trunk("ed1", 19.2, [emitter(2, 2), rd_left], low=drain_level["ed1"])
stack("ed2", rd_right[0], rd_right[1], 1, 3)
trunk("ed2", 25.8, [emitter(2, 3), rd_right], low=drain_level["ed2"])

# limiter
h3("em", COLUMN[2], COLUMN[3], ROW[3])
trunk("em", 22.5, [(22.5, ROW[3])], low=drain_level["em"])
trunk("yp", 18.1, [collector(3, 2), emitter(4, 2)])
trunk("yn", 26.9, [collector(3, 3), emitter(4, 3)])
stack("lp", rmp_low[0], rmp_low[1], 1, 4)
trunk("lp", 17.1, [collector(4, 2), base(5, 2)], high=rmp_low[1])
stack("ln", rmn_low[0], rmn_low[1], 1, 4)
trunk("ln", 27.9, [collector(4, 3), base(5, 3)], high=rmn_low[1])

# cascode bases and follower collectors, shared by both halves
# The cascode bases come down the left edge, because a column beside lp
# coupled 4.6 fF more onto lp than ln sees.
row_line("cb", ROW[4] + B_DROP)
stack("cb", rcb_low[0], rcb_low[1], 1, 4)
trunk("cb", rcb_low[0], [(COLUMN[0], ROW[4] + B_DROP)], high=rcb_low[1])
row_line("ce", ROW[5] + C_LIFT, 0.6)

# The four followers draw 2.6 mA through ce, so every cut on its way is doubled.
CE_X = 15.4
CE_CUTS = (CE_X - 0.21, CE_X + 0.21)
v4("ce", CE_X, ROW[5] + C_LIFT - 0.3, rce_low[1] + PAD / 2, 0.8)
rect("Metal1", 14.28 - PAD / 2, rce_low[1] - PAD / 2, 14.7 + PAD / 2, rce_low[1] + PAD / 2, "ce")
for x in (14.28, 14.7):
    square("Via1", x, rce_low[1], CUT)
rect("Metal2", 14.08, rce_low[1] - PAD / 2, CE_X + 0.4, rce_low[1] + PAD / 2, "ce")
rect("Metal3", CE_X - 0.4, rce_low[1] - PAD / 2, CE_X + 0.4, rce_low[1] + PAD / 2, "ce")
for x in CE_CUTS:
    square("Via2", x, rce_low[1], CUT)
    square("Via3", x, rce_low[1], CUT)
    square("Via3", x, ROW[5] + C_LIFT, CUT)

# outputs, the track pair crossed under its pull-downs into port order
OUTPUTS = [
    # net, follower column, column, crossing level, port column
    ("trkn", 0, 5.0, 9.6, 9.2),
    ("trkp", 1, 11.6, 10.4, 7.4),
    ("latp", 2, 18.6, None, 18.6),
    ("latn", 3, 26.4, None, 26.4),
]
for net, column, x, level, port_x in OUTPUTS:
    pull_down = {"trkn": rtkn_high, "trkp": rtkp_high, "latp": rlkp_high, "latn": rlkn_high}[net]
    stack(net, pull_down[0], pull_down[1], 1, 4)
    if level is None:
        trunk(net, x, [emitter(5, column)], low=0.0)
    else:
        trunk(net, x, [emitter(5, column)], low=level)
        turn(net, x, level)
        trunk(net, port_x, [(x, level)], low=0.0)

# ==============================================================================
# Ports
# ==============================================================================

for net, x in (("ap", 6.8), ("an", 7.4), ("bp", 9.2), ("bn", 9.8),
               ("cp", 21.0), ("cn", 21.6), ("dp", 22.8), ("dn", 23.4)):
    pin("Metal4", net, x - WIRE / 2, HEIGHT - 0.5, x + WIRE / 2, HEIGHT)
for net, x in (("trkp", 7.4), ("trkn", 9.2), ("latp", 18.6), ("latn", 26.4), ("ib", IB_X)):
    pin("Metal4", net, x - WIRE / 2, 0.0, x + WIRE / 2, 0.5)
pin("Metal3", "vcc", 0.0, RAIL_VCC3[0], 1.0, RAIL_VCC3[1])
pin("Metal3", "vss", 0.0, RAIL_VSS3[0], 1.0, RAIL_VSS3[1])

# ==============================================================================
# Self-check
# ==============================================================================
# Two nets closer than their metal's spacing are a short or a DRC error that
# the kit's decks would report later and less clearly.

faults = []
for name, space in SPACE.items():
    nets = {}
    for shape_layer, net, box in drawn:
        if shape_layer == name and net is not None:
            nets.setdefault(net, db.Region()).insert(db.Box.from_dbox(box.transformed(
                db.DCplxTrans(1 / layout.dbu))))
    names = sorted(nets)
    for i, first in enumerate(names):
        grown = nets[first].sized(round(space / layout.dbu) - 1)
        for second in names[i + 1:]:
            overlap = grown & nets[second]
            if not overlap.is_empty():
                where = overlap.bbox().to_dtype(layout.dbu)
                faults.append(f"{name}: {first} and {second} at {where}")
if faults:
    raise RuntimeError("nets too close\n" + "\n".join(faults))

layout.write(out)
