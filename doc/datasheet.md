# MAIRA variable-gain amplifier

## 1 Description

MAIRA is the variable-gain stage of a bioimpedance read-out channel. It takes the differential output of a fixed-gain LNA at a 0.35 V common mode, gives an analog-controlled gain from about -18 dB to 41 dB at 10 kHz (typical), and drives the quadrature demodulator with 2 pF on each output at half the supply. The bandwidth is about 210 kHz at typical and does not move with the gain. The block runs from 1.08 V to 1.32 V and 0 C to 85 C on sg13_lv devices of IHP SG13G2 and draws 32 uA at typical, bias included.

The signal path is a transconductance-transimpedance amplifier. PMOS super source followers force the input difference across the degeneration resistor R (rppd, 20 kohm). NMOS mirrors copy each follower's signal current into a steering pair, whose gates are `vgc` and `vsteer`. The pair passes the share alpha to the input of a class-AB transresistance (TI) amplifier and returns the rest to the supply. Each TI amplifier sets its output through Rf (rhigh, 1.3 Mohm) and Cf (cap_cmim, 0.54 pF), so that

    Av = 2 alpha Rf / R

A replica steering pair returns the steered DC to each TI input, and a continuous-time common-mode loop senses the outputs through rhigh resistors and holds them at `vdd/2`. The gate of each TI NMOS is quasi-floating, coupled to the input through Cbat and biased through a MOS pseudo-resistor, and a power-up timer holds it at its bias for about 140 us (`hold`).

```
 vctrl -> [maira_bias: rhigh networks] -> vgc, vsteer, vmid, vbp, vbn, vbq, hold
 iref  ->
                vgc  vsteer
                 |     |
 inp --[SSF]-- X+ --R-- X- --[SSF]-- inn          maira_tc (drawn)
          mirror K, steering pairs, replica
          |                          |
          ap                         an
          |  trim PMOS and bleeds    |            maira_cmfb
     [TI: Rf || Cf]             [TI: Rf || Cf]    maira_ti (twice)
          |                          |
        outn                       outp ---- 2 pF each
          \______ rhigh sense _______/ -> error amplifier against vmid -> trim gates
```

Every figure below names the run that made it and what was simulated. Unless stated otherwise, the transconductor core `maira_tc` is its extracted layout (capacitance only) and the other blocks are their schematics with estimated wire loads. "Sign-off run" means `signoff run signoff/maira.toml` on the commit that holds this datasheet, whose verdict was SIGNOFF PASS.

## 2 Pins

The pins of the top cell `maira` (spice/maira.spice) are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| vss | supply | ground |
| inp, inn | input | differential input, common mode 0.35 V, PMOS gates |
| outp, outn | output | differential output, common mode `vdd/2`, non-inverting from `inp` to `outp` |
| vctrl | input | gain control, 0.25 `vdd` (minimum gain) to 0.75 `vdd` (maximum gain), 3.65 Mohm to 0.667 `vdd` at tt |
| iref | input | bias reference, 1 uA into the pin |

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
| Maximum gain (dB) | ctrl 0.75 | 41.47 | 43.05 | 38.42 | 41.09 | at least 36 |
| Minimum gain (dB) | ctrl 0.25 | -17.96 | -17.21 | -15.87 | -4.57 | at most 8 |
| Gain range (dB) | ctrl 0.25 to 0.75 | 59.4 | 60.3 | 54.3 | 45.7 | at least 40 (stretch) |
| -3 dB bandwidth (kHz) | ctrl 0.25 | 209.2 | 147.8 | 307.0 | 173.7 | at least 120 |
| -3 dB bandwidth (kHz) | ctrl 0.5 | 207.9 | 148.5 | 301.9 | 173.2 | at least 120 |
| -3 dB bandwidth (kHz) | ctrl 0.75 | 209.0 | 148.0 | 305.2 | 173.6 | at least 120 |
| Gain at 1 kHz against 10 kHz (dB) | ctrl 0.75 | 0.007 | 0.019 | 0.132 | 0.010 | at most 0.5 (own row) |
| THD (dB) | 400 mVpp out, ctrl 0.75 | -89.3 | -87.9 | -84.4 | -88.0 | at most -40 |
| Input noise at 10 kHz (nV/rtHz) | ctrl 0.75 | 68.9 | 69.6 | 71.4 | 78.0 | at most 80 (stretch) |
| Offset sigma, 30 samples (mV) | ctrl 0.75, no trim | 0.70 | 0.74 | | | at most 2.5 |
| Phase margin, TI loops (deg) | worst of ctrl 0.25, 0.5, 0.75 | 92.3 | 92.3 | 92.7 | 92.5 | at least 50 |
| Phase margin, common-mode loop (deg) | worst of ctrl 0.25, 0.5, 0.75 | 67.0 | 67.5 | 65.7 | 70.0 | at least 50 |
| Supply current (uA) | ctrl 0.75, iref excluded | 32.0 | 29.5 | 34.3 | 31.1 | at most 35 at tt |
| Output common mode (V) | ctrl 0.75, after power-up | 0.602 | | | | 0.57 to 0.63 |

