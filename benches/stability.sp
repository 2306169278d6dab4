* stability.sp: MAIRA loop phase margins and follower step
* ============================================================================
* stability.sp          MAIRA loop phase margins and follower step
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
.param vdd=1.2 ctrl=0.75

* ----------------------------------------------------------------------------
* Top level with the loops brought out
* ----------------------------------------------------------------------------
* The cells are connected as in spice/maira.spice, except that each TI
* feedback port and each sense input of the common-mode loop has its own pin,
* and the DAC is held in pin mode.
.subckt maira_loops vdd vss inp inn outp outn vctrl iref ap an fbp fbn sensep sensen
xdac  vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+     vctrl vc 0 maira_dac
xbias vdd vss iref vc vbp vbn vbq vsteer vgc hold 0 pdn maira_bias
xtc   vdd vss inp inn vgc vsteer vbp vbn ap an maira_tc
xtip  vdd vss ap fbp outn vbq hold pdn maira_ti
xtin  vdd vss an fbn outp vbq hold pdn maira_ti
xcmfb vdd vss sensep sensen vmid vbn ap an maira_cmfb
xvmid vdd vss vbn vbp pdn vmid maira_ref
xcap  ap   vss  cparasitic c=20f
xcan  an   vss  cparasitic c=20f
xcvc  vc   vss  cparasitic c=20f
.ends maira_loops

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
* Inputs through 1 kohm, 1 mV step on inp for the follower
* ----------------------------------------------------------------------------
* The common-mode step of vcm starts after the follower record ends.
vinp  sp    cm    dc 0.35 pulse(0.35 0.351 20n 10p 10p 1 2)
vinn  sn    cm    0.35
vcm   cm    0     dc 0 pulse(0 50m 10u 10n 10n 1 2)
rinp  sp    inp   1k
rinn  sn    inn   1k

xdut  vdd 0 inp inn outp outn vctrl iref ap an fbp fbn sensep sensen maira_loops
cop   outp  0     2p
con   outn  0     2p

* ----------------------------------------------------------------------------
* Common-mode current into both TI inputs, inside the loop
* ----------------------------------------------------------------------------
* The step is armed only for its own transient at the end. vlmark copies
* its timing for the record.
ilpp  0     ap    dc 0 pulse(0 0 10u 10n 10n 1 2)
ilpn  0     an    dc 0 pulse(0 0 10u 10n 10n 1 2)
vlmark lmark 0    dc 0 pulse(0 0 10u 10n 10n 1 2)

* ----------------------------------------------------------------------------
* Break points
* ----------------------------------------------------------------------------
* Each break runs from the return side through a zero-volt ammeter (vy*) to
* the injection node j*, then through the injection source (vx*) to the
* forward side, so that both sources read current in the direction of the
* loop. The shunt source (ii*) drives j*.
vytp  fbp   jtp    0
vxtp  jtp   ap     dc 0 ac 0
iitp  0     jtp    dc 0 ac 0

vytn  fbn   jtn    0
vxtn  jtn   an     dc 0 ac 0
iitn  0     jtn    dc 0 ac 0

vycp  outp  jcp    0
vxcp  jcp   sensep dc 0 ac 0
iicp  0     jcp    dc 0 ac 0

vycn  outn  jcn    0
vxcn  jcn   sensen dc 0 ac 0
iicn  0     jcn    dc 0 ac 0

* The hold timer capacitor has no DC path. Both the operating point and the
* transients start from its state after power-up, because a transient
* operating point ignores the nodeset and would start with hold asserted.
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
* TI loops, driven in antiphase
* ----------------------------------------------------------------------------
* Both TI loops are injected together in antiphase, which leaves the
* common-mode loop at rest. With one TI open on its own, the common-mode loop
* closes through that TI's open-loop gain and oscillates, so the return ratio
* of a single break has right-half-plane poles and no phase margin.
alter @vxtp[acmag] = 1
alter @vxtn[acmag] = -1
ac dec 40 1k 100meg
let vxp = v(ap)
let vyp = v(fbp)
let vxn = v(an)
let vyn = v(fbn)
wrdata ti_v.txt vxp vyp vxn vyn
alter @vxtp[acmag] = 0
alter @vxtn[acmag] = 0

alter @iitp[acmag] = 1
alter @iitn[acmag] = -1
ac dec 40 1k 100meg
let ixp = i(vxtp)
let iyp = i(vytp)
let ixn = i(vxtn)
let iyn = i(vytn)
wrdata ti_i.txt ixp iyp ixn iyn
alter @iitp[acmag] = 0
alter @iitn[acmag] = 0

* ----------------------------------------------------------------------------
* Common-mode loop, both sides driven alike
* ----------------------------------------------------------------------------
alter @vxcp[acmag] = 1
alter @vxcn[acmag] = 1
ac dec 40 1k 100meg
let vx = v(sensep) + v(sensen)
let vy = v(outp) + v(outn)
wrdata cm_v.txt vx vy
alter @vxcp[acmag] = 0
alter @vxcn[acmag] = 0

alter @iicp[acmag] = 1
alter @iicn[acmag] = 1
ac dec 40 1k 100meg
let ix = i(vxcp) + i(vxcn)
let iy = i(vycp) + i(vycn)
wrdata cm_i.txt ix iy
alter @iicp[acmag] = 0
alter @iicn[acmag] = 0

* ----------------------------------------------------------------------------
* Follower step
* ----------------------------------------------------------------------------
tran 0.1n 5u 0 1n
let input = v(sp)
let xp = v(xdut.xtc.xp)
wrdata ssf.txt input xp

* ----------------------------------------------------------------------------
* Input common-mode step, 50 mV in 10 ns
* ----------------------------------------------------------------------------
alter @vinp[pulse] = [ 0.35 0.35 20n 10p 10p 1 2 ]
tran 10n 60u 0 20n
let input = v(cm)
let vocm = (v(outp) + v(outn)) / 2
wrdata cm_step.txt input vocm

* ----------------------------------------------------------------------------
* Common-mode current step, 100 nA into each TI input in 10 ns
* ----------------------------------------------------------------------------
alter @vcm[pulse] = [ 0 0 10u 10n 10n 1 2 ]
alter @ilpp[pulse] = [ 0 100n 10u 10n 10n 1 2 ]
alter @ilpn[pulse] = [ 0 100n 10u 10n 10n 1 2 ]
alter @vlmark[pulse] = [ 0 200n 10u 10n 10n 1 2 ]
tran 10n 60u 0 20n
let input = v(lmark)
let vocm = (v(outp) + v(outn)) / 2
wrdata cm_loop.txt input vocm
.endc
.end
