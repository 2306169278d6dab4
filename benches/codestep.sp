* codestep.sp: MAIRA output common mode through gain code steps
* ============================================================================
* codestep.sp           MAIRA output common mode through gain code steps
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_dac.spice
.include ../spice/maira_bias.spice
.include ../spice/maira_tc.spice
.include ../spice/maira_ti.spice
.include ../spice/maira_cmfb.spice
.include ../spice/maira_ref.spice
.include ../spice/maira.spice
.param vdd=1.2 ctrl=0.5
.param tramp=50u tup=400u tdown=600u tedge=2n

* ----------------------------------------------------------------------------
* Supply ramp from zero, reference and control pin
* ----------------------------------------------------------------------------
vdd       vdd       0         pwl(0 0 {tramp} {vdd})
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         pwl(0 0 {tramp} {ctrl*vdd})
rcontrol  control   vctrl     10k

* ----------------------------------------------------------------------------
* Code 0 after power-up, code 15 at tup, code 0 again at tdown
* ----------------------------------------------------------------------------
ven       en        0         pwl(0 0 {tramp} {vdd})
vs0       s0        0         pwl(0 0 {tramp} {vdd} {tup} {vdd} {tup+tedge} 0
+                                 {tdown} 0 {tdown+tedge} {vdd})
vs1       s1        0         0
vs2       s2        0         0
vs3       s3        0         0
vs4       s4        0         0
vs5       s5        0         0
vs6       s6        0         0
vs7       s7        0         0
vs8       s8        0         0
vs9       s9        0         0
vs10      s10       0         0
vs11      s11       0         0
vs12      s12       0         0
vs13      s13       0         0
vs14      s14       0         0
vs15      s15       0         pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd}
+                                 {tdown+tedge} 0)

* ----------------------------------------------------------------------------
* Inputs at the LNA common mode
* ----------------------------------------------------------------------------
vcm   cm    0     pwl(0 0 {tramp} 0.35)
rinp  cm    inp   1k
rinn  cm    inn   1k

xdut  vdd 0 inp inn outp outn vctrl iref en
+     s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 0 maira
cop   outp  0     2p
con   outn  0     2p

.control
set num_threads=1
tran 0.2u 800u 0 0.5u uic

* ----------------------------------------------------------------------------
* Output common-mode excursion after each step
* ----------------------------------------------------------------------------
let vocm = (v(outp) + v(outn)) / 2
meas tran settled_v avg vocm from=380u to=400u
meas tran peak_v max vocm from=400u to=800u
meas tran trough_v min vocm from=400u to=800u
meas tran final_v avg vocm from=780u to=800u
let code_step_cm_mv = 1000 * max(peak_v - settled_v, settled_v - trough_v)
let code_return_mv = 1000 * abs(final_v - settled_v)
print code_step_cm_mv code_return_mv
.endc
.end
