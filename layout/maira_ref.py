# ============================================================================
# maira_ref.py          vmid bandgap layout, kit PCells and gdstk
# ============================================================================
import math

from kit import METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, Drawing

OUT = "build/gds/maira_ref.gds"
draw = Drawing("maira_ref")
rect, hwire, vwire, via1, via2, label, Mos, tap = draw.tools()
switch, strip_to, drain_stack = draw.switch, draw.strip_to, draw.drain_stack

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The rhigh array lies along the bottom. Above it stand the pnp array on the
# left and, on the right, the NMOS row over its substrate rail, the gate
# channel, the PMOS row under the ntap rail and the start-up PMOS above it.
# xbcm and xbcc stand over the left half of the array.
PITCH, LENGTH      = 0.68, 84.5
X_HEAD_L, X_HEAD_R = -0.28, LENGTH + 0.28
X_HOOK_L, X_HOOK_R = -0.9, LENGTH + 0.96
X_VSS_L, X_VSS_R   = -1.6, LENGTH + 1.66
X_BNB              = LENGTH + 2.1     # bnb column right of the array
X_VMID             = 22.6             # vmid column between the pnp array and the rows
X_RIGHT            = 88.0             # right ends of labelled tracks


def head_y(position):
    return position * PITCH + 0.25


Y_RAIL, X_RAIL = 19.7, 22.8           # substrate rail under the NMOS row
RAIL_N         = Y_RAIL + 0.39
Y_N            = 21.2                 # every NMOS
Y_BT, Y_STACK  = Y_N + 0.5, Y_N + 1.6
Y_P            = 29.5                 # matched PMOS
Y_NT           = 34.3                 # ntap rail
RAIL_P         = Y_NT + 0.5
Y_S            = 36.1                 # xbsp and xbpd

# Channel tracks on Metal2
T_VBN, T_BS, T_BNB, T_BNA = 24.2, 24.8, 25.4, 26.0
T_VMID, T_PDN, T_BD, T_BG = 26.6, 27.2, 27.8, 28.4
T_VBP                     = 37.8

tap("ptap1", X_RAIL, Y_RAIL, X_RIGHT - X_RAIL, 0.78)
label(METAL1, 30.0, RAIL_N, "vss")

# ----------------------------------------------------------------------------
# rhigh array
# ----------------------------------------------------------------------------
# 28 strips of 84.5 um along x on a 0.68 um pitch, which share implants and
# SalBlock, with a dummy at each end:
#
#   position  0      1..19 odd    2..20 even   21     22..26       27
#   strip     dummy  xba1..xba10  xbb1..xbb10  xbr1   xbo1..xbo5   dummy
#   from      -      bna          bnb          bnr    vmid         -
#   to        -      vss          vss          bnb    vss          -
#
# The two R2 strings interleave, so each joins strips two positions apart.
# xba joins on Metal2 along the head column and xbb on Metal1 hooks outside
# it. xba starts and ends on the left heads, xbb on the right heads.
STRIPS = {0: "dummy", 21: "xbr1", 27: "dummy"}
for unit in range(10):
    STRIPS[1 + 2 * unit] = "xba"
    STRIPS[2 + 2 * unit] = "xbb"
for unit in range(5):
    STRIPS[22 + unit] = "xbo"
for position, group in STRIPS.items():
    y = position * PITCH
    draw.place("rhigh", 0.0, y + 0.5, rotation=-math.pi / 2, w="0.5u", l=f"{LENGTH}u")
    if group != "dummy":
        draw.mark(group, 0.0, y, LENGTH, y + 0.5)

HEADS = {"left": X_HEAD_L, "right": X_HEAD_R}
HOOKS = {"left": X_HOOK_L, "right": X_HOOK_R}
FLIP = {"left": "right", "right": "left"}


def bridge(first, x):
    """Metal1 over the heads of positions first and first + 1."""
    rect(METAL1, x - 0.13, head_y(first) - 0.23, x + 0.13, head_y(first + 1) + 0.23)


