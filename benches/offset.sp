* offset.sp: MAIRA input-referred offset at DC
* ============================================================================
* offset.sp             MAIRA input-referred offset at DC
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

vdd       vdd       0         {vdd}
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k

vinp  sp    0     0.35
vinn  sn    0     0.35
rinp  sp    inp   1k
rinn  sn    inn   1k

* en and every tap line low: pin mode
xdut  vdd 0 inp inn outp outn vctrl iref 0
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 maira
cop   outp  0     2p
con   outn  0     2p

.nodeset v(xdut.xbias.hc)={vdd} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1

* Where Newton and source stepping fail, the transient operating point runs
* 2 ms instead of 10 us, so that the hold timer, the filters and the
* pseudo-resistor bias have settled when it ends.
optran 1 1 1 1u 2m 0

* ----------------------------------------------------------------------------
* Output offset, then gain from a 1 mV differential step
* ----------------------------------------------------------------------------
op
let vod_zero = v(outp) - v(outn)
set vod_zero = $&vod_zero
alter vinp = 0.3505
alter vinn = 0.3495
op
let vod_step = v(outp) - v(outn)
let gain = (vod_step - $vod_zero) / 1m
let offset_mv = 1000 * $vod_zero / gain
let output_shift_mv = 500 * $vod_zero
print gain offset_mv output_shift_mv
.endc
.end
