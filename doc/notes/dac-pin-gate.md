# Pin gate of the DAC

A pin gate of 1 um devices at minimum length measured 76 kohm at mid-rail at ss_cold, against the 20 kohm that keeps the drop of the `vgc` network's current small beside the model's tolerance. The kit's threshold falls as the channel gets longer, so the gate's worst point fell to 17 kohm with the same widths at NMOS l=0.5u and PMOS l=0.2u (dac bench at ss_cold, swept over 0.25 to 0.75 `vdd`).

The first sized gate, with the tap gate's lengths and 1.5 um devices, read 7.7 kohm at mid-rail. In code mode with `vctrl` at `vss`, its NMOS then had no gate drive to spare and passed 13.7 nA into `vc` at ff_hot, which moved tap 13 by 5 mV, about a third of the finest code step at 1.32 V. The gate now has a short NMOS (1.5u by 0.13u) and a long, wide PMOS (8u by 0.4u). On the schematic it read 12.4 kohm at mid-rail at ss_cold, and with `vctrl` at a rail in code mode it passed 2.25 nA and moved tap 13 by 0.80 mV at ff_hot (dac bench of the sign-off run before the DAC was drawn). The drawn gate reads 11.3 kohm and passes 3.03 nA (rows `dac_gate` and `dac_pin_off`, dacpin bench of the sign-off run with the DAC extracted, design note on drawing maira_dac).
