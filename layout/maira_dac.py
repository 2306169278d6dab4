# ============================================================================
# maira_dac.py          gain code DAC layout, tap string and gates
# ============================================================================
from kit import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, Drawing

OUT = "build/gds/maira_dac.gds"
draw = Drawing("maira_dac")
rect, hwire, vwire, via1, via2, label, Mos, tap = draw.tools()


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: the tap string, the ptap rail, the NMOS row, a gate
# channel, the PMOS row in its n-well and the ntap rail. The tap gates stand
# in one row of columns under the middle of the string, the logic and the pin
# gate right of them, xtop over the top end of the string and xbot under its
# bottom end. Ports leave on Metal3 at the top edge.
X_A, PITCH = 0.5, 0.68             # first strip, strip pitch
Y_S = 0.7                          # bottom of every strip
Y_T = Y_S + 4.0
HEAD = 0.28                        # head centre beyond the strip end
Y_PT = Y_T + 1.4
Y_N = Y_PT + 1.4
ROW = 1.25
Y_NT = Y_N + ROW                   # top of the NMOS row
Y_P = Y_NT + 1.2                   # bottom of the PMOS row
L1, L2 = Y_NT + 0.33, Y_P - 0.33   # NMOS and PMOS gate straps
Y_NW = Y_P + ROW + 0.6
Y_TOP = Y_NW + 1.24
RAIL_N, RAIL_P = Y_PT + 0.4, Y_NW + 0.5

# Metal2 tracks over the rows
Y_LOW_N, Y_HIGH_N, Y_PD = Y_N + 0.3, Y_NT - 0.3, Y_N + 0.4
Y_LOW_P, Y_VC = Y_P + 0.3, Y_P + 0.95

tap("ptap1", 0.0, Y_PT, 133.5, 0.78)
tap("ntap1", 26.0, Y_NW, 107.0, 1.0)
rect(NWELL, 25.7, Y_P - 0.4, 133.3, Y_TOP)
label(METAL1, 0.5, RAIL_N, "vss")
label(METAL1, 27.0, RAIL_P, "vdd")


def port(x, y, name):
    """Metal3 from (x, y) up to the top edge, labelled there."""
    vwire(METAL3, x, y, Y_TOP - 0.15, width=0.2)
    label(METAL3, x, Y_TOP - 0.2, name)


# ----------------------------------------------------------------------------
# Gate helpers
# ----------------------------------------------------------------------------
# Mos draws its strap only as wide as the gates, which leaves a contact on a
# gate under 0.3 um long without enough GatPoly and Metal1 around it. Short
# devices get the strap widened by 0.09 um at each end.
def widen(device, l, ng=1):
    left = device.x + 0.34 - 0.09
    right = device.x + 0.34 + (ng - 1) * (l + 0.38) + l + 0.09
    rect(GATPOLY, left, device.bar - 0.15, right, device.bar + 0.15)
    rect(METAL1, left, device.bar - 0.13, right, device.bar + 0.13)


