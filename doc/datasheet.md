# MAIRA variable-gain amplifier

## 1 Description

MAIRA is the variable-gain stage of a bioimpedance read-out channel. It takes the differential output of a fixed-gain LNA at a 0.35 V common mode, gives an analog-controlled gain from about -18 dB to 41 dB at 10 kHz (typical), and drives the quadrature demodulator with 2 pF on each output at a 0.6 V common mode. The bandwidth is about 210 kHz at typical and does not move with the gain. The block runs from 1.08 V to 1.32 V and 0 C to 85 C on sg13_lv devices of IHP SG13G2 and draws 33.4 uA at typical, bias included. The gain can instead be set by a 4-bit code, through a resistor-string DAC in front of the control network and the logic `maira_ctrl` that loads the code (section 6). A `pd` pin powers the analog part down to its leakage, 73 nA at typical, and it wakes up within 100 us (section 4.3).

The signal path is a transconductance-transimpedance amplifier. PMOS super source followers force the input difference across the degeneration resistor R (rppd, 20 kohm). NMOS mirrors copy each follower's signal current into a steering pair, whose gates are `vgc` and `vsteer`. The pair passes the share alpha to the input of a class-AB transresistance (TI) amplifier and returns the rest to the supply. Each TI amplifier sets its output through Rf (rhigh, 1.3 Mohm) and Cf (cap_cmim, 0.54 pF), so that

    Av = 2 alpha Rf / R

A replica steering pair returns the steered DC to each TI input, and a continuous-time common-mode loop senses the outputs through rhigh resistors and holds them at `vmid`. A current-mode bandgap (`maira_ref`) sets `vmid` at 0.6 V from the ratios of rhigh units, so the output common mode does not follow the supply. The gate of each TI NMOS is quasi-floating, coupled to the input through Cbat and biased through a MOS pseudo-resistor, and a power-up timer holds it at its bias for about 140 us (`hold`).

```
 vctrl, en, s0..s15, pd -> [maira_dac: pin gate or string tap] -> vc        maira_dac (drawn)
 vc, iref, pd -> [maira_bias: rhigh networks] -> vgc, vsteer, vbp, vbn, vbq, hold, pdn
                                                                            maira_bias (drawn)
 vbn, vbp, pdn -> [maira_ref: bandgap] -> vmid (0.6 V)                      maira_ref (drawn)
                vgc  vsteer
                 |     |
 inp --[SSF]-- X+ --R-- X- --[SSF]-- inn          maira_tc (drawn)
          mirror K, steering pairs, replica
          |                          |
          ap                         an
          |  trim PMOS and bleeds    |            maira_cmfb (drawn)
     [TI: Rf || Cf]             [TI: Rf || Cf]    maira_ti (drawn, twice)
          |                          |
        outn                       outp ---- 2 pF each
          \______ rhigh sense _______/ -> error amplifier against vmid -> trim gates
```

Every figure below names the run that made it and what was simulated. Unless stated otherwise, all six blocks (`maira_tc`, `maira_ti`, `maira_cmfb`, `maira_bias`, `maira_dac` and `maira_ref`) are their extracted layouts (capacitance only), and the wires between them are estimated loads. "Sign-off run" means `signoff run signoff/maira.toml` on the circuits, benches and layouts of the commit that holds this datasheet. In its rows only the project's own `model_offset` was open (section 10), and its faults check caught each of the five planted faults.

## 2 Pins

The pins of the top cell `maira` (spice/maira.spice) are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| vss | supply | ground |
| inp, inn | input | differential input, common mode 0.35 V, PMOS gates |
| outp, outn | output | differential output, common mode 0.6 V, non-inverting from `inp` to `outp` |
| vctrl | input | gain control, 0.25 `vdd` (minimum gain) to 0.75 `vdd` (maximum gain), 2.74 Mohm to 0.5 `vdd` at tt |
| iref | input | bias reference, 1 uA into the pin |
| en | input | mode from `maira_ctrl`: low for pin mode, high for code mode (section 6) |
| s0 to s15 | input | tap lines from `maira_ctrl`: one high in code mode, all low in pin mode |
| pd | input | power-down, high active (section 4.3) |

## 3 Operating conditions

The block is characterised under the conditions below. The benches drive each input through 1 kohm from 0.35 V, drive `vctrl` through 10 kohm, and load each output with 2 pF.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 85 | C |
| Input common mode | | 0.35 | | V |
| Source resistance, each input | | 1 | | kohm |
| Load, each output | | 2 | | pF |
| Reference current into iref | | 1 | | uA |
| Control ctrl = vctrl / vdd | 0.25 | | 0.75 | |

The four sign-off corners are tt (tt, 1.2 V, 27 C, typical passives), ss_cold (ss, 1.08 V, 0 C, slow passives), ff_hot (ff, 1.32 V, 85 C, fast passives) and fs_hot_low (fast NMOS, slow PMOS, 1.08 V, 85 C, slow passives).

## 4 Electrical characteristics

The table gives the figures of the sign-off run at each corner. Gain and bandwidth are those of the differential output at 10 kHz.

