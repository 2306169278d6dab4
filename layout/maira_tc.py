# ============================================================================
# maira_tc.py           transconductor core layout, kit PCells and gdstk
# ============================================================================
import math

from kit import METAL1, METAL2, METAL3, NWELL, PSD, Drawing

OUT = "build/gds/maira_tc.gds"
draw = Drawing("maira_tc")
rect, hwire, vwire, via1, via2, label, Mos, tap = draw.tools()


# ----------------------------------------------------------------------------
# Column positions
# ----------------------------------------------------------------------------
# Every net that joins rows gets one Metal3 column, which lands through Via2
# on its own Metal2 tracks only.
X_XP, X_YP, X_YN, X_AP, X_SP = 10.00, 14.00, 64.80, 68.54, 72.28
X_VDD, X_SN, X_XN, X_AN, X_PD = 76.00, 79.76, 80.50, 83.50, 87.24
X_VBN = -0.90
X_LABEL = 111.6

# ----------------------------------------------------------------------------
# Substrate rails
# ----------------------------------------------------------------------------
RAIL_X, RAIL_W = -2.0, 114.0
Y_P0, Y_P1, Y_P2, Y_P3 = 0.0, 8.6, 21.1, 29.9
for rail in (Y_P0, Y_P1, Y_P2, Y_P3):
    tap("ptap1", RAIL_X, rail, RAIL_W, 0.78)
rect(METAL1, -1.8, Y_P0 + 0.1, -1.2, Y_P3 + 0.6)
label(METAL1, -1.5, Y_P0 + 0.39, "vss")

# ----------------------------------------------------------------------------
# Degeneration resistor and dummy strips
# ----------------------------------------------------------------------------
# The PCell is turned to lie along x. Its Metal1 heads sit 0.13 um to 0.43 um
# inside each end.
X_R = 8.5
Y_R = (2.0, 4.2, 6.4)
for y in Y_R:
    draw.place("rppd", X_R + 76.43, y, rotation=math.pi / 2, w="1u", l="76u")
head_left, head_right = X_R + 0.15, X_R + 76.71
for y, rail in ((Y_R[0], Y_P0 + 0.4), (Y_R[2], Y_P1 + 0.4)):
    for hx in (head_left, head_right):
        rect(METAL1, hx - 0.15, y + 0.5, hx + 0.15, rail)
via1(head_left, Y_R[1] + 0.5)
hwire(METAL2, head_left, X_XP, Y_R[1] + 0.5)
via2(X_XP, Y_R[1] + 0.5)
via1(head_right, Y_R[1] + 0.5)
hwire(METAL2, X_XN, head_right, Y_R[1] + 0.5)
via2(X_XN, Y_R[1] + 0.5)

# ----------------------------------------------------------------------------
# Mirrors K, common centroid
# ----------------------------------------------------------------------------
# Lower row A B C D, upper row D C B A, with A = xshp, B = xmkp, C = xshn,
# D = xmkn and a dummy at each end. The upper row has its gates at the bottom
# so that both rows share one gate channel.
SLOT = 17.48
Y_MA, Y_MB = 10.0, 16.5
Y_GYP, Y_GYN = 14.95, 15.55
lower = ["dummy", "shp", "mkp", "shn", "mkn", "dummy"]
upper = ["dummy", "mkn", "shn", "mkp", "shp", "dummy"]
drain_net = {"shp": "xp", "mkp": "sp", "shn": "xn", "mkn": "sn"}
gate_y = {"shp": Y_GYP, "mkp": Y_GYP, "shn": Y_GYN, "mkn": Y_GYN}
tracks = {}
for row, y, gate, rail, offset in ((lower, Y_MA, "top", Y_P1 + 0.4, -3.0),
                                    (upper, Y_MB, "bottom", Y_P2 + 0.4, 3.0)):
    track_y = {"xp": y + 0.6, "sp": y + 1.4, "xn": y + 2.2, "sn": y + 3.0}
    for slot, name in enumerate(row):
        device = Mos("nmos", slot * SLOT, y, 4, 16, gate=gate)
        device.to_rail(rail)
        if name == "dummy":
            device.tie()
            continue
        draw.mark("x" + name, slot * SLOT, y, slot * SLOT + 16.68, y + 4)
        net = drain_net[name]
        via1(device.drains[0], track_y[net])
        tracks.setdefault((net, track_y[net]), []).append(device.drains[0])
        device.gate_to(slot * SLOT + 8.34 + offset, gate_y[name])
        tracks.setdefault((name[-1], gate_y[name]), []).append(slot * SLOT + 8.34 + offset)
