* supplystep.sp: MAIRA after a slow supply ramp and a supply step
* ============================================================================
* supplystep.sp         MAIRA after a slow supply ramp and a supply step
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
.param vhigh=1.32 vlow=1.08

* ----------------------------------------------------------------------------
* 5 ms ramp to 1.32 V, fall to 1.08 V at 8 ms
* ----------------------------------------------------------------------------
vdd       vdd       0         pwl(0 0 5m {vhigh} 8m {vhigh} 8.01m {vlow})
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
bcontrol  control   0         v = {ctrl} * v(vdd)
rcontrol  control   vctrl     10k

* 1 mV peak differential tone throughout
vcm       cm        0         pwl(0 0 1m 0.35)
vtonep    sp        cm        sin(0  0.5m 10k 0)
vtonen    sn        cm        sin(0 -0.5m 10k 0)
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
tran 0.5u 10m 0 1u uic
let idd = -i(vdd)
wrdata supplystep.txt v(outp) v(outn) v(inp) v(inn) idd

* Ten periods of the tone before and after the supply fall
echo high 7e-3 8e-3 > windows.txt
echo low 9e-3 10e-3 >> windows.txt
.endc
.end