| Parameter | Condition | tt | ss_cold | ff_hot | fs_hot_low | Limit |
|---|---|---|---|---|---|---|
| Maximum gain (dB) | ctrl 0.75 | 41.44 | 43.04 | 38.36 | 41.11 | at least 36 |
| Minimum gain (dB) | ctrl 0.25 | -18.33 | -17.02 | -16.26 | -4.50 | at most 8 |
| Gain range (dB) | ctrl 0.25 to 0.75 | 59.8 | 60.1 | 54.6 | 45.6 | at least 40 (stretch) |
| -3 dB bandwidth (kHz) | ctrl 0.25 | 208.1 | 147.0 | 305.7 | 172.8 | at least 120 |
| -3 dB bandwidth (kHz) | ctrl 0.5 | 207.1 | 147.6 | 301.4 | 172.5 | at least 120 |
| -3 dB bandwidth (kHz) | ctrl 0.75 | 207.8 | 147.2 | 303.6 | 172.7 | at least 120 |
| Phase at 100 kHz, spread over ctrl (deg) | ctrl 0.25, 0.5, 0.75 | 0.12 | 0.12 | 0.24 | 0.02 | at most 1 (own row) |
| Gain at 1 kHz against 10 kHz (dB) | ctrl 0.75 | 0.007 | 0.019 | 0.142 | 0.010 | at most 0.5 (own row) |
| THD (dB) | 400 mVpp out, ctrl 0.75 | -88.9 | -87.0 | -83.1 | -87.7 | at most -40 |
| THD (dB) | 120 mVpp in, ctrl 0.25 | -48.5 | -47.1 | -43.2 | -48.3 | at most -40 (own row) |
| Input noise at 10 kHz (nV/rtHz) | ctrl 0.75 | 71.9 | 73.4 | 73.6 | 81.2 | at most 80 (stretch) |
| Offset sigma, 30 samples (mV) | ctrl 0.75, no trim, input-referred | 0.59 | 0.62 | | | at most 2.5 |
| Output offset sigma, 30 samples (mV) | ctrl 0.75, differential output | 67 | 85 | | | |
| Output offset sigma, 30 samples (mV) | ctrl 0.5, differential output | 44 | 54 | | | |
| Output offset sigma, 30 samples (mV) | ctrl 0.25, differential output | 24 | 31 | | | |
| Each output's 3-sigma shift, 30 samples (mV) | ctrl 0.5 | -66.3 to 64.2 | -82.6 to 80.7 | | | at most 120 (own row) |
| Each output's 3-sigma shift, 30 samples (mV) | ctrl 0.25 | -35.1 to 37.5 | -44.6 to 48.0 | | | at most 290 (own row) |
| Phase margin, TI loops (deg) | worst of ctrl 0.25, 0.5, 0.75 | 92.4 | 92.4 | 92.9 | 92.6 | at least 50 |
| Phase margin, common-mode loop (deg) | worst of ctrl 0.25, 0.5, 0.75 | 63.5 | 64.8 | 61.7 | 67.6 | at least 50 |
| Supply current (uA) | iref excluded, pin mode | 33.4 | 30.5 | 36.2 | 32.5 | at most 35 at tt |
| Supply current (uA) | iref excluded, code mode, codes 0 and 15 | 33.8 | | | | at most 35 at tt (own row) |
| Output common mode (V) | ctrl 0.75, after power-up | 0.597 | 0.594 | 0.612 | 0.596 | 0.57 to 0.63 |

The offset is made at tt and ss_cold only, from the offset bench with 30 fixed-seed mismatch samples at ctrl 0.25, 0.5 and 0.75 (extracted blocks, as in the sign-off run). The output offset sigma is the sample standard deviation of `v(outp) - v(outn)` with the inputs shorted, in the same runs, and each output's 3-sigma shift is half of the mean plus and minus three of those. At ctrl 0.5 a threshold step between the two devices of a steering pair shifts its law, which is steepest there, and the output offset follows. The steering devices are 30 um2 each and drawn about one centroid for that reason (design note on the steering offset), so each output's shift at ctrl 0.5 stays within 82.6 mV at ss_cold (row `offset_mid_swing`, at most 120 mV, a third of the THD row's signal). At ctrl 0.75 the input offset times the gain dominates, and the shift reaches -125.4 mV to 130.6 mV at ss_cold (same run), which the offset row bounds through the input-referred sigma. The supply current at tt is the supply row at ctrl 0.75, and at the other corners it is the supply deck at ctrl 0.5 that the model bench of the sign-off run runs, because the supply row is judged at tt only. It moves by less than 0.3 uA between ctrl 0.25 and 0.75 at tt. `maira_ref` draws 1.52 uA of it at tt, 1.17 uA at ss_cold, 2.29 uA at ff_hot and 1.43 uA at fs_hot_low, because its currents scale with 1/R of the rhigh units (ref_cell deck of `signoff run signoff/maira_ref.toml` with the block's own supply current printed, run by hand).

### 4.1 Supply and common-mode rejection

Rejection at 10 kHz comes from mismatch, since the circuit is symmetric. The table gives the mean and the worst of 30 fixed-seed mismatch samples from `make rejection` (doc/runs/rejection.txt). PSRR is the differential gain over the differential output per volt on `vdd`, and CMRR the differential gain over the differential output per volt of input common mode. Both are referred to the input, so PSRR is lowest at minimum gain, where the differential output per volt of supply is about -42 dB (tt mean) against -33 dB at ctrl 0.75. Without mismatch the extracted blocks give 108.3 dB and 107.1 dB at tt and ctrl 0.75 (`signoff sim` of the rejection deck with no mismatch), since their layouts are not exactly symmetric.

| Corner | ctrl | PSRR mean (dB) | PSRR worst (dB) | CMRR mean (dB) | CMRR worst (dB) |
|---|---|---|---|---|---|
| tt | 0.25 | 23.4 | 10.8 | 67.2 | 62.3 |
| tt | 0.5 | 56.6 | 45.1 | 83.4 | 68.7 |
| tt | 0.75 | 74.3 | 61.6 | 83.9 | 72.9 |
| ss_cold | 0.25 | 23.1 | 10.6 | 65.5 | 58.8 |
| ss_cold | 0.5 | 54.6 | 44.0 | 80.1 | 64.5 |
| ss_cold | 0.75 | 72.0 | 60.0 | 80.8 | 69.3 |

### 4.2 Settling

After a 50 us supply ramp the power-up timer releases `hold` 124 us (tt), 181 us (ss_cold), 81 us (ff_hot) and 130 us (fs_hot_low) after the start of the ramp (startup bench of the sign-off run, row `hold_release`, at least 75 us). The drawn hold capacitor has its bottom plate on `vss`, so the timer is about a tenth faster than with the 200 fF of bottom plate that the schematic estimated. A 10 kHz tone then has its full gain, 41.45 dB at tt and 38.35 dB at ff_hot (row `function`), with the outputs at 0.594 V to 0.612 V over the four corners (row `output_cm`).

