* supply.sp: MAIRA supply current after power-up
* ============================================================================
* supply.sp             MAIRA supply current after power-up
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_bias.spice
.include ../spice/maira_tc.spice
.include ../spice/maira_ti.spice
.include ../spice/maira_cmfb.spice
.include ../spice/maira.spice
.param vdd=1.2 ctrl=0.75
.param tramp=50u

vdd       vdd       0         pwl(0 0 {tramp} {vdd})
iref      0         iref      1u
vcontrol  control   0         pwl(0 0 {tramp} {ctrl*vdd})
rcontrol  control   vctrl     10k

vcm   cm    0     pwl(0 0 {tramp} 0.35)
rinp  cm    inp   1k
rinn  cm    inn   1k

xdut  vdd 0 inp inn outp outn vctrl iref maira
cop   outp  0     2p
con   outn  0     2p

.control
set num_threads=1
tran 0.5u 500u 0 1u uic

* The bench reference is its own source, so vdd carries only MAIRA.
let idd = -i(vdd)
meas tran idd_avg avg idd from=400u to=500u
meas tran hold_v avg v(xdut.hold) from=400u to=500u
let idd_ua = idd_avg * 1e6
print idd_ua
.endc
.end
