* tc.sp: steering law of maira_tc alone against vctrl
* ============================================================================
* tc.sp                 steering law of maira_tc alone against vctrl
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_bias.spice
.include ../spice/maira_tc.spice
.include ../spice/maira_ti.spice
.param vdd=1.2 ctrl=0.5

* ----------------------------------------------------------------------------
* Bias and control
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
iref      0         iref      1u
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k
xbias vdd 0 iref vctrl vbp vbn vbq vmid vsteer vgc hold maira_bias

* ----------------------------------------------------------------------------
* Transconductor with ap and an held at the TI input voltage
* ----------------------------------------------------------------------------
* A TI cell alone settles at its own input voltage, which the two ideal
* sources copy onto ap and an.
xti   vdd 0 tin tin tout vbq hold maira_ti
eap   apx   0     tin 0 1
ean   anx   0     tin 0 1
vap   apx   ap    0
van   anx   an    0

vinp  sp    0     0.35
vinn  sn    0     0.35
rinp  sp    inp   1k
rinn  sn    inn   1k
xdut  vdd 0 inp inn vgc vsteer vbp vbn ap an maira_tc

* ----------------------------------------------------------------------------
* Degeneration resistor alone, for alpha = Gm R / 2
* ----------------------------------------------------------------------------
vrm   rm    0     1
xrm   rm    0     0 rppd w=1u l=76u

.nodeset v(xbias.hc)={vdd}

.control
set num_threads=1
op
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
wrdata tc_alpha.dat ctrl_sweep alpha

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
.endc
.end
