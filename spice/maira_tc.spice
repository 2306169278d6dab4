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
xfpa  yp   inp  xp   xp   sg13_lv_pmos w=32u l=2u      $ 2 uA, gm/ID 25, 128 um2 for flicker noise, two halves
xfpb  yp   inp  xp   xp   sg13_lv_pmos w=32u l=2u      $ as xfpa
xfna  yn   inn  xn   xn   sg13_lv_pmos w=32u l=2u      $ as xfpa
xfnb  yn   inn  xn   xn   sg13_lv_pmos w=32u l=2u      $ as xfpa
xib1p xp   vbp  vdd  vdd  sg13_lv_pmos w=10u l=4u ng=5 $ IB1 5.5 uA, gm/ID 8, fingers of the vbp diode
xib1n xn   vbp  vdd  vdd  sg13_lv_pmos w=10u l=4u ng=5 $ as xib1p
xib2p yp   vbn  vss  vss  sg13_lv_nmos w=12u l=12u ng=2 $ IB2 2 uA, gm/ID 15, fingers of the vbn diode
xib2n yn   vbn  vss  vss  sg13_lv_nmos w=12u l=12u ng=2 $ as xib2p
xshpa xp   yp   vss  vss  sg13_lv_nmos w=4u  l=16u     $ I0 3.4 uA, gm/ID 9, 128 um2 for 0.5% match, two halves
xshpb xp   yp   vss  vss  sg13_lv_nmos w=4u  l=16u     $ as xshpa
xshna xn   yn   vss  vss  sg13_lv_nmos w=4u  l=16u     $ as xshpa
xshnb xn   yn   vss  vss  sg13_lv_nmos w=4u  l=16u     $ as xshpa

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
xr    xp   xn   vss  rppd w=1u l=76u                   $ R 20 kohm

* ----------------------------------------------------------------------------
* Mirrors K and steering pairs
* ----------------------------------------------------------------------------
xmkpa sp   yp   vss  vss  sg13_lv_nmos w=4u  l=16u     $ K = 1, 0.57 V VDS against 0.20 V VDSAT, two halves
xmkpb sp   yp   vss  vss  sg13_lv_nmos w=4u  l=16u     $ as xmkpa
xmkna sn   yn   vss  vss  sg13_lv_nmos w=4u  l=16u     $ as xmkpa
xmknb sn   yn   vss  vss  sg13_lv_nmos w=4u  l=16u     $ as xmkpa
* A threshold step between the two devices of one pair shifts its steering
* law, and K I0 Rf turns each mV of it into about 31 mV of differential
* output at ctrl 0.5, so each device is 30 um2 and the four are drawn
* interleaved about one centroid.
xsgp  ap   vgc    sp vss  sg13_lv_nmos w=30u l=1u ng=4 $ gm/ID 28, 30 um2 for the offset at ctrl 0.5
xsdp  vdd  vsteer sp vss  sg13_lv_nmos w=30u l=1u ng=4 $ as xsgp
xsgn  an   vgc    sn vss  sg13_lv_nmos w=30u l=1u ng=4 $ as xsgp
xsdn  vdd  vsteer sn vss  sg13_lv_nmos w=30u l=1u ng=4 $ as xsgp

* ----------------------------------------------------------------------------
* Replica steering pair and DC return
* ----------------------------------------------------------------------------
* The replica carries the full K I0, so that the diode node follows a
* control step as fast as the main pairs. At a third of the current the
* copies lagged by 0.5 us and the outputs jumped by 0.5 V.
xrt   sr   vbn  vss  vss  sg13_lv_nmos w=18u l=12u ng=3 $ 3 uA, three fingers of the vbn diode
xrg   pd   vgc    sr vss  sg13_lv_nmos w=30u l=1u ng=4 $ equal to the main pair
xrd   vdd  vsteer sr vss  sg13_lv_nmos w=30u l=1u ng=4 $ as xrg
xpd   pd   pd   vdd  vdd  sg13_lv_pmos w=48u l=2u ng=6  $ Vsg 0.35 V at fs_hot_low, xrg keeps 0.186 V against 0.132 V VDSAT
xpcp  ap   pd   vdd  vdd  sg13_lv_pmos w=48u l=2u ng=6  $ copy 1x, 96 um2 so that pd follows a control step
xpcn  an   pd   vdd  vdd  sg13_lv_pmos w=48u l=2u ng=6  $ as xpcp
.ends maira_tc
