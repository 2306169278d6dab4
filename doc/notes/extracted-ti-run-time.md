# Simulation time with the TI amplifiers extracted

With `maira_ti` first drawn, the replica diode `xmr` had 100 fingers of 0.3 um, and Magic extracts every finger as a device of its own. Each TI cell then held 115 MOS devices, against 9 in its schematic, and the whole VGA 357. An operating point of the offset bench at tt took 24 s instead of 12 s with the TI schematic in place (the same deck run by hand with either cell), and the sixty offset runs of each mismatch row took 60 s to 90 s each, because about a third of them fall back to the 2 ms transient operating point. The simulation of every bench at every corner took 21 minutes on 8 cores (`signoff sim` of all transistor benches).

The replica now has 25 fingers, fed 1.0 nA instead of 3.97 nA at tt by a bias device of l=32u instead of 8u. Its Vgs and so the stack's resistance are unchanged: the half-power corner of the quasi-floating gate stayed at 144 Hz at tt and moved from 70.1 Hz to 71.1 Hz at ss_cold, 1164 Hz to 1167 Hz at ff_hot and 478 Hz to 479 Hz at fs_hot_low (ac deck of the schematic at ctrl 0.75, run by hand with either size). A bias device of l=24u gave 1.36 nA and moved the corner by up to 30%, so the kit's narrow device does scale with L here. Each TI cell now extracts to 40 devices.