A control step from ctrl 0.25 to 0.75, with `vctrl` ramped in 1 us through 10 kohm, moves the output common mode by 118.9 mV at tt, 72.9 mV at ss_cold, 157.5 mV at ff_hot and 66.6 mV at fs_hot_low, in a peak 0.4 us wide at half height at ff_hot, which the startup bench resolves with time steps of 20 ns or less (startup bench of the sign-off run). At ff_hot this misses the own row `ctrl_step_cm` (at most 150 mV), which stands open in signoff/pending. A 50 mV step of the input common mode settles within 1 mV in 3.4 us at most with no overshoot (stability bench of the sign-off run). The input step barely reaches the common-mode loop, so the stability bench also steps a current of 100 nA into each TI input, inside the loop. The output common mode then moves by 28.0 mV (ff_hot) to 39.2 mV (ss_cold) and returns within 1 mV in 1.77 us to 4.49 us with no overshoot, at ctrl 0.25, 0.5 and 0.75 (rows `cm_loop_overshoot`, at most 20%, and `cm_loop_settle`, at most 10 us). With the zero of the loop's compensation removed the same step overshoots by 38.6% to 47.7% (design note on the common-mode loop step).

The supplystep bench of the sign-off run ramps the supply to 1.32 V in 5 ms and then lets it fall to 1.08 V. At ctrl 0.75 the gain is 41.63 dB after the ramp and 41.16 dB 1 ms after the fall at tt, and at least 38.26 dB at every corner (row `supply_step_gain`, at least 36 dB). The supply current at those two instants lies between 27.8 uA and 44.3 uA at the four corners (row `supply_step_current`, 20 uA to 45 uA). After such a fall the offset of each quasi-floating gate from `vbq` decays to 1/e in 2.2 ms at tt, 4.8 ms at ss_cold, 0.34 ms at ff_hot and 0.54 ms at fs_hot_low, and to within 1 mV in 8.9, 15.7, 0.9 and 2.1 ms (supplystep deck of the sign-off run extended to 30 ms with the gate saved and averaged over 0.1 ms, run by hand). `hold` is released by its timer only, not when the supply moves, so a supply step inside the band is followed by that slow settling of the TI bias.

### 4.3 Power-down

While `pd` is high MAIRA draws only leakage. A transmission gate cuts the reference diode from `iref`, and `iref` is tied to `vss`, so that a reference left running flows to `vss` and not from `vdd`. The `vsteer` string and the `vgc` network are cut at their `vdd` ends and hang from `vss`, which takes `vsteer`, `vgc` and `vc` to `vss`. The gate line of the sources in `maira_ref` is pulled to `vdd`, so `vmid` falls to `vss` through R3. `vbn` and `vbq` go to `vss` and `vbp` to `vdd`, the hold capacitor is emptied so that `hold` is asserted, and a PMOS in each `maira_ti` holds its output at `vdd`, so that `ap` and `an` follow through Rf and the TI PMOS are off. `maira_dac` opens its string and its pin gate whatever the mode, so that neither `vdd` nor the `vctrl` pin feeds the `vgc` network. `maira_ctrl` is not powered down and keeps its code and mode, and a closed tap stays closed on the open string.

The table below gives the figures of the pdown and wake benches of the sign-off run, the larger of pin mode (ctrl 0.75) and code mode (code 15) where the two differ. The pdown bench powers the amplifier up, raises `pd` 350 us later and reads the supply current 100 us to 150 us after that, with the 1 uA bench reference still running. The wake bench powers up with `pd` high and lowers it 100 us after the end of the supply ramp, with a 10 kHz tone of 1 mV peak at the input.

| Parameter | tt | ss_cold | ff_hot | fs_hot_low | Limit (own row) |
|---|---|---|---|---|---|
| Supply current in power-down (nA) | 73.2 | 4.5 | 258.6 | 145.0 | at most 100 at tt and ss_cold, 500 at ff_hot and fs_hot_low |
| Differential output in power-down (mV) | under 0.001 | under 0.001 | under 0.001 | under 0.001 | at most 10 |
| Each output below `vdd` in power-down (mV) | 0.03 | 0.002 | 0.51 | 0.38 | |
| Wake-up, gain within 1 dB of final (us) | 100 | 100 | 100 | 100 | at most 400 |
| Wake-up, output common mode within 30 mV of final (us) | 100 | 100 | 100 | 100 | at most 400 |
| Gain after wake-up, pin mode (dB) | 41.45 | 43.04 | 38.35 | 41.12 | |
| Gain after wake-up, code 15 (dB) | 40.50 | 41.98 | 37.35 | 39.45 | |

At ff_hot and fs_hot_low the current is the leakage of the long NMOS devices whose gates sit at `vss` with the full supply across them. At tt it is twice what it was with steering devices of a quarter of the area (design note on the steering offset). Pin and code mode differ by less than 1.9 nA. The logic is not in these figures: its leakage at the fast Liberty corner (1.32 V, -40 C) is 57.4 nW for the whole of `maira_ctrl` (flow bench of the sign-off run), a lower bound for a hot part.

After `pd` falls, `vbn` is within 1% of its final level in 2.1 us to 2.5 us and `vgc` in 4.5 us to 11.2 us, and the timer releases `hold` 65 us (ff_hot) to 156 us (ss_cold) later (wake deck in pin mode at the four corners, run by hand with those nodes saved, before the steering devices grew and the `vgc` network changed, so the `vgc` figure is of the earlier network). Until then the quasi-floating gate of each TI NMOS is held at `vbq`, which is its settled level, so the gain and output common mode are in their bands from the first period of the tone. Each wake-up figure is the end of the first one-period window after which every window stays in its band, so 100 us is the shortest that the bench can read. Figure 1 shows the gain and common mode of each period against their final values.

![Wake-up from power-down](wake_up.png)

Figure 1. Gain and output common mode over each period of a 10 kHz tone after `pd` falls, against their final values, pin mode, ctrl 0.75.

## 5 Gain law

The gain follows the steering law of the pair, whose input `vgc - vsteer` comes from rhigh networks:

    vgc    = 0.15 vdd + 0.7 vctrl
    vsteer = 0.5 vdd

