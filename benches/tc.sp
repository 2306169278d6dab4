* tc.sp: steering law of maira_tc alone against vctrl
* ============================================================================
* tc.sp                 steering law of maira_tc alone against vctrl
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
.param vdd=1.2 ctrl=0.5

* ----------------------------------------------------------------------------
* Bias and control
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k
* DAC in pin mode ahead of the vgc network, as in the amplifier
xdac  vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vctrl vc 0 maira_dac
xbias vdd 0 iref vc vbp vbn vbq vsteer vgc hold 0 pdn maira_bias

* ----------------------------------------------------------------------------
* Transconductor with ap and an held at the TI input voltage
* ----------------------------------------------------------------------------
* A TI pair with its common-mode loop and no transconductor settles at the
* input voltage that the TI cells have in the amplifier. Its operating point
* then sets the two sources that hold ap and an, which stay fixed through
* every sweep.
xtip  vdd 0 tip tip toutn vbq hold pdn maira_ti
xtin  vdd 0 tin tin toutp vbq hold pdn maira_ti
xcmfb vdd 0 toutp toutn vmid vbn tip tin maira_cmfb
xvmid vdd 0 vbn vbp pdn vmid maira_ref
vhp   apx   0     0.8
vhn   anx   0     0.8
vap   apx   ap    0
van   anx   an    0

vinp  sp    0     0.35
vinn  sn    0     0.35
rinp  sp    inp   1k
rinn  sn    inn   1k
xdut  vdd 0 inp inn vgc vsteer vbp vbn ap an maira_tc

* ----------------------------------------------------------------------------
* Probe of the replica steering device
* ----------------------------------------------------------------------------
* A copy of xrg, driven by ideal copies of the core's drain, gate and source
* voltages, gives the saturation voltage that the nets alone cannot. It draws
* nothing from the core.
eprd  prd   0     xdut.pd  0  1
eprg  prg   0     vgc      0  1
eprs  prs   0     xdut.sr  0  1
xprobe prd  prg   prs   0  sg13_lv_nmos w=30u l=1u ng=4

* ----------------------------------------------------------------------------
* Degeneration resistor alone, for alpha = Gm R / 2
* ----------------------------------------------------------------------------
vrm   rm    0     1
xrm   rm    0     0 rppd w=1u l=76u

.nodeset v(xbias.hc)={vdd} v(toutp)={vdd/2} v(toutn)={vdd/2}

.control
set num_threads=1

* Where Newton and source stepping fail, the transient operating point runs
* 2 ms instead of 10 us, so that the hold timer, the filters and the
* pseudo-resistor bias have settled when it ends.
optran 1 1 1 1u 2m 0
op
let hold_p = v(tip)
let hold_n = v(tin)
set hold_p = $&hold_p
set hold_n = $&hold_n
alter vhp = $hold_p
alter vhn = $hold_n
let degeneration = -1 / i(vrm)
set degeneration = $&degeneration
let lo = 0.2 * v(vdd)
let hi = 0.8 * v(vdd)
let step = v(vdd) / 400
set lo = $&lo
set hi = $&hi
set step = $&step
let vdd_v = v(vdd)
set vdd_v = $&vdd_v

* ----------------------------------------------------------------------------
* Output conductance at ap, from a 1 mV step
* ----------------------------------------------------------------------------
dc vcontrol $lo $hi $step
let ap_current = i(vap)
set plot_zero = $curplot
alter vap = 1m
dc vcontrol $lo $hi $step
let gout = ({$plot_zero}.ap_current - i(vap)) / 1m
set plot_gout = $curplot
alter vap = 0

* ----------------------------------------------------------------------------
* Two sweeps at +-0.5 mV differential input
* ----------------------------------------------------------------------------
alter vinp = 0.3505
alter vinn = 0.3495
dc vcontrol $lo $hi $step
let idiff_pos = i(van) - i(vap)
set plot_pos = $curplot
alter vinp = 0.3495
alter vinn = 0.3505
dc vcontrol $lo $hi $step
let idiff_neg = i(van) - i(vap)
let gm = ({$plot_pos}.idiff_pos - idiff_neg) / 2m
let alpha = gm * $degeneration / 2
let ctrl_sweep = v(control) / $vdd_v
let ctrl_current = -i(vcontrol)
let gout = {$plot_gout}.gout
set wr_singlescale
set wr_vecnames
wrdata tc_alpha.dat ctrl_sweep alpha gm gout v(vctrl) v(vc) v(vgc) v(vsteer) ctrl_current

* ----------------------------------------------------------------------------
* Five control points
* ----------------------------------------------------------------------------
let at_v = 0.25 * $vdd_v
set at_v = $&at_v
meas dc alpha_c250 find alpha at=$at_v
let at_v = 0.375 * $vdd_v
set at_v = $&at_v
meas dc alpha_c375 find alpha at=$at_v
let at_v = 0.5 * $vdd_v
set at_v = $&at_v
meas dc alpha_c500 find alpha at=$at_v
let at_v = 0.625 * $vdd_v
set at_v = $&at_v
meas dc alpha_c625 find alpha at=$at_v
let at_v = 0.75 * $vdd_v
set at_v = $&at_v
meas dc alpha_c750 find alpha at=$at_v

* ----------------------------------------------------------------------------
* Replica drain room at ctrl 0.75
* ----------------------------------------------------------------------------
alter vinp = 0.35
alter vinn = 0.35
alter vcontrol = $at_v
op
let replica_vds = v(xdut.pd) - v(xdut.sr)
let replica_vdsat = @n.xprobe.nsg13_lv_nmos[vdss]
let replica_room_mv = 1000 * (replica_vds - replica_vdsat)
print replica_vds replica_vdsat replica_room_mv
.endc
.end
