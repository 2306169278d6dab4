# ============================================================================
# maira_cmfb.py         common-mode loop layout, kit PCells and gdstk
# ============================================================================
from kit import METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, Drawing

OUT = "build/gds/maira_cmfb.gds"
draw = Drawing("maira_cmfb")
rect, hwire, vwire, via1, via2, label, Mos, tap = draw.tools()


# ----------------------------------------------------------------------------
# Rows and rails
# ----------------------------------------------------------------------------
Y_S0 = 2.2                         # bottom of the longest strips
Y_T = Y_S0 + 22.535                # top of every strip
Y_P0, Y_P1 = 0.0, Y_T + 1.4
Y_BLEED = Y_P1 + 1.4
Y_VBN, Y_TAIL = Y_BLEED + 7.0, Y_BLEED + 8.0
Y_P2 = Y_TAIL + 5.1
Y_PAIR = Y_P2 + 3.1
Y_SC, Y_VMID, Y_EO, Y_ED = Y_PAIR + 1.7, Y_PAIR + 2.3, Y_PAIR + 2.9, Y_PAIR + 3.5
Y_PMOS = Y_PAIR + 4.35
Y_N1 = Y_PMOS + 3.6
RAIL_P = Y_N1 + 0.5
RAIL_X, RAIL_W = -2.0, 56.0

# Strip positions of the resistor array. Where the strip length changes, the
# longer strip's SalBlock would run beside the shorter one's head (Sal.d,
# Sal.e), so the pitch opens to 1.35 um there and the implants and SalBlock
# of the two strips part by more than the 0.42 um of Sal.b.
PITCH, X_A = 0.68, 3.0
STEPS = (3, 35, 62)


def strip_left(position):
    return X_A + position * PITCH + 0.67 * sum(position >= step for step in STEPS)


def strip_x(position):
    return strip_left(position) + 0.25


# Metal3 columns
X_TSP, X_TSN, X_SC = strip_x(1), strip_x(2), strip_x(4)
X_EA, X_EB, X_EO = strip_x(35), strip_x(60), strip_x(62)
X_AP, X_AN, X_ED, X_VDD = 24.0, 25.0, 30.0, -0.6

for rail in (Y_P0, Y_P1, Y_P2):
    tap("ptap1", RAIL_X, rail, RAIL_W, 0.78)
rect(METAL1, -1.8, Y_P0 + 0.1, -1.2, Y_P2 + 0.6)
label(METAL1, -1.5, Y_P0 + 0.39, "vss")

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
# rhigh strips 0.5 um wide stand along y, all with their tops at Y_T, so that
# the nets towards the transistors leave at the top. Each resistor is a chain
# of strips joined head to head. The sense pair is interdigitated
# (A = xrsp, B = xrsn): A joins its heads on Metal2 at the heads, B on
# Metal1 one track further out.
#
#   position  0      1    2    3      4..33     34     35..60  61     62..65  66
#   strip     dummy  rtp  rtn  dummy  A B .. B  dummy  rde     dummy  rz      dummy
#   length    17     17   17   22.535 22.535    22.535 22.115  22.115 22      22
HEAD = 0.28                        # head centre beyond the strip end
LENGTH = {"dummy_rt": 17.0, "rt": 17.0, "dummy_sense": 22.535, "sense": 22.535,
          "rde": 22.115, "dummy_rde": 22.115, "rz": 22.0, "dummy_rz": 22.0}
array = (["dummy_rt", "rt", "rt", "dummy_sense"] + ["sense"] * 30 + ["dummy_sense"]
         + ["rde"] * 26 + ["dummy_rde"] + ["rz"] * 4 + ["dummy_rz"])


def bottom(position):
    return Y_T - LENGTH[array[position]]


for position, kind in enumerate(array):
    draw.place("rhigh", strip_left(position), bottom(position), w="0.5u",
               l=f"{LENGTH[kind]}u")


def head(position, top):
    return (strip_x(position), Y_T + HEAD if top else bottom(position) - HEAD)


def bridge(first, second, top):
    """Metal1 between the heads of two neighbouring strips."""
    x0, y = head(first, top)
    x1, _ = head(second, top)
    rect(METAL1, x0 - 0.23, y - 0.13, x1 + 0.23, y + 0.13)


def chain(positions, first_top):
    """Strips in series, turning at alternate ends."""
    top = not first_top
    for first, second in zip(positions, positions[1:]):
        bridge(first, second, top)
        top = not top


# Dummies tied to vss at both ends
for position, kind in enumerate(array):
    if kind.startswith("dummy"):
        x, y = head(position, True)
        rect(METAL1, x - 0.1, y, x + 0.1, Y_P1 + 0.4)
        x, y = head(position, False)
        rect(METAL1, x - 0.1, Y_P0 + 0.4, x + 0.1, y)

# Trim degeneration, vdd at the bottom
bridge(1, 2, False)
x, y = head(1, False)
via1(x, y)
hwire(METAL2, X_VDD, x, y)
via2(X_VDD, y)
Y_VDD_LOW = y
draw.stack(METAL1, METAL3, *head(1, True))
draw.stack(METAL1, METAL3, *head(2, True))

