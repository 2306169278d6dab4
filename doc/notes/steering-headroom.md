# Steering cascode in triode at slow-cold

With `vsteer` at 0.6 `vdd` and `vgc` at 0.3 `vdd` + 0.6 `vctrl`, the first operating point at ss_cold and ctrl 0.75 put the steering source at 0.48 V and the TI input node at 0.55 V. The `vgc` cascode had 0.07 V across it and sat in triode, because its Vgs carries the body effect (source near 0.45 V, bulk at ground).

Both gate levels were moved down by 0.05 `vdd`: `vsteer` = 0.55 `vdd` and `vgc` = 0.25 `vdd` + 0.6 `vctrl`. The steering input is unchanged, 0.6 (`vctrl` - 0.5 `vdd`), and the mirror keeps 0.22 V at minimum gain at ss_cold. The cascode now has 0.13 V at ss_cold (ac bench, ss_cold, ctrl 0.75, operating point printed by hand).

## Steering tail at the skew corner

At `fs_hot_low` (fast NMOS, slow PMOS, 1.08 V, 85 C) the row `steering_max` read 0.899 against 0.9, and the `vgc` cascode had 0.094 V across it against a VDSAT of 0.134 V (tc bench, ctrl 0.75, operating point printed by hand). Raising `ap` and `an` in that bench by 50 mV and 100 mV moved the share only to 0.902 and 0.904, so the drain room was not the main loss. The loss is the tail of the steering law. At 1.08 V and 85 C the steering input at ctrl 0.75 is 0.16 V, about four times n UT, and the dump device still takes about 3% of the current.

Two changes were made. The control network now gives `vgc` = 0.2 `vdd` + 0.7 `vctrl` from 1, 3.5 and 7 Mohm, so the steering input is 0.7 (`vctrl` - 0.5 `vdd`) and the share at ctrl 0.75 rose to 0.915 at `fs_hot_low` (tc bench). The TI PMOS was widened from 4 um to 16 um in four fingers, which lowers its Vsg from 0.45 V to 0.36 V at `fs_hot_low` and from 0.38 V to 0.29 V at ff_hot (ac bench operating point at ctrl 0.75). The TI input node then sits higher, and the cascode has 0.16 V against its VDSAT of 0.13 V at `fs_hot_low`. The PMOS copies and trim sources at the TI input keep 0.29 V of VSD at ff_hot against a VDSAT of 0.17 V (the same operating points).

The pseudo-resistor bias device, which copies the TI PMOS Vsg, was shortened from 40 um to 8 um to keep its current near 3 nA at the lower Vsg.

The crossings were run again after both changes (`make crossings`, kept in `doc/runs`). At ff, 1.08 V, 85 C the share at ctrl 0.75 reads 0.910 and at ss, 1.08 V, 85 C it reads 0.908. Every row holds there except `function_typ`, whose window of 0.57 V to 0.63 V applies at the nominal 1.2 V only, because the output common mode follows `vdd/2` (0.54 V at 1.08 V).
