# MAIRA layout

## 1 Design

Every leaf block of MAIRA is drawn: the transconductor core `maira_tc`, the transresistance amplifier `maira_ti` (placed twice at the top level), the common-mode loop `maira_cmfb`, the bias block `maira_bias`, the gain code DAC `maira_dac` and the common-mode reference `maira_ref`. Each is drawn by one script under `layout/`, which places the SG13_dev PCells of the kit (nmos, pmos, pnpMPA, rppd, rhigh, cmim, ptap1, ntap1) and draws every strap, via and wire itself with gdstk at fixed coordinates. The scripts share `layout/kit.py`, which loads the PCells and draws gate straps, single-finger switches with their gate contacts, via stacks, labels and the centroid report of the matched groups. `make gds` writes `build/gds/BLOCK.gds`, and `make layout-png` draws `doc/BLOCK_layout.png` from it. The top level, with the wires between the blocks, is not drawn yet.

The cell sizes below are the figures `BLOCK.area_um2` of `signoff run signoff/BLOCK.toml`.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| `maira_tc` | 114.2 | 77.1 | 8,807 |
| `maira_ti` | 85.2 | 35.2 | 2,999 |
| `maira_cmfb` | 56.1 | 53.2 | 2,983 |
| `maira_bias` | 88.6 | 70.3 | 6,232 |
| `maira_dac` | 133.6 | 13.0 | 1,730 |
| `maira_ref` | 90.2 | 38.9 | 3,510 |
| Drawn blocks of one VGA, `maira_ti` twice | | | 29,259 |

The blocks of one VGA cover 0.0293 mm2 before the top-level wiring, inside the 0.03 mm2 budget by 741 um2 and above the 0.021 mm2 aim.

In every block the devices lie in horizontal rows between ptap1 rails. Each row has its gate straps on the side that faces a gate channel, where the gate nets run on Metal2, and its sources on the side that faces its supply rail. Metal2 runs along x, Metal3 along y, and a Metal3 column lands through Via2 only on tracks of its own net. Metal5 and TopMetal1 are used only for the MIM capacitors, which lie over resistor strips and devices.

## 2 maira_tc

The rows of the core are listed below from the bottom up.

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
| 11 | 31.3 to 38.8 | dummy, xrt, dummy, then the steering group X A B C D D C B A R G G R X |
| 12 | 38.8 to 41.7 | gate channel (`vbn`, `vgc`, `vsteer`, `pd`) |
| 13 | 42.2 to 50.2 | PMOS copies: dummy, then xpcp, xpcn, xpd, xpd, xpcn, xpcp three times, then dummy, each finger w=8u l=2u |
| 14 | 50.8 to 51.8 | ntap1 rail (`vdd`) |
| 15 | 52.4 to 54.4 | IB1 row: dummy, then A B B A A X B B A B A with A = xib1p, B = xib1n and X a dummy, then dummy, each finger w=2u l=4u |
| 16 | 54.4 to 55.8 | gate channel of the IB1 row (`vbp`) |
| 17 | 59.4 to 75.4 | follower islands with dummy, xfpa, xfna, xfnb, xfpb, dummy |
| 18 | 75.4 to 77.1 | gate channel of the followers (`inp`, `inn`) |

The steering group holds the two steering pairs and the replica pair, each device w=30u l=1u drawn as two units of two 7.5 um fingers (ng=2, 3.28 um apart), which LVS merges back. With A = xsgp, B = xsdp, C = xsdn, D = xsgn, R = xrd and G = xrg the row reads X A B C D D C B A R G G R X, so that the centroids of all four main devices coincide and a linear gradient along the row cancels inside each pair, and the replica pair has a common centroid of its own 19.7 um to the right, at the same finger pitch. The first row, drawn mirror-symmetric as X sgp sdp sdn sgn rd rg X, turned a gradient along the row into a differential shift of the two steering laws. The longer row no longer fits beside the replica sink within the old width, so the cell is 7.9 um wider.

