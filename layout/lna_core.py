# ==============================================================================
# lna_core.py  Drawn cascode core and switched capacitor bank
# ==============================================================================
# Run as `$PYTHON_EXE layout/lna_core.py` from the project root. Units are um,
# the cascode's M1 active starts at the origin, x grows to the right.

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

OUTPUT = os.path.join("build", "gds", "lna_core.gds")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "NWell":     (31, 0),
}
PIN  = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}

# ------------------------------------------------------------------------------
# Device rules of the kit's MOS PCell (2 um fingers at l = 0.13 um)
# ------------------------------------------------------------------------------
FINGER     = 2.0     # finger width, y
PITCH      = 0.51    # strip to strip
STRIP_X    = 0.15    # centre of strip 0
GATE_X     = 0.34    # left edge of gate 0
GATE_L     = 0.13
POLY_OVER  = 0.18    # gate end past active

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
X_CASC     =   10.0   # cascode, left edge of active
Y_M1       =    0.0   # input device M1
Y_M2       =    3.5   # cascode device M2, sources share the casc bar with M1
Y_TIE      =   -3.6   # substrate tie row under the cascode
X_RL       =    1.0   # load resistor, left of the cascode
RL_L       =   14.0   # its length, tank end on the bus
Y_RL       =    3.4 - RL_L
Y_CAP      =    8.0   # bottom edge of every MIM, along the tank bus
Y_BUS      = (3.2, 5.6)     # TopMetal1 tank bus over M2
X_BANK     =    2.5   # left edge of the first branch
BRANCH_GAP =    2.0
X_VDD      =   -1.5   # Metal4 supply column
COLUMN     =    2.0   # width of the supply columns and rails
TAB        =    6.0   # TopMetal1 tab from the bus into each top plate

# ------------------------------------------------------------------------------
# Layout and drawing helpers
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lna_core")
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


def nmos_width(fingers):
    return 2 * 0.34 + fingers * GATE_L + (fingers - 1) * 0.38


# ------------------------------------------------------------------------------
# Strapped multi-finger NMOS
# ------------------------------------------------------------------------------
# The gate bar lies on one side, the "out" strips run to an M1 bar on the
# other, and the "over" strips climb to an M2 bar on top of the active.
# Even strips are sources, odd strips drains (drains inside, as in the
# schematic's junction areas). Returns the y of the out bar and the M1 gate bar.
def strapped_nmos(x, y, fingers, over_parity, flip=False, gate_m2=0.0):
    place(pcell("nmos", w=f"{2 * fingers}u", l="0.13u", ng=fingers), x, y)
    width = nmos_width(fingers)

    def Y(local):
        return y + (FINGER - local if flip else local)

    # gate bar
    first, last = x + GATE_X, x + GATE_X + (fingers - 1) * PITCH + GATE_L
    box("GatPoly", first, Y(-0.75), last, Y(-POLY_OVER))
    box("Metal1", first, Y(-0.70), last, Y(-0.25))
    middle = (first + last) / 2
    place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1",
                vn_columns=int((last - first - 0.3) / 0.34), vn_rows=1), middle, Y(-0.475))
    if gate_m2:
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2",
                    vn_columns=int((last - first - 0.3) / 0.41), vn_rows=1), middle, Y(-0.475))
        box("Metal2", first, Y(-0.37), last, Y(-0.37 - gate_m2))

    # strips
    for strip in range(fingers + 1):
        centre = x + STRIP_X + strip * PITCH
        if strip % 2 == over_parity:
            via("Metal1", "Metal2", centre, Y(FINGER / 2), columns=1, rows=3)
        else:
            box("Metal1", centre - 0.08, Y(FINGER), centre + 0.08, Y(FINGER + 0.25))
    box("Metal2", x, Y(0.3), x + width, Y(1.7))
    box("Metal1", x, Y(FINGER + 0.25), x + width, Y(FINGER + 1.25))
    return Y(FINGER + 0.25), Y(-0.70)


