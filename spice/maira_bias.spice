* ============================================================================
* maira_bias.spice      bias mirrors, control network and power-up hold
* ============================================================================
* Sizes note the operating point at tt, 1.2 V, 27 C and ctrl 0.75.
.subckt maira_bias vdd vss iref vc vbp vbn vbq vsteer vgc hold pd pdn

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* pd high cuts the reference diode from the pin and every rhigh string at its
* supply end, and sends each bias line to the rail that turns its devices
* off. Leakages are at ff_hot (1.32 V, 85 C) with the full supply across the
* device, resistances at ss_cold.
xipn  pdn  pd   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ minimum, longer NMOS leak more
xipp  pdn  pd   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.3u  $ 0.38 nA off in power-down, drives the TI output switches
xrsn  iref pdn  ir   vss  sg13_lv_nmos w=0.5u  l=0.13u $ reference gate, 1.9 mV (ff_hot) to 7.9 mV (ss_cold) at 1 uA
xrsp  iref pd   ir   vdd  sg13_lv_pmos w=1u    l=0.13u $ with xrsn, the diode sits at 0.22 V to 0.31 V
xrpin iref pd   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u $ takes a reference left running to vss, 0.53 nA off
xpbn  vbn  pd   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ vbn to vss, 0.53 nA off beside the 1 uA diode
xpbq  vbq  pd   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ vbq to vss, 0.53 nA off beside 0.47 uA
xpbp  vbp  pdn  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ vbp to vdd, 0.26 nA off
xphc  hc   pd   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ empties hc, 0.53 nA off against the 5 nA charge

* ----------------------------------------------------------------------------
* Reference mirrors
* ----------------------------------------------------------------------------
xnd   ir   vbn  vss  vss  sg13_lv_nmos w=6u  l=12u     $ 1 uA, gm/ID 15, long for matching
xnp   vbp  vbn  vss  vss  sg13_lv_nmos w=6u  l=12u     $ copy of the diode, feeds the vbp diode
xpd   vbp  vbp  vdd  vdd  sg13_lv_pmos w=2u  l=4u      $ 1.1 uA, gm/ID 8
xpq   vbq  vbp  vdd  vdd  sg13_lv_pmos w=1u  l=5u      $ 0.47 uA, longer for the narrow-width gain
xnq   vbq  vbq  vss  vss  sg13_lv_nmos w=1u  l=2u      $ gm/ID 18, one finger of the TI NMOS

* The diode closes through a filter so that bench noise on iref stays out of
* every NMOS current source.
xrfl  ir   vbn  vss  rppd w=0.5u l=38u              $ 20 kohm
xcfl  vbn  vss  cap_cmim w=10u l=10u                $ 0.15 pF, 1.7 MHz with the vbn gates at tt

* ----------------------------------------------------------------------------
* vsteer string
* ----------------------------------------------------------------------------
* Both rhigh networks are built from one unit of 84.5 um (0.274 Mohm at tt),
* so that their ratios hold over process and temperature. The string is 20
* units, 5.5 Mohm and 0.22 uA at 1.2 V, with smid at its middle (0.5 vdd).
* vsteer hangs from smid through one unit that carries no current, so it
* sits at 0.5 vdd too, behind its own filter. The 30 um2 steering devices of
* maira_tc have a low threshold, so their sources ride high, and vsteer and
* vgc sit low enough that the replica and the main cascode keep their drain
* room at fs_hot_low. In power-down the string hangs from vss, so vsteer
* goes to vss.
xss   st   pd   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u $ 2.6 kohm at ss_cold, 0.05% of the string, 4.3 nA off
xs1   st    s1    vss  rhigh w=0.5u l=84.5u $ ten units, 2.74 Mohm from vdd
xs2   s1    s2    vss  rhigh w=0.5u l=84.5u $ as xs1
xs3   s2    s3    vss  rhigh w=0.5u l=84.5u $ as xs1
xs4   s3    s4    vss  rhigh w=0.5u l=84.5u $ as xs1
xs5   s4    s5    vss  rhigh w=0.5u l=84.5u $ as xs1
xs6   s5    s6    vss  rhigh w=0.5u l=84.5u $ as xs1
xs7   s6    s7    vss  rhigh w=0.5u l=84.5u $ as xs1
xs8   s7    s8    vss  rhigh w=0.5u l=84.5u $ as xs1
xs9   s8    s9    vss  rhigh w=0.5u l=84.5u $ as xs1
xs10  s9    smid  vss  rhigh w=0.5u l=84.5u $ as xs1
xs11  smid  s11   vss  rhigh w=0.5u l=84.5u $ ten units to vss
xs12  s11   s12   vss  rhigh w=0.5u l=84.5u $ as xs11
xs13  s12   s13   vss  rhigh w=0.5u l=84.5u $ as xs11
xs14  s13   s14   vss  rhigh w=0.5u l=84.5u $ as xs11
xs15  s14   s15   vss  rhigh w=0.5u l=84.5u $ as xs11
xs16  s15   s16   vss  rhigh w=0.5u l=84.5u $ as xs11
xs17  s16   s17   vss  rhigh w=0.5u l=84.5u $ as xs11
xs18  s17   s18   vss  rhigh w=0.5u l=84.5u $ as xs11
xs19  s18   s19   vss  rhigh w=0.5u l=84.5u $ as xs11
xs20  s19   vss   vss  rhigh w=0.5u l=84.5u $ as xs11
xs21  smid  vsteer vss rhigh w=0.5u l=84.5u $ one unit, no current, keeps the vsteer filter off the string

