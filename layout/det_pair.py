# ==============================================================================
# det_pair.py  Drawn detector pair with its pin taps
# ==============================================================================
# Run as `$PYTHON_EXE layout/det_pair.py` from the project root. Units are um.
# The pair's row is centred on x = 0. The input detector is drawn at x < 0 and
# the output detector, mirrored, at x > 0, so both halves are drawn in the
# right half's distances from the centre.

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

OUTPUT = os.path.join("build", "gds", "det_pair.gds")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYER = {
    "GatPoly":   (5, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "NWell":     (31, 0),
    "pSD":       (14, 0),
    "SalBlock":  (28, 0),
    "EXTBlock":  (111, 0),
}
PIN  = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal4": (50, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}

# ------------------------------------------------------------------------------
# Device rules of the kit's MOS PCell (2 um fingers)
# ------------------------------------------------------------------------------
FINGER     = 2.0     # finger width, y
STRIP_GAP  = 0.38    # gate to gate, less the gate length
STRIP_X    = 0.15    # centre of strip 0
GATE_X     = 0.34    # left edge of gate 0
POLY_OVER  = 0.18    # gate end past active
HEAD       = 0.28    # resistor head centre past the body

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
PAIR_L     =    0.2
PATTERN    = "ABBAABBAABBA"   # square-law fingers, A input, B output
DUMMY_GAP  =    0.4    # pair row to its dummies, active to active
Y_RAIL     =   -2.3    # substrate tie under the pair and the bias copies
Y_ARRAY    =    5.0    # bottom of both resistor arrays
COLUMN     =    1.0    # resistor pitch
LOAD_SEG   =   35.135  # xrl, 8 segments
FILTER_SEG =   32.27   # xrf, 6 segments
LOADS      = "DABBAABBAABBAABBAD"   # D dummy, A input, B output
X_FILTER   =    9.5    # first filter segment, centre
Y_GATE     = (2.3, 2.85)      # Metal4 gate line from the pair to the tap
Y_VBD      = (-6.70, -6.25)   # bias copies' gate bar, the vbd line
Y_BIAS     =   -6.0    # bias copy xmb, bottom of active
Y_PMOS     =  -13.0    # pin drivers, bottom of active
Y_TIE      =  -17.5    # substrate tie under the pin drivers
X_BIAS     =    2.0
X_MIRROR   =    2.0    # xpb
X_SOURCE   =    6.5    # xps
X_FOLLOWER =   13.0    # xmf
X_DRAIN_C  =   17.2    # xcd
X_FILTER_C =   16.5    # xcf, 2 um
Y_FILTER_C =   -8.0
X_GATE_R   =   20.25   # xrg
Y_GATE_R   =   -5.5
GATE_R_L   =    8.0
X_TAP      =   22.0

# ------------------------------------------------------------------------------
# Layout and drawing helpers
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("det_pair")
pcells = {}


def layer(name):
    return layout.layer(*LAYER[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        if cell is None:
            raise SystemExit(f"SG13_dev has no PCell {name}")
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y, mirror=False):
    # mirrored about the cell's origin, so a cell drawn from 0 to w spans x - w to x
    rotation = db.DTrans.M90 if mirror else db.DTrans.R0
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, x, y)))


METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