so `vgc - vsteer = 0.7 (vctrl - 0.5 vdd)`. The law is exponential in the lower half of the range, where the pair is in weak inversion, and saturates at alpha near 0.93 at full steering. Figure 2 shows the gain against ctrl at the four corners, from the model bench of the sign-off run. Circles are the transistors (ac bench at ctrl 0.25, 0.375, 0.5, 0.625 and 0.75), lines the Verilog-A model fitted at that corner (section 10).

![Gain against ctrl at the four corners](gain_vs_ctrl.png)

Figure 2. Gain at 10 kHz against ctrl, transistors and model.

Because the steering input is 0.7 (vctrl - 0.5 vdd), a fixed fraction ctrl gives a gain that depends on the supply below ctrl 0.5. The table below gives the gain at tt process and 27 C at three supplies, from `make gain-law` (doc/runs/gain_law_vdd.txt).

| ctrl | 1.08 V (dB) | 1.2 V (dB) | 1.32 V (dB) |
|---|---|---|---|
| 0.25 | -12.64 | -18.33 | -24.12 |
| 0.375 | 13.26 | 10.71 | 8.06 |
| 0.5 | 33.47 | 33.67 | 33.84 |
| 0.625 | 40.50 | 40.82 | 41.05 |
| 0.75 | 41.34 | 41.44 | 41.52 |

