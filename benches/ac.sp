* ac.sp: MAIRA gain at 10 kHz and -3 dB bandwidth
* ============================================================================
* ac.sp                 MAIRA gain at 10 kHz and -3 dB bandwidth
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
.param vdd=1.2 ctrl=0.75 mode=0 code=0

* ----------------------------------------------------------------------------
* Supply, reference and control
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k

* ----------------------------------------------------------------------------
* Gain code lines
* ----------------------------------------------------------------------------
* mode 0 is pin mode, with en and every tap line low. In code mode the tap
* that the parameter code names is closed.
ven       en        0         {mode*vdd}
vs0       s0        0         {mode*(code==0)*vdd}
vs1       s1        0         {mode*(code==1)*vdd}
vs2       s2        0         {mode*(code==2)*vdd}
vs3       s3        0         {mode*(code==3)*vdd}
vs4       s4        0         {mode*(code==4)*vdd}
vs5       s5        0         {mode*(code==5)*vdd}
vs6       s6        0         {mode*(code==6)*vdd}
vs7       s7        0         {mode*(code==7)*vdd}
vs8       s8        0         {mode*(code==8)*vdd}
vs9       s9        0         {mode*(code==9)*vdd}
vs10      s10       0         {mode*(code==10)*vdd}
vs11      s11       0         {mode*(code==11)*vdd}
vs12      s12       0         {mode*(code==12)*vdd}
vs13      s13       0         {mode*(code==13)*vdd}
vs14      s14       0         {mode*(code==14)*vdd}
vs15      s15       0         {mode*(code==15)*vdd}

* ----------------------------------------------------------------------------
* Input through 1 kohm from the LNA common mode
* ----------------------------------------------------------------------------
vinp  sp    0     dc 0.35 ac 0.5
vinn  sn    0     dc 0.35 ac -0.5
rinp  sp    inp   1k
rinn  sn    inn   1k

xdut  vdd 0 inp inn outp outn vctrl iref en
+     s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 0 maira
cop   outp  0     2p
con   outn  0     2p

* The hold timer capacitor has no DC path, so the operating point is given
* its state after power-up, and the outputs start at their common mode.
.nodeset v(xdut.xbias.hc)={vdd} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1

* Where Newton and source stepping fail, the transient operating point runs
* 2 ms instead of 10 us, so that the hold timer, the filters and the
* pseudo-resistor bias have settled when it ends.
optran 1 1 1 1u 2m 0

* The ac analysis solves the operating point once. A separate op ahead of
* it solved a second time, and with mismatch the second solve failed in two
* of ten samples.
ac dec 40 100 10meg
let vod = v(outp) - v(outn)
meas ac gain_db find vdb(vod) at=10k
let gain_corner = gain_db - 3
meas ac bw_hz when vdb(vod)=gain_corner fall=last
let bw_khz = bw_hz / 1000
print bw_khz

meas ac gain_1k_db find vdb(vod) at=1k
let flatness_1k_db = abs(gain_db - gain_1k_db)
print flatness_1k_db

let vod_db = vdb(vod)
let vod_phase_deg = 180 / pi * cph(vod)
set wr_singlescale
set wr_vecnames
wrdata ac_response.dat vod_db vod_phase_deg
.endc
.end