def jump(first, side):
    """Metal2 over the head between positions first and first + 2."""
    x = HEADS[side]
    via1(x, head_y(first))
    via1(x, head_y(first + 2))
    vwire(METAL2, x, head_y(first), head_y(first + 2))


def hook(first, side):
    """Metal1 round the head between positions first and first + 2."""
    x, outer = HEADS[side], HOOKS[side]
    for y in (head_y(first), head_y(first + 2)):
        rect(METAL1, min(x, outer) - 0.13, y - 0.13, max(x, outer) + 0.13, y + 0.13)
    rect(METAL1, outer - 0.13, head_y(first) - 0.13, outer + 0.13, head_y(first + 2) + 0.13)


# R2 strings
side = "left"
for first in range(1, 19, 2):
    side = FLIP[side]
    jump(first, side)
side = "right"
for first in range(2, 20, 2):
    side = FLIP[side]
    hook(first, side)

# R3 string
side = "left"
for first in range(22, 26):
    side = FLIP[side]
    bridge(first, HEADS[side])

# vss spines, dummies and string ends
rect(METAL1, X_VSS_L - 0.2, head_y(0) - 0.13, X_VSS_L + 0.2, Y_RAIL + 0.6)
rect(METAL1, X_VSS_R - 0.2, head_y(0) - 0.13, X_VSS_R + 0.2, RAIL_N + 0.3)
for y in (head_y(0), head_y(27)):
    rect(METAL1, X_VSS_L, y - 0.13, X_HEAD_L, y + 0.13)
for y in (head_y(0), head_y(20), head_y(26), head_y(27)):
    rect(METAL1, X_HEAD_R, y - 0.13, X_VSS_R, y + 0.13)
via1(X_HEAD_L, head_y(19))
via1(X_VSS_L, head_y(19))
hwire(METAL2, X_VSS_L, X_HEAD_L, head_y(19))

# ----------------------------------------------------------------------------
# pnp array
# ----------------------------------------------------------------------------
# 3 x 3 pnpMPA with xbq1 in the middle, collector rings 0.4 um apart. Each
# base is strapped to its collector ring and the rings to their neighbours.
# The eight bnr emitters meet on Metal2 along the outer rows and on Metal3
# down the outer columns. bna leaves the middle emitter on Metal3.
X_Q, Y_Q    = 1.95, 22.69
QX, QY      = 7.9, 6.42
COLUMNS     = [X_Q + k * QX for k in range(3)]
ROWS        = [Y_Q + k * QY for k in range(3)]
X_BNA, X_BNR = COLUMNS[1], (COLUMNS[0], COLUMNS[2])
for row, y in enumerate(ROWS):
    for column, x in enumerate(COLUMNS):
        draw.place("pnpMPA", x, y, w="2u", l="2u")
        draw.mark("xbq1" if (row, column) == (1, 1) else "xbq2..xbq9", x - 1, y - 1, x + 1, y + 1)
        reach = 4.5 if column < 2 else 3.5
        rect(METAL1, x + 2.3, y - 0.3, x + reach, y + 0.3)
        if row < 2:
            rect(METAL1, x - 3.0, y + 2.9, x - 2.4, y + 3.6)
        via1(x, y)
for y in (ROWS[0], ROWS[2]):
    hwire(METAL2, COLUMNS[0], COLUMNS[2], y)
for x in X_BNR:
    for y in ROWS:
        via2(x, y)
    vwire(METAL3, x, ROWS[0], ROWS[2])
via2(X_BNA, ROWS[1])
for x in COLUMNS:
    rect(METAL2, x - 0.2, ROWS[1] - 0.2, x + 0.2, ROWS[1] + 0.2)

# Collector rings to the substrate rail
rect(METAL1, COLUMNS[2], Y_RAIL + 0.09, X_RAIL + 0.5, Y_RAIL + 0.69)