Each follower half (w=32u l=2u) is one pmos of two 16 um fingers. The PMOS copies and the IB1 sources are drawn finger by finger as devices of their own, which Magic extracts and netgen merges back, so that each group can be placed in common centroid. Five fingers each of xib1p and xib1n have no common centroid in one row unless the middle slot is left out, so that slot holds a dummy. Rows 13 to 16 share one n-well tied to `vdd`, and the follower wells keep 3.6 um from it. The dummy follower islands reach the ntap rail through a Metal1 strap left of the IB1 row and a Metal2 track under the islands.

## 3 maira_ti

The rows of the transresistance amplifier are listed below from the bottom up. Rf and its dummy strips stand right of the rows.

| Row | Contents |
|---|---|
| 1 | ptap1 rail |
| 2 | NMOS row: hold switch xms, TI NMOS xmn (five fingers of w=1u l=2u) |
| 3 | ptap1 rail |
| 4 | replica diode xmr, five rows of five 0.3 um fingers (two pairs of rows that share a gate strap, and a single row), and the stack xmq1 to xmq4 above it with the same finger pitch and orientation |
| 5 | ptap1 rail |
| 6 | no devices, under Cbat |
| 7 | ptap1 rail |
| 8 | PMOS row in its n-well: TI PMOS xmp (four fingers of 4 um), bias device xmb (w=0.15u l=32u), power-down switch xpo above xmb, ntap1 rail above |

Rf (rhigh w=0.5u l=406u) is one bent rhigh PCell of 12 stripes of 32.275 um, 0.7 um apart, with a dummy strip on each side tied to `vss`. Magic reads it as one rhigh of 406.0 um. Cbat (18 um by 18 um) lies over the replica rows and row 6 with its Metal5 bottom plate on `gq`, and Cf (19 um by 19 um) lies over Rf with its bottom plate on `fb`. The top plates leave on TopMetal1 to `in` and `out`. `fb` and `in` are separate ports, because the stability bench breaks each TI loop between them. Row 6 held 75 more replica fingers before the replica was cut to 25 (design note on the simulation time with the TI amplifiers extracted). The cell's height is set by Rf, so the row was left empty. Every N+ area lies within 5.4 um of a rail (from the row coordinates).

## 4 maira_cmfb

The common-mode loop holds one resistor array and three transistor rows. The rhigh strips of the array stand along y, 0.5 um wide, all with their tops on one line, and each resistor is a chain of strips joined head to head. The strips are listed below from left to right.

| Strips | Resistor | Strip length (um) |
|---|---|---|
| 0 | dummy | 17 |
| 1, 2 | trim degeneration xrtp, xrtn | 17 |
| 3 | dummy | 22.535 |
| 4 to 33 | sense pair xrsp (A), xrsn (B), interdigitated A B A B, 15 strips each | 22.535 |
| 34 | dummy | 22.535 |
| 35 to 60 | error amplifier degeneration xrde, 26 strips | 22.115 |
| 61 | dummy | 22.115 |
| 62 to 65 | Rz (xrz), 4 strips | 22 |
| 66 | dummy | 22 |

Strips of equal length share their implants and SalBlock on a pitch of 0.68 um. Where the length changes, the pitch opens to 1.35 um, so that the SalBlocks keep 0.42 um apart (Sal.b). Above the array lie the bleeds xblp, xbln and the tails xeta, xetb facing one `vbn` channel, then the error amplifier input pair, each device in two halves of 0.75 um in the pattern X A B B A X, and at the top the PMOS row with the trim sources (halves of 3 um, X A B B A X) and the error amplifier loads. Cc (41 um by 41 um) lies over the array and the NMOS rows with its Metal5 bottom plate on `ez`, and its top plate leaves on TopMetal1 to the `vdd` column. Every N+ area lies within 6.6 um of a rail (from the row coordinates).

