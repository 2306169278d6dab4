* ============================================================================
* maira.spice           MAIRA variable-gain amplifier top level
* ============================================================================
.subckt maira vdd vss inp inn outp outn vctrl iref en
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd
xdac  vdd vss en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+     vctrl vc pd maira_dac
xbias vdd vss iref vc vbp vbn vbq vsteer vgc hold pd pdn maira_bias
xtc   vdd vss inp inn vgc vsteer vbp vbn ap an maira_tc
xtip  vdd vss ap ap outn vbq hold pdn maira_ti
xtin  vdd vss an an outp vbq hold pdn maira_ti
xcmfb vdd vss outp outn vmid vbn ap an maira_cmfb
xvmid vdd vss vbn vbp pdn vmid maira_ref

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xcap  ap   vss  cparasitic c=20f                 $ estimated wiring of ap
xcan  an   vss  cparasitic c=20f                 $ estimated wiring of an
xcvc  vc   vss  cparasitic c=20f                 $ estimated wiring of vc
.ends maira
