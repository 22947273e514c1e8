# ==============================================================================
# lna_bias.py  Drawn bias generator with interdigitated mirrors
# ==============================================================================
# Run as `$PYTHON_EXE layout/lna_bias.py` from the project root. Units are um,
# the NMOS row's active starts at y = 0, x grows to the right.

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

OUTPUT = os.path.join("build", "gds", "lna_bias.gds")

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
}
PIN  = {"Metal1": (8, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25)}

# ------------------------------------------------------------------------------
# Device rules of the kit's MOS PCell
# ------------------------------------------------------------------------------
STRIP_GAP  = 0.38    # gate to gate, less the gate length
STRIP_X    = 0.15    # centre of strip 0
GATE_X     = 0.34    # left edge of gate 0
POLY_OVER  = 0.18    # gate end past active

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
Y_NMOS     =    0.0   # NMOS row, bottom edge of active
Y_PMOS     =   14.0   # PMOS row
TIE_DROP   =    1.7   # tie row, 1 um tall, its top 0.7 um under the active
TRACK_UP   =    3.4   # first track over the row's active
TRACK_STEP =    0.8
TRACK_W    =    0.3   # under the wide-line width, so 0.21 um spacing holds
GAP        =    2.0   # device to device, active to active
RES_PITCH  =    1.4
Y_CAP      =   24.0   # bottom edge of both MIMs
CBN        =   36.0   # XCBN, 2 pF
CBD        =   18.0   # XCBD, 0.5 pF
CAP_GAP    =    1.2   # MIM to MIM, their Metal5 plates just meet

# Tracks in each row, bottom up. The nets between rows climb on Metal4.
TRACKS_NMOS = ["vdd", "vcas", "vb1", "vbn", "ibias", "pref", "vb1r", "mid", "vbd", "testb", "test"]
TRACKS_PMOS = ["pref", "vb1r", "pdet", "testb", "test", "vbd"]

# ------------------------------------------------------------------------------
# Layout and drawing helpers
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lna_bias")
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


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                vn_columns=columns, vn_rows=rows), x, y)


def port(net, name, x1, y1, x2, y2):
    top.shapes(layout.layer(*PIN[name])).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(*TEXT[name])).insert(
        db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def mos_width(fingers, length):
    return 2 * GATE_X + fingers * length + (fingers - 1) * STRIP_GAP


def track_y(row_y, tracks, net):
    return row_y + TRACK_UP + tracks.index(net) * TRACK_STEP


# ------------------------------------------------------------------------------
# Combed MOS
# ------------------------------------------------------------------------------
# The gate bars lie over the active. A strip on the row's rail drops in Metal1
# onto the tie row below, every other strip climbs in Metal2 to its net's
# track. A gate bar whose net is a strip's joins that strip in Metal1 (join),
# else it climbs to its track over one finger (stub_finger) or from past the
# device's right edge.
def combed(kind, x, row_y, fingers, finger_w, length, strips, gates, rail, tracks):
    place(pcell(kind, w=f"{fingers * finger_w:g}u", l=f"{length:g}u", ng=fingers), x, row_y)
    pitch = length + STRIP_GAP
    right = x + mos_width(fingers, length)
    tie_top = row_y - TIE_DROP + 0.97
    bar_low, bar_high = row_y + finger_w + 0.25, row_y + finger_w + 0.70

    def strip_x(strip):
        return x + STRIP_X + strip * pitch

    def climb(net, sx, sy):
        ty = track_y(row_y, tracks, net)
        via("Metal1", "Metal2", sx, sy)
        box("Metal2", sx - 0.1, sy, sx + 0.1, ty)
        via("Metal2", "Metal3", sx, ty)

    # strips
    for strip, net in enumerate(strips):
        sx = strip_x(strip)
        if net == rail:
            box("Metal1", sx - 0.08, tie_top, sx + 0.08, row_y)
        else:
            climb(net, sx, row_y + finger_w / 2)

    # gate bars
    for first, last, net, join, stub_finger in gates:
        gate_first = x + GATE_X + first * pitch
        gate_last = x + GATE_X + last * pitch + length
        box("GatPoly", gate_first, row_y + finger_w + POLY_OVER, gate_last, row_y + finger_w + 0.75)
        columns = max(1, int((gate_last - gate_first - 0.3) / 0.34))
        place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=columns, vn_rows=1),
              (gate_first + gate_last) / 2, row_y + finger_w + 0.475)
        m1_first, m1_last = gate_first, gate_last
        if join is not None:
            sx = strip_x(join)
            m1_first, m1_last = min(m1_first, sx - 0.08), max(m1_last, sx + 0.08)
            box("Metal1", sx - 0.08, row_y + finger_w, sx + 0.08, bar_low)
        elif stub_finger is not None:
            climb(net, x + GATE_X + stub_finger * pitch + length / 2, (bar_low + bar_high) / 2)
        else:
            m1_last = right + 0.6
            climb(net, right + 0.45, (bar_low + bar_high) / 2)
        box("Metal1", m1_first, bar_low, m1_last, bar_high)
    return right