column = {"xp": X_XP, "sp": X_SP, "xn": X_XN, "sn": X_SN, "p": X_YP, "n": X_YN}
for (net, y), xs in tracks.items():
    hwire(METAL2, min(xs + [column[net]]), max(xs + [column[net]]), y)
    via2(column[net], y)

# ----------------------------------------------------------------------------
# IB2 sinks, common centroid
# ----------------------------------------------------------------------------
# Each sink is drawn as two single fingers, placed X A B B A X with A = xib2p
# and B = xib2n. The gates face a channel of their own that holds vbn.
Y_B = 22.5
Y_VBN_B = 29.45
RAIL_B = Y_P2 + 0.4
sink_track = {"yp": Y_B + 2.5, "yn": Y_B + 3.5}
sink_reach = {"yp": [X_YP], "yn": [X_YN]}
vbn_reach = []
for slot, name in enumerate(["dummy", "yp", "yn", "yn", "yp", "dummy"]):
    device = Mos("nmos", slot * 13.48, Y_B, 6, 12)
    device.to_rail(RAIL_B, device.strips[:1])
    if name == "dummy":
        device.tie()
        continue
    draw.mark({"yp": "xib2p", "yn": "xib2n"}[name], device.x, Y_B, device.x + 12.68, Y_B + 6)
    via1(device.drains[0], sink_track[name])
    sink_reach[name].append(device.drains[0])
    device.gate_to(device.x + 6.34, Y_VBN_B)
    vbn_reach.append(device.x + 6.34)
for net, column_x in (("yp", X_YP), ("yn", X_YN)):
    hwire(METAL2, min(sink_reach[net]), max(sink_reach[net]), sink_track[net])
    via2(column_x, sink_track[net])
hwire(METAL2, -2.0, max(vbn_reach), Y_VBN_B)
via2(X_VBN, Y_VBN_B)

# ----------------------------------------------------------------------------
# Replica sink and steering pairs
# ----------------------------------------------------------------------------
Y_N = 31.3
Y_VBN, Y_VGC, Y_VSTEER, Y_GPD = 38.25, 39.85, 40.45, 41.05
RAIL_N = Y_P3 + 0.4

# Replica sink between one-finger dummies
rt = Mos("nmos", 13.48, Y_N, 18, 12, ng=3)
rt.to_rail(RAIL_N)
rt.gate_to(32.2, Y_VBN)
for x in (0.0, 51.72):
    dummy = Mos("nmos", x, Y_N, 6, 12)
    dummy.tie()
    dummy.to_rail(RAIL_N, dummy.strips[:1])
hwire(METAL2, -2.0, 32.2, Y_VBN)
via2(X_VBN, Y_VBN)
label(METAL2, -1.8, Y_VBN, "vbn")

# Steering pairs and replica, common centroid
# Each device is drawn as two units of two 7.5 um fingers. The pairs are placed
# A B C D D C B A (A = xsgp, B = xsdp, C = xsdn, D = xsgn), so that all four
# centroids coincide, and the replica follows as R G G R (R = xrd, G = xrg).
STEER_X, STEER_PITCH = 65.2, 3.28
units = {"A": "sgp", "B": "sdp", "C": "sdn", "D": "sgn", "R": "rd", "G": "rg"}
wiring = {"sgp": ("ap", "vgc", "sp"), "sdp": ("vdd", "vsteer", "sp"),
          "sdn": ("vdd", "vsteer", "sn"), "sgn": ("an", "vgc", "sn"),
          "rd": ("vdd", "vsteer", "sr"), "rg": ("pd", "vgc", "sr")}
track = {"sp": Y_N + 0.5, "sr": Y_N + 1.1, "sn": Y_N + 1.7, "ap": Y_N + 2.3,
         "an": Y_N + 2.9, "pd": Y_N + 3.5, "vdd": Y_N + 4.1, "vgc": Y_VGC, "vsteer": Y_VSTEER}
steer_reach = {"sr": list(rt.drains), "sp": [X_SP], "sn": [X_SN], "ap": [X_AP, X_LABEL],
               "an": [X_AN, X_LABEL], "pd": [X_PD], "vdd": [X_VDD],
               "vgc": [X_LABEL], "vsteer": [X_LABEL]}
for x in rt.drains:
    via1(x, track["sr"])