## 5 maira_bias

The bias block holds its devices in the lower third and one rhigh array above them. The rows are listed below from the bottom up.

| Row | Contents |
|---|---|
| 1 | ptap1 rail |
| 2 | NMOS row: the power-down switches and hold inverters on the left, the reference mirror X xnd xnp X on the right |
| 3 | gate channel with the filter resistor xrfl (rppd) |
| 4 | PMOS row in its n-well: the string switches xss, xgst and the other PMOS switches on the left, X xpd xpq X on the right |
| 5 | ntap1 rail and the hold source xph (w=0.15u l=60u) |
| 6 | ptap1 rail |
| 7 | rhigh array of 54 strips of 84.5 um along x on a 0.68 um pitch |

The array holds the 21 units of the `vsteer` string and the 31 units of the `vgc` network, all one unit (w=0.5u l=84.5u), with a dummy strip tied to `vss` at each end. Each resistor of the schematic is a run of adjacent strips joined head to head: from the bottom the `vgc` arm to `vdd` (14 strips), the `vc` arm (3), the arm to `vss` (14), then the string with its 10 strips to `vss`, the strip xs21 from its middle node `smid` to `vsteer`, and 10 strips to `vdd`. The groups are contiguous, not interleaved. The three strips of the `vc` arm end on the right heads, so `vgc` meets the arm to `vss` there, and a Metal2 line along the gap between strips 17 and 18 carries it back to the left exit, to the jumper from the arm to `vdd` and to the filter capacitor. `vsteer` leaves from the right head of xs21. The hold capacitor xch and the `vgc` filter xcg stand over the left half of the array and devices, the reference filter xcfl and the `vsteer` filter xcs over the right half, every bottom plate on `vss`. The height is set by the two filter capacitors stacked, which the array and the device rows fill.

## 6 maira_dac

The DAC is one long, flat cell set by its string. From the bottom lie the string, the ptap1 rail, the NMOS row, a gate channel, the PMOS row in one n-well and the ntap1 rail.

The string is 194 rhigh strips (w=0.5u l=4u) in one row on a 0.68 um pitch, the 192 units and a dummy at each end tied to `vss` along its length. The strips are joined head to head, odd nodes at the top and even ones at the bottom. The 16 tap gates stand in one row of columns 3.5 um apart under the middle of the string, each device of w=2.5u in two fingers with the tap on the outer strips and `vc` on the middle one, and each column has the inverter of its tap line beside it. Each tap leaves its head on Metal3, runs on one of four Metal2 tracks over the strips and rises to its column. The taps of codes 0 to 3 lie close together at the left end and their jogs overlap, so three tracks no longer carry them. The pin gate, the two NOR gates and the `en`, `run` and `pin` inverters stand right of the tap gates, drawn as standard cells with one GatPoly link across the channel for each NMOS and PMOS pair. xtop stands over u192 and xbot under u0. About 50 um of the band under the string is empty. Folding the string into two rows would save about a quarter of the area and was not done, to keep one string with its dummies at both ends.

## 7 maira_ref

The reference holds one rhigh array along the bottom and its devices above it. On the left stands the 3 by 3 array of pnpMPA (w=2u l=2u each) with xbq1 in the middle and the eight devices of `bnr` around it. Neighbours share their collector rings, and each base is strapped to its collector ring, both on `vss`. On the right lie the NMOS row over its ptap1 rail (X xbia xbib X, the tail xbit and the start-up devices xbsn, xbsw and xbsu), the gate channel, and the matched PMOS row X xbla xbp1 xbp3 xbp2 xblb X under its ntap1 rail, with xbsp and xbpd above the rail.

The array is 28 strips of one rhigh unit (w=0.5u l=84.5u) on a 0.68 um pitch, with a dummy tied to `vss` at each end. From the bottom the two R2 strings interleave strip by strip (xba1 to xba10 on odd positions, xbb1 to xbb10 on even ones), so each string joins strips two positions apart, then come R1 (xbr1) and the five strips of R3 (xbo1 to xbo5). The MIM capacitors xbcm (`vmid`) and xbcc (`bg`) stand over the left half of the array. The cell is 90.2 um by 38.9 um.

