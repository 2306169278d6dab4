* startup.sp: MAIRA power-up, control step and gain of a tone
* ============================================================================
* startup.sp            MAIRA power-up, control step and gain of a tone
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
.param vdd=1.2 ctrl=0.75
.param tramp=50u tstep=400u ttone=600u

* ----------------------------------------------------------------------------
* Supply ramp from zero, reference and control step
* ----------------------------------------------------------------------------
vdd       vdd       0         pwl(0 0 {tramp} {vdd})
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         pwl(0 0 {tramp} {0.25*vdd} {tstep} {0.25*vdd} {tstep+1u} {ctrl*vdd})
rcontrol  control   vctrl     10k
* Time grid: a pulse of no amplitude on a node of its own, whose corners are
* breakpoints every 20 ns for 84 periods of 60 ns (5.04 us) from the start of
* the control step, so that no time step there is longer than 20 ns. The
* common-mode peak comes 1.2 us to 1.6 us after the start of the edge and is
* 0.4 us wide at half height at ff_hot; the 0.5 us limit of tran read it
* 30 mV low there. Outside the grid that limit holds.
vgrid     grid      0         pulse(0 0 {tstep} 20n 20n 20n 60n 84)

* ----------------------------------------------------------------------------
* Input common mode with the supply, 10 kHz tone after the step
* ----------------------------------------------------------------------------
* 1 mV peak differential, 200 mVpp out at 40 dB
vcm       cm        0         pwl(0 0 {tramp} 0.35)
vtonep    sp        cm        sin(0  0.5m 10k {ttone})
vtonen    sn        cm        sin(0 -0.5m 10k {ttone})
rinp      sp        inp       1k
rinn      sn        inn       1k

* en and every tap line low: pin mode
xdut  vdd 0 inp inn outp outn vctrl iref 0
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 maira
cop   outp  0     2p
con   outn  0     2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 1000u 0 0.5u uic
wrdata startup.txt v(outp) v(outn) v(inp) v(inn)

* ----------------------------------------------------------------------------
* Release of hold, from the start of the supply ramp
* ----------------------------------------------------------------------------
* The last falling crossing is taken, because hold follows the supply
* through the first microseconds of the ramp.
let hold_above = v(xdut.hold) - 0.5 * v(vdd)
meas tran hold_release_s when hold_above=0 fall=last
let hold_release_us = hold_release_s * 1e6
print hold_release_us

* ----------------------------------------------------------------------------
* Windows of the common-mode step and the tone
* ----------------------------------------------------------------------------
* measure.py reads the settled common mode, its excursion after the control
* step and three whole periods of the tone in these windows, in seconds.
echo settled 380e-6 400e-6 > windows.txt
echo step 400e-6 600e-6 >> windows.txt
echo tone 700e-6 1000e-6 >> windows.txt
.endc
.end
