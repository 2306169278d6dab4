* cmfb_cell.sp: output common mode at which the drawn maira_cmfb balances
* ============================================================================
* cmfb_cell.sp          balance point of the drawn maira_cmfb
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_cmfb.spice
.param vdd=1.2

* ----------------------------------------------------------------------------
* Bias from a 1 uA reference
* ----------------------------------------------------------------------------
* The diode is the vbn diode of maira_bias, so each bleed copies it.
vdd   vdd   0     {vdd}
ibn   vdd   vbn   1u
xbn   vbn   vbn   0    0    sg13_lv_nmos w=6u l=12u
vmid  vmid  0     0.6

* ----------------------------------------------------------------------------
* TI inputs held, both outputs driven together
* ----------------------------------------------------------------------------
vap   ap    0     {vdd - 0.45}
van   an    0     {vdd - 0.45}
vout  out   0     {vdd/2}
xdut  vdd 0 out out vmid vbn ap an maira_cmfb

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Output sweep, balance of trim and bleed
* ----------------------------------------------------------------------------
* i(vap) is the current that the cell drives into ap, trim minus bleed.
dc vout 0.3 0.9 1m
let mid = v(vmid)[0]
let netp = i(vap)
let netn = i(van)
meas dc vocm_p when netp=0
meas dc vocm_n when netn=0
let offset_p_mv = (vocm_p - mid) * 1000
let offset_n_mv = (vocm_n - mid) * 1000
let offset_mv = offset_p_mv
if abs(offset_n_mv) > abs(offset_p_mv)
  let offset_mv = offset_n_mv
end
print offset_p_mv offset_n_mv offset_mv
.endc
.end
