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
* A small copy of the PMOS current feeds a diode whose Vgs biases a stack of
* narrow NMOS in weak inversion. Their resistance is UT/I times the W/L ratio,
* about 2 Gohm, so the gate settles in about a millisecond at every corner.
* Replica and stack share L and finger width, because long and narrow
* devices of this kit do not scale with W/L.
xmb   pb   in   vdd  vdd  sg13_lv_pmos w=0.15u l=40u $ about 5 nA
xmr   pb   pb   vbq  vss  sg13_lv_nmos w=30u  l=12u ng=100 $ replica diode, 100 fingers of the stack device
xmq1  gq   pb   q1   vss  sg13_lv_nmos w=0.3u l=12u   $ pseudo-resistor, four in series, 1/400 of the replica
xmq2  q1   pb   q2   vss  sg13_lv_nmos w=0.3u l=12u
xmq3  q2   pb   q3   vss  sg13_lv_nmos w=0.3u l=12u
xmq4  q3   pb   vbq  vss  sg13_lv_nmos w=0.3u l=12u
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
