* ============================================================================
* maira_bias.spice      bias mirrors, control network and power-up hold
* ============================================================================
* Sizes note the operating point at tt, 1.2 V, 27 C and ctrl 0.75.
.subckt maira_bias vdd vss iref vc vbp vbn vbq vmid vsteer vgc hold

* ----------------------------------------------------------------------------
* Reference mirrors
* ----------------------------------------------------------------------------
xnd   iref vbn  vss  vss  sg13_lv_nmos w=6u  l=12u     $ 1 uA, gm/ID 15, long for matching
xnp   vbp  vbn  vss  vss  sg13_lv_nmos w=6u  l=12u     $ copy of the diode, feeds the vbp diode
xpd   vbp  vbp  vdd  vdd  sg13_lv_pmos w=2u  l=4u      $ 1.1 uA, gm/ID 8
xpq   vbq  vbp  vdd  vdd  sg13_lv_pmos w=1u  l=5u      $ 0.47 uA, longer for the narrow-width gain
xnq   vbq  vbq  vss  vss  sg13_lv_nmos w=1u  l=2u      $ gm/ID 18, one finger of the TI NMOS

* The diode closes through a filter so that bench noise on iref stays out of
* every NMOS current source.
xrfl  iref vbn  vss  rppd w=0.5u l=38u              $ 20 kohm
xcfl  vbn  vss  cap_cmim w=10u l=10u                $ 0.15 pF, 1.7 MHz with the vbn gates at tt

* ----------------------------------------------------------------------------
* vsteer and vmid string
* ----------------------------------------------------------------------------
* 5 Mohm in all, 0.24 uA at 1.2 V. vsteer sits at 0.55 vdd.
xs1   vdd  s1   vss  rhigh w=0.5u l=254u            $ 0.75 Mohm
xs2   s1   s2   vss  rhigh w=0.5u l=254u            $ as xs1
xs3   s2   vsteer vss rhigh w=0.5u l=254u           $ as xs1
xs4   vsteer vmid vss rhigh w=0.5u l=84.4u          $ 0.25 Mohm
xs5   vmid s5   vss  rhigh w=0.5u l=423u            $ 1.25 Mohm
xs6   s5   vss  vss  rhigh w=0.5u l=423u            $ as xs5

* ----------------------------------------------------------------------------
* vgc network
* ----------------------------------------------------------------------------
* vgc = 0.2 vdd + 0.7 vc from 1, 3.5 and 7 Mohm. The input vc, which
* maira_dac drives from the vctrl pin or a string tap, sees 3.65 Mohm to
* 0.67 vdd at tt.
xg1   vc   g1   vss  rhigh w=0.5u l=169u            $ 0.5 Mohm units
xg2   g1   vgc  vss  rhigh w=0.5u l=169u            $ as xg1
xg3   vdd  g3   vss  rhigh w=0.5u l=169u            $ seven units, 3.5 Mohm from vdd
xg4   g3   g4   vss  rhigh w=0.5u l=169u            $ as xg3
xg5   g4   g5   vss  rhigh w=0.5u l=169u            $ as xg3
xg6   g5   g6   vss  rhigh w=0.5u l=169u            $ as xg3
xg7   g6   g7   vss  rhigh w=0.5u l=169u            $ as xg3
xg8   g7   g8   vss  rhigh w=0.5u l=169u            $ as xg3
xg9   g8   vgc  vss  rhigh w=0.5u l=169u            $ as xg3
xg10  vgc  g10  vss  rhigh w=0.5u l=169u            $ fourteen units, 7 Mohm to vss
xg11  g10  g11  vss  rhigh w=0.5u l=169u            $ as xg10
xg12  g11  g12  vss  rhigh w=0.5u l=169u            $ as xg10
xg13  g12  g13  vss  rhigh w=0.5u l=169u            $ as xg10
xg14  g13  g14  vss  rhigh w=0.5u l=169u            $ as xg10
xg15  g14  g15  vss  rhigh w=0.5u l=169u            $ as xg10
xg16  g15  g16  vss  rhigh w=0.5u l=169u            $ as xg10
xg17  g16  g17  vss  rhigh w=0.5u l=169u            $ as xg10
xg18  g17  g18  vss  rhigh w=0.5u l=169u            $ as xg10
xg19  g18  g19  vss  rhigh w=0.5u l=169u            $ as xg10
xg20  g19  g20  vss  rhigh w=0.5u l=169u            $ as xg10
xg21  g20  g21  vss  rhigh w=0.5u l=169u            $ as xg10
xg22  g21  g22  vss  rhigh w=0.5u l=169u            $ as xg10
xg23  g22  vss  vss  rhigh w=0.5u l=169u            $ as xg10

* ----------------------------------------------------------------------------
* Steering gate filters
* ----------------------------------------------------------------------------
* About 1 us on vgc, so that a control step reaches the main and replica
* pairs slower than the replica diode can follow. The same capacitor on
* vsteer keeps both gates equally quiet.
xcg   vgc    vss  cap_cmim w=36u l=36u              $ 1.9 pF, 0.7 Mohm source
xcs   vsteer vss  cap_cmim w=36u l=36u              $ as xcg

* ----------------------------------------------------------------------------
* Power-up hold
* ----------------------------------------------------------------------------
* A 5 nA copy of the vbp branch charges hc, so the delay starts only once
* the mirrors conduct. hold falls when hc crosses the first inverter. Its
* NMOS is of minimum area, because a 0.6 um2 gate on hc tunnels as much
* current as the charging copy at ff_hot once hc is high.
xph   hc   vbp  vdd  vdd  sg13_lv_pmos w=0.15u l=60u $ about 5 nA
xch   hc   vss  cap_cmim w=32u l=32u                $ 1.5 pF, about 100 us
xi1p  h1   hc   vdd  vdd  sg13_lv_pmos w=0.15u l=4u $ long, limits crossover to 0.7 uA
xi1n  h1   hc   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ 0.02 um2 gate, 30 pA tunnelling at ff_hot
xi2p  h2   h1   vdd  vdd  sg13_lv_pmos w=0.3u l=1u $ small buffer, sharpens the slow edge of h1
xi2n  h2   h1   vss  vss  sg13_lv_nmos w=0.3u l=1u $ with xi2p
xi3p  hold h2   vdd  vdd  sg13_lv_pmos w=0.3u l=1u $ drives the two hold switch gates
xi3n  hold h2   vss  vss  sg13_lv_nmos w=0.3u l=1u $ with xi3p

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xchb  hc   vss  cparasitic c=200f                   $ hold cap bottom plate
xcgb  vgc  vss  cparasitic c=250f                   $ filter bottom plates
xcsb  vsteer vss cparasitic c=250f                  $ as xcgb
.ends maira_bias
