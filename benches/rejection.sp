* rejection.sp: MAIRA supply and common-mode rejection at 10 kHz
* ============================================================================
* rejection.sp          MAIRA supply and common-mode rejection at 10 kHz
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
.param vdd=1.2 ctrl=0.75

* ----------------------------------------------------------------------------
* Supply, reference and control
* ----------------------------------------------------------------------------
vdd       vdd       0         dc {vdd} ac 0
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k

* ----------------------------------------------------------------------------
* Input through 1 kohm from the LNA common mode
* ----------------------------------------------------------------------------
vinp  sp    0     dc 0.35 ac 0.5
vinn  sn    0     dc 0.35 ac -0.5
rinp  sp    inp   1k
rinn  sn    inn   1k

* en and every tap line low: pin mode
xdut  vdd 0 inp inn outp outn vctrl iref 0
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 maira
cop   outp  0     2p
con   outn  0     2p

* The hold timer capacitor has no DC path, so the operating point is given
* its state after power-up, and the outputs start at their common mode.
.nodeset v(xdut.xbias.hc)={vdd} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1

* Where Newton and source stepping fail, the transient operating point runs
* 2 ms instead of 10 us, so that the hold timer, the filters and the
* pseudo-resistor bias have settled when it ends.
optran 1 1 1 1u 2m 0

* ----------------------------------------------------------------------------
* Differential gain
* ----------------------------------------------------------------------------
ac lin 1 10k 10k
let vod = mag(v(outp) - v(outn))
set gain_dm = $&vod

* ----------------------------------------------------------------------------
* Supply ripple, inputs quiet
* ----------------------------------------------------------------------------
* The circuit is reset before each further analysis, because on some
* slow-cold samples the operating point fails when it starts from the last
* solution. The mismatch draw is kept across the reset.
reset
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 10k 10k
let vod = mag(v(outp) - v(outn))
let voc = mag(v(outp) + v(outn)) / 2
set gain_supply_dm = $&vod
set gain_supply_cm = $&voc

* ----------------------------------------------------------------------------
* Input common mode, supply quiet
* ----------------------------------------------------------------------------
reset
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
ac lin 1 10k 10k
let vod = mag(v(outp) - v(outn))
set gain_cm_dm = $&vod

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let gain_db    = 20 * log10($gain_dm)
let psrr_db    = 20 * log10($gain_dm / $gain_supply_dm)
let psrr_cm_db = 20 * log10($gain_dm / $gain_supply_cm)
let cmrr_db    = 20 * log10($gain_dm / $gain_cm_dm)
print gain_db psrr_db cmrr_db psrr_cm_db
.endc
.end
