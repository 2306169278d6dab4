# maira_tc layout

## 1 Design

The transconductor core `maira_tc` is drawn by one script, `layout/maira_tc.py`, which places the SG13_dev PCells of the kit (nmos, pmos, rppd, ptap1, ntap1) and draws every strap and wire itself with gdstk at fixed coordinates. `make gds` writes `build/gds/maira_tc.gds`. The cell is 106.3 um wide and 73.6 um high. The floorplan aimed at less than 9,000 um2, and the drawn cell has 7,824 um2 (the figure `maira_tc.area_um2` of the sign-off run).

The devices lie in horizontal rows. NMOS rows sit between substrate rails at the bottom, the PMOS row with its ntap rail sits above them, and the follower islands are on top. Each row has its gate straps on the side that faces a gate channel, where the gate nets run on Metal2, and its sources on the side that faces its supply rail. The rows are listed below from the bottom up.

| Row | Height (um) | Contents, left to right |
|---|---|---|
| 1 | 0 to 0.8 | ptap1 rail |
| 2 | 1.8 to 7.6 | dummy rppd, R (xr), dummy rppd, each 1 um by 76 um along x |
| 3 | 8.6 to 9.4 | ptap1 rail |
| 4 | 10.0 to 14.0 | mirror row A: dummy, xshpa, xmkpa, xshna, xmkna, dummy |
| 5 | 14.0 to 16.5 | gate channel of both mirror rows (`yp`, `yn`) |
| 6 | 16.5 to 20.5 | mirror row B: dummy, xmknb, xshnb, xmkpb, xshpb, dummy |
| 7 | 21.1 to 21.9 | ptap1 rail |
| 8 | 22.5 to 28.5 | IB2 row: dummy, xib2p, xib2n, xib2n, xib2p, dummy |
| 9 | 28.5 to 29.6 | gate channel of the IB2 row (`vbn`) |
| 10 | 29.9 to 30.7 | ptap1 rail |
| 11 | 31.3 to 37.3 | dummy, xrt, dummy, then dummy, xsgp, xsdp, xsdn, xsgn, xrd, xrg, dummy |
| 12 | 37.3 to 41.3 | gate channel (`vbn`, `vgc`, `vsteer`, `vbp`, `pd`) |
| 13 | 41.8 to 49.8 | dummy, xib1p, xpcp, xpd, xpcn, xib1n, dummy in one n-well |
| 14 | 50.4 to 51.4 | ntap1 rail (`vdd`) |
| 15 | 55.9 to 71.9 | follower islands with dummy, xfpa, xfna, xfnb, xfpb, dummy |
| 16 | 71.9 to 73.6 | gate channel of the followers (`inp`, `inn`) |

Each follower half (w=32u l=2u) is drawn as one pmos of two 16 um fingers, so the follower row keeps its height of 16 um and grows along x only. The IB2 sinks no longer fit beside the steering row and have a row of their own, with the replica sink xrt left in the steering row between two dummies.

## 2 Matched groups

The input followers, the K mirrors and the IB2 sinks are drawn in common centroid. The followers and mirrors are split into halves that the schematic lists as separate instances, so that each half draws its own mismatch in simulation. Each IB2 sink (w=12u l=12u ng=2) is drawn as two single fingers of 6 um, which LVS merges back into one device. The patterns are given in the table below, with A to D naming the devices of each group and X a dummy.

| Group | Devices | Pattern |
|---|---|---|
| Input followers | xfpa, xfpb (A) and xfna, xfnb (B), pmos w=32u l=2u in two fingers | X A B B A X, one n-well island each |
| K mirrors | halves of xshp (A), xmkp (B), xshn (C) and xmkn (D), nmos w=4u l=16u | X A B C D X in row A, X D C B A X in row B |
| IB2 sinks | fingers of xib2p (A) and xib2n (B), nmos w=6u l=12u | X A B B A X |
| Replica sink | xrt, nmos w=18u l=12u ng=3 | X rt X |
| Steering pairs | xsgp, xsdp, xsdn, xsgn, replica xrd, xrg (nmos w=15u l=0.5u ng=3) | X sgp sdp sdn sgn rd rg X |
| IB1 and PMOS copies | xib1p, xib1n (pmos w=10u l=4u ng=5), xpcp, xpd, xpcn (pmos w=24u l=4u ng=3) | X ib1p pcp pd pcn ib1n X |

In the mirror array every device has one half in each row, on opposite sides of the centre, so that the centroids of all four devices coincide. The two mirrors of one side (xshp and xmkp, xshn and xmkn) sit next to each other in both rows. The steering row is symmetric about the middle of the main pairs, and the replica pair lies beside them with the same size and finger pitch. The PMOS row is symmetric about the diode xpd.

## 3 Dummies

Dummies are drawn at the ends of every matched row and are tied off completely, so that LVS drops them as shorted devices. They are listed below.