# Error amplifier degeneration and Rz
chain(list(range(35, 61)), True)
chain(list(range(62, 66)), True)
for position in (35, 60, 62):
    draw.stack(METAL1, METAL3, *head(position, True))
x, y = head(65, True)
draw.stack(METAL1, METAL5, x, y)

# Sense pair: A at even offsets from position 4, B at odd ones. Both start
# at sc on top and end at the outputs below.
B_JOIN = 0.52                      # B joins beyond the head
for side, output in ((0, "outp"), (1, "outn")):
    positions = [4 + side + 2 * k for k in range(15)]
    top = False
    for first, second in zip(positions, positions[1:]):
        x0, y0 = head(first, top)
        x1, _ = head(second, top)
        sign = 1 if top else -1
        if side == 0:
            via1(x0, y0)
            via1(x1, y0)
            hwire(METAL2, x0, x1, y0)
        else:
            y = y0 + sign * B_JOIN
            for x in (x0, x1):
                rect(METAL1, x - 0.08, y0, x + 0.08, y)
            hwire(METAL1, x0, x1, y, width=0.26)
        top = not top
    x, y = head(positions[-1], False)
    if side == 1:
        rect(METAL1, x - 0.08, y - B_JOIN, x + 0.08, y)
        y -= B_JOIN
    via1(x, y)
    vwire(METAL2, x, y, Y_P0 + 0.4)
    label(METAL2, x, Y_P0 + 0.4, output)
bridge(4, 5, True)
draw.stack(METAL1, METAL3, *head(4, True))

# ----------------------------------------------------------------------------
# Bleeds and tails
# ----------------------------------------------------------------------------
# Bleeds X blp bln X face the tails X eta etb X across one vbn channel.
SLOT = 13.48
reach = {"ap": [X_AP, 53.8], "an": [X_AN, 53.8], "ea": [X_EA], "eb": [X_EB]}
track = {"ap": Y_BLEED + 2.0, "an": Y_BLEED + 3.0, "ea": Y_TAIL + 1.5, "eb": Y_TAIL + 2.5}
for row, y, gate, rail in ((["dummy", "ap", "an", "dummy"], Y_BLEED, "top", Y_P1 + 0.4),
                           (["dummy", "ea", "eb", "dummy"], Y_TAIL, "bottom", Y_P2 + 0.4)):
    for slot, net in enumerate(row):
        device = Mos("nmos", slot * SLOT, y, 6 if gate == "top" else 4.5, 12, gate=gate)
        device.to_rail(rail)
        if net == "dummy":
            device.tie()
            continue
        via1(device.drains[0], track[net])
        reach[net].append(device.drains[0])
        device.gate_to(device.x + 6.34, Y_VBN)
for net, xs in reach.items():
    hwire(METAL2, min(xs), max(xs), track[net])
for net, x in (("ap", X_AP), ("an", X_AN), ("ea", X_EA), ("eb", X_EB)):
    via2(x, track[net])
hwire(METAL2, -1.8, 2 * SLOT + 6.34, Y_VBN)
label(METAL2, -1.5, Y_VBN, "vbn")
label(METAL2, 53.6, track["ap"], "ap")
label(METAL2, 53.6, track["an"], "an")

# ----------------------------------------------------------------------------
# Error amplifier input pair, common centroid
# ----------------------------------------------------------------------------
# Each input device is drawn as two halves of 0.75 um, which LVS merges,
# placed X A B B A X with A = xea and B = xeb. Sources and drains drop to
# four tracks between the row and the rail, and the gates rise into the
# channel.
X_PAIR, SLOT_PAIR = 10.0, 2.4
pair_track = {"ea": Y_P2 + 1.05, "eb": Y_P2 + 1.6, "eo": Y_P2 + 2.15, "ed": Y_P2 + 2.7}
pair_reach = {"ea": [X_EA], "eb": [X_EB], "eo": [X_EO], "ed": [X_ED], "sc": [X_SC], "vmid": [-1.8]}
half = {"a": ("ea", "eo", "sc"), "b": ("eb", "ed", "vmid")}
for slot, name in enumerate(["dummy", "a", "b", "b", "a", "dummy"]):
    device = Mos("nmos", X_PAIR + slot * SLOT_PAIR, Y_PAIR, 0.75, 1)
    if name == "dummy":
        device.tie()
        device.to_rail(Y_P2 + 0.4, device.strips[:1])
        continue
    source, drain, gate = half[name]
    for x, net in ((device.sources[0], source), (device.drains[0], drain)):
        rect(METAL1, x - 0.08, pair_track[net], x + 0.08, Y_PAIR)
        via1(x, pair_track[net])
        pair_reach[net].append(x)
    device.gate_to(device.x + 0.84, Y_SC if gate == "sc" else Y_VMID)
    pair_reach[gate].append(device.x + 0.84)
for net in ("ea", "eb", "eo", "ed"):
    hwire(METAL2, min(pair_reach[net]), max(pair_reach[net]), pair_track[net])
