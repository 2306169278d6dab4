# Hold released too early

The first hold timer charged its 1.5 pF from a 0.15 um by 20 um copy of the `vbp` branch and released `hold` only 30 us after the supply passed 0.7 V at tt (15 us at ff_hot), against about 100 us in the plan. The copy is now 60 um long, and `hold` falls 107 us after the supply passes 0.7 V at tt, 143 us at ss_cold and 78 us at ff_hot (supply bench with a 50 us ramp, measured by hand on the operating deck of each corner).

## Gate tunnelling on the timer node

At ff, 1.32 V and 85 C a thin-oxide gate of 0.6 um2 on `hc` tunnels about 4.9 nA once `hc` is high (an inverter of two 0.15 um by 4 um devices, operating point with the gate at 1.32 V), which equals the 5 nA that charges the timer. The release time then depended on gate leakage.

A thick-oxide first inverter removed the tunnelling, but with no leakage left on `hc` the operating points of the THD and offset benches no longer converged by source stepping and fell back to a short transient, which started the THD run with `hold` asserted and read -74 dB at tt instead of -89 dB (sign-off run, then the THD bench at tt run by hand with the operating point fixed). The first inverter is now a 0.15 um by 4 um PMOS over a 0.15 um by 0.13 um NMOS. The NMOS gate tunnels under 30 pA at ff_hot, the long PMOS limits the crossover current to 0.7 uA, and the operating points converge as before. `hold` is released 137 us after the start of the 50 us supply ramp at tt, 200 us at ss_cold, 87 us at ff_hot and 141 us at `fs_hot_low` (startup bench, row `hold_release`). The short NMOS sets the inverter threshold lower, so the release comes earlier than with the first timer.
