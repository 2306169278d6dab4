# ============================================================================
# maira_ti.py           class-AB transresistance amplifier layout
# ============================================================================
from kit import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, Drawing

OUT = "build/gds/maira_ti.gds"
draw = Drawing("maira_ti")
rect, hwire, vwire, via1, via2, label, Mos, tap = draw.tools()


# The PCells widen a finger under 0.3 um to 0.3 um at its contacts and start
# the gate 0.37 um in, so Mos would put the strap on Activ. These devices get
# a strap below the gate instead, widened to hold a contact where l is short.
def narrow(kind, x, y, w, l):
    draw.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    left, right = x + 0.37, x + 0.37 + l
    centre = (left + right) / 2
    half = max(l, 0.30) / 2
    rect(GATPOLY, left, y - 0.55, right, y)
    rect(GATPOLY, centre - half, y - 0.90, centre + half, y - 0.52)
    rect(CONT, centre - 0.08, y - 0.79, centre + 0.08, y - 0.63)
    rect(METAL1, centre - half, y - 0.89, centre + half, y - 0.53)
    return x + 0.15, x + l + 0.59, (centre, y - 0.71)


# A strip of a 0.3 um finger with its Via1 landing stays under the 0.09 um2
# of M1.d, so every such strip gets a pad.
def pad(x, bottom):
    rect(METAL1, x - 0.145, bottom, x + 0.145, bottom + 0.36)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: substrate rail, NMOS row (xms, xmn), rail, replica and
# stack rows, rail, replica rows, rail, PMOS row (xmp, xmb, xpo) in its n-well
# with the ntap rail. Rf and its dummies stand right of the rows. Cbat lies
# over the left of the replica rows and Cf over Rf.
RAIL_X, RAIL_W = -3.0, 66.0
ROW, PAIR = 0.95, 1.8
Y_P0, Y_PA = 0.0, 3.8
Y_A0 = Y_PA + 1.2
Y_STACK = Y_A0 + 4 * PAIR + ROW + 0.9
Y_PB = Y_STACK + 1.2
Y_PC = Y_PB + 1.2 + 4 * PAIR + ROW + 0.8
X_GQ, X_VBQ, X_PB, X_OUT = -2.0, -1.0, 63.6, 64.6

for rail in (Y_PA, Y_PB, Y_PC):
    tap("ptap1", RAIL_X, rail, RAIL_W, 0.78)
tap("ptap1", RAIL_X, Y_P0, 85.0, 0.78)
rect(METAL1, -2.9, Y_P0 + 0.1, -2.5, Y_PC + 0.6)
label(METAL1, -2.7, Y_P0 + 0.39, "vss")

# ----------------------------------------------------------------------------
# NMOS row: hold switch and class-AB NMOS
# ----------------------------------------------------------------------------
Y_N = 1.9
Y_HOLD, Y_VBQ_N, Y_OUT_N, Y_GQ_N = Y_N - 0.71, Y_N + 0.15, Y_N + 0.22, Y_N + 1.33

switch_source, switch_drain, switch_gate = narrow("nmos", 1.0, Y_N, 0.15, 0.13)
via1(*switch_gate)
hwire(METAL2, -3.0, switch_gate[0], Y_HOLD)
label(METAL2, -2.8, Y_HOLD, "hold")
pad(switch_source, Y_N - 0.06)
via1(switch_source, Y_VBQ_N)
hwire(METAL2, X_VBQ, switch_source, Y_VBQ_N)
via2(X_VBQ, Y_VBQ_N)
rect(METAL1, switch_drain - 0.08, Y_N + 0.2, switch_drain + 0.08, Y_GQ_N)
via1(switch_drain, Y_GQ_N)

xmn = Mos("nmos", 4.0, Y_N, 5, 2, ng=5)
xmn.to_rail(Y_P0 + 0.4)
xmn.gate_to(xmn.x + 1.34, Y_GQ_N)
hwire(METAL2, X_GQ, xmn.x + 1.34, Y_GQ_N)
via2(X_GQ, Y_GQ_N)
for x in xmn.drains:
    via1(x, Y_OUT_N)

