# ==============================================================================
# out_buffer.py  Drawn source follower and output capacitor
# ==============================================================================
# Run as `$PYTHON_EXE layout/out_buffer.py` from the project root. Units are um,
# the follower's active starts at the origin, x grows to the right.

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

OUTPUT = os.path.join("build", "gds", "out_buffer.gds")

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
}
PIN  = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal5": (67, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal5": (67, 25)}

# ------------------------------------------------------------------------------
# Device rules of the kit's MOS PCell (2 um fingers)
# ------------------------------------------------------------------------------
FINGER     = 2.0     # finger width, y
STRIP_GAP  = 0.38    # gate to gate, less the gate length
STRIP_X    = 0.15    # centre of strip 0
GATE_X     = 0.34    # left edge of gate 0
POLY_OVER  = 0.18    # gate end past active

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
FINGERS    =   80
L_FOLLOWER =    0.13
L_SINK     =    0.26
GAP        =    3.0    # follower to sink, active to active
SRC_BAR    = (2.25, 4.25)   # source strap along both devices
Y_TIE      =   -3.0    # substrate tie row under both gate bars
GATE_M2    =    0.9    # in strap under the follower's gate bar
STACK_STEP =    2.5    # pitch of the src stacks up to TopMetal1
CAP        =   62.0    # XCO, 6 pF
Y_CAP      =    5.6    # bottom edge of the MIM, 1 um of Metal5 space above the src stacks
PIN_TAB    =    2.0    # vdd tab left of the follower, out tab above the resistor
RO_W       =   24.0    # XRO, 8.3 ohm of rppd
RO_L       =    0.5
HEAD_PAD   =    1.4    # Metal1 pad beyond each contact head, for the via stacks

# ------------------------------------------------------------------------------
# Layout and drawing helpers
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("out_buffer")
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


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via(bottom, top_layer, x, y, columns=2, rows=2):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                vn_columns=columns, vn_rows=rows), x, y)


def port(net, name, x1, y1, x2, y2):
    top.shapes(layout.layer(*PIN[name])).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(*TEXT[name])).insert(
        db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def nmos_width(fingers, length):
    return 2 * GATE_X + fingers * length + (fingers - 1) * STRIP_GAP


# ------------------------------------------------------------------------------
# Strapped multi-finger NMOS
# ------------------------------------------------------------------------------
# The gate bar lies below the active, the "up" strips run to the src bar
# above it, and the other strips climb to a Metal2 bar on top of the active.
# Even strips are sources, odd strips drains (drains inside, as in the
# schematic's junction areas). Returns the x span of the gate bar.
def strapped_nmos(x, fingers, length, up_parity):
    place(pcell("nmos", w=f"{2 * fingers}u", l=f"{length}u", ng=fingers), x, 0.0)
    width = nmos_width(fingers, length)
    pitch = length + STRIP_GAP

    # gate bar
    first, last = x + GATE_X, x + GATE_X + (fingers - 1) * pitch + length
    box("GatPoly", first, -0.75, last, -POLY_OVER)
    box("Metal1", first, -0.70, last, -0.25)
    place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1",
                vn_columns=int((last - first - 0.3) / 0.34), vn_rows=1), (first + last) / 2, -0.475)

    # strips
    for strip in range(fingers + 1):
        centre = x + STRIP_X + strip * pitch
        if strip % 2 == up_parity:
            box("Metal1", centre - 0.08, FINGER, centre + 0.08, SRC_BAR[0])
        else:
            via("Metal1", "Metal2", centre, FINGER / 2, columns=1, rows=3)
    box("Metal2", x, 0.3, x + width, 1.7)
    return first, last


# ------------------------------------------------------------------------------
# Follower XMF and sink XMS
# ------------------------------------------------------------------------------
FOLLOWER_W = nmos_width(FINGERS, L_FOLLOWER)
SINK_W     = nmos_width(FINGERS, L_SINK)
X_SINK     = FOLLOWER_W + GAP
RIGHT      = X_SINK + SINK_W

gate_first, gate_last = strapped_nmos(0.0, FINGERS, L_FOLLOWER, up_parity=0)   # XMF, sources up to src
_, bias_last = strapped_nmos(X_SINK, FINGERS, L_SINK, up_parity=1)              # XMS, drains up to src

# The in strap runs along the follower's gate bar and holds the pin, so the
# tank reaches every finger with no lead of its own.
middle = (gate_first + gate_last) / 2
place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2",
            vn_columns=int((gate_last - gate_first - 0.3) / 0.41), vn_rows=1), middle, -0.475)