The offset is made at tt and ss_cold only, from the offset bench with 30 fixed-seed mismatch samples (schematic of every block but the extracted core, as in the sign-off run). The supply current at the corners other than tt comes from `signoff sim signoff/maira.toml supply --corner tt,ss_cold,ff_hot,fs_hot_low`, because the supply row is judged at tt only. It moves by less than 0.3 uA between ctrl 0.25 and 0.75.

### 4.1 Supply and common-mode rejection

Rejection at 10 kHz comes from mismatch, since the circuit is symmetric. The table gives the mean and the worst of 30 fixed-seed mismatch samples from `make rejection` (doc/runs/rejection.txt). PSRR is the differential gain over the differential output per volt on `vdd`, and CMRR the differential gain over the differential output per volt of input common mode. Both are referred to the input, so PSRR is lowest at minimum gain, where the differential output per volt of supply is about -43 dB (tt mean) against -33 dB at ctrl 0.75. Without mismatch the extracted core gives 125.7 dB and 103.9 dB at tt and ctrl 0.75 (rejection deck with no mismatch, run by hand), since its layout is not exactly symmetric.

| Corner | ctrl | PSRR mean (dB) | PSRR worst (dB) | CMRR mean (dB) | CMRR worst (dB) |
|---|---|---|---|---|---|
| tt | 0.25 | 24.8 | 13.4 | 66.3 | 59.5 |
| tt | 0.5 | 52.8 | 40.9 | 75.0 | 65.9 |
| tt | 0.75 | 74.3 | 62.9 | 82.3 | 72.3 |
| ss_cold | 0.25 | 22.6 | 11.5 | 63.0 | 55.3 |
| ss_cold | 0.5 | 49.9 | 39.1 | 71.3 | 61.6 |
| ss_cold | 0.75 | 70.5 | 60.8 | 79.0 | 68.9 |

### 4.2 Settling

After a 50 us supply ramp the power-up timer releases `hold` 137 us (tt), 200 us (ss_cold), 87 us (ff_hot) and 141 us (fs_hot_low) after the start of the ramp (startup bench of the sign-off run, row `hold_release`). A 10 kHz tone then has its full gain, 41.48 dB at tt and 38.42 dB at ff_hot (row `function`).

A control step from ctrl 0.25 to 0.75 moves the output common mode by at most 133 mV (ff_hot), and a 50 mV step of the input common mode settles within 1 mV in 3.6 us at most with no overshoot (startup and stability benches of the sign-off run).