# ------------------------------------------------------------------------------
# Cascode M1, M2
# ------------------------------------------------------------------------------
CASC_W = nmos_width(120)
strapped_nmos(X_CASC, Y_M1, 120, over_parity=0, gate_m2=0.9)   # XM1, deg over
strapped_nmos(X_CASC, Y_M2, 120, over_parity=1, flip=True)       # XM2, tank over

# deg tab
box("Metal2", X_CASC - 2.5, Y_M1 + 0.3, X_CASC, Y_M1 + 1.7)
port("deg", "Metal2", X_CASC - 2.5, Y_M1 + 0.3, X_CASC - 0.5, Y_M1 + 1.7)
port("gate", "Metal2", X_CASC + CASC_W / 2 - 1.0, Y_M1 - 1.27, X_CASC + CASC_W / 2 + 1.0, Y_M1 - 0.37)
port("vcas", "Metal1", X_CASC + 1.0, Y_M2 + 2.25, X_CASC + 3.0, Y_M2 + 2.7)

# tank drops from the M2 drain bar to the TopMetal1 bus
for step in range(15):
    via("Metal2", "TopMetal1", X_CASC + 2.0 + 4.0 * step, Y_M2 + 1.0)

# ------------------------------------------------------------------------------
# Load resistor RL
# ------------------------------------------------------------------------------
place(pcell("rppd", w="4u", l=f"{RL_L}u", b=0), X_RL, Y_RL)
box("Metal1", X_RL + 0.02, Y_RL + RL_L, X_RL + 3.98, Y_RL + RL_L + 1.2)    # tank end
via("Metal1", "TopMetal1", X_RL + 2.0, Y_RL + RL_L + 0.7, columns=4)
box("Metal1", X_VDD, Y_RL - 0.9, X_RL + 3.98, Y_RL)                       # vdd end
via("Metal1", "Metal4", X_VDD + 1.0, Y_RL - 0.45)


def tank_tab(x):
    box("TopMetal1", x - TAB / 2, Y_BUS[1] - 0.5, x + TAB / 2, Y_CAP + 1.0)


