* parts.sp: MAIRA resistor, capacitor, TI and level values for the model
* ============================================================================
* parts.sp              resistor, capacitor, TI and level values for the model
* ============================================================================
.include @HEADER@
.include @NETLIST@
.param vdd=1.2

* ----------------------------------------------------------------------------
* Devices copied from the cells
* ----------------------------------------------------------------------------
vr        rm        0         1
xr        rm        0         0         @R@
vf        fm        0         1
xrf       fm        0         0         @RF@
vc        cm        0         dc 0 ac 1
xcf       cm        0         @CF@

* ----------------------------------------------------------------------------
* TI pair and common-mode loop, fed a current at their inputs
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {0.5*vdd}
rcontrol  control   vctrl     10k
* DAC in pin mode ahead of the vgc network, as in the amplifier
xdac  vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vctrl vc 0 maira_dac
xbias vdd 0 iref vc vbp vbn vbq vsteer vgc hold 0 pdn maira_bias
xtip  vdd 0 ap ap outn vbq hold pdn maira_ti
xtin  vdd 0 an an outp vbq hold pdn maira_ti
xcmfb vdd 0 outp outn vmid vbn ap an maira_cmfb
xvmid vdd 0 vbn vbp pdn vmid maira_ref
iinp      0         ap        dc 0 ac 0
iinn      0         an        dc 0 ac 0
cop       outp      0         2p
con       outn      0         2p

.nodeset v(xbias.hc)={vdd} v(outp)=0.6 v(outn)=0.6

.control
set num_threads=1
optran 1 1 1 1u 2m 0
op
let r_ohm = -1 / i(vr)
let rf_ohm = -1 / i(vf)
print r_ohm
print rf_ohm
let hold_p_v = v(ap)
let hold_n_v = v(an)
print hold_p_v
print hold_n_v
let vcm_v = (v(outp) + v(outn)) / 2
print vcm_v

ac lin 1 10k 10k
let cf_farad = -imag(i(vc)) / (2 * pi * 10k)
print cf_farad

alter @vc[acmag] = 0
alter @iinp[acmag] = 0.5
alter @iinn[acmag] = 0.5
alter @iinn[acphase] = 180
ac dec 40 1k 10meg
let zt = mag(v(outn) - v(outp))
meas ac zt_ohm find zt at=10k
let zt_corner = zt_ohm / sqrt(2)
meas ac pole_hz when zt=zt_corner fall=last

let zt_db = db(zt)
let zt_phase_deg = 180 / pi * cph(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ti_response.dat zt_db zt_phase_deg
.endc
.end
