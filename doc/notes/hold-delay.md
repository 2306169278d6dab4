# Hold released too early

The first hold timer charged its 1.5 pF from a 0.15 um by 20 um copy of the `vbp` branch and released `hold` only 30 us after the supply passed 0.7 V at tt (15 us at ff_hot), against about 100 us in the plan. The copy is now 60 um long, and `hold` falls 107 us after the supply passes 0.7 V at tt, 143 us at ss_cold and 78 us at ff_hot (supply bench with a 50 us ramp, measured by hand on the operating deck of each corner).