# ------------------------------------------------------------------------------
# Switched branch: capacitor, switch, gate and drain feeds, enable inverter
# ------------------------------------------------------------------------------
# The switch sits over its capacitor, with the drain bar turned toward the
# bottom plate. Feeds and inverter stand to the right in one fixed pattern.
def branch(left, cap_w, cap_l, fingers, enable, series):
    switch_w = nmos_width(fingers)
    sx = left + max(0.0, (cap_w + 1.2 - switch_w) / 2)
    cx = sx + switch_w / 2 - cap_w / 2
    yt = Y_CAP + cap_l
    sy = yt + 3.0 + rise(series)
    centre = sx + switch_w / 2

    # capacitor, bottom plate up to the switch drain
    place(pcell("cmim", w=f"{cap_w}u", l=f"{cap_l}u"), cx, Y_CAP)
    if series:
        # rsil between the bottom plate and the drain, heads across the route
        rw, rl = series
        ry = yt + 2.6
        place(pcell("rsil", w=f"{rw}u", l=f"{rl}u", b=0), centre - rw / 2, ry)
        box("Metal5", centre - rw / 2 + 0.02, yt, centre + rw / 2 - 0.02, yt + 1.81)
        box("Metal1", centre - rw / 2 + 0.02, yt + 0.4, centre + rw / 2 - 0.02, ry - 0.1)
        via("Metal1", "Metal5", centre, yt + 1.1, columns=int(rw / 0.9))
        box("Metal1", centre - rw / 2 + 0.02, ry + rl + 0.1, centre + rw / 2 - 0.02, ry + rl + 1.5)
        via("Metal1", "Metal2", centre, ry + rl + 0.9, columns=int(rw / 0.9))
        box("Metal2", centre - rw / 2 + 0.02, ry + rl + 0.4, centre + rw / 2 - 0.02, ry + rl + 1.4)
        box("Metal2", centre - 1.0, ry + rl + 0.4, centre + 1.0, sy + 0.3)
    else:
        box("Metal5", centre - 1.0, yt, centre + 1.0, yt + 1.81)
        via("Metal2", "Metal5", centre, yt + 1.5, columns=4)
        box("Metal2", centre - 1.0, yt + 1.19, centre + 1.0, sy + 0.3)
    tank_tab(cx + cap_w / 2)

    # switch and its ground
    out_y, gate_y = strapped_nmos(sx, sy, fingers, over_parity=1)
    place(pcell("ptap1", w=f"{switch_w:.2f}u", l="1u"), sx, sy + 3.4)

    # columns
    rg_x = sx + switch_w + 1.2
    rd_x = rg_x + 1.5
    ix = rd_x + 2.4
    vss_top = sy + 4.4
    box("Metal1", sx, out_y, ix + 1.32, vss_top)
    via("Metal1", "Metal3", sx + 1.5, sy + 3.3)
    box("Metal3", sx + 0.8, sy + 2.9, sx + 2.2, RAIL_VSS + COLUMN)

    # gate feed RG
    place(pcell("rhigh", w="0.5u", l="7u", b=0), rg_x, sy - 0.75)
    box("Metal1", sx + switch_w - 0.5, sy - 1.16, rg_x + 0.48, gate_y + 0.45)

    # drain feed RD
    place(pcell("rhigh", w="0.5u", l="8.4u", b=0), rd_x, sy + 1.2)
    box("Metal2", sx + switch_w, sy + 0.3, rd_x + 0.5, sy + 1.7)
    via("Metal1", "Metal2", rd_x + 0.25, sy + 1.0, columns=1, rows=1)

    # inverter, NMOS on the ground bar, PMOS in its well above
    ny, py = sy + 4.9, sy + 7.9
    place(pcell("nmos", w="1u", l="0.13u", ng=2), ix, ny)
    place(pcell("pmos", w="2u", l="0.13u", ng=2), ix, py)
    for strip in (0, 2):
        strip_x = ix + STRIP_X + strip * PITCH
        box("Metal1", strip_x - 0.08, vss_top, strip_x + 0.08, ny)
        box("Metal1", strip_x - 0.08, py + 1.0, strip_x + 0.08, py + 1.25)
    for finger in (0, 1):
        gate_x = ix + GATE_X + finger * PITCH
        box("GatPoly", gate_x, ny + 0.5 + POLY_OVER, gate_x + GATE_L, py - POLY_OVER)
    box("GatPoly", ix - 0.95, sy + 6.30, ix + GATE_X + PITCH + GATE_L, sy + 6.60)
    via("GatPoly", "Metal1", ix - 0.8, sy + 6.45, columns=1, rows=1)

    # enable input
    box("Metal1", rg_x + 0.02, sy + 6.30, ix - 0.65, sy + 6.60)
    port(enable, "Metal1", rd_x + 0.7, sy + 6.30, rd_x + 1.4, sy + 6.60)

    # inverted enable to RD
    out_x = ix + STRIP_X + PITCH
    via("Metal1", "Metal2", out_x, ny + 0.25, columns=1, rows=1)
    via("Metal1", "Metal2", out_x, py + 0.5, columns=1, rows=1)
    via("Metal1", "Metal2", rd_x + 0.25, sy + 9.805, columns=1, rows=1)
    box("Metal2", out_x - 0.15, ny + 0.1, out_x + 0.15, sy + 10.0)
    box("Metal2", rd_x + 0.1, sy + 9.65, out_x + 0.15, sy + 10.0)

    # well, tap and supply
    place(pcell("ntap1", w="1u", l="1u"), ix + 0.3, sy + 9.7)
    box("NWell", ix - 0.31, py - 0.31, ix + 1.63, sy + 10.94)
    box("Metal1", ix, py + 1.25, ix + 2.4, sy + 9.9)
    via("Metal1", "Metal2", ix + 2.1, sy + 9.55, columns=1, rows=1)
    box("Metal2", ix + 1.8, sy + 9.3, ix + 2.4, RAIL_VDD + COLUMN)
    via("Metal2", "Metal3", ix + 2.1, RAIL_VDD + 1.0, columns=1)

    return max(ix + 2.4, cx + cap_w + 0.6)