for slot, letter in enumerate("XABCDDCBARGGRX"):
    x = STEER_X + slot * STEER_PITCH
    device = Mos("nmos", x, Y_N, 15, 1, ng=2)
    if letter == "X":
        device.tie()
        device.to_rail(RAIL_N, device.strips[:1])
        continue
    name = units[letter]
    drain, gate, source = wiring[name]
    draw.mark("x" + name, x, Y_N, x + 3.06, Y_N + 7.5)
    via1(device.drains[0], track[drain])
    steer_reach[drain].append(device.drains[0])
    for sx in device.sources:
        via1(sx, track[source])
        steer_reach[source].append(sx)
    device.gate_to(x + 1.53, track[gate])
    steer_reach[gate].append(x + 1.53)
for net, xs in steer_reach.items():
    hwire(METAL2, min(xs), max(xs), track[net])
for net, x in (("sp", X_SP), ("sn", X_SN), ("ap", X_AP), ("an", X_AN), ("pd", X_PD), ("vdd", X_VDD)):
    via2(x, track[net])
for net in ("vgc", "vsteer", "ap", "an"):
    label(METAL2, X_LABEL - 0.2, track[net], net)

# ----------------------------------------------------------------------------
# PMOS copies into ap and an, common centroid
# ----------------------------------------------------------------------------
# Every finger of xpcp (C), xpcn (D) and the diode xpd (E) is a device of its
# own, placed C D E E D C three times between dummies, so that the three
# centroids coincide. The gates face the channel below and the sources go up
# into the ntap rail.
Y_PM = 42.2
Y_N1 = 50.8
RAIL_P = Y_N1 + 0.5


# Single PMOS fingers in the slots of a pattern, X for a dummy, with sources
# into the ntap rail and each drain on the Metal2 track of its net. One pSD
# over the row fills the notches between the separate fingers.
def finger_row(pattern, devices, x0, y, w, l, gate, gate_y, tracks, columns):
    pitch = l + 1.28
    reach = {net: [x] for net, x in columns.items()}
    gates = []
    for slot, letter in enumerate(pattern):
        x = x0 + slot * pitch
        device = Mos("pmos", x, y, w, l, gate=gate)
        device.to_rail(RAIL_P, device.strips[:1])
        if letter == "X":
            device.tie()
            continue
        name, net = devices[letter]
        draw.mark(name, x, y, x + l + 0.68, y + w)
        via1(device.drains[0], tracks[net])
        reach[net].append(device.drains[0])
        device.gate_to(x + l / 2 + 0.34, gate_y)
        gates.append(x + l / 2 + 0.34)
    rect(PSD, x0 - 0.18, y - 0.3, x0 + (len(pattern) - 1) * pitch + l + 0.86, y + w + 0.3)
    for net, xs in reach.items():
        hwire(METAL2, min(xs), max(xs), tracks[net])
        via2(columns[net], tracks[net])
    return gates


copies = {"C": ("xpcp", "ap"), "D": ("xpcn", "an"), "E": ("xpd", "pd")}
copy_track = {"ap": Y_PM + 3.0, "pd": Y_PM + 4.0, "an": Y_PM + 5.0}
gates = finger_row("X" + "CDEEDC" * 3 + "X", copies, 20.0, Y_PM, 8, 2, "bottom", Y_GPD,
                   copy_track, {"ap": X_AP, "pd": X_PD, "an": X_AN})
hwire(METAL2, min(gates + [X_PD]), max(gates + [X_PD]), Y_GPD)
via2(X_PD, Y_GPD)

tap("ntap1", 1.0, Y_N1, 98.88, 1.0)
via1(X_VDD - 0.6, RAIL_P)
hwire(METAL2, X_VDD - 0.6, X_VDD, RAIL_P)
via2(X_VDD, RAIL_P)
label(METAL1, 2.0, RAIL_P, "vdd")

# ----------------------------------------------------------------------------
# IB1 sources, common centroid
# ----------------------------------------------------------------------------
# Five fingers each of xib1p (A) and xib1n (B) have no common centroid in one
# row unless the middle slot is left out, so it holds a dummy: A B B A A X B B
# A B A, with a dummy at each end. The row sits above the ntap rail with its
# gates at the top.
Y_I = 52.4
Y_VBP = 55.5
sources = {"A": ("xib1p", "xp"), "B": ("xib1n", "xn")}
gates = finger_row("XABBAAXBBABAX", sources, 17.0, Y_I, 2, 4, "top", Y_VBP,
                   {"xp": Y_I + 0.6, "xn": Y_I + 1.4}, {"xp": X_XP, "xn": X_XN})
hwire(METAL2, -2.0, max(gates), Y_VBP)
label(METAL2, -1.8, Y_VBP, "vbp")
rect(NWELL, 0.0, Y_PM - 0.8, 100.88, Y_VBP - 0.1)

