* ============================================================================
* maira_cmfb.spice      output common-mode loop
* ============================================================================
* Sizes note the operating point at tt, 1.2 V, 27 C and ctrl 0.75.
.subckt maira_cmfb vdd vss outp outn vmid vbn ap an

* ----------------------------------------------------------------------------
* Sense pair
* ----------------------------------------------------------------------------
xrsp  outp sc   vss  rhigh w=0.5u l=338u               $ 1 Mohm each, far above the TI output
xrsn  outn sc   vss  rhigh w=0.5u l=338u               $ as xrsp

* ----------------------------------------------------------------------------
* Degenerated error amplifier
* ----------------------------------------------------------------------------
xea   eo   sc   ea   vss  sg13_lv_nmos w=1.5u l=1u      $ 0.7 uA, gm/ID 22, Vgs high enough for drain room
xeb   ed   vmid eb   vss  sg13_lv_nmos w=1.5u l=1u      $ as xea
xeta  ea   vbn  vss  vss  sg13_lv_nmos w=4.5u l=12u    $ gm/ID 15, 0.30 V VDS at tt
xetb  eb   vbn  vss  vss  sg13_lv_nmos w=4.5u l=12u    $ as xeta
xrde  ea   eb   vss  rhigh w=0.5u l=575u               $ 1.7 Mohm, gm_e near 1.1 uS
xela  ed   ed   vdd  vdd  sg13_lv_pmos w=1.5u l=4u     $ gm/ID 9
xelb  eo   ed   vdd  vdd  sg13_lv_pmos w=1.5u l=4u     $ as xela

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Rz Cc equals Rf Cf, and both pairs are rhigh and cap_cmim, so the zero
* tracks the TI pole over the corners.
xrz   eo   ez   vss  rhigh w=0.5u l=88u                $ Rz 260 kohm
xcc   vdd  ez   cap_cmim w=41u l=41u                   $ Cc 2.5 pF

* ----------------------------------------------------------------------------
* Trim sources and bleeds
* ----------------------------------------------------------------------------
xtp   ap   eo   tsp  vdd  sg13_lv_pmos w=6u  l=4u      $ 1.3 uA, gm/ID 12, about 3 uA at full drive
xtn   an   eo   tsn  vdd  sg13_lv_pmos w=6u  l=4u      $ as xtp
xrtp  vdd  tsp  vss  rhigh w=0.5u l=17u                $ 50 kohm, gm_trim near 9 uS
xrtn  vdd  tsn  vss  rhigh w=0.5u l=17u                $ as xrtp
xblp  ap   vbn  vss  vss  sg13_lv_nmos w=6u  l=12u     $ 1.1 uA, copy of the vbn diode
xbln  an   vbn  vss  vss  sg13_lv_nmos w=6u  l=12u     $ as xblp
.ends maira_cmfb
