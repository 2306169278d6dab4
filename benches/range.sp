* range.sp: MAIRA gain range between the control ends
* ============================================================================
* range.sp              MAIRA gain range between the control ends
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
.param vdd=1.2

vdd       vdd       0         {vdd}
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {0.25*vdd}
rcontrol  control   vctrl     10k

vinp  sp    0     dc 0.35 ac 0.5
vinn  sn    0     dc 0.35 ac -0.5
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

* minimum gain
op
let vmax = 0.75 * v(vdd)
set vmax = $&vmax
ac lin 1 10k 10k
let vod = v(outp) - v(outn)
let gain_db = vdb(vod)
set gain_min = $&gain_db

* maximum gain
alter vcontrol = $vmax
op
ac lin 1 10k 10k
let vod = v(outp) - v(outn)
let gain_max_db = vdb(vod)
let range_db = gain_max_db - $gain_min
print range_db
.endc
.end