# Every metal of a stack gets at least a 0.5 um pad, for the least metal areas
def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                vn_columns=columns, vn_rows=rows), x, y)
    for name in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
        box(name, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if bottom == "GatPoly" and columns == 1:
        box("Metal1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def port(net, name, x1, y1, x2, y2):
    top.shapes(layout.layer(*PIN[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    top.shapes(layout.layer(*TEXT[name])).insert(
        db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def mos_width(fingers, length):
    return 2 * GATE_X + fingers * length + (fingers - 1) * STRIP_GAP


# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------
# Side draws in the right half's distances d from the centre. On the input
# side (sign -1) every shape and cell is mirrored to x = -d.
class Side:
    def __init__(self, sign):
        self.sign = sign

    def x(self, d):
        return self.sign * d

    def box(self, name, d1, y1, d2, y2):
        box(name, self.x(d1), y1, self.x(d2), y2)

    def via(self, bottom, top_layer, d, y, columns=1, rows=1):
        via(bottom, top_layer, self.x(d), y, columns, rows)

    # Implant, salicide block and EXTBlock drawn whole over an array, since
    # the gaps between the segments' own would be narrower than their spaces
    def array_fill(self, d1, d2, length):
        for name, low, high in (("pSD", -0.61, 0.61), ("EXTBlock", -0.61, 0.61), ("SalBlock", 0.0, 0.0)):
            self.box(name, d1 - 0.45, Y_ARRAY + low, d2 + 0.45, Y_ARRAY + length + high)

    def place(self, cell, d, y):
        place(cell, self.x(d), y, mirror=self.sign < 0)

    # Strapped MOS: the gate bar lies above or below the active. Returns the
    # strip centres and the gate bar's y.
    def mos(self, kind, d, y, fingers, length, gate_above):
        self.place(pcell(kind, w=f"{2 * fingers}u", l=f"{length}u", ng=fingers), d, y)
        pitch = length + STRIP_GAP
        first, last = d + GATE_X, d + GATE_X + (fingers - 1) * pitch + length
        if gate_above:
            poly, metal, centre = (y + FINGER + POLY_OVER, y + FINGER + 0.75), \
                                  (y + FINGER + 0.25, y + FINGER + 0.70), y + FINGER + 0.475
        else:
            poly, metal, centre = (y - 0.75, y - POLY_OVER), (y - 0.70, y - 0.25), y - 0.475
        self.box("GatPoly", first, poly[0], last, poly[1])
        self.box("Metal1", first, metal[0], last, metal[1])
        self.via("GatPoly", "Metal1", (first + last) / 2, centre,
                 columns=int((last - first - 0.3) / 0.34))
        strips = [d + STRIP_X + k * pitch for k in range(fingers + 1)]
        return strips, centre

    def strip(self, d, y1, y2):
        self.box("Metal1", d - 0.08, y1, d + 0.08, y2)

    # MIM with its top plate brought out on a TopMetal1 tab toward d_tab. The
    # tab is at least TopMetal1's least width (1.64 um), wider than the top
    # plate of a small MIM.
    def mim(self, d, y, size, d_tab):
        self.place(pcell("cmim", w=f"{size}u", l=f"{size}u"), d, y)
        half = max(size / 2 - 0.22, 0.85)
        self.box("TopMetal1", d_tab, y + size / 2 - half, d + size - 0.22, y + size / 2 + half)


# ------------------------------------------------------------------------------
# Square-law pair
# ------------------------------------------------------------------------------
# One row of twelve fingers, A and B interleaved about one centroid. Drain
# and source strips alternate, so the pattern puts A's drains at both ends.
# A's gate bar lies below the row and leaves to the left, B's lies above and
# leaves to the right. Each drain has its own Metal2 bar over the active.
PAIR_W = mos_width(len(PATTERN), PAIR_L)
X_PAIR = -PAIR_W / 2
PITCH  = PAIR_L + STRIP_GAP
place(pcell("nmos", w=f"{2 * len(PATTERN)}u", l=f"{PAIR_L}u", ng=len(PATTERN)), X_PAIR, 0.0)

for finger, owner in enumerate(PATTERN):
    gate = X_PAIR + GATE_X + finger * PITCH
    if owner == "A":
        box("GatPoly", gate, -0.75, gate + PAIR_L, -POLY_OVER)
    else:
        box("GatPoly", gate, FINGER + POLY_OVER, gate + PAIR_L, FINGER + 0.75)

GATE_REACH = -X_PAIR + 2.0
box("GatPoly", -GATE_REACH - 0.3, -0.75, X_PAIR + PAIR_W - GATE_X, -0.40)
box("GatPoly", X_PAIR + GATE_X, FINGER + 0.40, GATE_REACH + 0.3, FINGER + 0.75)
via("GatPoly", "Metal1", -GATE_REACH, -0.575)
via("GatPoly", "Metal1", GATE_REACH, FINGER + 0.575)

Y_DRAIN = {"A": (0.15, 0.85), "B": (1.15, 1.85)}
for strip in range(len(PATTERN) + 1):
    centre = X_PAIR + STRIP_X + strip * PITCH
    if strip % 2:
        box("Metal1", centre - 0.08, Y_RAIL + 0.8, centre + 0.08, 0.0)       # source to the tie
    else:
        owner = PATTERN[strip - 1] if strip else PATTERN[0]
        via("Metal1", "Metal2", centre, sum(Y_DRAIN[owner]) / 2)

a_strips = [X_PAIR + STRIP_X + s * PITCH for s in range(0, len(PATTERN) + 1, 2)
            if PATTERN[max(s - 1, 0)] == "A"]
b_strips = [X_PAIR + STRIP_X + s * PITCH for s in range(0, len(PATTERN) + 1, 2)
            if PATTERN[max(s - 1, 0)] == "B"]
box("Metal2", -X_FILTER - 0.3, Y_DRAIN["A"][0], max(a_strips) + 0.2, Y_DRAIN["A"][1])
box("Metal2", min(b_strips) - 0.2, Y_DRAIN["B"][0], X_FILTER + 0.3, Y_DRAIN["B"][1])

# Dummies, one finger at each end with every terminal on vss. The left one
# takes its gate contact above the row, the right one below, away from the
# gate bars.
DUMMY_X = (X_PAIR - DUMMY_GAP - 0.88, -X_PAIR + DUMMY_GAP)
for x, above in zip(DUMMY_X, (True, False)):
    place(pcell("nmos", w="2u", l=f"{PAIR_L}u", ng=1), x, 0.0)
    gate = x + GATE_X
    if above:
        box("GatPoly", gate, FINGER, gate + PAIR_L, FINGER + 0.75)
        via("GatPoly", "Metal1", gate + PAIR_L / 2, FINGER + 0.5)
        box("Metal1", x + 0.07, FINGER, x + 0.81, FINGER + 0.75)
    else:
        box("GatPoly", gate, -0.85, gate + PAIR_L, 0.0)
        via("GatPoly", "Metal1", gate + PAIR_L / 2, -0.6)
        box("Metal1", x + 0.07, -0.85, x + 0.81, -0.35)
    for strip in (0.15, 0.73):
        box("Metal1", x + strip - 0.08, Y_RAIL + 0.8, x + strip + 0.08, FINGER)

# ------------------------------------------------------------------------------
# Load array
# ------------------------------------------------------------------------------
# Eight segments of each load, interleaved about the pair's centre line, with
# a dummy segment at each end shorted to vss. Both ends of each load lie on
# the bottom row, toward the pair. Adjacent links are Metal1, links that jump
# the other load's segments are Metal2. Each segment's two contact heads add
# 140 ohm, so the segments are 0.7 % shorter than an eighth of the
# schematic's 283 um body, and the eight together give its 143.9 kohm. The
# filter's six segments are shortened the same way.
def column_x(column):
    return (column - (len(LOADS) - 1) / 2) * COLUMN


Y_LOW  = Y_ARRAY - HEAD
Y_HIGH = Y_ARRAY + LOAD_SEG + HEAD
for column in range(len(LOADS)):
    place(pcell("rppd", w="0.5u", l=f"{LOAD_SEG}u", b=0), column_x(column) - 0.25, Y_ARRAY)
Side(1).array_fill(column_x(0), column_x(len(LOADS) - 1), LOAD_SEG)


def link(first, second, y):
    x1, x2 = column_x(first), column_x(second)
    if second - first == 1:
        box("Metal1", x1 - 0.23, y - 0.15, x2 + 0.23, y + 0.15)
    else:
        via("Metal1", "Metal2", x1, y)
        via("Metal1", "Metal2", x2, y)
        box("Metal2", x1 - 0.2, y - 0.17, x2 + 0.2, y + 0.17)


for owner in "AB":
    chain = [column for column, name in enumerate(LOADS) if name == owner]
    for step, (first, second) in enumerate(zip(chain, chain[1:])):
        link(first, second, Y_HIGH if step % 2 == 0 else Y_LOW)

# dummies shorted over their bodies and dropped to the tie
for column in (0, len(LOADS) - 1):
    x = column_x(column)
    box("Metal1", x - 0.08, Y_RAIL + 0.8, x + 0.08, Y_HIGH + 0.15)

# drain ends down to the pair's drain bars
DRAIN_COLUMN = {"A": 1, "B": len(LOADS) - 3}
for owner, column in DRAIN_COLUMN.items():
    x = column_x(column)
    via("Metal1", "Metal3", x, Y_LOW)
    via("Metal2", "Metal3", x, sum(Y_DRAIN[owner]) / 2)
    box("Metal3", x - 0.2, sum(Y_DRAIN[owner]) / 2 - 0.2, x + 0.2, Y_LOW + 0.2)

# supply ends onto the Metal4 vdd rail
SUPPLY = (column_x(2), column_x(len(LOADS) - 2))
for x in SUPPLY:
    via("Metal1", "Metal4", x, Y_LOW)
Y_VDD = (Y_LOW - 0.3, Y_LOW + 0.3)
box("Metal4", SUPPLY[0] - 0.4, Y_VDD[0], SUPPLY[1] + 0.4, Y_VDD[1])
port("vdd", "Metal4", -1.0, Y_VDD[0], 1.0, Y_VDD[1])

# ------------------------------------------------------------------------------
# Substrate ties and supply spine
# ------------------------------------------------------------------------------
place(pcell("ptap1", w=f"{2 * (X_GATE_R - 0.7):.2f}u", l="1u"), -(X_GATE_R - 0.7), Y_RAIL)
port("vss", "Metal1", -1.0, Y_RAIL + 0.1, 1.0, Y_RAIL + 0.9)
place(pcell("ptap1", w=f"{2 * (X_GATE_R - 0.7):.2f}u", l="1u"), -(X_GATE_R - 0.7), Y_TIE)

# vdd runs down the centre on Metal4 to the pin drivers' well
Y_VDD_BAR = (Y_PMOS - 1.0, Y_PMOS - 0.3)
box("Metal4", -0.4, Y_VDD_BAR[0], 0.4, Y_VDD[1])
via("Metal1", "Metal4", 0.0, sum(Y_VDD_BAR) / 2)

# ------------------------------------------------------------------------------
# vbd line
# ------------------------------------------------------------------------------
box("Metal1", -X_GATE_R - 0.48, Y_VBD[0], X_GATE_R + 0.48, Y_VBD[1])
port("vbd", "Metal1", -1.0, Y_VBD[0], 1.0, Y_VBD[1])

# ------------------------------------------------------------------------------
# Pin driver well
# ------------------------------------------------------------------------------
# xpb and xps of both sides share one well on vdd, tied at the centre
WELL_X = X_SOURCE + mos_width(4, 0.5) + 0.31
box("NWell", -WELL_X, Y_PMOS - 2.54, WELL_X, Y_PMOS + FINGER + 0.31)
place(pcell("ntap1", w="1u", l="1u"), -0.5, Y_PMOS - 2.3)
box("Metal1", -WELL_X + 0.31, Y_VDD_BAR[0], WELL_X - 0.31, Y_VDD_BAR[1])
box("Metal1", -0.4, Y_PMOS - 2.27, 0.4, Y_VDD_BAR[1])


# ------------------------------------------------------------------------------
# Detector side: filter, drain and filter caps, bias copy, pin driver, gate feed
# ------------------------------------------------------------------------------
def detector(sign, owner, det):
    side = Side(sign)
    y_drain = sum(Y_DRAIN[owner]) / 2

    # ripple filter xrf, six segments whose two ends lie on the bottom row
    columns = [X_FILTER + k * COLUMN for k in range(6)]
    for d in columns:
        side.place(pcell("rppd", w="0.5u", l=f"{FILTER_SEG}u", b=0), d - 0.25, Y_ARRAY)
    side.array_fill(column_x(len(LOADS) - 1), columns[-1], FILTER_SEG)
    y_low, y_high = Y_ARRAY - HEAD, Y_ARRAY + FILTER_SEG + HEAD
    for step in range(5):
        y = y_high if step % 2 == 0 else y_low
        side.box("Metal1", columns[step] - 0.23, y - 0.15, columns[step + 1] + 0.23, y + 0.15)

    # drain into the filter and the drain cap xcd
    side.via("Metal1", "Metal2", columns[0], y_low)
    side.box("Metal2", columns[0] - 0.3, y_drain, columns[0] + 0.3, y_low + 0.2)
    side.box("Metal2", X_FILTER - 0.3, min(y_drain - 0.35, 0.95), X_DRAIN_C - 1.3, max(y_drain + 0.35, 1.55))
    side.via("Metal2", "TopMetal1", X_DRAIN_C - 1.5, 1.25)
    side.mim(X_DRAIN_C, 0.0, 2.5, X_DRAIN_C - 2.2)

    # filter node down to the follower's gate, with the filter cap xcf on the way
    flt = columns[-1]
    side.via("Metal1", "Metal3", flt, y_low)
    follower_strips, follower_gate = side.mos("pmos", X_FOLLOWER, Y_PMOS, 8, 0.13, gate_above=True)
    side.box("Metal3", flt - 0.2, follower_gate - 0.2, flt + 0.2, y_low + 0.2)
    side.via("Metal1", "Metal3", flt, follower_gate)
    side.via("Metal3", "TopMetal1", flt, Y_FILTER_C + 1.0)
    side.mim(X_FILTER_C, Y_FILTER_C, 2.0, flt - 0.5)

    # cap bottoms to the tie on Metal5
    side.box("Metal5", X_DRAIN_C + 0.6, Y_FILTER_C + 2.4, X_FILTER_C + 2.6, 0.0)
    side.box("Metal5", X_DRAIN_C + 0.6, Y_RAIL + 0.1, X_FILTER_C + 2.6, Y_RAIL + 0.9)
    side.via("Metal1", "Metal5", X_DRAIN_C + 1.3, Y_RAIL + 0.5, columns=2)

    # lower tie up to the rail, so the follower's drains reach vss in metal
    side.via("Metal1", "Metal3", X_DRAIN_C + 1.3, Y_TIE + 0.5, columns=2)
    side.box("Metal3", X_DRAIN_C + 0.9, Y_TIE + 0.3, X_DRAIN_C + 1.7, Y_RAIL + 0.7)

    # bias copy xmb, sources up to the tie, drains on pb
    bias_strips, _ = side.mos("nmos", X_BIAS, Y_BIAS, 6, 0.2, gate_above=False)
    for k, d in enumerate(bias_strips):
        if k % 2:
            side.via("Metal1", "Metal2", d, Y_BIAS + 1.0, rows=3)
        else:
            side.strip(d, Y_BIAS + FINGER, Y_RAIL + 0.5)
    side.box("Metal2", X_BIAS, Y_BIAS + 0.3, bias_strips[-1], Y_BIAS + 1.7)

    # xpb and xps, sources down to the vdd bar, gates on pb
    mirror_strips, gate_y = side.mos("pmos", X_MIRROR, Y_PMOS, 4, 0.5, gate_above=True)
    source_strips, _ = side.mos("pmos", X_SOURCE, Y_PMOS, 4, 0.5, gate_above=True)
    for strips in (mirror_strips, source_strips):
        for k, d in enumerate(strips):
            if k % 2:
                side.via("Metal1", "Metal2", d, Y_PMOS + 1.0, rows=3)
            else:
                side.strip(d, Y_VDD_BAR[1], Y_PMOS)
    side.box("Metal1", mirror_strips[0], gate_y - 0.225, source_strips[-1], gate_y + 0.225)
    side.box("Metal2", X_MIRROR, Y_PMOS + 0.3, mirror_strips[-1], Y_PMOS + 1.7)
    pb = mirror_strips[1]
    side.box("Metal2", pb - 0.2, Y_PMOS + 1.0, pb + 0.2, Y_BIAS + 1.0)
    side.via("Metal1", "Metal2", pb, gate_y)

    # follower xmf in its own well, drains down to the tie, sources and
    # bulk on the pin
    tap = X_FOLLOWER + mos_width(8, 0.13) + 0.6
    side.place(pcell("ntap1", w="1u", l="1u"), tap, Y_PMOS + 0.5)
    side.box("NWell", X_FOLLOWER - 0.31, Y_PMOS - 0.31, tap + 1.24, Y_PMOS + FINGER + 0.31)
    for k, d in enumerate(follower_strips):
        if k % 2:
            side.strip(d, Y_TIE + 0.5, Y_PMOS)
        else:
            side.via("Metal1", "Metal2", d, Y_PMOS + 1.0, rows=3)
    side.via("Metal1", "Metal2", tap + 0.5, Y_PMOS + 1.0, rows=2)
    side.box("Metal2", X_SOURCE + 0.5, Y_PMOS + 0.3, tap + 0.9, Y_PMOS + 1.7)
    port(det, "Metal2", side.x(X_FOLLOWER - 1.8), Y_PMOS + 0.4, side.x(X_FOLLOWER - 0.6), Y_PMOS + 1.6)

    # gate feed xrg from the vbd line up to the gate line
    side.place(pcell("rhigh", w="0.5u", l=f"{GATE_R_L}u", b=0), X_GATE_R, Y_GATE_R)
    side.box("Metal1", X_GATE_R + 0.02, Y_VBD[0], X_GATE_R + 0.48, Y_GATE_R - HEAD + 0.1)
    head = Y_GATE_R + GATE_R_L + HEAD
    side.via("Metal1", "Metal4", X_GATE_R + 0.25, head)
    side.box("Metal4", GATE_REACH - 0.3, Y_GATE[0], X_GATE_R + 0.9, Y_GATE[1])
    side.box("Metal4", X_GATE_R - 0.1, Y_GATE[0], X_GATE_R + 0.6, head + 0.3)
    return side


# Gate lines from the pair's bars up to Metal4
via("Metal1", "Metal4", -GATE_REACH, -0.575)
box("Metal4", -GATE_REACH - 0.3, -0.875, -GATE_REACH + 0.3, Y_GATE[1])
via("Metal1", "Metal4", GATE_REACH, FINGER + 0.575)

inside = detector(-1, "A", "det_in")
outside = detector(+1, "B", "det_out")

# ------------------------------------------------------------------------------
# Input tap xti at the RFIN pin
# ------------------------------------------------------------------------------
# Top plate (TopMetal1) on dini, bottom plate (Metal5) on rfin, so that the
# bottom plate's parasitic loads the pin and not the detector gate. The gate
# line climbs to TopMetal1 beside the cap, as on the output side, and the
# bottom plate reaches out to a TopMetal1 pad for the pin.
TAP_IN   =  9.0          # kit-ng input change at 2.3 GHz, whose pin swings 2.8 dB less
X_TAP_IN = X_TAP + 1.0   # room for the gate line's via stack
Y_TAP_IN = 5.0          # TopMetal1 line 1.64 um clear of the gate's TopMetal1 below
X_RFIN   = X_TAP_IN + TAP_IN + 2.7
inside.place(pcell("cmim", w=f"{TAP_IN}u", l=f"{TAP_IN}u"), X_TAP_IN, 0.0)
inside.box("Metal4", X_GATE_R + 0.6, Y_GATE[0], X_GATE_R + 1.4, Y_TAP_IN + 0.6)
inside.via("Metal4", "TopMetal1", X_GATE_R + 1.0, Y_TAP_IN, columns=2, rows=2)
inside.box("TopMetal1", X_GATE_R + 0.15, Y_TAP_IN - 0.85, X_TAP_IN + TAP_IN / 2, Y_TAP_IN + 0.85)
inside.box("Metal5", X_TAP_IN + TAP_IN, Y_TAP_IN - 2.0, X_RFIN + 0.9, Y_TAP_IN + 2.0)
inside.via("Metal5", "TopMetal1", X_RFIN, Y_TAP_IN, columns=2, rows=2)
inside.box("TopMetal1", X_RFIN - 0.9, Y_TAP_IN - 2.0, X_RFIN + 0.9, Y_TAP_IN + 2.0)
port("rfin", "TopMetal1", inside.x(X_RFIN - 0.7), Y_TAP_IN - 1.5, inside.x(X_RFIN + 0.7), Y_TAP_IN + 1.5)

# ------------------------------------------------------------------------------
# Output taps xto and xts at the RFOUT pin
# ------------------------------------------------------------------------------
# xts sits on dino (top) and vss (bottom), xto on rfout (top) and dino
# (bottom). The gate line climbs to a Metal5 tab of xto's bottom plate and
# on to TopMetal1 into xts's top plate.
TAP_SHUNT, TAP_OUT = 5.6, 3.4
Y_TAP_OUT = 8.0
X_TAP_OUT = X_TAP + 2.5
outside.place(pcell("cmim", w=f"{TAP_SHUNT}u", l=f"{TAP_SHUNT}u"), X_TAP, 0.0)
outside.place(pcell("cmim", w=f"{TAP_OUT}u", l=f"{TAP_OUT}u"), X_TAP_OUT, Y_TAP_OUT)
outside.box("Metal4", X_GATE_R + 0.6, Y_GATE[0], X_GATE_R + 1.4, Y_TAP_OUT + 1.6)
outside.via("Metal4", "TopMetal1", X_GATE_R + 1.0, Y_TAP_OUT + 1.0, columns=2, rows=2)
outside.box("Metal5", X_GATE_R + 0.4, Y_TAP_OUT + 0.3, X_TAP_OUT + 0.5, Y_TAP_OUT + 1.7)
outside.box("TopMetal1", X_GATE_R + 0.15, 4.0, X_GATE_R + 1.85, Y_TAP_OUT + 1.85)
outside.box("TopMetal1", X_GATE_R + 0.15, 4.0, X_TAP + 2.0, 5.7)
outside.box("Metal5", X_TAP, Y_RAIL + 0.1, X_TAP + 2.0, -0.6)
outside.box("Metal5", X_DRAIN_C + 1.0, Y_RAIL + 0.1, X_TAP + 2.0, Y_RAIL + 0.9)
outside.box("TopMetal1", X_TAP_OUT + TAP_OUT / 2, Y_TAP_OUT + 0.8, X_TAP + TAP_SHUNT + 2.5, Y_TAP_OUT + 2.6)
port("rfout", "TopMetal1", outside.x(X_TAP + TAP_SHUNT + 0.8), Y_TAP_OUT + 0.9,
     outside.x(X_TAP + TAP_SHUNT + 2.3), Y_TAP_OUT + 2.5)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