# ----------------------------------------------------------------------------
# Input followers, common centroid in n-well islands
# ----------------------------------------------------------------------------
# Each follower body is tied to its own source, so every half has a well of
# its own. The islands hold a dummy, xfpa, xfna, xfnb, xfpb and a dummy, each
# a pmos of two 16 um fingers, and the dummies are tied to vdd. Islands stand
# 2.6 um apart because the buried layer that ntap1 draws must keep 2.2 um
# (NBL.d) from the next well.
Y_F = 59.4
Y_INP, Y_INN = Y_F + 16.95, Y_F + 17.55
ISLAND = 10.16
follower_track = {"xp": Y_F + 1.9, "xn": Y_F + 2.9, "yp": Y_F + 3.9, "yn": Y_F + 4.9}
reach = {"xp": [X_XP], "xn": [X_XN], "yp": [X_YP], "yn": [X_YN], "inp": [], "inn": []}
for slot, name in enumerate(["dummy", "p", "n", "n", "p", "dummy"]):
    x = 20.0 + slot * ISLAND
    device = Mos("pmos", x, Y_F, 32, 2, ng=2)
    tap("ntap1", x - 1.5, Y_F, 1.0, 16.0)
    rect(NWELL, x - 2.0, Y_F - 0.5, x + 5.56, Y_F + 16.5)
    rect(METAL1, x - 0.90, Y_F, x + 0.23, Y_F + 16.0)
    if name == "dummy":
        device.tie()
        via1(x - 0.4, Y_F + 0.9)
        continue
    draw.mark({"p": "xfp", "n": "xfn"}[name], x, Y_F, x + 5.06, Y_F + 16)
    source, drain, gate = "x" + name, "y" + name, "in" + name
    for sx in device.sources:
        via1(sx, follower_track[source])
        reach[source].append(sx)
    via1(device.drains[0], follower_track[drain])
    reach[drain].append(device.drains[0])
    device.gate_to(x + 1.34, Y_INP if gate == "inp" else Y_INN)
    reach[gate].append(x + 1.34)
for net, column_x in (("xp", X_XP), ("xn", X_XN), ("yp", X_YP), ("yn", X_YN)):
    hwire(METAL2, min(reach[net]), max(reach[net]), follower_track[net])
    via2(column_x, follower_track[net])

# The dummy islands reach the ntap rail through a strap left of the IB1 row.
rect(METAL1, 15.3, RAIL_P, 15.8, Y_F + 1.05)
via1(15.55, Y_F + 0.9)
hwire(METAL2, 15.55, 20.0 + 5 * ISLAND - 0.4, Y_F + 0.9)

hwire(METAL2, 16.0, max(reach["inp"]), Y_INP)
hwire(METAL2, min(reach["inn"]), 78.0, Y_INN)
label(METAL2, 16.2, Y_INP, "inp")
label(METAL2, 77.8, Y_INN, "inn")

# ----------------------------------------------------------------------------
# Metal3 columns
# ----------------------------------------------------------------------------
for x, y0, y1 in ((X_XP, Y_R[1] + 0.5, follower_track["xp"]),
                  (X_YP, Y_GYP, follower_track["yp"]),
                  (X_YN, Y_GYN, follower_track["yn"]),
                  (X_AP, track["ap"], Y_PM + 3.0),
                  (X_SP, Y_MA + 1.4, track["sp"]),
                  (X_VDD, track["vdd"], RAIL_P),
                  (X_SN, Y_MA + 3.0, track["sn"]),
                  (X_XN, Y_R[1] + 0.5, follower_track["xn"]),
                  (X_AN, track["an"], Y_PM + 5.0),
                  (X_PD, track["pd"], Y_PM + 4.0),
                  (X_VBN, Y_VBN_B, Y_VBN)):
    vwire(METAL3, x, y0, y1)

draw.write(OUT)
draw.centroids([("input followers", "xfp", "xfn"),
                ("K mirrors, p side", "xshp", "xmkp"), ("K mirrors, n side", "xshn", "xmkn"),
                ("K mirrors, across", "xshp", "xshn"),
                ("IB2 sinks", "xib2p", "xib2n"),
                ("steering pair p", "xsgp", "xsdp"), ("steering pair n", "xsgn", "xsdn"),
                ("steering pairs", "xsgp", "xsgn"), ("steering replica", "xrg", "xrd"),
                ("steering and replica", "xsgp", "xrg"),
                ("IB1 sources", "xib1p", "xib1n"),
                ("PMOS copies", "xpcp", "xpcn"), ("PMOS copy and diode", "xpcp", "xpd")])