# ----------------------------------------------------------------------------
# Replica diode xmr and pseudo-resistor stack
# ----------------------------------------------------------------------------
# xmr is five rows of five 0.3 um fingers below rail B, in two pairs and a
# single row. The two rows of a pair share one gate strap, drawn by the lower
# row and widened up to 0.08 um short of the upper row's Activ. Every drain
# strip runs to its strap bar in Metal1, which makes the diode. The stack xmq1
# to xmq4 is one PCell of four fingers whose inner strips are left open, so
# that its fingers are in series. It tops the replica, with the same finger
# pitch and orientation.
rows = []
for k in range(3):
    y = Y_A0 + PAIR * k
    lower = Mos("nmos", 0.0, y, 1.5, 12, ng=5)
    rect(METAL1, lower.strips[-2], lower.bar - 0.13, lower.strips[-1] + 0.08, lower.bar + 0.13)
    tracks = [(y, y - 0.06)]
    if k < 2:
        rect(GATPOLY, 0.34, y + 0.40, 61.86, y + 0.87)
        draw.place("nmos", 0.0, y + ROW, w="1.5u", l="12u", ng=5)
        tracks.append((y + ROW, y + ROW))
    for row_y, pad_y in tracks:
        for x in lower.sources:
            pad(x, pad_y)
            via1(x, row_y + 0.15)
        hwire(METAL2, X_VBQ, lower.sources[-1], row_y + 0.15)
        via2(X_VBQ, row_y + 0.15)
    rows.append(lower)
top_row = rows[-1]
label(METAL2, -0.8, Y_A0 + 0.15, "vbq")
for x in rows[0].drains:
    rect(METAL1, x - 0.08, rows[0].y, x + 0.08, top_row.bar + 0.13)

stack = Mos("nmos", 0.0, Y_STACK, 1.2, 12, ng=4)
for x in stack.strips:
    pad(x, Y_STACK - 0.06)
via1(stack.strips[0], Y_STACK + 0.15)
hwire(METAL2, X_GQ, stack.strips[0], Y_STACK + 0.15)
via2(X_GQ, Y_STACK + 0.15)
via1(stack.strips[-1], Y_STACK + 0.15)
vwire(METAL2, stack.strips[-1], top_row.y + 0.15, Y_STACK + 0.15)
rect(METAL1, 6.34 - 0.13, top_row.bar, 6.34 + 0.13, stack.bar)

via1(top_row.strips[-1], top_row.bar)
hwire(METAL2, top_row.strips[-1], X_PB, top_row.bar)
via2(X_PB, top_row.bar)

# ----------------------------------------------------------------------------
# PMOS row: class-AB PMOS, replica bias and power-down
# ----------------------------------------------------------------------------
Y_PM = Y_PC + 2.8
Y_IN, Y_PDN, Y_OUT_P, Y_PB_P = Y_PM - 1.1, Y_PM + 1.05, Y_PM + 2.0, Y_PM + 0.15
Y_NT = Y_PM + 4.6

xmp = Mos("pmos", 20.0, Y_PM, 16, 1, ng=4, gate="bottom")
xmp.to_rail(Y_NT + 0.5)
xmp.gate_to(xmp.x + 0.84, Y_IN)
for x in xmp.drains:
    via1(x, Y_OUT_P)
hwire(METAL2, xmp.drains[0], X_OUT, Y_OUT_P)
via2(X_OUT, Y_OUT_P)

bias_source, bias_drain, bias_gate = narrow("pmos", 27.0, Y_PM, 0.15, 32)
rect(METAL1, bias_source - 0.08, Y_PM + 0.2, bias_source + 0.08, Y_NT + 0.5)
rect(METAL1, bias_gate[0] - 0.15, Y_IN, bias_gate[0] + 0.15, bias_gate[1])
via1(bias_gate[0], Y_IN)
pad(bias_drain, Y_PM - 0.06)
via1(bias_drain, Y_PB_P)
hwire(METAL2, bias_drain, X_PB, Y_PB_P)
via2(X_PB, Y_PB_P)

hwire(METAL2, -3.0, bias_gate[0], Y_IN)
label(METAL2, -2.8, Y_IN, "in")

