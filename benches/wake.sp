* wake.sp: MAIRA wake-up from power-down
* ============================================================================
* wake.sp               MAIRA wake-up from power-down
* ============================================================================
* The amplifier powers up in power-down, and pd falls with a tone at the
* input. measure.py takes the gain of each period and the output common
* mode against their values at the end.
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
.param tramp=50u twake=150u tedge=100n

vdd       vdd       0         pwl(0 0 {tramp} {vdd})
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         pwl(0 0 {tramp} {ctrl*vdd})
rcontrol  control   vctrl     10k
vpd       pd        0         pwl(0 0 {tramp} {vdd} {twake} {vdd} {twake+tedge} 0)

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

* 1 mV peak differential, 200 mVpp out at 40 dB
vcm       cm        0         pwl(0 0 {tramp} 0.35)
vtonep    sp        cm        sin(0  0.5m 10k)
vtonen    sn        cm        sin(0 -0.5m 10k)
rinp      sp        inp       1k
rinn      sn        inn       1k

xdut  vdd 0 inp inn outp outn vctrl iref en
+     s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd maira
cop   outp  0     2p
con   outn  0     2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 1150u 0 0.5u uic
wrdata wake.txt v(outp) v(outn) v(inp) v(inn)

* measure.py reads the wake-up from the fall of pd, and takes the final gain
* and common mode from the last two periods, in seconds.
echo wake 150e-6 1100e-6 > windows.txt
echo final 900e-6 1100e-6 >> windows.txt
.endc
.end
