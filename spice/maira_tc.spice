* ============================================================================
* maira_tc.spice        follower transconductor with current steering
* ============================================================================
* Sizes note the operating point at tt, 1.2 V, 27 C and ctrl 0.75.
.subckt maira_tc vdd vss inp inn vgc vsteer vbp vbn ap an

* ----------------------------------------------------------------------------
* Super source followers
* ----------------------------------------------------------------------------
* The follower bulk is tied to its source. With the well at vdd the body
* effect lifts X past the IB1 headroom at ss_cold.
xfp   yp   inp  xp   xp   sg13_lv_pmos w=32u l=2u      $ 1 uA, gm/ID 25, 64 um2 for input offset
xfn   yn   inn  xn   xn   sg13_lv_pmos w=32u l=2u
xib1p xp   vbp  vdd  vdd  sg13_lv_pmos w=8u  l=4u ng=4 $ IB1 4 uA, gm/ID 8, fingers of the vbp diode
xib1n xn   vbp  vdd  vdd  sg13_lv_pmos w=8u  l=4u ng=4
xib2p yp   vbn  vss  vss  sg13_lv_nmos w=6u  l=12u     $ IB2 1 uA, gm/ID 15, copy of the vbn diode
xib2n yn   vbn  vss  vss  sg13_lv_nmos w=6u  l=12u
xshp  xp   yp   vss  vss  sg13_lv_nmos w=8u  l=16u     $ I0 3 uA, gm/ID 10, 128 um2 for 0.5% match
xshn  xn   yn   vss  vss  sg13_lv_nmos w=8u  l=16u

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
xr    xp   xn   vss  rppd w=1u l=76u                   $ R 20 kohm

* ----------------------------------------------------------------------------
* Mirrors K and steering pairs
* ----------------------------------------------------------------------------
xmkp  sp   yp   vss  vss  sg13_lv_nmos w=8u  l=16u     $ K = 1, 0.54 V VDS against 0.15 V needed
xmkn  sn   yn   vss  vss  sg13_lv_nmos w=8u  l=16u
xsgp  ap   vgc    sp vss  sg13_lv_nmos w=15u l=0.5u ng=3 $ gm/ID 28, low Vgs for the TI headroom
xsdp  vdd  vsteer sp vss  sg13_lv_nmos w=15u l=0.5u ng=3
xsgn  an   vgc    sn vss  sg13_lv_nmos w=15u l=0.5u ng=3
xsdn  vdd  vsteer sn vss  sg13_lv_nmos w=15u l=0.5u ng=3

* ----------------------------------------------------------------------------
* Replica steering pair and DC return
* ----------------------------------------------------------------------------
* The replica carries the full K I0, so that the diode node follows a
* control step as fast as the main pairs. At a third of the current the
* copies lagged by 0.5 us and the outputs jumped by 0.5 V.
xrt   sr   vbn  vss  vss  sg13_lv_nmos w=18u l=12u ng=3 $ 3 uA, three fingers of the vbn diode
xrg   pd   vgc    sr vss  sg13_lv_nmos w=15u l=0.5u ng=3 $ equal to the main pair
xrd   vdd  vsteer sr vss  sg13_lv_nmos w=15u l=0.5u ng=3
xpd   pd   pd   vdd  vdd  sg13_lv_pmos w=24u l=4u ng=3  $ gm/ID 14, 96 um2 for offset
xpcp  ap   pd   vdd  vdd  sg13_lv_pmos w=24u l=4u ng=3  $ copy 1x, VSD 0.46 V, 0.35 V at ff_hot
xpcn  an   pd   vdd  vdd  sg13_lv_pmos w=24u l=4u ng=3

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xcxp  xp   vss  cparasitic c=20f
xcxn  xn   vss  cparasitic c=20f
xcyp  yp   vss  cparasitic c=10f
xcyn  yn   vss  cparasitic c=10f
.ends maira_tc