# ------------------------------------------------------------------------------
# Capacitor bank
# ------------------------------------------------------------------------------
# XRS1 in the en1 branch adds a loss in the 2.3 and 2.5 GHz states only.
# Its branch stands 4.5 um taller to make room for it.
def rise(series):
    return 4.5 if series else 0.0


#          cap_w   cap_l   fingers  enable  series rsil (w, l)
BANK = [
    (25.1,   27.35,  68,      "en0",  None),         # XC0, XS0
    (28.5,   32.25,  74,      "en1",  (12.0, 1.6)),  # XC1, XS1, XRS1
    (17.0,   20.15,  24,      "en2",  None),         # XC2, XS2
]
RAIL_VSS = Y_CAP + max(cap_l + rise(series) for _, cap_l, _, _, series in BANK) + 3.0 + 12.2
RAIL_VDD = RAIL_VSS + 3.0

left = X_BANK
for cap_w, cap_l, fingers, enable, series in BANK:
    left = branch(left, cap_w, cap_l, fingers, enable, series) + BRANCH_GAP

# fixed capacitor XCF, bottom plate through XRCF to the ground column
XCF   = 8.0
XCF_X = left + 0.6
RCF_W = 2.0
RCF_L = 1.6
X_RCF = XCF_X + XCF + 1.2
Y_RCF = Y_CAP + 3.0
X_VSS = X_RCF + RCF_W + 1.2
place(pcell("cmim", w=f"{XCF}u", l=f"{XCF}u"), XCF_X, Y_CAP)
XCF_TAB = max(XCF - 0.76, 1.7)   # TM1.a, 1.64 um least width
box("TopMetal1", XCF_X + (XCF - XCF_TAB) / 2, Y_BUS[1] - 0.5, XCF_X + (XCF + XCF_TAB) / 2, Y_CAP + max(XCF, 1.0))

# upper head to the bottom plate, lower head to the ground column
place(pcell("rppd", w=f"{RCF_W}u", l=f"{RCF_L}u", b=0), X_RCF, Y_RCF)
box("Metal1", X_RCF + 0.02, Y_RCF + RCF_L + 0.13, X_RCF + RCF_W - 0.02, Y_RCF + RCF_L + 1.6)
via("Metal1", "Metal5", X_RCF + RCF_W / 2, Y_RCF + RCF_L + 0.95)
box("Metal5", XCF_X + XCF, Y_RCF + RCF_L + 0.45, X_RCF + RCF_W - 0.02, Y_RCF + RCF_L + 1.45)
box("Metal1", X_RCF + 0.02, Y_RCF - 1.6, X_VSS + COLUMN, Y_RCF - 0.13)
via("Metal1", "Metal3", X_VSS + 1.0, Y_RCF - 0.9)

# ------------------------------------------------------------------------------
# Tank bus
# ------------------------------------------------------------------------------
box("TopMetal1", X_RL, Y_BUS[0], XCF_X + (XCF + XCF_TAB) / 2, Y_BUS[1])
port("tank", "TopMetal1", X_CASC + 20.0, Y_BUS[0] + 0.4, X_CASC + 24.0, Y_BUS[1] - 0.4)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# substrate ties under the cascode, out to the ground column
TIE_RIGHT = X_VSS - 1.0
place(pcell("ptap1", w=f"{TIE_RIGHT - X_CASC + 0.75:.2f}u", l="1u"), X_CASC - 0.75, Y_TIE)
box("Metal1", TIE_RIGHT - 1.0, Y_TIE + 0.05, X_VSS + COLUMN, Y_TIE + 0.95)
via("Metal1", "Metal3", X_VSS + 1.0, Y_TIE + 0.5)
box("Metal3", X_VSS, Y_TIE + 0.1, X_VSS + COLUMN, RAIL_VSS + COLUMN)
box("Metal3", X_BANK, RAIL_VSS, X_VSS + COLUMN, RAIL_VSS + COLUMN)
port("vss", "Metal3", X_VSS, RAIL_VSS, X_VSS + COLUMN, RAIL_VSS + COLUMN)

