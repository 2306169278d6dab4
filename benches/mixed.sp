* mixed.sp: MAIRA under its gain code logic, against the amplifier without DAC
* ============================================================================
* mixed.sp              MAIRA under its gain code logic in Icarus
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
.param vdd=1.2 ctrl=0.375
.param tramp=50u trelease=60u tcode=600u tpin=900u tedge=2n

* ----------------------------------------------------------------------------
* Reference amplifier without the DAC
* ----------------------------------------------------------------------------
* The cells are connected as in spice/maira.spice, except that the vctrl pin
* drives the vgc network directly.
.subckt maira_nodac vdd vss inp inn outp outn vctrl iref
xbias vdd vss iref vctrl vbp vbn vbq vsteer vgc hold 0 pdn maira_bias
xtc   vdd vss inp inn vgc vsteer vbp vbn ap an maira_tc
xtip  vdd vss ap ap outn vbq hold pdn maira_ti
xtin  vdd vss an an outp vbq hold pdn maira_ti
xcmfb vdd vss outp outn vmid vbn ap an maira_cmfb
xvmid vdd vss vbn vbp pdn vmid maira_ref
xcap  ap   vss  cparasitic c=20f
xcan  an   vss  cparasitic c=20f
.ends maira_nodac

* ----------------------------------------------------------------------------
* Supply ramp, references and control pins
* ----------------------------------------------------------------------------
vdd       vdd       0         pwl(0 0 {tramp} {vdd})
* The reference pin carries 1 pF of wiring. Without it a transient operating
* point can drive iref far past the rails before the gate filter of the
* bias diode charges.
iref      0         iref      1u
ciref     iref      0         1p
irefref   0         iref2     1u
cirefref  iref2     0         1p
vcontrol  control   0         pwl(0 0 {tramp} {ctrl*vdd})
rcontrol  control   vctrl     10k
vcontrol2 control2  0         pwl(0 0 {tramp} {ctrl*vdd})
rcontrol2 control2  vctrl2    10k

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* The 10 MHz clock runs in three bursts of twenty cycles, around the release
* of reset and around each load, so that the transient is not cut into 50 ns
* steps for a millisecond. Inputs move at falling edges.
vburst1   clk1      0         pulse(0 {vdd} {trelease-1u} {tedge} {tedge} 48n 100n 20)
vburst2   clk2      clk1      pulse(0 {vdd} {tcode-1u} {tedge} {tedge} 48n 100n 20)
vburst3   clk       clk2      pulse(0 {vdd} {tpin-1u} {tedge} {tedge} 48n 100n 20)
vrst      rst_n     0         pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
vload     load      0         pwl(0 0 {tcode+50n} 0 {tcode+50n+tedge} {vdd} {tcode+150n} {vdd}
+                                 {tcode+150n+tedge} 0 {tpin+50n} 0 {tpin+50n+tedge} {vdd}
+                                 {tpin+150n} {vdd} {tpin+150n+tedge} 0)
vmode     mode      0         pwl(0 0 {tcode-500n} 0 {tcode-500n+tedge} {vdd} {tpin-500n} {vdd}
+                                 {tpin-500n+tedge} 0)
vcode     code      0         pwl(0 0 {tcode-500n} 0 {tcode-500n+tedge} {vdd})

* ----------------------------------------------------------------------------
* maira_ctrl in Icarus
* ----------------------------------------------------------------------------
* Inputs in port order, then en and sel[15:0] most significant bit first.
aadc  [clk rst_n load mode code code code code]
+     [dclk drst_n dload dmode dcode3 dcode2 dcode1 dcode0] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
actrl [dclk drst_n dload dmode dcode3 dcode2 dcode1 dcode0]
+     [den dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6
+      dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] null maira_ctrl
.model maira_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/maira_ctrl.vvp"]
adac  [den dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6
+      dsel5 dsel4 dsel3 dsel2 dsel1 dsel0]
+     [en s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* ----------------------------------------------------------------------------
* Inputs through 1 kohm, 10 kHz tone once the supply is up
* ----------------------------------------------------------------------------
* 1 mV peak differential into both amplifiers
vcm       cm        0         pwl(0 0 {tramp} 0.35)
vtonep    sp        cm        sin(0  0.5m 10k 100u)
vtonen    sn        cm        sin(0 -0.5m 10k 100u)
rinp      sp        inp       1k
rinn      sn        inn       1k
rinp2     sp        inp2      1k
rinn2     sn        inn2      1k

xdut  vdd 0 inp inn outp outn vctrl iref en
+     s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 0 maira
cop   outp  0     2p
con   outn  0     2p
xref  vdd 0 inp2 inn2 refp refn vctrl2 iref2 maira_nodac
crp   refp  0     2p
crn   refn  0     2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 1200u 0 0.5u uic
let pin_current = -i(vcontrol)
let ref_current = -i(vcontrol2)
wrdata mixed.txt v(outp) v(outn) v(refp) v(refn) v(inp) v(inn) pin_current ref_current

* ----------------------------------------------------------------------------
* Tap lines high in pin mode, after reset and after the return
* ----------------------------------------------------------------------------
let taps = v(s0) + v(s1) + v(s2) + v(s3) + v(s4) + v(s5) + v(s6) + v(s7)
+ + v(s8) + v(s9) + v(s10) + v(s11) + v(s12) + v(s13) + v(s14) + v(s15)
meas tran supply_v avg v(vdd) from=400u to=600u
meas tran taps_pin max taps from=400u to=600u
meas tran taps_return max taps from=1000u to=1200u
meas tran en_pin max v(en) from=400u to=600u
meas tran en_return max v(en) from=1000u to=1200u
let pin_taps = taps_pin / supply_v
let return_taps = taps_return / supply_v
let pin_en = en_pin / supply_v
let return_en = en_return / supply_v
print pin_taps return_taps pin_en return_en

* ----------------------------------------------------------------------------
* Windows of the tones, in seconds
* ----------------------------------------------------------------------------
echo pin 400e-6 600e-6 > windows.txt
echo code 700e-6 900e-6 >> windows.txt
echo return 1000e-6 1200e-6 >> windows.txt
.endc
.end