* ----------------------------------------------------------------------------
* vgc network
* ----------------------------------------------------------------------------
* vgc = 0.15 vdd + 0.7 vc from 3, 14 and 14 units, so the steering input
* vgc - vsteer is 0.7 (vc - 0.5 vdd). The input vc, which maira_dac drives
* from the vctrl pin or a string tap, sees 2.74 Mohm to 0.5 vdd at tt. In
* power-down the network hangs from vss, so vgc goes to vss and turns the
* steering pairs off; maira_dac then leaves vc open.
xg1   vc    g1    vss  rhigh w=0.5u l=84.5u $ three units, 0.82 Mohm from vc
xg2   g1    g2    vss  rhigh w=0.5u l=84.5u $ as xg1
xg3   g2    vgc   vss  rhigh w=0.5u l=84.5u $ as xg1

xgst  gt   pd   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u $ as xss, 0.07% of 3.8 Mohm
xg4   gt    g4    vss  rhigh w=0.5u l=84.5u $ fourteen units, 3.8 Mohm from vdd
xg5   g4    g5    vss  rhigh w=0.5u l=84.5u $ as xg4
xg6   g5    g6    vss  rhigh w=0.5u l=84.5u $ as xg4
xg7   g6    g7    vss  rhigh w=0.5u l=84.5u $ as xg4
xg8   g7    g8    vss  rhigh w=0.5u l=84.5u $ as xg4
xg9   g8    g9    vss  rhigh w=0.5u l=84.5u $ as xg4
xg10  g9    g10   vss  rhigh w=0.5u l=84.5u $ as xg4
xg11  g10   g11   vss  rhigh w=0.5u l=84.5u $ as xg4
xg12  g11   g12   vss  rhigh w=0.5u l=84.5u $ as xg4
xg13  g12   g13   vss  rhigh w=0.5u l=84.5u $ as xg4
xg14  g13   g14   vss  rhigh w=0.5u l=84.5u $ as xg4
xg15  g14   g15   vss  rhigh w=0.5u l=84.5u $ as xg4
xg16  g15   g16   vss  rhigh w=0.5u l=84.5u $ as xg4
xg17  g16   vgc   vss  rhigh w=0.5u l=84.5u $ as xg4
xg18  vgc   g18   vss  rhigh w=0.5u l=84.5u $ fourteen units, 3.8 Mohm to vss
xg19  g18   g19   vss  rhigh w=0.5u l=84.5u $ as xg18
xg20  g19   g20   vss  rhigh w=0.5u l=84.5u $ as xg18
xg21  g20   g21   vss  rhigh w=0.5u l=84.5u $ as xg18
xg22  g21   g22   vss  rhigh w=0.5u l=84.5u $ as xg18
xg23  g22   g23   vss  rhigh w=0.5u l=84.5u $ as xg18
xg24  g23   g24   vss  rhigh w=0.5u l=84.5u $ as xg18
xg25  g24   g25   vss  rhigh w=0.5u l=84.5u $ as xg18
xg26  g25   g26   vss  rhigh w=0.5u l=84.5u $ as xg18
xg27  g26   g27   vss  rhigh w=0.5u l=84.5u $ as xg18
xg28  g27   g28   vss  rhigh w=0.5u l=84.5u $ as xg18
xg29  g28   g29   vss  rhigh w=0.5u l=84.5u $ as xg18
xg30  g29   g30   vss  rhigh w=0.5u l=84.5u $ as xg18
xg31  g30   vss   vss  rhigh w=0.5u l=84.5u $ as xg18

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

.ends maira_bias
