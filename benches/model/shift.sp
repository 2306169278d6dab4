* shift.sp: MAIRA steered DC difference against control, outputs held
* ============================================================================
* shift.sp              steered DC difference against control, outputs held
* ============================================================================
.include @HEADER@
.include @NETLIST@
.param vdd=1.2 ctrl=0.5 hold_p=0.8 hold_n=0.8

* ----------------------------------------------------------------------------
* Bias and control
* ----------------------------------------------------------------------------
* The DAC, the bias block and the core come first and in the order of
* spice/maira.spice, because ngspice draws the mismatch of each device in
* netlist order. They then get the draws of the amplifier in offset.sp.
vdd       vdd       0         {vdd}
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k
xdac  vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vctrl vc 0 maira_dac
xbias vdd 0 iref vc vbp vbn vbq vsteer vgc hold 0 pdn maira_bias
xtc   vdd 0 inp inn vgc vsteer vbp vbn ap an maira_tc

* ----------------------------------------------------------------------------
* ap and an held at the TI inputs of the amplifier
* ----------------------------------------------------------------------------
vap   ap    0     {hold_p}
van   an    0     {hold_n}
vinp  sp    0     0.35
vinn  sn    0     0.35
rinp  sp    inp   1k
rinn  sn    inn   1k

.nodeset v(xbias.hc)={vdd}

.control
set num_threads=1
optran 1 1 1 1u 2m 0

* ----------------------------------------------------------------------------
* Follower sources at the comparison point
* ----------------------------------------------------------------------------
op
let core_mv = 1000 * (v(xtc.xp) - v(xtc.xn))
print core_mv

* ----------------------------------------------------------------------------
* Steered DC difference over the control range
* ----------------------------------------------------------------------------
let lo = 0.2 * v(vdd)
let hi = 0.8 * v(vdd)
let step = v(vdd) / 400
let vdd_v = v(vdd)
set lo = $&lo
set hi = $&hi
set step = $&step
set vdd_v = $&vdd_v
dc vcontrol $lo $hi $step
let ctrl_sweep = v(control) / $vdd_v
let idiff = i(vap) - i(van)
set wr_singlescale
set wr_vecnames
wrdata shift.dat ctrl_sweep v(vgc) v(vsteer) idiff
.endc
.end
