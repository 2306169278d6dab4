* tc_core.sp: steered share of the drawn maira_tc core with bench bias
* ============================================================================
* tc_core.sp            steered share of the drawn maira_tc core with bench bias
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_tc.spice
.param vdd=1.2 ctrl=0.75

* ----------------------------------------------------------------------------
* Bias from 1 uA references
* ----------------------------------------------------------------------------
* The diodes are single fingers of the core's IB1 and IB2 devices, so IB1
* carries 5 uA, IB2 2 uA and the replica sink 3 uA.
vdd   vdd   0     {vdd}
ibp   vbp   0     1u
xbp   vbp   vbp   vdd  vdd  sg13_lv_pmos w=2u l=4u
ibn   vdd   vbn   1u
xbn   vbn   vbn   0    0    sg13_lv_nmos w=6u l=12u

* ----------------------------------------------------------------------------
* Steering gates at maximum gain
* ----------------------------------------------------------------------------
* The control network gives vgc = 0.15 vdd + 0.7 vctrl, with vctrl = ctrl
* vdd as the full-chip testbenches drive it, and vsteer = 0.5 vdd.
vgc   vgc    0    {(0.15 + 0.7*ctrl)*vdd}
vsteer vsteer 0   {0.5*vdd}

* ----------------------------------------------------------------------------
* Outputs held at a TI input voltage, inputs through 1 kohm
* ----------------------------------------------------------------------------
vap   ap    0     {vdd - 0.45}
van   an    0     {vdd - 0.45}
vcm   cm    0     0.35
vdiff sp    cm    0
ediff sn    cm    sp cm -1
rinp  sp    inp   1k
rinn  sn    inn   1k
xdut  vdd 0 inp inn vgc vsteer vbp vbn ap an maira_tc

* ----------------------------------------------------------------------------
* Degeneration resistor alone, for alpha = Gm R / 2
* ----------------------------------------------------------------------------
vrm   rm    0     1
xrm   rm    0     0 rppd w=1u l=76u

.control
set num_threads=1
op
let degeneration = -1 / i(vrm)
set degeneration = $&degeneration

* ----------------------------------------------------------------------------
* Differential input of -1, 0 and +1 mV
* ----------------------------------------------------------------------------
dc vdiff -0.5m 0.5m 0.5m
let idiff = i(vap) - i(van)
let gm = (idiff[2] - idiff[0]) / 2m
let alpha = gm * $degeneration / 2
print alpha
.endc
.end
