* startup.sp: MAIRA power-up, control step and gain of a tone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_bias.spice
.include ../spice/maira_tc.spice
.include ../spice/maira_ti.spice
.include ../spice/maira_cmfb.spice
.include ../spice/maira.spice
.param vdd=1.2 ctrl=0.75
.param tramp=50u tstep=400u ttone=600u

* ----------------------------------------------------------------------------
* Supply ramp from zero, reference and control step
* ----------------------------------------------------------------------------
vdd   vdd   0     pwl(0 0 {tramp} {vdd})
iref  0     iref  1u
vctl  ctl   0     pwl(0 0 {tramp} {0.25*vdd} {tstep} {0.25*vdd} {tstep+1u} {ctrl*vdd})
rctl  ctl   vctrl 10k

* ----------------------------------------------------------------------------
* Input common mode with the supply, 10 kHz tone after the step
* ----------------------------------------------------------------------------
* 1 mV peak differential, 200 mVpp out at 40 dB
vcm   cm    0     pwl(0 0 {tramp} 0.35)
vtp   sp    cm    sin(0  0.5m 10k {ttone})
vtn   sn    cm    sin(0 -0.5m 10k {ttone})
rinp  sp    inp   1k
rinn  sn    inn   1k

xdut  vdd 0 inp inn outp outn vctrl iref maira
cop   outp  0     2p
con   outn  0     2p

.control
set num_threads=1
tran 0.2u 1000u 0 0.5u uic

* ----------------------------------------------------------------------------
* Common-mode excursion after the control step
* ----------------------------------------------------------------------------
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_before avg vocm from=380u to=400u
meas tran vocm_high max vocm from=400u to=600u
meas tran vocm_low min vocm from=400u to=600u
let step_up = vocm_high - vocm_before
let step_down = vocm_before - vocm_low
let vocm_step_mv = 1000 * step_up
if step_down > step_up
  let vocm_step_mv = 1000 * step_down
end
echo "vocm_step_mv = $&vocm_step_mv"

* ----------------------------------------------------------------------------
* Tone gain over three periods and output common mode
* ----------------------------------------------------------------------------
meas tran vocm_v avg vocm from=700u to=1000u
linearize v(outp) v(outn) v(inp) v(inn)
let t = time
let window = (t ge 700u) & (t lt 1000u)
let phase = 2 * pi * 10k * t
let vod = (v(outp) - v(outn)) * window
let vid = (v(inp) - v(inn)) * window
let od_re = mean(vod * cos(phase))
let od_im = mean(vod * sin(phase))
let id_re = mean(vid * cos(phase))
let id_im = mean(vid * sin(phase))
let gain_db = 10 * log10((od_re^2 + od_im^2) / (id_re^2 + id_im^2))
print gain_db
.endc
.end
