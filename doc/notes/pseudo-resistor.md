# Pseudo-resistor bias

The plain pseudo-resistor settles in seconds at ss_cold, so each NMOS gate is biased instead: a small copy of the TI PMOS current (about 3 nA) sets the Vgs of a replica diode, and a stack of narrow devices at that Vgs gives UT/I times their W/L ratio.

The first version used a 4 um by 0.5 um replica for a 0.15 um by 10 um device and gave 33 Mohm instead of 1 Gohm, with the coupling corner at 12 kHz. Long and narrow devices of this kit have a much lower threshold than short ones, so a W/L ratio across lengths does not hold. Replica and stack now share L (12 um) and finger width (0.3 um).

The corner of the gate coupling is 320 Hz at tt and 190 Hz at ss_cold, but 2.8 kHz at ff_hot (ac bench operating point, ctrl 0.75, transfer from `an` to the gate). At 85 C the replica conducts its 5 nA at zero Vgs, so the stack cannot be biased further off. The row is open in the pending list. After the supply falls from 1.32 V to 1.08 V, the gate offset from `vbq` decays with a time constant of about 3.6 ms at tt, 8 ms at ss_cold and well under 1 ms at ff_hot (supplystep deck run by hand with the gate saved). After the 5 ms ramp, with `hold` released at about 3 ms, the gate is still 53 mV above `vbq` at 7.5 ms at tt and 70 mV at ss_cold. The rows `supply_step_gain` and `supply_step_current` hold at every corner all the same.

A stack of sixteen devices with Cbat at 0.6 pF brought the ff_hot corner to 0.6 kHz, but the gate then took several milliseconds to settle at ss_cold: the supply current read 56 uA 1 ms after the supply step (row `supply_step_current`, at most 45 uA), and several slow-cold operating points and transients failed to converge. The corners of the pseudo-resistor span about twenty times between ss_cold and ff_hot, so the four-device stack was kept and the ff_hot corner stays open.

With the wider TI PMOS and a bias device of 8 um (see the steering headroom and input noise notes), a first run by hand gave a coupling corner of 190 Hz at tt, 96 Hz at ss_cold, 1.5 kHz at ff_hot and 605 Hz at `fs_hot_low`, and a decay of the gate offset after the supply fall of about 1.8 ms at tt, 3.8 ms at ss_cold, 0.2 ms at ff_hot and 0.3 ms at `fs_hot_low`. The reference level and the measure of that run are not recorded, so both were run again on the final design with a stated measure.

- Coupling corner: the ac deck of the sign-off run at ctrl 0.75 swept from 0.1 Hz to 100 kHz, half-power point of v(gq)/v(ap) against its largest value in that span (0.76 to 0.79). It is 147 Hz at tt, 73 Hz at ss_cold, 1.16 kHz at ff_hot and 486 Hz at `fs_hot_low`. At 10 kHz the ratio is 0.74 at tt.
- Settling after the supply fall: the supplystep deck of the sign-off run extended to 30 ms with the gate saved, averaged over 0.1 ms, deviation from its value at 29 ms. The deviation falls to 1/e of its first value in 2.1 ms at tt, 4.8 ms at ss_cold, 0.20 ms at ff_hot and 0.36 ms at `fs_hot_low`, and within 1 mV in 9.1, 16.0, 0.9 and 2.2 ms.

Both decks were run by hand with the drawn core, and the gain at 1 kHz against 10 kHz is now a row of its own (`flatness_1k`).

When `maira_ti` was drawn, the replica was cut from 100 fingers at about 4 nA to 25 fingers at 1 nA, with the same Vgs and so the same stack resistance (design note on the simulation time with the TI amplifiers extracted).
