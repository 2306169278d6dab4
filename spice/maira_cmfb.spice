* ============================================================================
* maira_cmfb.spice      output common-mode loop
* ============================================================================
.subckt maira_cmfb vdd vss outp outn vmid vbn ap an

* ----------------------------------------------------------------------------
* Sense pair
* ----------------------------------------------------------------------------
xrsp  outp sc   vss  rhigh w=0.5u l=338u            $ 1 Mohm each, far above the TI output impedance
xrsn  outn sc   vss  rhigh w=0.5u l=338u

* ----------------------------------------------------------------------------
* Degenerated error amplifier
* ----------------------------------------------------------------------------
xea   eo   sc   ea   vss  sg13_lv_nmos w=8u  l=1u   $ weak inversion, Vgs low for tail headroom
xeb   ed   vmid eb   vss  sg13_lv_nmos w=8u  l=1u
xeta  ea   vbn  vss  vss  sg13_lv_nmos w=4.5u l=12u $ 0.75 uA each
xetb  eb   vbn  vss  vss  sg13_lv_nmos w=4.5u l=12u
xrde  ea   eb   vss  rhigh w=0.5u l=338u            $ 1 Mohm, gm_e near 1 uS
xela  ed   ed   vdd  vdd  sg13_lv_pmos w=1.5u l=4u
xelb  eo   ed   vdd  vdd  sg13_lv_pmos w=1.5u l=4u

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Rz Cc equals Rf Cf, and both pairs are rhigh and cap_cmim, so the zero
* tracks the TI pole over the corners.
xrz   eo   ez   vss  rhigh w=0.5u l=88u             $ 260 kohm
xcc   vdd  ez   cap_cmim w=41u l=41u                $ 2.5 pF

* ----------------------------------------------------------------------------
* Trim sources and bleeds
* ----------------------------------------------------------------------------
xtp   ap   eo   tsp  vdd  sg13_lv_pmos w=6u  l=4u   $ 1.3 uA nominal, range to 3 uA
xtn   an   eo   tsn  vdd  sg13_lv_pmos w=6u  l=4u
xrtp  vdd  tsp  vss  rhigh w=0.5u l=34u             $ 100 kohm degeneration
xrtn  vdd  tsn  vss  rhigh w=0.5u l=34u
xblp  ap   vbn  vss  vss  sg13_lv_nmos w=6u  l=12u  $ 1 uA bleed, 72 um2 for offset
xbln  an   vbn  vss  vss  sg13_lv_nmos w=6u  l=12u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xcsc  sc   vss  cparasitic c=10f
xccb  ez   vss  cparasitic c=100f                   $ Cc bottom plate
.ends maira_cmfb