# ----------------------------------------------------------------------------
# Array exits
# ----------------------------------------------------------------------------
# bna from the left head of xba1 and bnr from the left head of xbr1 run
# right over the strips to their columns. bnb joins the right heads of xbb1
# and xbr1 in a column right of the spine. vmid leaves the left head of xbo1.
via1(X_HEAD_L, head_y(1))
hwire(METAL2, X_HEAD_L, X_BNA, head_y(1))
via2(X_BNA, head_y(1))
vwire(METAL3, X_BNA, head_y(1), ROWS[1])
via2(X_BNA, T_BNA)

via1(X_HEAD_L, head_y(21))
hwire(METAL2, X_HEAD_L, X_BNR[0], head_y(21))
via2(X_BNR[0], head_y(21))
vwire(METAL3, X_BNR[0], head_y(21), ROWS[0])

X_BNB_VIA = X_HEAD_R + 0.62
rect(METAL1, X_HEAD_R, head_y(2) - 0.13, X_BNB_VIA, head_y(2) + 0.13)
via1(X_BNB_VIA, head_y(2))
hwire(METAL2, X_BNB_VIA, X_BNB, head_y(2))
via1(X_HEAD_R, head_y(21))
hwire(METAL2, X_HEAD_R, X_BNB, head_y(21))
for y in (head_y(2), head_y(21), T_BNB):
    via2(X_BNB, y)
vwire(METAL3, X_BNB, head_y(2), T_BNB)

via1(X_HEAD_L, head_y(22))
hwire(METAL2, X_HEAD_L, X_VMID, head_y(22))
via2(X_VMID, head_y(22))
vwire(METAL3, X_VMID, head_y(22), T_VMID)
via2(X_VMID, T_VMID)

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------
# X xbia xbib X with bt on the inner strips, then the tail xbit and the
# start-up devices xbsn, xbsw and xbsu. Gates face the channel.
SLOT_N = 5.48
X_N = 23.6
amplifier = {}
for slot, name in enumerate(["dummy", "xbia", "xbib", "dummy"]):
    x = X_N + slot * SLOT_N
    device = Mos("nmos", x, Y_N, 2, 4)
    if name == "dummy":
        device.to_rail(RAIL_N, device.strips)
        device.tie()
        continue
    draw.mark(name, x, Y_N, x + 4.68, Y_N + 2)
    amplifier[name] = device
amplifier["xbia"].gate_to(X_N + SLOT_N + 2.34, T_BNB)
amplifier["xbib"].gate_to(X_N + 2 * SLOT_N + 2.34, T_BNA)
BD_N, BG_N = amplifier["xbia"].strips[0], amplifier["xbib"].strips[1]
BT_A, BT_B = amplifier["xbia"].strips[1], amplifier["xbib"].strips[0]

X_TAIL = 45.6
tail = Mos("nmos", X_TAIL, Y_N, 1.5, 12)
tail.to_rail(RAIL_N, [tail.strips[1]])
tail.gate_to(X_TAIL + 6.34, T_VBN)
for x in (BT_A, BT_B, tail.strips[0]):
    via1(x, Y_BT)
hwire(METAL2, BT_A, tail.strips[0], Y_BT)

for x in (BD_N, BG_N):
    draw.stack(METAL1, METAL3, x, Y_STACK)
vwire(METAL3, BD_N, Y_STACK, T_BD)
vwire(METAL3, BG_N, Y_STACK, T_BG)
via2(BD_N, T_BD)
via2(BG_N, T_BG)

# Start-up: xbsw and xbsu in series from bg to vss, joined under the row
SN, SW, SU = 60.5, 62.5, 64.5
sn_source, sn_drain, sn_gate = switch("nmos", SN, Y_N, 0.5, 0.13, "top")
sw_source, sw_drain, sw_gate = switch("nmos", SW, Y_N, 0.15, 0.13, "top")
su_source, su_drain, su_gate = switch("nmos", SU, Y_N, 0.15, 1.0, "top")
strip_to(sn_source, Y_N, 0.5, RAIL_N)
strip_to(sw_source, Y_N, 0.15, RAIL_N)
Y_BSW = Y_RAIL + 1.1
strip_to(sw_drain, Y_N, 0.15, Y_BSW - 0.13)
strip_to(su_source, Y_N, 0.15, Y_BSW - 0.13)
rect(METAL1, sw_drain - 0.08, Y_BSW - 0.13, su_source + 0.08, Y_BSW + 0.13)