The supplystep bench of the sign-off run ramps the supply to 1.32 V in 5 ms and then lets it fall to 1.08 V. At ctrl 0.75 the gain is 41.67 dB after the ramp and 41.14 dB 1 ms after the fall at tt, and at least 38.23 dB at every corner (row `supply_step_gain`, at least 36 dB). The supply current at those two instants lies between 26.6 uA and 43.4 uA at the four corners (row `supply_step_current`, 20 uA to 45 uA). After such a fall the offset of each quasi-floating gate decays to 1/e in 2.1 ms at tt, 4.8 ms at ss_cold, 0.20 ms at ff_hot and 0.36 ms at fs_hot_low, and to within 1 mV in 9.1, 16.0, 0.9 and 2.2 ms (supplystep deck of the sign-off run extended to 30 ms with the gate saved, run by hand). `hold` is released by its timer only, not when the supply moves, so a supply step inside the band is followed by that slow settling of the TI bias.

## 5 Gain law

The gain follows the steering law of the pair, whose input `vgc - vsteer` comes from rhigh networks:

    vgc    = 0.2 vdd + 0.7 vctrl
    vsteer = 0.55 vdd

so `vgc - vsteer = 0.7 (vctrl - 0.5 vdd)`. The law is exponential in the lower half of the range, where the pair is in weak inversion, and saturates at alpha near 0.93 at full steering. Figure 1 shows the gain against ctrl at the four corners, from the model bench of the sign-off run. Circles are the transistors (ac bench at ctrl 0.25, 0.375, 0.5, 0.625 and 0.75), lines the Verilog-A model fitted at that corner (section 9).

![Gain against ctrl at the four corners](gain_vs_ctrl.png)

Figure 1. Gain at 10 kHz against ctrl, transistors and model.

Because the steering input is 0.7 (vctrl - 0.5 vdd), a fixed fraction ctrl gives a gain that depends on the supply below ctrl 0.5. The table below gives the gain at tt process and 27 C at three supplies, from `make gain-law` (doc/runs/gain_law_vdd.txt).

| ctrl | 1.08 V (dB) | 1.2 V (dB) | 1.32 V (dB) |
|---|---|---|---|
| 0.25 | -12.38 | -17.96 | -23.61 |
| 0.375 | 13.10 | 10.62 | 8.07 |
| 0.5 | 33.06 | 33.31 | 33.54 |
| 0.625 | 40.38 | 40.75 | 41.04 |
| 0.75 | 41.34 | 41.47 | 41.57 |

Figure 2 shows the same runs against the model fitted at tt and 1.2 V. The model carries the supply dependence through the network, and stays within 0.28 dB of the transistors at 1.08 V and 0.44 dB at 1.32 V over ctrl 0.25 to 0.75.

![Gain against ctrl at three supplies](gain_vs_supply.png)

Figure 2. Gain at 10 kHz against ctrl at 1.08 V, 1.2 V and 1.32 V, tt process.

## 6 Frequency response

The bandwidth is set by Rf Cf and does not depend on the gain. Figure 3 shows the response from 100 Hz to 10 MHz at ctrl 0.25, 0.5 and 0.75 and the four corners (ac bench of the sign-off run). The low end of the channel is 1 kHz. There the gain is within 0.13 dB of its value at 10 kHz at every corner (row `flatness_1k`), because the quasi-floating gate of each TI NMOS follows the signal down to its corner of 73 Hz (ss_cold), 147 Hz (tt), 486 Hz (fs_hot_low) and 1.16 kHz (ff_hot) (half-power point of the gate against the TI input relative to its largest value below 100 kHz, ac deck of the sign-off run swept from 0.1 Hz and run by hand). Below that corner only the PMOS of each class-AB stage amplifies, and the loop gain of the TI falls a little.

![Frequency response](frequency_response.png)

Figure 3. Differential gain against frequency.

## 7 Noise

Figure 4 shows the input-referred noise density from 100 Hz to 1 MHz at ctrl 0.75 (noise bench of the sign-off run, `.noise`). It is 68.9 nV/rtHz at 10 kHz at tt and 78.0 nV/rtHz at fs_hot_low. Below about 6 kHz (just under 10 kHz at fs_hot_low) flicker noise takes it above 80 nV/rtHz, and it reaches about 500 nV/rtHz at 100 Hz.