## 8 Matched groups

Each script marks the gate area of every matched device where it places it and prints the distance between the centroids of each pair (`make gds`). The figures below come from that run.

| Block | Group | Pattern | Centroids apart (um) |
|---|---|---|---|
| `maira_tc` | input followers xfp, xfn | X A B B A X, one n-well island each | 0.00 |
| `maira_tc` | K mirrors xshp, xmkp, xshn, xmkn | X A B C D X over X D C B A X | 0.00 |
| `maira_tc` | IB2 sinks xib2p, xib2n | X A B B A X | 0.00 |
| `maira_tc` | IB1 sources xib1p, xib1n | A B B A A X B B A B A | 0.00 |
| `maira_tc` | PMOS copies xpcp, xpcn and diode xpd | C D E E D C three times | 0.00 |
| `maira_tc` | steering pair p, xsgp and xsdp | X A B C D D C B A, two units each | 0.00 |
| `maira_tc` | steering pair n, xsgn and xsdn | same row | 0.00 |
| `maira_tc` | steering pairs, xsgp and xsgn | same row | 0.00 |
| `maira_tc` | replica pair, xrg and xrd | R G G R, beside the main pairs | 0.00 |
| `maira_tc` | main pair xsgp against replica xrg | same row | 19.68 |
| `maira_cmfb` | error amplifier pair xea, xeb | X A B B A X | 0.00 |
| `maira_cmfb` | trim sources xtp, xtn | X A B B A X | 0.00 |
| `maira_cmfb` | sense pair xrsp, xrsn | interdigitated strips | 0.68 |
| `maira_cmfb` | trim degeneration xrtp, xrtn | side by side between dummies | 0.68 |
| `maira_cmfb` | bleeds xblp, xbln | X blp bln X | 13.48 |
| `maira_cmfb` | tails xeta, xetb | X eta etb X | 13.48 |
| `maira_cmfb` | loads xela, xelb | side by side in the PMOS row | 5.48 |
| `maira_bias` | reference diode xnd and copy xnp | X xnd xnp X | 13.48 |
| `maira_bias` | PMOS diode xpd and copy xpq | X xpd xpq X | 6.00 |
| `maira_bias` | `vsteer` string, upper and lower arms | contiguous strips | 7.48 |
| `maira_bias` | `vgc` network, `vc` and `vdd` arms | contiguous strips | 5.78 |
| `maira_bias` | `vgc` network, `vc` and `vss` arms | contiguous strips | 5.78 |
| `maira_ref` | pnp xbq1 against xbq2 to xbq9 | 3 by 3, xbq1 in the middle | 0.00 |
| `maira_ref` | source xbp3 against xbp1 and xbp2 together | X xbla xbp1 xbp3 xbp2 xblb X | 0.00 |
| `maira_ref` | sources xbp1, xbp2 | same row, mirrored about xbp3 | 18.36 |
| `maira_ref` | amplifier loads xbla, xblb | same row, mirrored about xbp3 | 36.72 |
| `maira_ref` | amplifier input pair xbia, xbib | X A B X | 5.48 |
| `maira_ref` | R2 strings xba, xbb | interleaved strips | 0.68 |
| `maira_ref` | R1 against R2 | contiguous strips | 7.48 |
| `maira_ref` | R3 against R2 | contiguous strips | 9.52 |

The four main steering devices share one centroid, and the replica pair lies beside them with the same unit and finger pitch. The bleeds, tails and loads of `maira_cmfb` are matched side by side in the same orientation. In `maira_ref` the three sources share one centroid, which holds the copy into R3 to the two sides, while the amplifier loads and input pair are matched side by side only, and their offset reaches `vmid` five times larger (R3/R1). The two `maira_ti` instances are matched at the top level by mirror placement, which is not drawn yet.

