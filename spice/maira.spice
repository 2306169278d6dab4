* ============================================================================
* maira.spice           MAIRA variable-gain amplifier top level
* ============================================================================
.subckt maira vdd vss inp inn outp outn vctrl iref
xbias vdd vss iref vctrl vbp vbn vbq vmid vsteer vgc hold maira_bias
xtc   vdd vss inp inn vgc vsteer vbp vbn ap an maira_tc
xtip  vdd vss ap ap outn vbq hold maira_ti
xtin  vdd vss an an outp vbq hold maira_ti
xcmfb vdd vss outp outn vmid vbn ap an maira_cmfb

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xcap  ap   vss  cparasitic c=20f                 $ estimated wiring of ap
xcan  an   vss  cparasitic c=20f                 $ estimated wiring of an
.ends maira
