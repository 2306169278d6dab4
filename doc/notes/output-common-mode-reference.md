# Output common mode held at 0.6 V

The common-mode loop compared the mean of the outputs with `vmid`, the middle of the rhigh string across the supply in `maira_bias`, so the outputs sat at `vdd/2`: 0.6 V at 1.2 V only. The specification asks for 0.6 V, and the locked row `output_cm` holds the output common mode after power-up within 0.57 V to 0.63 V at ctrl 0.75 at every corner. On the previous circuits the startup bench gave the levels below (`signoff sim signoff/maira.toml startup` on 2eb9043, all five blocks extracted). `function_typ` reads the same figure at tt alone, where `vdd/2` is 0.6 V, so no row had seen it.

| Corner | Output common mode (V) |
|---|---|
| tt | 0.602 |
| ss_cold | 0.541 |
| ff_hot | 0.662 |
| fs_hot_low | 0.540 |
| ff, 1.32 V, 0 C | 0.663 |
| ss, 1.32 V, 0 C | 0.664 |

## Fix

The only absolute reference in the block is the bench current into `iref`, and a resistor that it flows through moves by 10% over the rppd corners and more over rhigh's, against the 5% that the row allows. `vmid` now comes from a current-mode bandgap in a new leaf block, `maira_ref`. An amplifier holds the emitter node of one pnpMPA (`bna`) equal to the node above R1 and eight pnpMPA (`bnb`), and each side carries R2 to `vss`, so every PMOS source carries VT ln 8 / R1 + Vbe / R2. A third copy into R3 gives

    vmid = R3 (VT ln 8 / R1 + Vbe / R2)

All four resistors are units of the same rhigh strip (R1 one unit, each R2 ten, R3 five), so only their ratios enter: R2/R1 = 10 cancels the slope of Vbe and R3 sets 0.6 V. The block draws 1.52 uA at tt, fed by `vbn` for the amplifier tail and `vbp` for the start-up pull-up, and `pdn` turns it off with `maira_bias`. The string in `maira_bias` now sets only `vsteer`, so the steering law keeps its ratio to the supply. Its middle node is the inner net `smid`, and its exit on the layout was removed.

The loop also rests with no current, and at 0 C it has a second state with `vmid` near 0.26 V and both amplifier inputs near 0.52 V, where the pnp devices barely conduct and both sides look like R2 alone (operating points of the reference alone at tt and ff and 0 C, schematic decks run by hand). A start-up that pulled the amplifier output down only while `hold` was asserted left that state to the benches that solve an operating point with `hold` released, and it pulled `vmid` to 0.66 V to 0.75 V while it acted. The start-up now senses `vmid` with a short NMOS (xbsn), whose threshold lies between 0.26 V and 0.6 V at every corner, so a third device pulls the amplifier output down whenever `vmid` is low and lets go once it is up. Operating points of the reference alone then found 0.593 V to 0.608 V at the four corners and six crossings of process, supply and temperature with no node set, and a 30 nA pulse into the amplifier output recovered with at most 1.5 mV of overshoot (schematic decks run by hand).

## Own block

The bandgap was first drawn inside `maira_bias` (89.4 um by 97.4 um, `signoff run signoff/maira_bias.toml` SIGNOFF PASS, `vmid` 0.594 V to 0.610 V). ngspice hands out the mismatch draws in netlist order, and `maira_bias` is placed ahead of `maira_tc`, so 50 more devices there would have given every mismatch sample of the core, the TI amplifiers and the common-mode loop new draws, and `offset_mid_swing` and `model_offset` would have moved by chance rather than by the change. `maira_ref` is instantiated last in `maira`, after `maira_cmfb`, and `maira_bias` keeps its devices and their order. The offset bench at tt with three samples on the schematics (`signoff sim signoff/maira.toml offset --corner tt --schematic --samples 3`) gave an input-referred sigma of 0.3025 mV before and 0.3021 mV after, and each output's largest shift at ctrl 0.5 182.88 mV before and 182.96 mV after, so the samples are the same draws.

## Result

The row was met at the first attempt. The table gives the output common mode from the startup bench of the sign-off run and the level of `vmid` from the block's own row, with the previous levels beside them.

| Corner | Output common mode before (V) | Output common mode now (V) | `vmid` of the drawn block (V) |
|---|---|---|---|
| tt | 0.602 | 0.597 | 0.595 |
| ss_cold | 0.541 | 0.594 | 0.594 |
| ff_hot | 0.662 | 0.612 | 0.609 |
| fs_hot_low | 0.540 | 0.596 | 0.596 |

At the crossings (`make crossings`, doc/runs/crossings.txt) the output common mode is 0.601 V at ff, 1.08 V, 85 C, 0.589 V at ss, 1.08 V, 85 C, 0.600 V at ss, 1.32 V, 0 C and 0.602 V at ff, 1.32 V, 0 C, and `vmid` of the drawn block lies between 0.590 V and 0.601 V there.

The block costs 1.52 uA at tt, which brings the supply row from 31.9 uA to 33.4 uA (limit 35 uA), and 3,510 um2, which brings the drawn blocks of one VGA to 29,259 um2 (budget 30,000 um2). At 1.08 V the outputs now sit 53 mV to 56 mV higher than before, so the TI PMOS have less room above a 400 mVpp signal, and at 1.32 V they sit 50 mV lower. Every row that held still holds at every corner. The rows that moved most are given below (sign-off run before and after the change).

| Row | Before | After | Limit |
|---|---|---|---|
| `supply_current` at tt | 31.9 uA | 33.4 uA | at most 35 uA |
| `thd` at ff_hot | -84.6 dB | -83.1 dB | at most -40 dB |
| `pm_cm` at ff_hot | 62.2 deg | 61.7 deg | at least 50 deg |
| `supply_step_current` at ss_cold | 43.1 uA | 44.3 uA | 20 uA to 45 uA |
| `pd_current` at tt | 72.6 nA | 73.2 nA | at most 100 nA |
| `model_offset` at tt | 1.575 | 1.504 | at most 1, pending |
| `noise` (stretch) at fs_hot_low | 81.2 nV/rtHz | 81.2 nV/rtHz | at most 80 nV/rtHz |

The amplifier's loads have the size of the sources and carry a third of their current, so its output sits about 0.1 V below the loads' gate, which leaves a systematic input offset of 1.7 mV to 2.9 mV over the corners and lowers `vmid` by 9 mV to 14 mV. R3 was chosen with that offset in place. The matched devices of the bandgap are drawn in single rows. The three PMOS sources share one centroid with `xbp3` in the middle, but the amplifier loads stand 36.7 um apart and the input pair 5.5 um, and an offset there reaches `vmid` five times larger (R3/R1). The reference is not run with mismatch, so the spread of `vmid` on a real part is not known.

## Planted faults of the top level

The first whole sign-off run after the change failed its faults check, because the two netlist faults (`dac_pd_tied_low`, `steering_gates_swapped`) patch the `xbias` line of spice/maira.spice, which still named `vmid` in their hunks, and neither hunk applied. Both hunks now carry the new port list. Each patched copy was run once at tt (pdown bench: `pd_current` 1,202 nA against 100 nA; ac bench: `gain_max` -19.4 dB against 36 dB), and the clean-clone CI run caught all five faults.
