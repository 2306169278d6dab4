# Error amplifier input in triode at the skew corner

At `fs_hot_low` and ctrl 0.25 the input device of the common-mode error amplifier had 0.05 V across it against a VDSAT of 0.13 V, and 0.09 V at ss_cold (ac bench operating point, printed by hand). Its source follows the sensed output common mode less a low Vgs (fast NMOS at 85 C, 8 um by 1 um at 0.7 uA), while its drain drives the trim PMOS gates and sits at `vdd` less the slow trim PMOS Vsg and the drop across the trim degeneration. The output common mode erred by 15 mV there (0.555 V against 0.540 V).

The input pair is now 1.5 um wide, which raises its Vgs by about 60 mV, and the trim degeneration is 50 kohm instead of 100 kohm, which raises the amplifier output by about 60 mV. The input device now has 0.19 V at `fs_hot_low` and 0.22 V at ss_cold against VDSAT of 0.14 V and 0.11 V, and its tail sink keeps 0.19 V at ss_cold against 0.13 V. The output common mode is 0.5405 V at `fs_hot_low` (ac bench operating points on the schematic, printed by hand).

The lower degeneration raised the trim transconductance from about 6 uS to 9 uS, and the common-mode phase margin fell to 52 degrees at ff_hot (stability bench on the schematic, run by hand). The degeneration of the error amplifier was raised from 1 Mohm to 1.7 Mohm to restore the crossover, and pm_cm is now 65.7 to 70.9 degrees over the four corners (`signoff run signoff/maira.toml` with the drawn core).
