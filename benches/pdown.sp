* pdown.sp: MAIRA supply current and outputs in power-down
* ============================================================================
* pdown.sp              MAIRA supply current and outputs in power-down
* ============================================================================
* The amplifier powers up with pd low and runs until hold has fallen at
* every corner; pd then rises, and the supply current and the differential
* output are read once the nodes have reached their power-down levels.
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
.param vdd=1.2 ctrl=0.75 mode=0 code=15
.param tramp=50u tpd=350u tedge=100n tend=500u

vdd       vdd       0         pwl(0 0 {tramp} {vdd})
* The bench reference keeps running through power-down: the reference pin
* then goes to vss inside maira_bias, so its current does not reach vdd.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         pwl(0 0 {tramp} {ctrl*vdd})
rcontrol  control   vctrl     10k
vpd       pd        0         pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})

* ----------------------------------------------------------------------------
* Gain code lines
* ----------------------------------------------------------------------------
* mode 0 is pin mode, with en and every tap line low. In code mode the tap
* that the parameter code names is closed, and stays closed in power-down,
* as the code register of maira_ctrl keeps its state.
ven       en        0         pwl(0 0 {tramp} {mode*vdd})
vs0       s0        0         pwl(0 0 {tramp} {mode*(code==0)*vdd})
vs1       s1        0         pwl(0 0 {tramp} {mode*(code==1)*vdd})
vs2       s2        0         pwl(0 0 {tramp} {mode*(code==2)*vdd})
vs3       s3        0         pwl(0 0 {tramp} {mode*(code==3)*vdd})
vs4       s4        0         pwl(0 0 {tramp} {mode*(code==4)*vdd})
vs5       s5        0         pwl(0 0 {tramp} {mode*(code==5)*vdd})
vs6       s6        0         pwl(0 0 {tramp} {mode*(code==6)*vdd})
vs7       s7        0         pwl(0 0 {tramp} {mode*(code==7)*vdd})
vs8       s8        0         pwl(0 0 {tramp} {mode*(code==8)*vdd})
vs9       s9        0         pwl(0 0 {tramp} {mode*(code==9)*vdd})
vs10      s10       0         pwl(0 0 {tramp} {mode*(code==10)*vdd})
vs11      s11       0         pwl(0 0 {tramp} {mode*(code==11)*vdd})
vs12      s12       0         pwl(0 0 {tramp} {mode*(code==12)*vdd})
vs13      s13       0         pwl(0 0 {tramp} {mode*(code==13)*vdd})
vs14      s14       0         pwl(0 0 {tramp} {mode*(code==14)*vdd})
vs15      s15       0         pwl(0 0 {tramp} {mode*(code==15)*vdd})

vcm   cm    0     pwl(0 0 {tramp} 0.35)
rinp  cm    inp   1k
rinn  cm    inn   1k

xdut  vdd 0 inp inn outp outn vctrl iref en
+     s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd maira
cop   outp  0     2p
con   outn  0     2p

.control
set num_threads=1
tran 0.5u 500u 0 1u uic

* vdd carries only MAIRA's analog part: the bench reference, control and
* code lines are sources of their own.
let idd = -i(vdd)
meas tran idd_avg avg idd from=450u to=500u
let pd_idd_na = idd_avg * 1e9
print pd_idd_na

* Differential output from 50 us after entry, and each output's distance
* below vdd at the end
let vod = abs(v(outp) - v(outn))
meas tran vod_max max vod from=400u to=500u
let pd_vod_mv = vod_max * 1e3
print pd_vod_mv
let low = v(vdd) - min(v(outp), v(outn))
meas tran low_end find low at=500u
let pd_out_below_vdd_mv = low_end * 1e3
print pd_out_below_vdd_mv
.endc
.end