![Input-referred noise](noise_spectrum.png)

Figure 4. Input-referred noise density at maximum gain.

## 8 Distortion

The THD bench scales its input so that the differential output is 400 mVpp at 10 kHz, then reads the harmonics of five periods after 300 us. Figure 5 shows THD against output level at tt and ctrl 0.75 (`make thd-level`, doc/runs/thd_level_tt.txt). It is -89.3 dB at 400 mVpp and -76.9 dB at 800 mVpp. Over 30 mismatch samples at ss_cold the THD at 400 mVpp lies between -87.8 dB and -70.4 dB, and every sample runs (`make thd-mismatch`, doc/runs/thd_mismatch_ss_cold.txt).

![THD against output level](thd_vs_level.png)

Figure 5. THD at 10 kHz against differential output level, tt.

## 9 Model

model/maira.va is a Verilog-A model of the whole block with the pins of the top cell. `make model` compiles it with OpenVAF into build/model/maira.osdi. It contains the control network, the EKV law of the steering pair, the gain with the loading of the TI input, one pole built with `ddt`, and an input offset parameter. Only continuous-time constructs are used.

    vgc - vsteer = (gc_supply - st_supply) vdd + gc_ctrl vctrl
    alpha        = alpha_max s,   s = F(u1) / (F(u1) + F(u2)),   F(u) = ln^2(1 + e^u)
    u1,2         = u +- (vgc - vsteer - x0) / (4 nut),   F(u1) + F(u2) = 2 ic0
    g            = 4 g_mid s (1 - s) + g_on s
    Av           = 2 alpha (Rf / R) A / (1 + A + g Rf)
    vod          = Av (vinp - vinn + vos) / (1 + s / (2 pi pole_hz))

The common source u of the pair is an internal node of the model, solved by the simulator. The steering drain conductance g loads the TI input most near balance, which lowers the gain there by up to 0.6 dB at tt.

The model bench (`model` in signoff/maira.toml, benches/model.py) fits the parameters at each corner from block runs of the same corner. The tc bench sweeps `vctrl` from 0.2 to 0.8 `vdd` in 241 points on `maira_tc` with `maira_bias`, with `ap` and `an` held at the input voltage of the TI pair. The law is fitted to alpha in dB over the whole sweep, and the network and the drain conductance to the same sweep. R, Rf and Cf are simulated alone from the device lines of the cells, and A and the pole come from the TI pair with its common-mode loop fed a current at its inputs (benches/model/parts.sp). Cf is printed beside the pole in the bench's log but is not a model parameter. The model is then compared with the transistor amplifier at ctrl 0.25, 0.375, 0.5, 0.625 and 0.75. The fit takes no figure from those five runs, but the form of the loading term was chosen after a first comparison at tt missed by 0.55 dB (doc/notes/model-ti-loading.md).

The parameters of the sign-off run are given below, with the largest gain difference at the five control points.