## 9 Dummies and ties

Dummies are drawn at the ends of every matched row and are tied off completely, so that LVS drops them as shorted devices. Dummy resistor strips are tied to `vss` at both heads. Each follower body of `maira_tc` is tied to its own source, so every follower half has an n-well island of its own, 2.6 um from the next because the buried layer that ntap1 draws must keep 2.2 um (NBL.d) from a well of another net. All other PMOS sit in n-wells tied to `vdd` by ntap1 rails.

## 10 Pins

Every port is labelled on metal in the top cell of its block at the position listed below (cell coordinates in um).

| Block | Pin | Layer | Label at |
|---|---|---|---|
| `maira_tc` | vss | Metal1 | (-1.5, 0.39) |
| `maira_tc` | vdd | Metal1 | (2.0, 51.3) |
| `maira_tc` | vbn | Metal2 | (-1.8, 38.25) |
| `maira_tc` | vbp | Metal2 | (-1.8, 55.5) |
| `maira_tc` | vgc, vsteer | Metal2 | (111.4, 39.85), (111.4, 40.45) |
| `maira_tc` | ap, an | Metal2 | (111.4, 33.6), (111.4, 34.2) |
| `maira_tc` | inp, inn | Metal2 | (16.2, 76.35), (77.8, 76.95) |
| `maira_ti` | vss, vdd | Metal1 | left end of the bottom rail, ntap rail |
| `maira_ti` | in, hold, vbq, pdn | Metal2 | left edge |
| `maira_ti` | out, fb | Metal2 | bottom, Rf heads |
| `maira_cmfb` | vss, vdd | Metal1 | left end of the bottom rail, ntap rail |
| `maira_cmfb` | vbn, vmid | Metal2 | left edge |
| `maira_cmfb` | ap, an | Metal2 | right edge |
| `maira_cmfb` | outp, outn | Metal2 | bottom rail side, sense pair ends |
| `maira_bias` | vss, vdd | Metal1 | bottom rail, ntap rail |
| `maira_bias` | pd, pdn, iref, vgc, vc | Metal2 | left edge |
| `maira_bias` | vbp, vbq, vbn | Metal2 | gate channel tracks |
| `maira_bias` | vsteer | Metal2 | right edge |
| `maira_bias` | hold | Metal3 | NMOS row, at the last hold inverter |
| `maira_dac` | vss, vdd | Metal1 | ptap rail, ntap rail |
| `maira_dac` | en, s0 to s15, vctrl, vc, pd | Metal3 | top edge |
| `maira_ref` | vss, vdd | Metal1 | (30.0, 20.09), (30.0, 34.8) |
| `maira_ref` | vbn, pdn, vbp | Metal2 | (87.7, 24.2), (87.7, 27.2), (87.7, 37.8) |
| `maira_ref` | vmid | Metal2 | (23.1, 26.6), channel track beside the pnp array |

## 11 Verification

`signoff run signoff/BLOCK.toml` runs the kit's DRC deck (main and extra rules), LVS against `spice/BLOCK.spice`, the capacitance extraction and one row on the extracted block at the four corners of `maira.limits.toml`. The main configuration `signoff/maira.toml` simulates the extraction of all six drawn blocks. The results of the last runs are given below.