# xpo stands over the bias PMOS with its drain under the out track. The drain
# pad goes up from Activ, because one at the usual 0.06 um below would come
# within 0.14 um of the gate bar.
power_down = Mos("pmos", 28.0, Y_OUT_P - 0.15, 0.3, 0.3, gate="bottom")
power_down.to_rail(Y_NT + 0.5)
power_down.gate_to(power_down.x + 0.49, Y_PDN)
pad(power_down.drains[0], power_down.y)
via1(power_down.drains[0], Y_OUT_P)
hwire(METAL2, -3.0, power_down.x + 0.49, Y_PDN)
label(METAL2, -2.8, Y_PDN, "pdn")

tap("ntap1", 18.5, Y_NT, 42.5, 1.0)
rect(NWELL, 18.0, Y_PM - 0.8, 61.5, Y_NT + 1.5)
label(METAL1, 19.0, Y_NT + 0.5, "vdd")

# ----------------------------------------------------------------------------
# Rf and dummy strips
# ----------------------------------------------------------------------------
# Twelve stripes of 32.275 um and eleven bends of 1.7 um, which LVS reads as
# one rhigh of 406 um. Both heads are at the bottom, out on the left and fb
# on the right. The stripes stand 0.7 um apart, because at 0.4 um the PCell
# leaves EXTBlock notches at its bent heads. The dummy strips stand 0.85 um
# off, which clears the SalBlock space of 0.42 um, and are tied to vss at
# both heads.
X_RF, Y_RF = 66.5, 2.2
STRIPE = 32.275
draw.place("rhigh", X_RF, Y_RF, w="0.5u", l=f"{STRIPE}u", b=11, ps="0.7u")
for x in (X_RF - 1.35, X_RF + 14.55):
    draw.place("rhigh", x, Y_RF, w="0.5u", l=f"{STRIPE}u", b=0, ps="0.7u")
    rect(METAL1, x + 0.17, Y_P0 + 0.4, x + 0.33, Y_RF + STRIPE + 0.41)
head_out, head_fb, head_y = X_RF + 0.25, X_RF + 13.45, Y_RF - 0.28

via1(head_out, head_y)
hwire(METAL2, xmn.drains[0], head_out, Y_OUT_N)
via2(X_OUT, Y_OUT_N)
label(METAL2, 40.0, Y_OUT_N, "out")
draw.stack(METAL1, METAL5, head_fb, head_y)
label(METAL2, head_fb, head_y, "fb")

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# The cmim PCell has its MIM corner at the origin, the Metal5 bottom plate
# 0.6 um outside it and the TopMetal1 top plate 0.18 um inside. Each top plate
# reaches its net through a TopMetal1 strap and an island of Metal5 beyond
# the bottom plate.
X_CB, Y_CB = -1.4, Y_IN - 19.3
draw.place("cmim", X_CB, Y_CB, w="18u", l="18u")
draw.stack(METAL3, METAL5, X_GQ, Y_STACK + 0.15)
X_IN_ISLAND = 8.0
draw.stack(METAL2, METAL5, X_IN_ISLAND, Y_IN)
draw.top_via(X_IN_ISLAND, Y_IN)
rect(TOPMETAL1, X_IN_ISLAND - 0.82, Y_CB + 17.0, X_IN_ISLAND + 0.82, Y_IN + 0.63)

X_CF, Y_CF = 61.7, 2.2
draw.place("cmim", X_CF, Y_CF, w="19u", l="19u")
Y_OUT_ISLAND = Y_CF + 20.6
draw.stack(METAL3, METAL5, X_OUT, Y_OUT_ISLAND)
draw.top_via(X_OUT, Y_OUT_ISLAND)
rect(TOPMETAL1, X_OUT - 0.82, Y_CF + 18.0, X_OUT + 0.82, Y_OUT_ISLAND + 0.63)

# ----------------------------------------------------------------------------
# Metal3 columns
# ----------------------------------------------------------------------------
for x, y0, y1 in ((X_GQ, Y_GQ_N, Y_STACK + 0.15),
                  (X_VBQ, Y_VBQ_N, Y_STACK + 0.15),
                  (X_PB, top_row.bar, Y_PB_P),
                  (X_OUT, Y_OUT_N, Y_OUT_P)):
    vwire(METAL3, x, y0, y1)

draw.write(OUT)