box("Metal2", gate_first, -0.37, gate_last, -0.37 - GATE_M2)
port("in", "Metal2", middle - 1.0, -0.37 - GATE_M2, middle + 1.0, -0.37)

# vbn leaves the sink's gate bar on the right
box("Metal1", bias_last, -0.70, RIGHT + PIN_TAB, -0.25)
port("vbn", "Metal1", RIGHT + 0.5, -0.70, RIGHT + PIN_TAB, -0.25)

# ------------------------------------------------------------------------------
# Source strap
# ------------------------------------------------------------------------------
# Metal1 to Metal4 bars along both devices, stacked up to a TopMetal1 sheet
# that runs straight into the top plate of XCO.
for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
    box(name, 0.0, SRC_BAR[0], RIGHT, SRC_BAR[1])

stacks = int((RIGHT - 2.0) / STACK_STEP) + 1
first_stack = (RIGHT - (stacks - 1) * STACK_STEP) / 2
for step in range(stacks):
    via("Metal1", "TopMetal1", first_stack + step * STACK_STEP, sum(SRC_BAR) / 2, columns=4, rows=4)

# ------------------------------------------------------------------------------
# Output capacitor XCO
# ------------------------------------------------------------------------------
# Top plate (TopMetal1, PLUS) on src, bottom plate (Metal5) on out.
X_CAP = (RIGHT - CAP) / 2
place(pcell("cmim", w=f"{CAP}u", l=f"{CAP}u"), X_CAP, Y_CAP)
box("TopMetal1", max(0.0, X_CAP + 0.13), sum(SRC_BAR) / 2 - 0.82,
    min(RIGHT, X_CAP + CAP - 0.13), Y_CAP + 1.0)
box("TopMetal1", 0.0, sum(SRC_BAR) / 2 - 0.82, RIGHT, sum(SRC_BAR) / 2 + 0.82)   # stacks beyond the cap

# ------------------------------------------------------------------------------
# Output resistor XRO
# ------------------------------------------------------------------------------
# One wide rppd above the cap, its lower head on the bottom plate and its
# upper head on the out pin, each through a row of Metal1 to Metal5 stacks.
CAP_TOP = Y_CAP + CAP + 0.6
X_RO    = (RIGHT - RO_W) / 2
Y_RO    = CAP_TOP + 0.6 + HEAD_PAD + 0.43
place(pcell("rppd", w=f"{RO_W}u", l=f"{RO_L}u", b=0), X_RO, Y_RO)

low  = (Y_RO - 0.43 - HEAD_PAD, Y_RO - 0.13)
high = (Y_RO + RO_L + 0.13, Y_RO + RO_L + 0.43 + HEAD_PAD)
stacks_ro = int((RO_W - 2.0) / STACK_STEP) + 1
for head in (low, high):
    box("Metal1", X_RO + 0.02, head[0], X_RO + RO_W - 0.02, head[1])
    middle_y = (head[0] + head[1]) / 2 + (-0.15 if head is low else 0.15)
    for step in range(stacks_ro):
        via("Metal1", "Metal5", X_RO + 1.0 + step * STACK_STEP, middle_y, columns=3, rows=2)
    box("Metal5", X_RO + 0.02, middle_y - 0.6, X_RO + RO_W - 0.02, middle_y + 0.6)

box("Metal5", X_RO + 0.02, CAP_TOP - 0.5, X_RO + RO_W - 0.02, (low[0] + low[1]) / 2)
port("out", "Metal5", RIGHT / 2 - 1.5, high[1] - 1.0, RIGHT / 2 + 1.5, high[1] - 0.2)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# vdd tab on the follower's drain bar
box("Metal2", -PIN_TAB, 0.3, 0.0, 1.7)
port("vdd", "Metal2", -PIN_TAB, 0.4, -0.4, 1.6)

# Substrate ties under both devices. The sink's source sheet drops onto them
# over its own gate bar.
TIE_LEFT = -PIN_TAB
place(pcell("ptap1", w=f"{RIGHT - TIE_LEFT:.2f}u", l="1u"), TIE_LEFT, Y_TIE)
box("Metal2", X_SINK, Y_TIE + 0.1, RIGHT, 1.7)
for step in range(int((SINK_W - 1.0) / STACK_STEP) + 1):
    via("Metal1", "Metal2", X_SINK + 1.0 + step * STACK_STEP, Y_TIE + 0.5, columns=4, rows=2)
port("vss", "Metal2", X_SINK + 0.5, Y_TIE + 0.2, X_SINK + 2.5, Y_TIE + 0.8)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