| Block | drc | lvs | Wiring (fF) | Row | Planted fault, caught by |
|---|---|---|---|---|---|
| `maira_tc` | no marker | 27 devices, 10 ports | 509 | `core_share` at least 0.85: 0.909 (fs_hot_low) to 0.924 (tt) | `follower_wells_merged`, lvs |
| `maira_ti` | no marker | 13 devices, 8 ports | 177 | `ti_bandwidth` at least 120 kHz: 149 kHz (ss_cold) to 361 kHz (ff_hot) | `cf_island_in_plate`, lvs |
| `maira_cmfb` | no marker | 17 devices, 8 ports | 368 | `cmfb_balance` within 30 mV: -2.3 mV (ff_hot) to +1.5 mV (ss_cold) | `cc_plate_on_eo`, lvs |
| `maira_bias` | no marker | 80 devices, 12 ports | 796 | `bias_cell_vgc_slope` 0.69 to 0.71: 0.70005 (tt, ss_cold) to 0.70006 (ff_hot, fs_hot_low); `bias_cell_vsteer` 0.49 to 0.51: 0.49979 (fs_hot_low) to 0.49982 (tt, ss_cold) | `vgc_jumper_on_vc`, lvs |
| `maira_dac` | no marker | 274 devices, 22 ports | 269 | `dac_cell_gate` at most 20 kohm: 1.17 kohm (ff_hot) to 11.40 kohm (ss_cold) | `tap_pmos_vc_open`, lvs |
| `maira_ref` | no marker | 50 devices, 6 ports | 449 | `ref_cell_vmid` 0.57 V to 0.63 V: 0.5937 V (ss_cold) to 0.6087 V (ff_hot) | `r3_unit_shorted`, row `ref_cell_vmid` |

The testbench `benches/tc_core.sp` holds `ap` and `an` 0.45 V below `vdd` and biases the core from 1 uA diodes, so IB1 carries 5 uA rather than the 5.5 uA of the chip, which gives the lower share. `benches/ti_cell.sp` ties `fb` to `in`, loads `out` with 2 pF and feeds `in` an AC current through 1 Mohm, near the load of the steering drains at middle gain. `benches/cmfb_cell.sp` holds `ap` and `an` 0.45 V below `vdd` and `vmid` at 0.6 V, drives both outputs together, and finds the output common mode at which trim and bleed cancel.

`benches/bias_cell.sp` feeds `maira_bias` 1 uA and takes the slope of `vgc` against `vc` between 0.25 and 0.75 `vdd` and the level of `vsteer`, `benches/dac.sp` measures the pin gate of `maira_dac` at mid-rail, among its other figures, and `benches/ref_cell.sp` feeds `maira_ref` from two diodes of the sizes of those in `maira_bias`, 1 uA into the NMOS one, and reads `vmid` from an operating point.

The planted faults draw one n-well over the four follower islands of `maira_tc` (which shorts `xp` to `xn` through their ties), put the Metal5 island of `out` inside Cf's bottom plate in `maira_ti` (which shorts `out` to `fb`), land the stack to Cc's plate on the `eo` head of Rz in `maira_cmfb`, land the `vgc` jumper of `maira_bias` on the `vc` head of the array (which shorts `vc` to `vgc`), leave out the via from the tap 13 PMOS of `maira_dac` to its `vc` bus, and short one strip of R3 in `maira_ref` with a Metal1 jumper, which LVS passes and row `ref_cell_vmid` catches at 0.476 V to 0.488 V.

LVS merges series resistors and does not compare their lengths, so a run of strips with one strip too many or too few in `maira_bias`, `maira_dac` or `maira_ref` would pass it. The slope row holds the `vgc` network's ratio and the `vsteer` row the string's (a strip too many or too few moves `vsteer` by about 0.024 `vdd`, against the row's window of 0.01 `vdd` either side). In `maira_dac` the code rows of the main configuration hold the taps, and in `maira_ref` the `vmid` row holds R3/R1 and R2/R1 (one R3 strip moves `vmid` by about 0.12 V).

The kit's rppd model carries the body capacitance of R, 10.8 fF to `vss` at tt for w=1u l=76u (an ac run of the device alone), so the follower sources see it in simulation. Magic also puts the rppd body on a node of its own, which touches no terminal. The n-well to substrate capacitance of the follower islands is not extracted, because the extraction takes wiring capacitance only, and the islands' wells hang on `xp` and `xn`.
