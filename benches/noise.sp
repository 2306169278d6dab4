* noise.sp: MAIRA input-referred noise density at 10 kHz
* ============================================================================
* noise.sp              MAIRA input-referred noise density at 10 kHz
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

vdd       vdd       0         {vdd}
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k

* Noiseless split of one differential source, then the 1 kohm source resistors
vdm   dm    0     dc 0 ac 1
ep    sp    0     value={0.35 + 0.5*v(dm)}
en    sn    0     value={0.35 - 0.5*v(dm)}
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
* pseudo-resistor bias have settled when it ends.
optran 1 1 1 1u 2m 0
noise v(outp,outn) vdm lin 1 10k 10k
setplot noise1
let vn_nv = 1e9 * inoise_spectrum
print vn_nv

* ----------------------------------------------------------------------------
* Input-referred spectrum, 100 Hz to 1 MHz
* ----------------------------------------------------------------------------
noise v(outp,outn) vdm dec 10 100 1meg

* noise leaves its integrated plot current, so the spectrum is the one before.
setplot previous
let vn_spectrum_nv = 1e9 * inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.dat vn_spectrum_nv
.endc
.end