# supply column from RL to the rail
box("Metal4", X_VDD, Y_RL - 0.9, X_VDD + COLUMN, RAIL_VDD + COLUMN)
via("Metal3", "Metal4", X_VDD + 1.0, RAIL_VDD + 1.0)
box("Metal3", X_VDD, RAIL_VDD, X_VSS + COLUMN, RAIL_VDD + COLUMN)
port("vdd", "Metal3", X_VDD, RAIL_VDD, X_VDD + COLUMN, RAIL_VDD + COLUMN)

# ------------------------------------------------------------------------------
# Cascode decap XCCAS
# ------------------------------------------------------------------------------
# The decap stands left of the supply column, level with M2's gate strap. Its
# top plate leaves on Metal2 under the column to the decap pin beside vcas,
# and its bottom plate runs on Metal5 over RL to the cascode's tie row.
DECAP      = 72.0
STRAP_X    = X_CASC + GATE_X                 # left end of M2's gate strap
STRAP_Y    = Y_M2 + FINGER + 0.475
TOP_VIA_X  = X_VDD - 0.8                     # Metal4 pad clear of the column
DECAP_X    = TOP_VIA_X - 0.35 - 0.6 - 0.6 - DECAP   # M5.f space to the via pad
DECAP_Y    = Y_RL - 0.9 + 0.6
LEAD_Y     = (STRAP_Y - 0.2, STRAP_Y + 1.2)  # top plate run, Metal2
GROUND_Y   = (Y_TIE - 0.9, Y_TIE + 1.5)      # bottom plate run, Metal5
TIE_VIA_X  = X_CASC + 0.4

place(pcell("cmim", w=f"{DECAP}u", l=f"{DECAP}u"), DECAP_X, DECAP_Y)
right = DECAP_X + DECAP

# top plate to the decap pin
box("TopMetal1", right - 1.0, sum(LEAD_Y) / 2 - 0.9, TOP_VIA_X + 0.82, sum(LEAD_Y) / 2 + 0.9)
via("Metal2", "TopMetal1", TOP_VIA_X, sum(LEAD_Y) / 2)
box("Metal2", TOP_VIA_X - 0.35, LEAD_Y[0], X_CASC, LEAD_Y[1])
port("decap", "Metal2", X_CASC - 1.6, LEAD_Y[0], X_CASC - 0.4, LEAD_Y[1])

# bottom plate to the tie row under the cascode
box("Metal5", right, GROUND_Y[0], TIE_VIA_X + 0.8, GROUND_Y[1])
via("Metal1", "Metal5", TIE_VIA_X, Y_TIE + 0.5, columns=4)


def run_length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


# Drawn lead, which lna_top's LCAS carries at 1 nH per mm
LEAD_TOP    = run_length([(STRAP_X, STRAP_Y), (TOP_VIA_X, sum(LEAD_Y) / 2), (right, sum(LEAD_Y) / 2)])
LEAD_BOTTOM = run_length([(right, sum(GROUND_Y) / 2), (TIE_VIA_X, sum(GROUND_Y) / 2),
                          (TIE_VIA_X, Y_TIE + 0.5)])

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
print(f"decap lead: top plate {LEAD_TOP:.2f} um, bottom plate {LEAD_BOTTOM:.2f} um")
print(f"decap_lead_um = {LEAD_TOP + LEAD_BOTTOM:.2f}")