| Parameter | tt | ss_cold | ff_hot | fs_hot_low | Meaning |
|---|---|---|---|---|---|
| `gc_ctrl` | 0.7000 | 0.7000 | 0.7000 | 0.7000 | vgc per volt of vctrl |
| `gc_supply` | 0.2000 | 0.2000 | 0.2000 | 0.2000 | vgc per volt of vdd |
| `st_supply` | 0.5497 | 0.5497 | 0.5497 | 0.5497 | vsteer per volt of vdd |
| `rctrl` | 3.65 | 4.85 | 2.39 | 3.99 | vctrl input resistance (Mohm) |
| `ctrl_level` | 0.6666 | 0.6666 | 0.6667 | 0.6667 | open-circuit vctrl per volt of vdd |
| `alpha_max` | 0.9285 | 0.9166 | 0.9300 | 0.9228 | steered share at full steering |
| `nut` | 30.99 | 27.94 | 36.48 | 36.56 | n UT of the steering pair (mV) |
| `ic0` | 0.0539 | 0.0548 | 0.0587 | 0.0656 | inversion coefficient of each device at balance |
| `x0` | 13.69 | 15.15 | 11.83 | 17.43 | vgc - vsteer at balance (mV) |
| `g_mid` | 1.132 | 1.098 | 1.103 | 1.219 | peak term of the drain conductance (uS) |
| `g_on` | 0.216 | 0.191 | 0.277 | 0.228 | drain conductance at full steering (uS) |
| `r` | 19.60 | 21.46 | 17.84 | 21.79 | R (kohm) |
| `rf` | 1.315 | 1.748 | 0.862 | 1.436 | Rf (Mohm) |
| `ti_gain` | 22.5 | 23.3 | 16.6 | 20.5 | loop gain A of the TI with its loads |
| `pole_hz` | 219.2 | 150.6 | 369.9 | 182.9 | pole (kHz) |
| `gain_error_db` | 0.142 | 0.235 | 0.087 | 0.195 | largest difference from the transistors (dB) |

A model card for a corner is written by the model bench into its run folder (build/signoff/maira/spec/model/CORNER/model_card.txt). In ngspice the model is loaded with `pre_osdi build/model/maira.osdi` and placed as

    ndut vdd vss inp inn outp outn vctrl iref vga
    .model vga maira gc_ctrl=0.7 gc_supply=0.2 st_supply=0.5497 ...

The model does not carry the output swing limit, distortion, noise, power-up, the common-mode loop's dynamics or the low-frequency corner of the quasi-floating gates. Its pole is that of the TI pair alone, so it reads the bandwidth 5% high at tt and up to 22% high at ff_hot (model bench and ac bench of the sign-off run). The poles of the rest of the circuit are not in the model. `vos` is zero in the card, and a value drawn from the offset sigma of section 4 can be set for a mismatch study. The supply current is a constant `idd` (32 uA by default).

## 10 Layout

Only the transconductor core `maira_tc` is drawn (layout/maira_tc.py, kit PCells placed and wired with gdstk). The follower input pair and the mirror pairs are common-centroid with dummies, R is an rppd with dummy strips beside it, and substrate ties lie within 20 um of every N+ area. It covers 7,824 um2 (106.3 um by 73.6 um), passes the kit's DRC deck with no marker and LVS with 27 devices and 10 ports, and has 432 fF of extracted wiring (`signoff run signoff/maira_tc.toml`, SIGNOFF PASS). doc/layout.md describes the floorplan.

![maira_tc layout](maira_tc_layout.png)

Figure 6. Layout of maira_tc.

The bias, TI and common-mode blocks are not drawn. Their devices hold 6,770 um2 of cap_cmim, 7,800 um of rhigh and rppd strips 0.5 um wide, and 1,290 um2 of gate, summed from the netlists. With the strips at a 1.5 um pitch the whole block would be of the order of 0.03 mm2. That is an estimate, not a layout figure.

## 11 Not checked

- The bias, TI and common-mode blocks are simulated from their schematics with estimated wire loads. No layout or extraction of them exists.
- The extraction of `maira_tc` is capacitance only. It puts the body capacitance of each rppd strip (about 12 fF) on a node of its own, so the follower sources carry their wiring but not the resistor's share.
- The kit's rules LU.b and the spacing beside wide lines are checked by the kit's DRC deck that `signoff` runs, not by a script of the project's own.
- Noise is from `.noise` only. Transient noise, and the noise of the power-up timer, are not simulated.
- Mismatch is run for offset (tt, ss_cold), THD (ss_cold, outside CI) and rejection (tt, ss_cold, outside CI). It is not run for gain, bandwidth or phase margin.
- The settling of the quasi-floating gates after a supply step inside the band (section 4.2) is slower than the plan's release of `hold` assumes, and is listed as open in signoff/pending.
- The model is compared with the transistors on the gain at 10 kHz only.
