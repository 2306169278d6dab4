# ============================================================================
# maira_bias.py         bias block layout, kit PCells and gdstk
# ============================================================================
import math

from kit import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL5, NWELL, PSD, TOPMETAL1, Drawing

OUT = "build/gds/maira_bias.gds"
draw = Drawing("maira_bias")
rect, hwire, vwire, via1, via2, label, Mos, tap = draw.tools()
switch, strip_to, drain_stack = draw.switch, draw.strip_to, draw.drain_stack

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: substrate rail, NMOS row (switches left, reference mirror
# right), gate channel with xrfl, n-well with the PMOS row, ntap rail and the
# hold source xph, substrate rail, then the rhigh array across the full
# width. xch and xcg stand over the left half, xcfl and xcs over the right.
RAIL_X, RAIL_W = -1.9, 87.9
Y_P0, Y_PA     = 0.0, 23.2               # substrate rails
Y_N, Y_SN      = 1.9, 6.3                # mirror and switch NMOS
Y_SP           = 15.0                    # every PMOS
Y_NT, Y_PH     = 19.0, 20.8              # ntap rail and xph
RAIL_N, RAIL_P = Y_P0 + 0.4, Y_NT + 0.5

# rhigh array
Y_A              = 24.8                  # bottom of the first strip
PITCH, LENGTH    = 0.68, 84.5
X_HEAD_L, X_HEAD_R = -0.28, LENGTH + 0.28


def head_y(position):
    return Y_A + position * PITCH + 0.25


Y_TOP = head_y(53)

# Channel tracks on Metal2; nets that never meet in x share a track
T_VBN, T_IR, T_VBQ, T_PD = 8.8, 9.4, 10.0, 10.6
T_PDN = T_H1 = 11.2
T_IREF = T_H2 = 11.8
T_HC, T_VBP = 12.4, 13.6

X_LEFT                 = -0.9            # left ends of labelled tracks
X_VSS_L, X_VSS_R       = -1.5, 85.5      # Metal1 vss spines
X_ISLAND_L, X_ISLAND_R = -1.75, 85.6     # top plate islands

tap("ptap1", RAIL_X, Y_P0, RAIL_W, 0.78)
tap("ptap1", RAIL_X, Y_PA, RAIL_W, 0.78)
rect(METAL1, X_VSS_L - 0.2, Y_P0 + 0.1, X_VSS_L + 0.2, Y_TOP + 0.13)
rect(METAL1, X_VSS_R - 0.2, Y_PA + 0.1, X_VSS_R + 0.2, Y_TOP + 0.13)
label(METAL1, X_VSS_L, Y_P0 + 0.39, "vss")

# ----------------------------------------------------------------------------
# Power-down switches and hold timer
# ----------------------------------------------------------------------------
# Each slot holds an NMOS with its gate up and a PMOS with its gate down,
# both on one gate net, so one Metal1 strap joins the two contacts across
# the channel. Strips leave away from the channel: sources to the rails,
# drains through a via stack to a Metal3 column.
#
#   slot  NMOS    PMOS    gate
#   0     xipn    xipp    pd
#   1     xrsn    xpbp    pdn
#   2     xrpin   xrsp    pd
#   3     xpbn    xss     pd
#   4     xpbq    xgst    pd
#   5     xphc    -       pd
#   6     xi1n    xi1p    hc
#   7     xi2n    xi2p    h1
#   8     xi3n    xi3p    h2
#   9     xnq     -       vbq
SLOTS = [
    (0.9,  (0.15, 0.13), (0.6, 0.3),   T_PD),
    (2.5,  (0.5, 0.13),  (0.3, 0.3),   T_PDN),
    (4.1,  (0.3, 0.13),  (1.0, 0.13),  T_PD),
    (7.0,  (0.15, 0.13), (1.0, 0.13),  T_PD),
    (8.6,  (0.15, 0.13), (1.0, 0.13),  T_PD),
    (10.2, (0.15, 0.13), None,         T_PD),
    (12.2, (0.15, 0.13), (0.15, 4.0),  T_HC),
    (16.1, (0.3, 1.0),   (0.3, 1.0),   T_H1),
    (18.4, (0.3, 1.0),   (0.3, 1.0),   T_H2),
    (20.9, (1.0, 2.0),   None,         T_VBQ),
]
nmos, pmos = [], []
for centre, lower, upper, track in SLOTS:
    w, l = lower
    source, drain, bottom = switch("nmos", centre, Y_SN, w, l, "top")
    nmos.append((source, drain, w))
    top = track
    if upper:
        w, l = upper
        source, drain, top = switch("pmos", centre, Y_SP, w, l, "bottom")
    pmos.append((source, drain, w) if upper else None)
    rect(METAL1, centre - 0.13, bottom, centre + 0.13, top)
    via1(centre, track)

for slot in (0, 2, 3, 4, 5, 6, 7, 8, 9):
    source, _, w = nmos[slot]
    strip_to(source, Y_SN, w, RAIL_N)
for slot in (0, 1, 3, 4, 6, 7, 8):
    source, _, w = pmos[slot]
    strip_to(source, Y_SP, w, RAIL_P)

# One pSD over the PMOS switches fills the notches between their PCells
rect(PSD, 0.23, Y_SP - 0.3, 19.42, Y_SP + 1.3)

# iref and ir of the reference switches meet on short tracks beside the
# rows, joined by two Metal3 columns.
Y_IREF_N, Y_IR_N, Y_IREF_P, Y_IR_P = 4.4, 5.0, 16.6, 17.2
X_IREF, X_IR = 5.2, 5.8
for strip, y in ((nmos[1][0], Y_IR_N), (nmos[1][1], Y_IREF_N), (nmos[2][1], Y_IREF_N)):
    strip_to(strip, Y_SN, 0.5, y)
    via1(strip, y)
for strip, y in ((pmos[2][0], Y_IR_P), (pmos[2][1], Y_IREF_P)):
    strip_to(strip, Y_SP, 1.0, y)
    via1(strip, y)
hwire(METAL2, nmos[1][1], X_IREF, Y_IREF_N)
hwire(METAL2, nmos[1][0], X_IR, Y_IR_N)
hwire(METAL2, pmos[2][1], X_IREF, Y_IREF_P)
hwire(METAL2, pmos[2][0], X_IR, Y_IR_P)
for x, y in ((X_IREF, Y_IREF_N), (X_IREF, Y_IREF_P), (X_IREF, T_IREF),
             (X_IR, Y_IR_N), (X_IR, Y_IR_P), (X_IR, T_IR)):
    via2(x, y)
vwire(METAL3, X_IREF, Y_IREF_N, Y_IREF_P)
vwire(METAL3, X_IR, Y_IR_N, Y_IR_P)

# Drains that rise to one track
for slot, track in ((3, T_VBN), (4, T_VBQ), (5, T_HC), (9, T_VBQ)):
    _, drain, w = nmos[slot]
    vwire(METAL3, drain, drain_stack(drain, Y_SN, w, "top"), track)
    via2(drain, track)
_, drain, w = pmos[1]
vwire(METAL3, drain, T_VBP, drain_stack(drain, Y_SP, w, "bottom"))
via2(drain, T_VBP)

# Inverter outputs. xi1n and xi1p meet on the h1 track; the other pairs
# share one column, which the hold label marks.
for slot, track in ((0, T_PDN), (6, T_H1), (7, T_H2), (8, None)):
    _, lower, w_lower = nmos[slot]
    _, upper, w_upper = pmos[slot]
    y_lower = drain_stack(lower, Y_SN, w_lower, "top")
    y_upper = drain_stack(upper, Y_SP, w_upper, "bottom")
    if abs(upper - lower) < 0.3:
        vwire(METAL3, lower, y_lower, y_upper)
        if track:
            via2(lower, track)
    else:
        vwire(METAL3, lower, y_lower, track)
        vwire(METAL3, upper, track, y_upper)
        via2(lower, track)
        via2(upper, track)
label(METAL3, nmos[8][1], T_H2, "hold")

# ----------------------------------------------------------------------------
# Reference mirrors
# ----------------------------------------------------------------------------
# NMOS row X xnd xnp X over the substrate rail, PMOS row X xpd xpq X under
# the ntap rail, each X a tied dummy the size of its neighbour. xrfl lies in
# the channel between the rows.
X_M, SLOT = 30.0, 13.48
mirror = {}
for slot, name in enumerate(["dummy", "xnd", "xnp", "dummy"]):
    x = X_M + slot * SLOT
    device = Mos("nmos", x, Y_N, 6, 12)
    device.to_rail(RAIL_N)
    if name == "dummy":
        device.tie()
        continue
    draw.mark(name, x, Y_N, x + 12.68, Y_N + 6)
    device.gate_to(x + 6.34, T_VBN)
    mirror[name] = device
X_IR_N, X_VBP = mirror["xnd"].drains[0], mirror["xnp"].drains[0]
draw.stack(METAL1, METAL3, X_IR_N, Y_N + 1.0)
draw.stack(METAL1, METAL3, X_VBP, Y_N + 2.0)

for name, x, w, l in (("dummy", 44.0, 2, 4), ("xpd", 49.48, 2, 4),
                      ("xpq", 54.96, 1, 5), ("dummy", 61.44, 1, 5)):
    device = Mos("pmos", x, Y_SP, w, l, gate="bottom")
    device.to_rail(RAIL_P)
    if name == "dummy":
        device.tie()
        continue
    draw.mark(name, x, Y_SP, x + l + 0.68, Y_SP + w)
    device.gate_to(x + 0.34 + l / 2, T_VBP)
    mirror[name] = device
diode = mirror["xpd"].drains[0]
rect(METAL1, diode - 0.5, mirror["xpd"].bar - 0.13, diode + 0.08, mirror["xpd"].bar + 0.13)
rect(METAL1, diode - 0.08, mirror["xpd"].bar, diode + 0.08, Y_SP)
X_VBQ = mirror["xpq"].drains[0]
draw.stack(METAL1, METAL3, X_VBQ, Y_SP + 0.5)

# xrfl along x, ir at the left head and vbn at the right
X_R = 31.0
draw.place("rppd", X_R, T_H1 + 0.25, rotation=-math.pi / 2, w="0.5u", l="38u")
X_RFL_IR, X_RFL_VBN = X_R - 0.28, X_R + 38.28
draw.stack(METAL1, METAL3, X_RFL_IR, T_H1)
via2(X_RFL_IR, T_IR)
via1(X_RFL_VBN, T_H1)
vwire(METAL2, X_RFL_VBN, T_VBN, T_H1)

# ----------------------------------------------------------------------------
# Hold source xph and the n-well
# ----------------------------------------------------------------------------
# 60 um long, above the ntap rail. Its gate contact sits on the vbp column
# and its hc end next to the switches.
X_PH = 24.0
draw.place("pmos", X_PH, Y_PH, w="0.15u", l="60u", ng=1)
rect(GATPOLY, X_VBP - 0.15, Y_PH + 0.3, X_VBP + 0.15, Y_PH + 1.2)
rect(CONT, X_VBP - 0.08, Y_PH + 0.93, X_VBP + 0.08, Y_PH + 1.09)
rect(METAL1, X_VBP - 0.15, Y_PH + 0.83, X_VBP + 0.15, Y_PH + 1.19)
draw.stack(METAL1, METAL3, X_VBP, Y_PH + 1.01)
X_PH_HC = X_PH + 0.15
strip_to(X_PH + 60.59, Y_PH, 0.15, RAIL_P)
Y_PH_HC = drain_stack(X_PH_HC, Y_PH, 0.15, "bottom")

tap("ntap1", -0.8, Y_NT, 85.6, 1.0)
rect(NWELL, -1.1, Y_SP - 1.0, 85.3, Y_PH + 1.6)
label(METAL1, 0.0, RAIL_P, "vdd")

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
hwire(METAL2, nmos[3][1], X_ISLAND_R, T_VBN)
hwire(METAL2, X_IR, X_IR_N, T_IR)
hwire(METAL2, nmos[4][1], X_VBQ, T_VBQ)
hwire(METAL2, X_LEFT, SLOTS[5][0], T_PD)
hwire(METAL2, X_LEFT, SLOTS[1][0], T_PDN)
hwire(METAL2, nmos[6][1], SLOTS[7][0], T_H1)
hwire(METAL2, X_LEFT, X_IREF, T_IREF)
hwire(METAL2, nmos[7][1], SLOTS[8][0], T_H2)
hwire(METAL2, X_ISLAND_L, X_PH_HC, T_HC)
hwire(METAL2, pmos[1][1], X_VBP, T_VBP)
for x, y in ((X_IR_N, T_IR), (X_VBQ, T_VBQ), (X_VBP, T_VBP), (X_PH_HC, T_HC)):
    via2(x, y)
for name, y in (("pd", T_PD), ("pdn", T_PDN), ("iref", T_IREF)):
    label(METAL2, X_LEFT + 0.2, y, name)
label(METAL2, 3.2, T_VBP, "vbp")
label(METAL2, 24.0, T_VBQ, "vbq")
label(METAL2, 84.0, T_VBN, "vbn")

for x, y0, y1 in ((X_IR_N, Y_N + 1.0, T_IR),
                  (X_VBP, Y_N + 2.0, Y_PH + 1.01),
                  (X_VBQ, T_VBQ, Y_SP + 0.5),
                  (X_RFL_IR, T_IR, T_H1),
                  (X_PH_HC, T_HC, Y_PH_HC)):
    vwire(METAL3, x, y0, y1)

# ----------------------------------------------------------------------------
# rhigh array
# ----------------------------------------------------------------------------
# 54 strips of 84.5 um along x on a 0.68 um pitch, which share implants and
# SalBlock, with a dummy at each end. Strings turn at alternate heads:
#
#   position  0      1..14       15..17     18..31       32..41       42      43..52      53
#   strip     dummy  xg4..xg17   xg1..xg3   xg18..xg31   xs20..xs11   xs21    xs10..xs1   dummy
#   from      -      gt          vc         vgc          vss          smid    smid        -
#   to        -      vgc         vgc        vss          smid         vsteer  st          -
#
# The three strips of the vc arm end on the right heads, so vgc meets xg18
# there. A Metal2 line along the array and a Metal1 jumper carry it back to
# xg17 and to the left exit. xg31 and xs20 reach vss at opposite spines.
GROUPS = [("dummy", [0]), ("xg4..xg17", range(1, 15)), ("xg1..xg3", range(15, 18)),
          ("xg18..xg31", range(18, 32)), ("xs11..xs20", range(32, 42)), ("xs21", [42]),
          ("xs1..xs10", range(43, 53)), ("dummy", [53])]
for group, positions in GROUPS:
    for position in positions:
        y = Y_A + position * PITCH
        draw.place("rhigh", 0.0, y + 0.5, rotation=-math.pi / 2, w="0.5u", l=f"{LENGTH}u")
        if group != "dummy":
            draw.mark(group, 0.0, y, LENGTH, y + 0.5)


def bridge(first, x):
    """Metal1 over the heads of positions first and first + 1."""
    rect(METAL1, x - 0.13, head_y(first) - 0.23, x + 0.13, head_y(first + 1) + 0.23)


# Strings as first and last position and the side of the first head
HEADS = {"left": X_HEAD_L, "right": X_HEAD_R}
FLIP = {"left": "right", "right": "left"}
STRINGS = [(1, 14, "left"), (15, 17, "left"), (18, 31, "right"), (32, 41, "left"),
           (43, 52, "left")]
for first, last, side in STRINGS:
    for position in range(first, last):
        side = FLIP[side]
        bridge(position, HEADS[side])

# vgc and smid junctions
bridge(17, X_HEAD_R)
bridge(41, X_HEAD_L)
bridge(42, X_HEAD_L)

# Dummies and vss ends to the spines
for y in (head_y(0), head_y(32), Y_TOP):
    rect(METAL1, X_VSS_L, y - 0.13, X_HEAD_L + 0.13, y + 0.13)
for y in (head_y(0), head_y(31), Y_TOP):
    rect(METAL1, X_HEAD_R - 0.13, y - 0.13, X_VSS_R, y + 0.13)

# vgc line and jumper
Y_VGC = (head_y(17) + head_y(18)) / 2
X_JUMP = -0.85
via1(X_HEAD_R, Y_VGC)
hwire(METAL2, X_ISLAND_L, X_HEAD_R, Y_VGC)
via1(X_JUMP, Y_VGC)
rect(METAL1, X_JUMP - 0.13, head_y(14) - 0.13, X_HEAD_L, head_y(14) + 0.13)
rect(METAL1, X_JUMP - 0.13, head_y(14) - 0.13, X_JUMP + 0.13, Y_VGC + 0.13)
label(METAL2, -1.0, Y_VGC, "vgc")

# Left exit on Metal2
Y_VC = head_y(15)
via1(X_HEAD_L, Y_VC)
hwire(METAL2, -2.2, X_HEAD_L, Y_VC)
label(METAL2, -2.0, Y_VC, "vc")

# st and gt rise in Metal3 from xss and xgst
for (_, drain, w), position in ((pmos[3], 52), (pmos[4], 1)):
    y = head_y(position)
    vwire(METAL3, drain, drain_stack(drain, Y_SP, w, "bottom"), y)
    via2(drain, y)
    hwire(METAL2, X_HEAD_L, drain, y)
    via1(X_HEAD_L, y)

# vsteer to the right
Y_VSTEER = head_y(42)
via1(X_HEAD_R, Y_VSTEER)
hwire(METAL2, X_HEAD_R, X_ISLAND_R, Y_VSTEER)
label(METAL2, 85.2, Y_VSTEER, "vsteer")

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Every bottom plate is vss. xch and xcg stand 1.1 um apart so that their
# top plates keep the 1.64 um of TM1.b, and their Metal5 plates merge. Each
# top plate leaves on TopMetal1 to a Metal5 island beyond the plates.
X_CH, Y_CH = -0.6, 0.6
X_CG, Y_CG = -0.6, Y_CH + 32 + 1.1
X_CS, Y_CS = 48.4, Y_CG
X_CF, Y_CF = 74.4, 0.6
draw.place("cmim", X_CH, Y_CH, w="32u", l="32u")
draw.place("cmim", X_CG, Y_CG, w="36u", l="36u")
draw.place("cmim", X_CS, Y_CS, w="36u", l="36u")
draw.place("cmim", X_CF, Y_CF, w="10u", l="10u")

for x, y in ((3.0, Y_P0 + 0.39), (80.0, Y_P0 + 0.39), (84.9, Y_TOP)):
    draw.stack(METAL1, METAL5, x, y)

for x, y, inner in ((X_ISLAND_L, T_HC, X_CH + 2.0), (X_ISLAND_L, Y_VGC, X_CG + 2.0),
                    (X_ISLAND_R, Y_VSTEER, X_CS + 34.0), (X_ISLAND_R, T_VBN, X_CF + 8.0)):
    draw.stack(METAL2, METAL5, x, y)
    draw.top_via(x, y)
    rect(TOPMETAL1, min(x - 0.63, inner), y - 0.82, max(x + 0.63, inner), y + 0.82)

draw.write(OUT)
draw.centroids([("reference mirror", "xnd", "xnp"), ("PMOS mirror", "xpd", "xpq"),
                ("vsteer string", "xs1..xs10", "xs11..xs20"),
                ("vgc network, vc and vdd arms", "xg1..xg3", "xg4..xg17"),
                ("vgc network, vc and vss arms", "xg1..xg3", "xg18..xg31")])