def gate_pad(x, y):
    rect(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


# The logic gates are drawn as in a standard cell: the NMOS (0.15 um fingers)
# hangs from the top of the NMOS row and the PMOS stands on the bottom of the
# PMOS row, and one GatPoly link across the channel joins each pair of gates.
# The input contact sits on the link at L1 or L2. A mirrored cell has its
# output on the left.
def inverter(x, level, mirrored=False, width=0.3):
    draw.place("nmos", x, Y_NT - 0.3, w="0.15u", l="0.13u", ng=1)
    draw.place("pmos", x, Y_P, w=f"{width}u", l="0.3u", ng=1)
    rect(GATPOLY, x + 0.37, Y_NT, x + 0.50, Y_P - 0.1)
    if mirrored:
        gate_pad(x + 0.64, level)
        rect(METAL1, x + 0.07, Y_NT - 0.28, x + 0.23, Y_P + width)
        rect(METAL1, x + 0.64, RAIL_N, x + 0.80, Y_NT - 0.02)
        rect(METAL1, x + 0.75, Y_P + width, x + 0.91, RAIL_P)
    else:
        gate_pad(x + 0.25, level)
        rect(METAL1, x + 0.64, Y_NT - 0.28, x + 0.91, Y_P + width)
        rect(METAL1, x + 0.07, RAIL_N, x + 0.23, Y_NT - 0.02)
        rect(METAL1, x + 0.07, Y_P + width, x + 0.23, RAIL_P)


# Two parallel NMOS in one PCell and two series PMOS in another. Input A is
# the left gate and B the right, both contacted at L1. The PMOS next to vdd
# is the right one in a mirrored cell.
def nor(x, mirrored=False):
    draw.place("nmos", x, Y_NT - 0.3, w="0.3u", l="0.13u", ng=2)
    draw.place("pmos", x - 0.1, Y_P, w="1.2u", l="0.3u", ng=2)
    for left in (x + 0.37, x + 0.94):
        rect(GATPOLY, left, Y_NT, left + 0.13, Y_P - 0.1)
    gate_pad(x + 0.24, L1)
    gate_pad(x + 1.21, L1)
    for source in (x + 0.15, x + 1.29):
        rect(METAL1, source - 0.08, RAIL_N, source + 0.08, Y_NT - 0.02)
    supply, output = (x + 1.41, x + 0.05) if mirrored else (x + 0.05, x + 1.41)
    rect(METAL1, supply - 0.08, Y_P + 0.6, supply + 0.08, RAIL_P)
    rect(METAL1, x + 0.64, Y_NT - 0.28, x + 0.80, L2 + 0.13)
    rect(METAL1, min(output - 0.08, x + 0.64), L2 - 0.13, max(output + 0.08, x + 0.80), L2 + 0.13)
    rect(METAL1, output - 0.08, L2 - 0.13, output + 0.08, Y_P + 0.6)


# ----------------------------------------------------------------------------
# Tap string
# ----------------------------------------------------------------------------
# 192 units of 4 um and a dummy at each end, all on one pitch, so that the
# strips share their implants and SalBlock. Unit k is strip k + 1 and runs
# from node k to node k + 1, and the strips are joined head to head, odd
# nodes at the top and even ones at the bottom. u0 and u192 are the two free
# bottom heads.
STRIPS = 194


def strip_x(position):
    return X_A + position * PITCH + 0.25


for position in range(STRIPS):
    draw.place("rhigh", X_A + position * PITCH, Y_S, w="0.5u", l="4u")
for node in range(1, 192):
    y = Y_T + HEAD if node % 2 else Y_S - HEAD
    rect(METAL1, strip_x(node) - 0.23, y - 0.13, strip_x(node + 1) + 0.23, y + 0.13)

# Dummies tied to vss along their length
for position in (0, STRIPS - 1):
    x = strip_x(position)
    rect(METAL1, x - 0.08, Y_S - HEAD, x + 0.08, RAIL_N)

# ----------------------------------------------------------------------------
# Tap gates and local inverters
# ----------------------------------------------------------------------------
# Column k holds the gate of tap k, NMOS below PMOS, each w=2.5u in two
# fingers with t on the outer strips and vc on the middle one, and the
# inverter of sk beside it. The columns are 3.5 um apart, wider than the
# taps, so each tap leaves its head on Metal3, jogs along one of four Metal2
# tracks (the jogs of taps 0 to 3 overlap) and rises on Metal3 at its column.
# A tap via sits on the middle of its bridge, or on one head where the middle
# would come within 0.5 um of another column's Metal3. A column over its own
# bridge rises straight from it. TAPS follows sizing/dac_taps.txt.
TAPS = [53, 55, 58, 61, 64, 67, 70, 73, 76, 80, 83, 87, 92, 98, 106, 121]
SHIFT = {0: 0.34, 10: -0.34}
TRACK = [0, 2, 1, 3, 2, 0, 1, 3, 0, 1, 0, 1, 0, 1, 0, 0]
Y_TRACK = (Y_S + 0.8, Y_S + 1.6, Y_S + 2.4, Y_S + 3.2)
X_COLUMN, COLUMN = 26.3, 3.5

for k, node in enumerate(TAPS):
    x = X_COLUMN + k * COLUMN
    column = x + 0.15

    # Tap route
    head_x = strip_x(node) + 0.34 + SHIFT.get(k, 0.0)
    head_y = Y_T + HEAD if node % 2 else Y_S - HEAD
    y = Y_TRACK[TRACK[k]]
    if abs(head_x - column) < 0.42:
        head_x = column
    draw.stack(METAL1, METAL3, head_x, head_y)
    vwire(METAL3, head_x, head_y, y, width=0.2)
    if head_x != column:
        via2(head_x, y)
        hwire(METAL2, head_x, column, y)
        via2(column, y)
    vwire(METAL3, column, y, Y_LOW_P, width=0.2)

    # Gate
    Mos("nmos", x, Y_N, 2.5, 0.5, ng=2)
    pmos = Mos("pmos", x, Y_P, 2.5, 0.2, ng=2, gate="bottom")
    widen(pmos, 0.2, ng=2)
    draw.stack(METAL1, METAL3, column, Y_LOW_N)
    via1(x + 1.91, Y_LOW_N)
    hwire(METAL2, column, x + 1.91, Y_LOW_N)
    draw.stack(METAL1, METAL3, column, Y_LOW_P)
    for strip in (x + 0.15, x + 1.31):
        rect(METAL1, strip - 0.08, Y_P + ROW, strip + 0.08, Y_P + 1.63)
    rect(METAL1, x + 0.07, Y_P + 1.43, x + 1.39, Y_P + 1.63)
    via1(x + 1.03, Y_HIGH_N)
    vwire(METAL2, x + 1.03, Y_HIGH_N, Y_VC, width=0.2)
    via1(x + 0.73, Y_VC)

    # Inverter, sk on the NMOS strap and sk_n on the PMOS strap
    inverter(x + 2.3, L1)
    rect(METAL1, x + 0.34, L1 - 0.13, x + 2.68, L1 + 0.13)
    rect(METAL1, x + 0.34, L2 - 0.13, x + 3.21, L2 + 0.13)
    draw.stack(METAL1, METAL3, x + 1.9, L1)
    port(x + 1.9, L1, f"s{k}")

# ----------------------------------------------------------------------------
# Pin gate
# ----------------------------------------------------------------------------
# xpn is one finger of 1.5 um, which reaches 0.25 um below the NMOS row.
# Drawn as two fingers of 0.75 um, it raised the worst point of the gate at
# ss_cold from 12.4 kohm to 15.1 kohm, because the narrower NMOS has the
# higher threshold.
# xpp has vctrl on its even strips and vc on its odd ones. The vc bus runs
# over the PMOS row from the first column to xpp.
X_PN, X_PP, X_VCTRL, X_VC = 82.8, 84.0, 85.71, 89.61

xpn = Mos("nmos", X_PN, Y_NT - 1.5, 1.5, 0.13)
widen(xpn, 0.13)
via1(X_PN + 0.15, Y_HIGH_N)
vwire(METAL2, X_PN + 0.15, Y_HIGH_N, Y_VC, width=0.2)
via1(X_PN + 0.66, Y_LOW_N)
hwire(METAL2, X_PN + 0.66, X_VCTRL, Y_LOW_N)
rect(METAL1, X_PN + 0.25, L1 - 0.13, X_PN + 1.0, L1 + 0.13)
rect(METAL1, X_PN + 0.74, L1, X_PN + 1.0, L2)
via1(X_PN + 0.87, L2)

xpp = Mos("pmos", X_PP, Y_P, 8, 0.4, ng=8, gate="bottom")
for x in xpp.sources:
    via1(x, Y_LOW_P)
for x in xpp.drains:
    via1(x, Y_VC)
hwire(METAL2, xpp.sources[0], xpp.sources[-1], Y_LOW_P)
hwire(METAL2, X_COLUMN + 0.73, xpp.drains[-1], Y_VC)

via2(X_VCTRL, Y_LOW_N)
via2(X_VCTRL, Y_LOW_P)
port(X_VCTRL, Y_LOW_N, "vctrl")
via2(X_VC, Y_VC)
port(X_VC, Y_VC, "vc")

# ----------------------------------------------------------------------------
# String enable and pin logic
# ----------------------------------------------------------------------------
# Left to right: the pin inverter and pin NOR (both mirrored, so that pin and
# pin_n run left to the pin gate), the en inverter, the run NOR and the run
# inverter. pin reaches xpn on Metal2 along L2, run reaches xbot on Metal4
# and run_n reaches xtop on Metal1 along L2.
X_IP, X_NP, X_IE, X_NR, X_IR = 90.8, 92.2, 94.05, 95.4, 97.3
X_EN, X_PD, X_RUN = 93.85, 92.95, 97.3

inverter(X_IP, L2, mirrored=True)
nor(X_NP, mirrored=True)
inverter(X_IE, L1)
nor(X_NR)
inverter(X_IR, L2)

# pin_n to xpp and pin to the pin inverter and xpn
rect(METAL1, xpp.x + 6.2, L2 - 0.13, X_IP + 0.23, L2 + 0.13)
rect(METAL1, X_IP + 0.51, L2 - 0.13, X_NP + 0.80, L2 + 0.13)
via1(X_IP + 0.95, L2)
hwire(METAL2, X_PN + 0.87, X_IP + 0.95, L2)

# en to the pin NOR and the en inverter
rect(METAL1, X_NP + 1.08, L1 - 0.13, X_IE + 0.38, L1 + 0.13)
draw.stack(METAL1, METAL3, X_EN, L1)
port(X_EN, L1, "en")

# pd to both NOR gates, on a track over the NMOS row. Its two input pads
# are lengthened to the 0.09 um2 of M1.d.
rect(METAL1, X_NP - 0.17, L1 - 0.13, X_NP + 0.37, L1 + 0.13)
rect(METAL1, X_NR + 1.08, L1 - 0.13, X_NR + 1.55, L1 + 0.13)
for x in (X_NP + 0.24, X_NR + 1.21):
    via1(x, L1)
    vwire(METAL2, x, Y_PD, L1, width=0.2)
hwire(METAL2, X_NP + 0.24, X_NR + 1.21, Y_PD)
via2(X_PD, Y_PD)
port(X_PD, Y_PD, "pd")

# en_n, run and run_n
rect(METAL1, X_IE + 0.64, L1 - 0.13, X_NR + 0.37, L1 + 0.13)
rect(METAL1, X_NR + 0.64, L2 - 0.13, X_IR + 0.38, L2 + 0.13)
draw.stack(METAL1, METAL4, X_RUN, L2)

# ----------------------------------------------------------------------------
# End switches
# ----------------------------------------------------------------------------
# xtop stands over the top end of the string, xbot under the bottom end, and
# each reaches its free head on Metal3.
X_TOP_SWITCH, X_BOTTOM_SWITCH = 129.5, 0.77

xtop = Mos("pmos", X_TOP_SWITCH, Y_P, 4, 0.3, ng=4, gate="bottom")
xtop.to_rail(RAIL_P)
rect(METAL1, X_IR + 0.64, L2 - 0.13, xtop.x + 0.34, L2 + 0.13)
for x in xtop.drains:
    via1(x, Y_P + 0.5)
hwire(METAL2, xtop.drains[0], xtop.drains[-1], Y_P + 0.5)
x = strip_x(192)
via2(x, Y_P + 0.5)
vwire(METAL3, x, Y_S - HEAD, Y_P + 0.5, width=0.2)
draw.stack(METAL1, METAL3, x, Y_S - HEAD)

xbot = Mos("nmos", X_BOTTOM_SWITCH, Y_NT - 1.0, 1, 0.13)
widen(xbot, 0.13)
xbot.to_rail(RAIL_N)
x = strip_x(1)
draw.stack(METAL1, METAL3, x, Y_NT - 0.65)
vwire(METAL3, x, Y_S - HEAD, Y_NT - 0.65, width=0.2)
draw.stack(METAL1, METAL3, x, Y_S - HEAD)
gate_x = xbot.x + 0.405
rect(METAL1, gate_x - 0.13, L1, gate_x + 0.13, L2)
draw.stack(METAL1, METAL4, gate_x, L2)
hwire(METAL4, gate_x, X_RUN, L2)

draw.write(OUT)
(x0, y0), (x1, y1) = draw.top.bounding_box()
print(f"maira_dac: {x1 - x0:.2f} um by {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