| Location | Dummy | Tied to |
|---|---|---|
| Mirror rows | nmos w=4u l=16u at both ends of both rows | `vss` |
| IB2 row | nmos w=6u l=12u at both ends | `vss` |
| Replica sink | nmos w=6u l=12u on both sides of xrt | `vss` |
| Steering row | nmos w=15u l=0.5u ng=3 at both ends | `vss` |
| PMOS row | pmos w=2u l=4u (one IB1 finger) at both ends | `vdd` |
| Follower row | pmos w=32u l=2u in two fingers, in its own island at both ends | `vdd`, well included |
| Resistor | rppd w=1u l=76u below and above R | `vss` at both heads |

## 4 Wells and ties

Each follower body is tied to its own source, so every follower half has an n-well island of its own. Each island holds the pmos and an ntap1 of 1 um by 16 um, joined to the source by Metal1. The islands are 2.6 um apart on a pitch of 10.16 um, because the buried layer that ntap1 draws must keep 2.2 um (NBL.d) from a well of another net. The PMOS row lies in one n-well tied to `vdd` by an ntap1 rail of 98.9 um by 1 um above it.

Four ptap1 rails of 106.1 um by 0.78 um cross the cell under, between and above the NMOS rows, and a Metal1 strap at the left edge joins them. Every N+ area lies within 6.7 um of a rail (from the row coordinates in section 1), against the 20 um of LU.b.

## 5 Routing

The metal layers are used as listed in the table below. Metal4 and above are not used.

| Layer | Direction | Use |
|---|---|---|
| GatPoly | along x | gate straps, one Cont per finger |
| Metal1 | along y, rails along x | source and drain strips of the PCells, gate bars, gate stubs to Via1, rails and ties |
| Metal2 | along x | tracks over the devices for drains and non-supply sources, gate tracks in the channels, pin tracks |
| Metal3 | along y | one column per net that joins rows (`xp`, `xn`, `yp`, `yn`, `sp`, `sn`, `ap`, `an`, `pd`, `vdd`, `vbn`) |

Every drain or source strip that leaves its device lands on its own net's Metal2 track through Via1. A Metal3 column touches Metal2 only through Via2 on tracks of its own net and crosses all others. Sources at `vss` and `vdd` run straight into their rails in Metal1. The two `vbn` tracks meet in a short Metal3 column at the left edge.

## 6 Pins

Every port is labelled on metal in the top cell at the position listed below (cell coordinates in um).

| Pin | Layer | Label at | Edge |
|---|---|---|---|
| vss | Metal1 | (-1.5, 0.39) | left, rail strap |
| vdd | Metal1 | (2.0, 50.9) | left end of the ntap1 rail |
| vbn | Metal2 | (-1.8, 38.25) | left |
| vbp | Metal2 | (-1.8, 40.05) | left |
| vgc | Metal2 | (97.8, 38.85) | right |
| vsteer | Metal2 | (97.8, 39.45) | right |
| ap | Metal2 | (97.8, 33.6) | right |
| an | Metal2 | (97.8, 34.2) | right |
| inp | Metal2 | (16.2, 72.85) | top, left |
| inn | Metal2 | (77.8, 73.45) | top, right |

## 7 Verification

`signoff run signoff/maira_tc.toml` runs the kit's DRC deck (main and extra rules), LVS against `spice/maira_tc.spice`, the capacitance extraction and the row `core_share` on the extracted netlist at the four corners of `maira.limits.toml`. The testbench `benches/tc_core.sp` holds `ap` and `an` 0.45 V below `vdd` and biases the core from 1 uA diodes, so IB1 carries 5 uA, IB2 2 uA and xrt 3 uA. It sets the steering gates as the control network does at maximum gain, with `vgc` at 0.2 vdd + 0.7 vctrl for vctrl = 0.75 vdd and `vsteer` at 0.55 vdd. The results of the last run are given below.

| Check | Result |
|---|---|
| drc | no marker |
| lvs | 27 devices and 10 ports match |
| pex | 432 fF of wiring capacitance |
| core_share, at least 0.85 | 0.9248 (tt), 0.9162 (ss_cold), 0.9212 (ff_hot), 0.9071 (fs_hot_low) |
| fault `follower_wells_merged` | caught by lvs |

The planted fault draws one n-well over the four follower islands, which shorts `xp` to `xn` through their well ties.

In the full chip the vbp diode carries 1.1 uA at tt, so IB1 is 5.5 uA rather than the 5 uA of the testbench. The same testbench run by hand on the extracted netlist with a 1.1 uA reference gave a higher share at every corner (0.9135 at fs_hot_low, the lowest), so the 1 uA testbench is the conservative one.

Note that Magic puts the body capacitance of each rppd strip (about 12 fF to `vss`) on a node of its own that touches no terminal. The kit's extraction rules define rppd as a device on its body layer, so that layer is always a node apart from the heads, and no drawn tie can move it. A contact to the body of R would short the resistor, and the dummy strips are extracted the same way. Dummy strips of plain poly would put their share on `vss`, but they would no longer repeat the implant and salicide-block edges of R, so rppd dummies are kept. The extracted `xp` and `xn` therefore carry their wires (40 fF and 38 fF in all) but not the resistor's share.
