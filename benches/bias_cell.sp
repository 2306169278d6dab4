* bias_cell.sp: slope of the vgc network and vsteer level of one drawn maira_bias
* ============================================================================
* bias_cell.sp          vgc slope and vsteer level of maira_bias
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_bias.spice
.param vdd=1.2
.param vc_share=0.25

* ----------------------------------------------------------------------------
* Supply, reference and control
* ----------------------------------------------------------------------------
vdd   vdd   0     {vdd}
iref  vdd   iref  1u
cref  iref  0     1p
vpd   pd    0     0
vvc   vc    0     {vc_share*vdd}
xdut  vdd 0 iref vc vbp vbn vbq vsteer vgc hold pd pdn maira_bias

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating points at a quarter and three quarters of vdd
* ----------------------------------------------------------------------------
op
let vc_low = v(vc)
let vgc_low = v(vgc)
let vsteer_share = v(vsteer) / v(vdd)
alterparam vc_share=0.75
reset
op

* The second op opens a plot of its own, so the first values are read back
* from plot op1.
let vgc_slope = (v(vgc) - op1.vgc_low) / (v(vc) - op1.vc_low)
let vsteer_share = op1.vsteer_share
print vgc_slope vsteer_share
.endc
.end