def gate(first, last, net, join=None, stub_finger=None):
    return (first, last, net, join, stub_finger)


# ------------------------------------------------------------------------------
# Segmented rhigh
# ------------------------------------------------------------------------------
# Segments stand side by side, joined head to head in Metal1, with an even
# count so that both ends sit at the bottom and climb clear of the bodies.
# None of these resistors carries DC, so the extra heads cost nothing.
def segmented_rhigh(x, row_y, segments, length, start_net, end_net, tracks):
    y = row_y + 0.5
    for segment in range(segments):
        place(pcell("rhigh", w="0.5u", l=f"{length:g}u", b=0), x + segment * RES_PITCH, y)
    for segment in range(segments - 1):
        left = x + segment * RES_PITCH
        head = (y + length + 0.15, y + length + 0.41) if segment % 2 == 0 else (y - 0.41, y - 0.15)
        box("Metal1", left + 0.02, head[0], left + RES_PITCH + 0.48, head[1])
    for net, sx in ((start_net, x + 0.25), (end_net, x + (segments - 1) * RES_PITCH + 0.25)):
        ty = track_y(row_y, tracks, net)
        via("Metal1", "Metal2", sx, y - 0.28)
        box("Metal2", sx - 0.1, y - 0.28, sx + 0.1, ty)
        via("Metal2", "Metal3", sx, ty)
    return x + (segments - 1) * RES_PITCH + 0.5


# ------------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------------
# Resistors, the reference mirror between its dummies, the M1/M2 replica, the
# detector replica and the TEST pull-down and inverter, all on one ptap row.
NMOS_LEFT = 1.0
x = NMOS_LEFT
x = segmented_rhigh(x, Y_NMOS, 4, 1.7, "vdd", "vcas", TRACKS_NMOS) + GAP       # XRCAS, 20 kohm
x = segmented_rhigh(x, Y_NMOS, 2, 0.75, "vb1r", "vb1", TRACKS_NMOS) + GAP      # XRB1, 4.7 kohm
x = segmented_rhigh(x, Y_NMOS, 2, 2.0, "ibias", "vbn", TRACKS_NMOS) + GAP      # XRBN, 12 kohm

# XN0 and XN1 as A B B A. Each dummy is a 2-finger device with every
# terminal on vss, which LVS drops.
N = dict(kind="nmos", row_y=Y_NMOS, rail="vss", tracks=TRACKS_NMOS)
x = combed(x=x, fingers=2, finger_w=0.82, length=0.26, strips=["vss"] * 3,
           gates=[gate(0, 1, "vss", join=0)], **N) + 0.6
X_MIRROR_N = x
x = combed(x=x, fingers=4, finger_w=0.82, length=0.26,
           strips=["ibias", "vss", "pref", "vss", "ibias"],
           gates=[gate(0, 3, "ibias", join=0)], **N) + 0.6
