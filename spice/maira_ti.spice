* ============================================================================
* maira_ti.spice        class-AB transresistance amplifier
* ============================================================================
.subckt maira_ti vdd vss in fb out vbq hold

* ----------------------------------------------------------------------------
* Class-AB inverter
* ----------------------------------------------------------------------------
xmp   out  in   vdd  vdd  sg13_lv_pmos w=4u  l=1u   $ Vsg 0.38 V at ff_hot, 0.52 V at ss_cold, 2.5 uA
xmn   out  gq   vss  vss  sg13_lv_nmos w=5u  l=2u ng=5 $ five fingers of the vbq diode, 2.5 uA
xcb   in   gq   cap_cmim w=18u l=18u                $ Cbat 0.49 pF, 0.9 of the swing reaches gq

* ----------------------------------------------------------------------------
* Biased pseudo-resistor
* ----------------------------------------------------------------------------
* A 1/270 copy of the PMOS feeds a diode whose Vgs biases a narrow NMOS in
* weak inversion. Its resistance is UT/I times the W/L ratio, about 1 Gohm,
* so the gate settles in about a millisecond at every corner.
xmb   pb   in   vdd  vdd  sg13_lv_pmos w=0.15u l=10u $ about 10 nA
xmr   pb   pb   vbq  vss  sg13_lv_nmos w=4u  l=0.5u  $ replica diode
xmq   gq   pb   vbq  vss  sg13_lv_nmos w=0.15u l=10u $ pseudo-resistor, W/L 1/530 of the replica
xms   gq   hold vbq  vss  sg13_lv_nmos w=0.15u l=0.13u $ hold switch

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------
xrf   out  fb   vss  rhigh w=0.5u l=406u            $ 1.2 Mohm
xcf   out  fb   cap_cmim w=19u l=19u                $ 0.54 pF, 245 kHz with Rf, 190 kHz with the follower poles

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xcq   gq   vss  cparasitic c=5f
xcbb  gq   vss  cparasitic c=25f                    $ Cbat bottom plate
xcfb  fb   vss  cparasitic c=30f                    $ Cf bottom plate
.ends maira_ti