for centre, contact, track in ((SN, sn_gate, T_VMID), (SW, sw_gate, T_PDN), (SU, su_gate, T_BS)):
    rect(METAL1, centre - 0.13, contact, centre + 0.13, track)
    via1(centre, track)
vwire(METAL3, sn_drain, drain_stack(sn_drain, Y_N, 0.5, "top"), T_BS)
via2(sn_drain, T_BS)
vwire(METAL3, su_drain, drain_stack(su_drain, Y_N, 0.15, "top"), T_BG)
via2(su_drain, T_BG)

# ----------------------------------------------------------------------------
# Matched PMOS row
# ----------------------------------------------------------------------------
# X xbla xbp1 xbp3 xbp2 xblb X about the middle of xbp3. Each pair takes
# its drain on the strip that mirrors its partner's. Gates face the channel.
SLOT_P = 9.18
X_P = 23.8
ROW = ["dummy", "xbla", "xbp1", "xbp3", "xbp2", "xblb", "dummy"]
DRAIN = {"xbla": 1, "xbp1": 1, "xbp3": 0, "xbp2": 0, "xblb": 0}
GATE = {"xbla": T_BD, "xblb": T_BD, "xbp1": T_BG, "xbp2": T_BG, "xbp3": T_BG}
NET = {"xbla": T_BD, "xblb": T_BG, "xbp1": T_BNA, "xbp2": T_BNB, "xbp3": T_VMID}
for slot, name in enumerate(ROW):
    x = X_P + slot * SLOT_P
    device = Mos("pmos", x, Y_P, 4, 8, gate="bottom")
    if name == "dummy":
        device.to_rail(RAIL_P, device.strips)
        device.tie()
        continue
    draw.mark(name, x, Y_P, x + 8.68, Y_P + 4)
    if name in ("xbp1", "xbp2"):
        draw.mark("xbp1, xbp2", x, Y_P, x + 8.68, Y_P + 4)
    drain = device.strips[DRAIN[name]]
    device.to_rail(RAIL_P, [device.strips[1 - DRAIN[name]]])
    device.gate_to(x + 4.34, GATE[name])
    draw.stack(METAL1, METAL3, drain, Y_P + 2.0)
    vwire(METAL3, drain, NET[name], Y_P + 2.0)
    via2(drain, NET[name])

# One pSD over the row fills the notches between the PCells
rect(PSD, X_P - 0.18, Y_P - 0.3, X_P + 6 * SLOT_P + 8.86, Y_P + 4.3)

# ----------------------------------------------------------------------------
# Start-up source and power-down pull-up
# ----------------------------------------------------------------------------
# Above the ntap rail with their gates up. xbsp's drain falls to bs and
# xbpd's to bg in Metal3 across the PMOS row, and pdn leaves xbpd's contact
# sideways to its own column.
SP, PD = 60.0, 72.0
sp_source, sp_drain, sp_gate = switch("pmos", SP, Y_S, 0.15, 16.0, "top")
pd_drain, pd_source, pd_gate = switch("pmos", PD, Y_S, 0.3, 0.3, "top")
strip_to(sp_source, Y_S, 0.15, RAIL_P)
strip_to(pd_source, Y_S, 0.3, RAIL_P)
vwire(METAL3, sp_drain, T_BS, drain_stack(sp_drain, Y_S, 0.15, "top"))
via2(sp_drain, T_BS)
vwire(METAL3, pd_drain, T_BG, drain_stack(pd_drain, Y_S, 0.3, "top"))
via2(pd_drain, T_BG)

rect(METAL1, SP - 0.13, sp_gate, SP + 0.13, T_VBP)
via1(SP, T_VBP)
X_PDN = PD + 1.3
rect(METAL1, PD, pd_gate - 0.13, X_PDN, pd_gate + 0.13)
draw.stack(METAL1, METAL3, X_PDN, pd_gate)
vwire(METAL3, X_PDN, T_PDN, pd_gate)
via2(X_PDN, T_PDN)