x = combed(x=x, fingers=2, finger_w=0.82, length=0.26, strips=["vss"] * 3,
           gates=[gate(0, 1, "vss", join=0)], **N) + GAP

# XM2R, XM1R
x = combed(x=x, fingers=2, finger_w=2.0, length=0.13, strips=["mid", "vb1r", "mid"],
           gates=[gate(0, 1, "vcas")], **N) + GAP
x = combed(x=x, fingers=2, finger_w=2.0, length=0.13, strips=["vss", "mid", "vss"],
           gates=[gate(0, 1, "vb1r")], **N) + GAP

# XMDR, diode on every drain strip's net
x = combed(x=x, fingers=24, finger_w=2.0, length=0.2, strips=["vss", "vbd"] * 12 + ["vss"],
           gates=[gate(0, 23, "vbd", join=1)], **N) + GAP

# XNPD, XNI
x = combed(x=x, fingers=2, finger_w=1.0, length=0.13, strips=["vss", "vbd", "vss"],
           gates=[gate(0, 1, "testb")], **N) + GAP
x = combed(x=x, fingers=2, finger_w=1.0, length=0.13, strips=["vss", "testb", "vss"],
           gates=[gate(0, 1, "test")], **N) + 1.0
NMOS_RIGHT = x

# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------
# XP0, XP1 and XP2 share one gate line of 24 fingers, two dummies on vdd at
# each end. Each drain strip serves two fingers; XP0's three and XP2's one
# sit among XP1's eight so that all three centroids fall near the middle.
#          slot  0     1      2     3     4     5      6      7     8     9     10     11
DRAINS = ["vb1r", "pref", "vb1r", "vb1r", "vb1r", "pdet", "pref", "vb1r", "vb1r", "vb1r", "pref", "vb1r"]
MIRROR_STRIPS = ["vdd", "vdd", "vdd"]
for net in DRAINS:
    MIRROR_STRIPS += [net, "vdd"]
MIRROR_STRIPS += ["vdd", "vdd"]

P = dict(kind="pmos", row_y=Y_PMOS, rail="vdd", tracks=TRACKS_PMOS)
PMOS_LEFT = NMOS_LEFT
x = combed(x=PMOS_LEFT, fingers=28, finger_w=2.0, length=1.0, strips=MIRROR_STRIPS,
           gates=[gate(0, 1, "vdd", join=0), gate(2, 25, "pref", stub_finger=13),
                  gate(26, 27, "vdd", join=28)], **P) + GAP

# XPSW, XPI
x = combed(x=x, fingers=2, finger_w=1.0, length=0.13, strips=["pdet", "vbd", "pdet"],
           gates=[gate(0, 1, "testb")], **P) + GAP
x = combed(x=x, fingers=2, finger_w=2.0, length=0.13, strips=["vdd", "testb", "vdd"],
           gates=[gate(0, 1, "test")], **P) + 1.0
PMOS_RIGHT = x

RIGHT = max(NMOS_RIGHT, PMOS_RIGHT)
LEFT = 0.0

# ------------------------------------------------------------------------------
# Tie rows, well and tracks
# ------------------------------------------------------------------------------
place(pcell("ptap1", w=f"{RIGHT - LEFT:.2f}u", l="1u"), LEFT, Y_NMOS - TIE_DROP)
place(pcell("ntap1", w=f"{RIGHT - LEFT:.2f}u", l="1u"), LEFT, Y_PMOS - TIE_DROP)
box("NWell", LEFT - 0.24, Y_PMOS - TIE_DROP - 0.24, RIGHT + 0.24, Y_PMOS + 2.31)

for row_y, tracks in ((Y_NMOS, TRACKS_NMOS), (Y_PMOS, TRACKS_PMOS)):
    for net in tracks:
        ty = track_y(row_y, tracks, net)
        box("Metal3", LEFT, ty - TRACK_W / 2, RIGHT, ty + TRACK_W / 2)

