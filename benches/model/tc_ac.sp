* tc_ac.sp: MAIRA transconductor response with its outputs held
* ============================================================================
* tc_ac.sp              transconductor response with its outputs held
* ============================================================================
.include @HEADER@
.include @NETLIST@
.param vdd=1.2 ctrl=0.75 hold_p=0.8 hold_n=0.8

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
* hold_p and hold_n are the input voltages of the TI pair in parts.sp.
vap   ap    0     {hold_p}
van   an    0     {hold_n}
vinp  sp    0     dc 0.35 ac 0.5
vinn  sn    0     dc 0.35 ac -0.5
rinp  sp    inp   1k
rinn  sn    inn   1k
xdut  vdd 0 inp inn vgc vsteer vbp vbn ap an maira_tc

.nodeset v(xbias.hc)={vdd}

.control
set num_threads=1
optran 1 1 1 1u 2m 0
op

* ----------------------------------------------------------------------------
* Differential output current against the input
* ----------------------------------------------------------------------------
ac dec 40 1k 10meg
let gm = i(vap) - i(van)
let gm_db = db(gm)
let gm_phase_deg = 180 / pi * cph(gm)
set wr_singlescale
set wr_vecnames
wrdata tc_response.dat gm_db gm_phase_deg
.endc
.end
