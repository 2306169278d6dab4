* phase.sp: MAIRA phase at 100 kHz over the control range
* ============================================================================
* phase.sp              MAIRA phase at 100 kHz over the control range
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
.param vdd=1.2

vdd       vdd       0         {vdd}
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {0.25*vdd}
rcontrol  control   vctrl     10k

vinp  sp    0     dc 0.35 ac 0.5
vinn  sn    0     dc 0.35 ac -0.5
rinp  sp    inp   1k
rinn  sn    inn   1k

* en and every tap line low: pin mode
xdut  vdd 0 inp inn outp outn vctrl iref 0
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 maira
cop   outp  0     2p
con   outn  0     2p

.nodeset v(xdut.xbias.hc)={vdd} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1

* Where Newton and source stepping fail, the transient operating point runs
* 2 ms instead of 10 us, so that the hold timer, the filters and the
* pseudo-resistor bias have settled when it ends. Each control point resets
* the circuit, so that its operating point is solved afresh.
optran 1 1 1 1u 2m 0
op
let low = 0.25 * v(vdd)
let mid = 0.5 * v(vdd)
let high = 0.75 * v(vdd)
set low = $&low
set mid = $&mid
set high = $&high

* ----------------------------------------------------------------------------
* Phase of the differential output at 100 kHz
* ----------------------------------------------------------------------------
reset
alter vcontrol = $low
ac lin 1 100k 100k
let phase_c250_deg = 180 / pi * ph(v(outp) - v(outn))
set phase_low = $&phase_c250_deg

reset
alter vcontrol = $mid
ac lin 1 100k 100k
let phase_c500_deg = 180 / pi * ph(v(outp) - v(outn))
set phase_mid = $&phase_c500_deg

reset
alter vcontrol = $high
ac lin 1 100k 100k
let phase_c750_deg = 180 / pi * ph(v(outp) - v(outn))
set phase_high = $&phase_c750_deg

let phases = vector(3)
let phases[0] = $phase_low
let phases[1] = $phase_mid
let phases[2] = $phase_high
let phase_spread_deg = vecmax(phases) - vecmin(phases)
echo "phase_c250_deg = $phase_low"
echo "phase_c500_deg = $phase_mid"
echo "phase_c750_deg = $phase_high"
print phase_spread_deg
.endc
.end