# ------------------------------------------------------------------------------
# Risers between the rows
# ------------------------------------------------------------------------------
# Metal4 carries only risers, each at its own x, so they cross every track
# and device freely.
RISER_X = {"pref": 3.0, "vb1r": 5.0, "testb": 7.0, "test": 9.0, "vbd": 11.0}
for net, rx in RISER_X.items():
    low, high = track_y(Y_NMOS, TRACKS_NMOS, net), track_y(Y_PMOS, TRACKS_PMOS, net)
    via("Metal3", "Metal4", rx, low)
    via("Metal3", "Metal4", rx, high)
    box("Metal4", rx - 0.15, low, rx + 0.15, high)

# vdd from the NMOS row's track to the ntap row
X_VDD = 13.0
vdd_low = track_y(Y_NMOS, TRACKS_NMOS, "vdd")
NTAP_Y = Y_PMOS - TIE_DROP + 0.5
via("Metal3", "Metal4", X_VDD, vdd_low)
via("Metal1", "Metal4", X_VDD, NTAP_Y, columns=2, rows=2)
box("Metal4", X_VDD - 0.15, vdd_low, X_VDD + 0.15, NTAP_Y)

# ------------------------------------------------------------------------------
# Decaps XCBN and XCBD
# ------------------------------------------------------------------------------
# Top plates (TopMetal1, PLUS) take vbn and vbd from the tracks below, the
# bottom plates (Metal5) meet between the MIMs and drop to the ptap row.
X_CBN = 2.0
X_CBD = X_CBN + CBN + CAP_GAP
place(pcell("cmim", w=f"{CBN}u", l=f"{CBN}u"), X_CBN, Y_CAP)
place(pcell("cmim", w=f"{CBD}u", l=f"{CBD}u"), X_CBD, Y_CAP)
TAB_Y = Y_CAP - 2.4

# vbn climbs from its track on Metal4
X_VBN = X_CBN + 10.0
vbn_low = track_y(Y_NMOS, TRACKS_NMOS, "vbn")
via("Metal3", "Metal4", X_VBN, vbn_low)
box("Metal4", X_VBN - 0.15, vbn_low, X_VBN + 0.15, TAB_Y)
via("Metal4", "TopMetal1", X_VBN, TAB_Y, columns=2, rows=2)
box("TopMetal1", X_VBN - 0.9, TAB_Y - 0.82, X_VBN + 0.9, Y_CAP + 1.0)

# vbd straight up from the PMOS row's track
X_VBD = X_CBD + CBD / 2
via("Metal3", "TopMetal1", X_VBD, track_y(Y_PMOS, TRACKS_PMOS, "vbd"), columns=2, rows=2)
box("TopMetal1", X_VBD - 0.9, track_y(Y_PMOS, TRACKS_PMOS, "vbd") - 0.82, X_VBD + 0.9, Y_CAP + 1.0)

# vss from the ptap row, up the left edge
X_VSS = 0.5
VSS_TOP = Y_CAP + 2.0
via("Metal1", "Metal4", X_VSS + 0.2, Y_NMOS - TIE_DROP + 0.5, columns=2, rows=2)
box("Metal4", X_VSS - 0.15, Y_NMOS - TIE_DROP + 0.5, X_VSS + 0.15, VSS_TOP)
via("Metal4", "Metal5", X_VSS, VSS_TOP, columns=2, rows=2)
box("Metal5", X_VSS - 0.35, VSS_TOP - 0.4, X_CBN, VSS_TOP + 0.4)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
for net in ("ibias", "test", "vb1", "vcas", "vbn", "vbd"):
    ty = track_y(Y_NMOS, TRACKS_NMOS, net)
    port(net, "Metal3", RIGHT - 2.0, ty - 0.1, RIGHT - 0.5, ty + 0.1)
port("vdd", "Metal1", RIGHT - 3.0, Y_PMOS - TIE_DROP + 0.2, RIGHT - 1.0, Y_PMOS - TIE_DROP + 0.8)
port("vss", "Metal1", RIGHT - 3.0, Y_NMOS - TIE_DROP + 0.2, RIGHT - 1.0, Y_NMOS - TIE_DROP + 0.8)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
