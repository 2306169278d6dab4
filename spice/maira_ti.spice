* ============================================================================
* maira_ti.spice        class-AB transresistance amplifier
* ============================================================================
* Sizes note the operating point at tt, 1.2 V, 27 C and ctrl 0.75.
.subckt maira_ti vdd vss in fb out vbq hold pdn

* ----------------------------------------------------------------------------
* Class-AB inverter
* ----------------------------------------------------------------------------
xmp   out  in   vdd  vdd  sg13_lv_pmos w=16u l=1u ng=4 $ 2.5 uA, Vsg 0.36 V at fs_hot_low, 0.29 V at ff_hot
xmn   out  gq   vss  vss  sg13_lv_nmos w=5u  l=2u ng=5 $ gm/ID 18, five fingers of the vbq diode
xpo   out  pdn  vdd  vdd  sg13_lv_pmos w=0.3u l=0.3u  $ power-down: out to vdd against 42 nA of xmn leakage at ff_hot; 0.26 nA off
xcb   in   gq   cap_cmim w=18u l=18u                   $ Cbat 0.49 pF, 0.74 of the input swing reaches gq at 10 kHz

* ----------------------------------------------------------------------------
* Biased pseudo-resistor
* ----------------------------------------------------------------------------
* A small copy of the PMOS current sets the Vgs of a replica diode, which
* biases a stack of narrow NMOS in weak inversion. The stack gives UT/I
* times the W/L ratio, 2.4 Gohm at tt (a DC sweep of the stack alone at the
* tt operating point), so that the gate settles within milliseconds.
* Replica and stack share L and finger width, because long and narrow
* devices of this kit do not scale with W/L. The replica has 25 fingers at
* 1 nA rather than 100 at 4 nA: its Vgs is the same, and the extracted cell
* has a quarter of the devices to simulate.
xmb   pb   in   vdd  vdd  sg13_lv_pmos w=0.15u l=32u   $ 1.0 nA, a quarter of the 8 um device
xmr   pb   pb   vbq  vss  sg13_lv_nmos w=7.5u l=12u ng=25 $ 25 fingers of the stack device
xmq1  gq   pb   q1   vss  sg13_lv_nmos w=0.3u l=12u    $ four in series, 1/100 of the replica
xmq2  q1   pb   q2   vss  sg13_lv_nmos w=0.3u l=12u    $ as xmq1
xmq3  q2   pb   q3   vss  sg13_lv_nmos w=0.3u l=12u    $ as xmq1
xmq4  q3   pb   vbq  vss  sg13_lv_nmos w=0.3u l=12u    $ as xmq1
xms   gq   hold vbq  vss  sg13_lv_nmos w=0.15u l=0.13u $ hold switch, 22 fS off at tt

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------
xrf   out  fb   vss  rhigh w=0.5u l=406u               $ Rf 1.31 Mohm at tt
xcf   out  fb   cap_cmim w=19u l=19u                   $ Cf 0.54 pF, 245 kHz with Rf alone

.ends maira_ti