for net, x in (("ea", X_EA), ("eb", X_EB), ("eo", X_EO), ("ed", X_ED)):
    via2(x, pair_track[net])
hwire(METAL2, min(pair_reach["sc"]), max(pair_reach["sc"]), Y_SC)
via2(X_SC, Y_SC)
hwire(METAL2, -1.8, max(pair_reach["vmid"]), Y_VMID)
label(METAL2, -1.5, Y_VMID, "vmid")

# ----------------------------------------------------------------------------
# Trim sources and PMOS loads
# ----------------------------------------------------------------------------
# One n-well row X tp tn tn tp X ela elb X, gates down into the channel.
# Each trim source is drawn as two halves of 3 um in common centroid, with
# its sources on tsp or tsn rather than on the rail.
SLOT_PMOS = 5.48
pmos_track = {"ap": Y_PMOS + 0.5, "an": Y_PMOS + 1.1, "tsp": Y_PMOS + 1.7, "tsn": Y_PMOS + 2.3,
              "ed": Y_PMOS + 0.5, "eo": Y_PMOS + 1.1}
pmos_reach = {"ap": [X_AP], "an": [X_AN], "tsp": [X_TSP], "tsn": [X_TSN], "ed": [X_ED],
              "eo": [X_EO]}
gate_reach = {"eo": [X_EO], "ed": [X_ED]}
trim = {"p": ("ap", "tsp"), "n": ("an", "tsn")}
row = ["dummy3", "p", "n", "n", "p", "dummy3", "ela", "elb", "dummy1"]
for slot, name in enumerate(row):
    width = {"dummy3": 3, "p": 3, "n": 3, "dummy1": 1.5, "ela": 1.5, "elb": 1.5}[name]
    device = Mos("pmos", slot * SLOT_PMOS, Y_PMOS, width, 4, gate="bottom")
    if name.startswith("dummy"):
        device.tie()
        device.to_rail(RAIL_P, device.strips[:1])
        continue
    if name in trim:
        drain, source = trim[name]
        via1(device.sources[0], pmos_track[source])
        pmos_reach[source].append(device.sources[0])
        gate = "eo"
    else:
        device.to_rail(RAIL_P)
        drain = "ed" if name == "ela" else "eo"
        gate = "ed"
    via1(device.drains[0], pmos_track[drain])
    pmos_reach[drain].append(device.drains[0])
    device.gate_to(device.x + 2.34, Y_EO if gate == "eo" else Y_ED)
    gate_reach[gate].append(device.x + 2.34)
for net, xs in pmos_reach.items():
    hwire(METAL2, min(xs), max(xs), pmos_track[net])
for net, x in (("ap", X_AP), ("an", X_AN), ("tsp", X_TSP), ("tsn", X_TSN), ("ed", X_ED),
               ("eo", X_EO)):
    via2(x, pmos_track[net])
hwire(METAL2, min(gate_reach["eo"]), max(gate_reach["eo"]), Y_EO)
hwire(METAL2, min(gate_reach["ed"]), max(gate_reach["ed"]), Y_ED)
via2(X_EO, Y_EO)
via2(X_ED, Y_ED)

tap("ntap1", -1.0, Y_N1, 50.5, 1.0)
rect(NWELL, -1.5, Y_PMOS - 0.8, 50.0, Y_N1 + 1.5)
draw.stack(METAL1, METAL3, X_VDD, RAIL_P)
label(METAL1, 0.5, RAIL_P, "vdd")

# ----------------------------------------------------------------------------
# Compensation capacitor
# ----------------------------------------------------------------------------
# Cc lies over the array and the NMOS rows. Its Metal5 plate is ez, reached
# by the stack on the last head of Rz. The top plate leaves on TopMetal1 to
# the vdd column at the left edge.
X_CC, Y_CC = 9.0, 5.5
draw.place("cmim", X_CC, Y_CC, w="41u", l="41u")
Y_TOP = 26.0
rect(TOPMETAL1, -1.5, Y_TOP - 0.9, X_CC + 1.0, Y_TOP + 0.9)
draw.top_via(X_VDD, Y_TOP)
draw.stack(METAL3, METAL5, X_VDD, Y_TOP)

# ----------------------------------------------------------------------------
# Metal3 columns
# ----------------------------------------------------------------------------
for x, y0, y1 in ((X_VDD, Y_VDD_LOW, RAIL_P),
                  (X_TSP, Y_T + HEAD, pmos_track["tsp"]),
                  (X_TSN, Y_T + HEAD, pmos_track["tsn"]),
                  (X_SC, Y_T + HEAD, Y_SC),
                  (X_AP, track["ap"], pmos_track["ap"]),
                  (X_AN, track["an"], pmos_track["an"]),
                  (X_EA, Y_T + HEAD, pair_track["ea"]),
                  (X_ED, pair_track["ed"], pmos_track["ed"]),
                  (X_EB, Y_T + HEAD, pair_track["eb"]),
                  (X_EO, Y_T + HEAD, pmos_track["eo"])):
    vwire(METAL3, x, y0, y1)

draw.write(OUT)
