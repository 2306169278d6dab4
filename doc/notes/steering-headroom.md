# Steering cascode in triode at slow-cold

With `vsteer` at 0.6 `vdd` and `vgc` at 0.3 `vdd` + 0.6 `vctrl`, the first operating point at ss_cold and ctrl 0.75 put the steering source at 0.48 V and the TI input node at 0.55 V. The `vgc` cascode had 0.07 V across it and sat in triode, because its Vgs carries the body effect (source near 0.45 V, bulk at ground).

Both gate levels were moved down by 0.05 `vdd`: `vsteer` = 0.55 `vdd` and `vgc` = 0.25 `vdd` + 0.6 `vctrl`. The steering input is unchanged, 0.6 (`vctrl` - 0.5 `vdd`), and the mirror keeps 0.22 V at minimum gain at ss_cold. The cascode now has 0.13 V at ss_cold (ac bench, ss_cold, ctrl 0.75, operating point printed by hand).