Figure 3 shows the same runs against the model fitted at tt and 1.2 V. The model carries the supply dependence through the network, and stays within 0.27 dB of the transistors at 1.08 V and 0.37 dB at 1.32 V over ctrl 0.25 to 0.75 (model curve of the sign-off run's model bench at tt against doc/runs/gain_law_vdd.txt).

![Gain against ctrl at three supplies](gain_vs_supply.png)

Figure 3. Gain at 10 kHz against ctrl at 1.08 V, 1.2 V and 1.32 V, tt process.

## 6 Gain code

In code mode the gain is set by a 4-bit code instead of the `vctrl` pin. The DAC `maira_dac` is a string of 192 equal rhigh units (w=0.5u l=4u, 13.3 kohm each at tt, 2.55 Mohm in all) between a PMOS switch at `vdd` and an NMOS switch at `vss`, with 16 taps that transmission gates switch onto `vc`, the input of the `vgc` network. In pin mode a transmission gate passes the `vctrl` pin to `vc` instead, and the string is cut at both ends, so that it draws no current and no tap loads `vc`. The string draws 0.47 uA at tt in code mode, and the whole cell 0.27 nA in pin mode (dacpin and dac benches of the sign-off run). The pin gate measures 11.4 kohm at mid-rail at ss_cold and each tap gate at most 7.1 kohm (rows `dac_gate` and `dac_tap`). `pd` opens the string and the pin gate in either mode (section 4.3).

The tap positions are set from the gain law at tt with the network's load in place, so that the codes lie about 3 dB apart there (`make dac-taps`, sizing/dac_taps.txt). Each tap has the source resistance of the string beside it, up to 0.64 Mohm at mid-string, and the network loads it with 2.74 Mohm to 0.5 `vdd`. String and load are both rhigh, so the loading follows process and temperature. The table below gives the tap of each code and the gain at 10 kHz at each corner (code bench of the sign-off run).

| Code | Tap (units) | tt (dB) | ss_cold (dB) | ff_hot (dB) | fs_hot_low (dB) |
|---|---|---|---|---|---|
| 0 | 53 | -4.16 | -2.97 | -3.07 | 6.13 |
| 1 | 55 | -1.95 | -0.78 | -1.03 | 7.76 |
| 2 | 58 | 1.30 | 2.44 | 1.98 | 10.16 |
| 3 | 61 | 4.49 | 5.61 | 4.92 | 12.50 |
| 4 | 64 | 7.62 | 8.71 | 7.79 | 14.77 |
| 5 | 67 | 10.67 | 11.74 | 10.58 | 16.97 |
| 6 | 70 | 13.65 | 14.70 | 13.29 | 19.10 |
| 7 | 73 | 16.53 | 17.57 | 15.90 | 21.14 |
| 8 | 76 | 19.31 | 20.34 | 18.40 | 23.09 |
| 9 | 80 | 22.80 | 23.84 | 21.53 | 25.53 |
| 10 | 83 | 25.25 | 26.29 | 23.70 | 27.24 |
| 11 | 87 | 28.23 | 29.30 | 26.34 | 29.33 |
| 12 | 92 | 31.47 | 32.59 | 29.20 | 31.66 |
| 13 | 98 | 34.61 | 35.81 | 31.98 | 34.03 |
| 14 | 106 | 37.64 | 38.95 | 34.70 | 36.52 |
| 15 | 121 | 40.49 | 41.97 | 37.35 | 39.44 |

Figure 4 shows the same gains with the model at codes 0, 4, 8, 12 and 15 (model bench of the sign-off run). The law is steeper in the middle of the range and saturates at the top, and it moves between corners, so the steps differ. Every step lies between 0.5 dB and 5 dB, and the -3 dB bandwidth at codes 0, 8 and 15 stays at or above 120 kHz, at every corner (rows `code_step_min`, `code_step_max` and `code_bandwidth`).

![Gain against code at the four corners](gain_vs_code.png)

Figure 4. Gain at 10 kHz against code, transistors and model.

The table below gives the code figures at each corner (code and codestep benches of the sign-off run).

| Parameter | tt | ss_cold | ff_hot | fs_hot_low | Limit (own row) |
|---|---|---|---|---|---|
| Gain at code 0 (dB) | -4.16 | -2.97 | -3.07 | 6.13 | at most 8 |
| Gain at code 15 (dB) | 40.49 | 41.97 | 37.35 | 39.44 | at least 36 |
| Smallest step (dB) | 2.20 | 2.18 | 2.04 | 1.63 | at least 0.5 |
| Largest step (dB) | 3.49 | 3.50 | 3.13 | 2.92 | at most 5 |
| -3 dB bandwidth, worst of codes 0, 8, 15 (kHz) | 207.5 | 147.0 | 302.4 | 172.6 | at least 120 |
| Output common-mode excursion, code 0 to 15 and back (mV) | 45.7 | 20.9 | 77.4 | 27.9 | at most 150 |

In code mode the supply current at tt is 33.66 uA at code 0 and 33.78 uA at code 15, against 33.42 uA in pin mode at ctrl 0.75 (supply bench of the sign-off run, row `code_supply_current`, at most 35 uA).

### 6.1 Logic and interface

The code is loaded by `maira_ctrl` (rtl/maira_ctrl.sv), whose ports are listed below. Code and mode are taken together at a rising edge of `clk` while `load` is high. `en` and the one-hot tap lines `sel` are registered from the same next state, so that the string, the pin gate and the tap switches all change at that one edge, and the decoder's hazards never reach a switch gate. Every tap line is low in pin mode. `rst_n` clears the register at once, and the chip's reset controller must release it synchronously to `clk`.

| Port | Direction | Description |
|---|---|---|
| clk | input | clock, 10 MHz to 50 MHz |
| rst_n | input | asynchronous reset, low active |
| load | input | write strobe, sampled at the rising edge of `clk` |
| mode | input | 0 pin mode, 1 code mode |
| code[3:0] | input | gain code, 0 (lowest gain) to 15 |
| en | output | to `en` of `maira`, high in code mode |
| sel[15:0] | output | one-hot tap lines, `sel[k]` to `sk` of `maira`, all low in pin mode |

The register's state after reset is given below.

| Output | After reset | After a load in pin mode | After a load of code k in code mode |
|---|---|---|---|
| en | 0 | 0 | 1 |
| sel[15:0] | 0 | 0 | bit k set |

The testbench of `maira_ctrl` (benches/maira_ctrl_tb.sv, bench `ctrl`) loads every code up and down, changes code and mode without a strobe, changes mode in both directions, asserts reset in the middle of a load, and checks that the outputs change only at a rising clock edge or at the fall of `rst_n` and are never X or Z after reset. It runs 200 checks in Icarus with no failure (row `ctrl_failures`), and fails 85 of them with the decoder left ungated by the mode (planted fault, faults check of the sign-off run).

The stock OpenROAD flow hardens `maira_ctrl` for ihp-sg13g2 from flow/config.mk at a 20 ns clock, with a 5% derate. The figures below come from the flow bench of the sign-off run, which times the final layout at each Liberty corner in a session of its own.

| Figure | Value | Limit (own row) |
|---|---|---|
| Setup slack at the slow corner, 1.08 V, 125 C (ns) | 11.80 | at least 0 |
| Hold slack at the fast corner, 1.32 V, -40 C (ns) | 0.100 | at least 0 |
| Violations left by the detailed router | 0 | 0 |
| Nets over the antenna rule | 0 | 0 |
| Leakage at the fast corner (nW) | 57.4 | |
| Die (um) | 140 by 140, core of 99.8 by 94.5 | |
| Standard cells | 122, of which 21 flip-flops | |

The core of about 100 um is the smallest that the platform's power ring is known to serve. Synthesis merges `en` with the mode register, since both are registered from the same next state. The leakage is that of the whole logic at -40 C, the corner of the kit's fast Liberty, so it is a lower bound for a hot part (design note on the logic's leakage). Die size and cell count come from a run of the flow bench by hand on 2 cores, with the same fixed seed.

### 6.2 Modes under the logic

The mixed bench runs the whole amplifier in transistors with `maira_ctrl` in Icarus through `d_cosim`, beside the same amplifier built without the DAC, its `vgc` network driven from its own `vctrl` pin. Both get the same 10 kHz tone of 1 mV peak and ctrl 0.375. After reset in pin mode, after a load of code 15 in code mode, and after a return to pin mode, the table below gives the figures at each corner (mixed bench of the sign-off run). The gain and pin current are given as their distance from the amplifier without the DAC.

| Figure | tt | ss_cold | ff_hot | fs_hot_low | Limit (own row) |
|---|---|---|---|---|---|
| Pin mode after reset, gain (dB) | 10.68 | 11.77 | 10.57 | 16.97 | |
| Pin mode after reset, gain against the amplifier without the DAC (dB) | 0.018 | 0.035 | 0.014 | 0.014 | at most 0.2 |
| Pin mode after reset, vctrl pin current against it (%) | 0.05 | 0.12 | 0.38 | 0.37 | at most 1 |
| Pin mode after reset, tap lines high | 0 | 0 | 0 | 0 | at most 0.5 |
| Code 15 after a load, gain (dB) | 40.50 | 41.98 | 37.35 | 39.44 | at least 36 |
| Pin mode again, gain against the amplifier without the DAC (dB) | 0.018 | 0.035 | 0.037 | 0.016 | at most 0.2 |
| Pin mode again, vctrl pin current against it (%) | 0.05 | 0.13 | 0.32 | 0.37 | at most 1 |
| Pin mode again, tap lines high | 0 | 0 | 0 | 0 | at most 0.5 |

## 7 Frequency response

The bandwidth is set by Rf Cf and does not depend on the gain. Figure 5 shows the response from 100 Hz to 10 MHz at ctrl 0.25, 0.5 and 0.75 and the four corners (ac bench of the sign-off run). The low end of the channel is 1 kHz. There the gain is within 0.15 dB of its value at 10 kHz at every corner (row `flatness_1k`), because the quasi-floating gate of each TI NMOS follows the signal down to its corner of 71 Hz (ss_cold), 144 Hz (tt), 479 Hz (fs_hot_low) and 1.17 kHz (ff_hot) (half-power point of the gate against the TI input relative to its value at 10 kHz, ac deck on the schematic at ctrl 0.75, run by hand with the output common mode at `vdd/2`). Below that corner only the PMOS of each class-AB stage amplifies, and the loop gain of the TI falls a little.

![Frequency response](frequency_response.png)

Figure 5. Differential gain against frequency.

## 8 Noise

Figure 6 shows the input-referred noise density from 100 Hz to 1 MHz at ctrl 0.75 (noise bench of the sign-off run, `.noise`). It is 71.9 nV/rtHz at 10 kHz at tt and 81.2 nV/rtHz at fs_hot_low, which misses the stretch row of 80 nV/rtHz. The PMOS copies of `maira_tc` were given four times the W/L for the replica's drain room, and their current noise at `ap` and `an` rose with their gm (design note on the replica drain room). Below about 7 kHz at the other corners flicker noise takes it above 80 nV/rtHz, and it reaches 500 to 570 nV/rtHz at 100 Hz.

![Input-referred noise](noise_spectrum.png)

Figure 6. Input-referred noise density at maximum gain.

## 9 Distortion

The THD bench scales its input so that the differential output is 400 mVpp at 10 kHz, then reads the harmonics of five periods after 300 us. Figure 7 shows THD against output level at tt and ctrl 0.75 (`make thd-level`, doc/runs/thd_level_tt.txt). It is -88.9 dB at 400 mVpp and -76.6 dB at 800 mVpp. Over 30 mismatch samples at ss_cold the THD at 400 mVpp lies between -87.2 dB and -70.0 dB, and every sample runs (`make thd-mismatch`, doc/runs/thd_mismatch_ss_cold.txt).

![THD against output level](thd_vs_level.png)

Figure 7. THD at 10 kHz against differential output level, tt.

The transconductor clips near I0 R, where the signal current in R reaches the shunt current of a follower, so the input range is set by the transconductor at low gain and by the output swing at high gain. The thdin bench drives a differential tone of a given level at 10 kHz and reads THD in the same way. At ctrl 0.25 a 120 mVpp input gives -48.5 dB at tt and -43.2 dB at ff_hot (row `input_range`, at most -40 dB at every corner, sign-off run). Figure 8 shows THD against input level at tt, and the table below gives the input range, the largest differential input with THD at most -40 dB, at each control point and corner (`make thd-input`, doc/runs/thd_input.txt, interpolated between the levels run, and "above" where THD stayed under -40 dB up to the highest level run). The range at ctrl 0.75 and 0.5 ends where the outputs swing to their rails, about 2 Vpp differential, and at ctrl 0.25 where the transconductor clips. At 1.08 V (ss_cold, fs_hot_low) the outputs sit at 0.6 V, nearer the upper rail than the lower, so the range at high gain is smaller there.

| ctrl | tt (mVpp) | ss_cold (mVpp) | ff_hot (mVpp) | fs_hot_low (mVpp) |
|---|---|---|---|---|
| 0.25 | 142.8 | 140.8 | 126.6 | 142.0 |
| 0.5 | 47.7 | 33.3 | above 60 | 37.2 |
| 0.75 | 18.6 | 12.9 | above 20 | 16.1 |

![THD against input level](thd_vs_input.png)

Figure 8. THD at 10 kHz against differential input level at ctrl 0.25, 0.5 and 0.75, tt.

## 10 Model

model/maira.va is a Verilog-A model of the whole block with the pins of the top cell except `pd`. `make model` compiles it with OpenVAF into build/model/maira.osdi. It contains the control network, the EKV law of the steering pair, the gain with the loading of the TI input, three poles built with `ddt`, an input offset scaled by the gain, a shift of the steering law between the two sides, an output offset, the output common mode and the supply current. Only continuous-time constructs are used.

    vgc - vsteer = (gc_supply - st_supply) vdd + gc_ctrl vc
    alpha        = alpha_max s,   s = F(u1) / (F(u1) + F(u2)),   F(u) = ln^2(1 + e^u)
    u1,2         = u +- (vgc - vsteer - x0) / (4 nut),   F(u1) + F(u2) = 2 ic0
    g            = 4 g_mid s (1 - s) + g_on s
    Av           = 2 alpha (Rf / R) A / (1 + A + g Rf)
    vod          = Av (vinp - vinn + vos) / ((1 + s/wtc)(1 + s/wti)(1 + s/wti2)) + voff + vsh
    vsh          = kio (alpha(x + shift/2) - alpha(x - shift/2)) Rf A / (1 + A + g Rf),   x = vgc - vsteer
    voutp,n      = vcm +- vod / 2

with wtc = 2 pi `tc_pole_hz`, wti = 2 pi `pole_hz` and wti2 = 2 pi `ti_pole2_hz`. The network's input `vc` is driven by the DAC. In pin mode it is the `vctrl` pin through the pin gate `r_gate`, and in code mode the closed tap, whose fraction `tapk` of the supply and source resistance follow from the string:

    pin mode:   vc = (vctrl rctrl + ctrl_level vdd r_gate) / (rctrl + r_gate)
    code mode:  vc = (f vdd rctrl + ctrl_level vdd rs) / (rctrl + rs),   rs = r_string f (1 - f) + r_tap

where `rctrl` and `ctrl_level` are the load that the `vgc` network puts on `vc`, f is `tapk` of the tap line that is high, and the pin draws no current in code mode. The common source u of the pair is an internal node of the model, solved by the simulator. The steering drain conductance g loads the TI input most near balance, which lowers the gain there by up to 0.6 dB at tt.

The model bench (`model` in signoff/maira.toml, benches/model.py) fits the parameters at each corner from block runs of the same corner, on the extracted blocks. The tc bench sweeps `vctrl` from 0.2 to 0.8 `vdd` in 241 points on `maira_tc` with `maira_bias` behind `maira_dac` in pin mode, with `ap` and `an` held at the input voltage of the TI pair. The law is fitted to alpha in dB over the whole sweep, and the network at `vc`, the pin gate and the drain conductance to the same sweep. The tap fractions, the string's resistance and the tap gate's resistance come from operating points of `maira_dac` alone (benches/model/dac.sp). R, Rf and Cf are simulated alone from the device lines of the cells. A, the TI pair's -3 dB point `pole_hz` and its second pole `ti_pole2_hz`, which gives the rest of its phase at 100 kHz, come from the TI pair with its common-mode loop fed a current at its inputs (benches/model/parts.sp), and so does the output common mode `vcm`, which `maira_ref` sets through the loop. The transconductor's pole `tc_pole_hz` comes from its phase at 100 kHz in an ac run of `maira_tc` with its outputs held (benches/model/tc_ac.sp, ctrl 0.75). `idd` is the supply current of the supply deck at ctrl 0.5. The model is then compared with the transistor amplifier on the gain at ctrl 0.25, 0.375, 0.5, 0.625 and 0.75 and at codes 0, 4, 8, 12 and 15, and on the -3 dB bandwidth and the phase at 100 kHz at ctrl 0.25, 0.5 and 0.75. The fit takes no figure from those runs, but the form of the loading term was chosen after a first comparison at tt missed by 0.55 dB, and the second TI pole after a first form with one pole for each block left the phase 1.9 to 2.5 degrees short (design notes on the model's TI loading and on its poles).

The parameters of the sign-off run are given below, with the worst differences from the transistors.

| Parameter | tt | ss_cold | ff_hot | fs_hot_low | Meaning |
|---|---|---|---|---|---|
| `gc_ctrl` | 0.7000 | 0.7000 | 0.7000 | 0.7000 | vgc per volt of vc |
| `gc_supply` | 0.1499 | 0.1499 | 0.1500 | 0.1499 | vgc per volt of vdd |
| `st_supply` | 0.4998 | 0.4998 | 0.4998 | 0.4998 | vsteer per volt of vdd |
| `rctrl` | 2.74 | 3.64 | 1.79 | 2.99 | load of the vgc network at vc (Mohm) |
| `ctrl_level` | 0.4997 | 0.4997 | 0.5001 | 0.5003 | open-circuit vc per volt of vdd |
| `r_gate` | 1.17 | 2.05 | 0.88 | 1.54 | pin gate, vctrl to vc (kohm) |
| `r_string` | 2.548 | 3.373 | 1.657 | 2.746 | DAC string with its end switches (Mohm) |
| `r_tap` | 1.95 | 2.60 | 7.35 | 7.83 | tap gate, with what the Thevenin form of the string leaves out (kohm) |
| `alpha_max` | 0.9275 | 0.9163 | 0.9286 | 0.9226 | steered share at full steering |
| `nut` | 30.52 | 27.75 | 35.93 | 36.02 | n UT of the steering pair (mV) |
| `ic0` | 0.0508 | 0.0484 | 0.0591 | 0.0644 | inversion coefficient of each device at balance |
| `x0` | 10.89 | 12.40 | 9.18 | 13.85 | vgc - vsteer at balance (mV) |
| `g_mid` | 0.848 | 0.855 | 0.832 | 0.930 | peak term of the drain conductance (uS) |
| `g_on` | 0.217 | 0.231 | 0.289 | 0.236 | drain conductance at full steering (uS) |
| `r` | 19.60 | 21.46 | 17.84 | 21.79 | R (kohm) |
| `rf` | 1.315 | 1.748 | 0.862 | 1.436 | Rf (Mohm) |
| `ti_gain` | 22.2 | 23.7 | 15.5 | 21.1 | loop gain A of the TI with its loads |
| `pole_hz` | 217.8 | 149.8 | 367.1 | 181.9 | TI pair pole (kHz) |
| `ti_pole2_hz` | 4.06 | 4.00 | 3.89 | 3.60 | second TI pole (MHz) |
| `tc_pole_hz` | 891 | 1033 | 655 | 706 | transconductor pole (kHz) |
| `idd` | 33.2 | 30.5 | 36.2 | 32.5 | supply current (uA) |
| `vcm` | 0.596 | 0.595 | 0.610 | 0.596 | output common mode (V) |
| `gain_error_db` | 0.093 | 0.183 | 0.075 | 0.151 | largest gain difference, five points (dB), at most 0.5 |
| `bw_error_pct` | 1.07 | 0.49 | 3.23 | 0.90 | largest bandwidth difference, three points (%), at most 5 (own row) |
| `phase_error_deg` | 0.21 | 0.14 | 0.35 | 0.19 | largest phase difference at 100 kHz, three points (deg), at most 2 (own row) |
| `code_gain_error_db` | 0.146 | 0.144 | 0.130 | 0.174 | largest gain difference, codes 0, 4, 8, 12 and 15 (dB), at most 0.5 (own row) |

The 16 tap fractions `tap0` to `tap15` are those of the string alone at the corner (0.2761 to 0.6300 at tt, the table of section 6 over 192). The offsets `vos`, `voff` and `shift` of the nominal card are those of the circuit without mismatch, below 3 nV, 0.4 uV and 3.5 nV, and `kio` is K I0 at its design value of 3.4 uA. On each mismatch sample the model bench first takes the shift of the steering law between the two sides from a held sweep. With `ap` and `an` held where the amplifier has them at ctrl 0.5, `vctrl` is swept, and the steered DC difference between them is fitted as a alpha + b dalpha/dvgc over ctrl 0.25 to 0.45 and 0.55 to 0.75. `shift` is b / `kio`, and a is left to `vos`. The sweep's deck has the instance order of the amplifier, because ngspice hands out the mismatch draws in netlist order, and the bench checks on each sample that the follower sources of both decks agree within 10 uV. `vos` and `voff` are then fitted to the transistors' output offset at ctrl 0.25 and 0.75, and the model is compared with the transistors at ctrl 0.5 (row `model_offset`, 10 samples at tt). That row is not met. It reads 0.028 to 1.504 against 1, with one of the 10 samples outside (18.6 mV against 21.9 mV), where 1 means the larger of 10% of the transistors' offset and 2 mV. The model's offset at ctrl 0.5 is within 0.12 mV to 6.7 mV of the transistors' and smaller in magnitude in every sample (design note on the model offset). Before the shift term the same row read 0.15 to 19.1 with 8 samples outside.

A model card for a corner is written by the model bench into its run folder (build/signoff/maira/spec/model/CORNER/model_card.txt). In ngspice the model is loaded with `pre_osdi build/model/maira.osdi` and placed as

    ndut vdd vss inp inn outp outn vctrl iref en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vga
    .model vga maira gc_ctrl=0.7 gc_supply=0.15 st_supply=0.4998 ...

The model does not carry the output swing limit, distortion, noise, power-up, power-down, the common-mode loop's dynamics or the low-frequency corner of the quasi-floating gates. Its bandwidth reads up to 3.2% low at ff_hot, where the transconductor's -3 dB point lies furthest above the pole that gives its phase at 100 kHz.

## 11 Layout

Every leaf block is drawn, each by one script under `layout/` that places the kit's PCells and wires them with gdstk: the transconductor core `maira_tc`, the TI amplifier `maira_ti` (twice at the top level), the common-mode loop `maira_cmfb`, the bias block `maira_bias`, the DAC `maira_dac` and the common-mode reference `maira_ref`. Matched groups are common-centroid or interdigitated with dummies, resistors have dummy strips, the MIM capacitors lie over resistors and devices, and substrate ties lie within 7 um of every N+ area. The steering pairs and replica pair of `maira_tc` are interleaved about common centroids, the four main devices about one. The `vsteer` string and the `vgc` network of `maira_bias` are 52 strips of one rhigh unit (w=0.5u l=84.5u) in one array, the four resistors of `maira_ref` 26 strips of the same unit with its two R2 strings interleaved, its nine pnpMPA a 3 by 3 array about the single one, and the DAC string is 192 strips of w=0.5u l=4u in one row, each with a dummy strip at both ends. Each block passes the kit's DRC deck with no marker and LVS, and holds a row of its own on its extraction (`signoff run signoff/BLOCK.toml`, SIGNOFF PASS for each). doc/layout.md describes the floorplans and gives the centroid distance of every matched group. The top level, with the wires between the blocks, is not drawn.

The table below gives the size of each block from those runs.

| Block | Size (um) | Area (um2) | LVS | Wiring (fF) |
|---|---|---|---|---|
| `maira_tc` | 114.2 by 77.1 | 8,807 | 27 devices, 10 ports | 509 |
| `maira_ti` | 85.2 by 35.2 | 2,999 | 13 devices, 8 ports | 177 |
| `maira_cmfb` | 56.1 by 53.2 | 2,983 | 17 devices, 8 ports | 368 |
| `maira_bias` | 88.6 by 70.3 | 6,232 | 80 devices, 12 ports | 796 |
| `maira_dac` | 133.6 by 13.0 | 1,730 | 274 devices, 22 ports | 269 |
| `maira_ref` | 90.2 by 38.9 | 3,510 | 50 devices, 6 ports | 449 |

With `maira_ti` counted twice the blocks of one VGA cover 29,259 um2, or 0.0293 mm2, before the top-level wiring. That is inside the budget of 0.03 mm2 for the whole VGA, logic excluded, and above the aim of 0.021 mm2. `maira_bias` is the largest block after the core, because its height is set by the two 1.9 pF filter capacitors stacked over its array. After `maira_ref` the budget leaves 741 um2 for the top-level wiring. About 50 um of the band under the DAC string holds no device.

![maira_tc layout](maira_tc_layout.png)

Figure 9. Layout of maira_tc.

![maira_ti layout](maira_ti_layout.png)

Figure 10. Layout of maira_ti.

![maira_cmfb layout](maira_cmfb_layout.png)

Figure 11. Layout of maira_cmfb.

![maira_bias layout](maira_bias_layout.png)

Figure 12. Layout of maira_bias.

![maira_dac layout](maira_dac_layout.png)

Figure 13. Layout of maira_dac.

![maira_ref layout](maira_ref_layout.png)

Figure 14. Layout of maira_ref.

## 12 Not checked

- The wires between the blocks at the top level are simulated as estimated loads (20 fF each on `ap`, `an` and `vc`). No layout of the whole of MAIRA exists.
- LVS merges series resistors and does not compare their lengths, so the strip counts of the rhigh arrays of `maira_bias`, `maira_dac` and `maira_ref` are held by rows on their function (the slope of the `vgc` network and the `vsteer` level of the drawn `maira_bias`, the code gains, the `vmid` level of the drawn `maira_ref`).
- Power-down is not run with mismatch, and the Verilog-A model has no `pd` pin. The logic is not powered down: `maira_ctrl` keeps its code through power-down and leaks as the flow reports (section 6.1).
- The recorded runs in doc/runs (`make gain-law`, `make thd-level`, `make thd-mismatch`, `make rejection`, `make thd-input` and `make crossings`) are of the present circuits. The crossings do not run the code, code-step, mixed, power-down or wake-up benches. At ff, 1.32 V, 0 C the control-step excursion reads 194.1 mV, further past the 150 mV of row `ctrl_step_cm` than at ff_hot (section 4.2).
- Code mode is not run with mismatch. The taps' positions are set at tt only, and their mismatch between rhigh units is not simulated.
- The logic is simulated from its RTL in the mixed bench, not from the netlist of the flow. The flow's own routing checks count its DRC and antenna violations. The flow's KLayout DRC and LVS of `maira_ctrl` are not run, and no power-down of the logic exists.
- The extraction is capacitance only. The kit's rppd model carries the body capacitance of R (10.8 fF to `vss` at tt, ac run of the device alone). The n-well to substrate capacitance of the follower islands of `maira_tc`, which hangs on `xp` and `xn`, is not extracted.
- The kit's rules LU.b and the spacing beside wide lines are checked by the kit's DRC deck that `signoff` runs, not by a script of the project's own.
- Noise is from `.noise` only. Transient noise, and the noise of the power-up timer, are not simulated. The stretch noise row is missed at fs_hot_low (81.2 nV/rtHz against 80).
- Mismatch is run for offset (tt, ss_cold, at ctrl 0.25, 0.5 and 0.75), the model's offset (tt), THD (ss_cold, outside CI) and rejection (tt, ss_cold, outside CI). It is not run for gain, bandwidth, phase margin, the input range, the common-mode loop's step or the output common mode, so the spread of `vmid` from the offset of the bandgap's amplifier and the mismatch of its sources is not known.
- The settling of the quasi-floating gates after a supply step inside the band (section 4.2) is slower than the plan's release of `hold` assumes, and is listed as open in signoff/pending.
- The model's offset at ctrl 0.5 misses the transistors' on one of 10 samples (section 10), and is listed as open in signoff/pending.
