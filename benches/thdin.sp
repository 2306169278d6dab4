* thdin.sp: MAIRA distortion against differential input level
* ============================================================================
* thdin.sp              MAIRA distortion against differential input level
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
.param vdd=1.2 ctrl=0.25
.param vin_pp=0.12

vdd       vdd       0         {vdd}
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k

* ----------------------------------------------------------------------------
* Tone of vin_pp peak to peak, differential
* ----------------------------------------------------------------------------
vcm       cm        0         0.35
vtonep    sp        cm        dc 0 sin(0 {vin_pp/4} 10k 0)
vtonen    sn        cm        dc 0 sin(0 {-vin_pp/4} 10k 0)
rinp      sp        inp       1k
rinn      sn        inn       1k

* en and every tap line low: pin mode
xdut  vdd 0 inp inn outp outn vctrl iref 0
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 maira
cop   outp  0     2p
con   outn  0     2p

* The hold timer capacitor has no DC path. Both the operating point and the
* transient start from its state after power-up.
.nodeset v(xdut.xbias.hc)={vdd} v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xdut.xbias.hc)={vdd}

.control
set num_threads=1

* Where Newton and source stepping fail, the transient operating point runs
* 2 ms instead of 10 us, so that the hold timer, the filters and the
* pseudo-resistor bias have settled when it ends.
optran 1 1 1 1u 2m 0
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Five periods after 300 us of settling
* ----------------------------------------------------------------------------
tran 0.1u 800u 300u 0.2u
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata thd.txt vod
.endc
.end