# The ntap rail starts 0.2 um right of the first source strip, which would
# leave a notch in Metal1. Its Metal1 is carried on to the strip instead, so
# that its buried layer keeps the 3.2 um of NBL.c from the pnp array.
tap("ntap1", 24.0, Y_NT, X_RIGHT - 0.4 - 24.0, 1.0)
rect(METAL1, X_P + 0.07, Y_NT + 0.03, 24.5, Y_NT + 0.97)
rect(NWELL, 23.0, Y_P - 1.0, X_RIGHT, Y_S + 0.9)
label(METAL1, 30.0, RAIL_P, "vdd")

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
hwire(METAL2, X_TAIL + 6.34, X_RIGHT, T_VBN)
hwire(METAL2, sn_drain, sp_drain, T_BS)
hwire(METAL2, X_N + SLOT_N + 2.34, X_BNB, T_BNB)
hwire(METAL2, X_BNA, X_P + 2 * SLOT_P + 8.53, T_BNA)
hwire(METAL2, X_VMID, SN, T_VMID)
hwire(METAL2, SW, X_RIGHT, T_PDN)
hwire(METAL2, BD_N, X_P + 5 * SLOT_P + 4.34, T_BD)
hwire(METAL2, BG_N, pd_drain, T_BG)
hwire(METAL2, SP, X_RIGHT, T_VBP)
label(METAL2, X_RIGHT - 0.3, T_VBN, "vbn")
label(METAL2, X_RIGHT - 0.3, T_PDN, "pdn")
label(METAL2, X_RIGHT - 0.3, T_VBP, "vbp")
label(METAL2, X_VMID + 0.5, T_VMID, "vmid")

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# xbcm over the left of the array and xbcc beside it. Each top plate leaves
# on TopMetal1 to a Metal5 island above its plate: vmid comes on Metal4 from
# its column, vdd on Metal4 from the ntap rail. xbcm's bottom plate reaches
# the left spine and xbcc's the bg track through Metal5 tabs.
X_CM, X_CC, Y_C = 0.0, 22.5, 0.4
Y_ISLAND = Y_C + 21.7
draw.place("cmim", X_CM, Y_C, w="20u", l="20u")
draw.place("cmim", X_CC, Y_C, w="20u", l="20u")

X_ISLAND_CM, X_ISLAND_CC = 16.0, 26.0
draw.stack(METAL3, METAL4, X_VMID, Y_ISLAND)
hwire(METAL4, X_ISLAND_CM, X_VMID, Y_ISLAND)
draw.stack(METAL1, METAL4, X_ISLAND_CC, RAIL_P)
vwire(METAL4, X_ISLAND_CC, Y_ISLAND, RAIL_P)
for x in (X_ISLAND_CM, X_ISLAND_CC):
    draw.stack(METAL4, METAL5, x, Y_ISLAND)
    draw.top_via(x, Y_ISLAND)
    rect(TOPMETAL1, x - 0.82, Y_C + 18.6, x + 0.82, Y_ISLAND + 0.82)

Y_TAB = 8.5
rect(METAL5, X_VSS_L - 0.3, Y_TAB - 0.3, X_CM, Y_TAB + 0.3)
draw.stack(METAL1, METAL5, X_VSS_L, Y_TAB)
X_TAB = 40.0
rect(METAL5, X_TAB - 0.5, Y_C + 19.0, X_TAB + 0.5, T_BG + 0.3)
draw.stack(METAL2, METAL5, X_TAB, T_BG)

draw.write(OUT)
draw.centroids([("pnp array", "xbq1", "xbq2..xbq9"),
                ("sources xbp1 and xbp2", "xbp1", "xbp2"),
                ("source xbp3 and xbp1, xbp2", "xbp3", "xbp1, xbp2"),
                ("amplifier loads", "xbla", "xblb"),
                ("amplifier input pair", "xbia", "xbib"),
                ("R2 strings", "xba", "xbb"),
                ("R1 and R2", "xbr1", "xba"),
                ("R3 and R2", "xbo", "xba")])
