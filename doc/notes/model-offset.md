# Model offset at middle gain

The model carries an input offset `vos`, scaled by its gain, and an output offset `voff`. On each mismatch sample the model bench fits both to the transistors' output offset at ctrl 0.25 and 0.75 and compares the model with the transistors at ctrl 0.5 (row `model_offset`, 10 samples at tt). The row is not met. Over the 10 samples the figure lies between 3.9 and 27.5 against a limit of 1 (`signoff sim signoff/maira.toml model --corner tt --samples 10`, before `maira_tc` was redrawn with the new replica sizes).

The output offsets of that run, with the model's, are listed below in mV.

| Sample | ctrl 0.25 | ctrl 0.75 | ctrl 0.5 | Model at 0.5 | Figure |
|---|---|---|---|---|---|
| 1 | 26.4 | 60.5 | 11.7 | 39.8 | 14.1 |
| 2 | 6.3 | 7.2 | -45.6 | 6.7 | 11.5 |
| 3 | 47.5 | 82.1 | 5.9 | 61.0 | 27.5 |
| 4 | -5.4 | -7.8 | 166.8 | -6.3 | 10.4 |
| 5 | 49.8 | 115.4 | 123.0 | 75.2 | 3.9 |
| 6 | 34.4 | -24.5 | -124.4 | 11.7 | 10.9 |
| 7 | 17.4 | 104.6 | 126.7 | 50.2 | 6.0 |
| 8 | 16.5 | -11.0 | -119.5 | 5.9 | 10.5 |
| 9 | 16.7 | 0.7 | -82.3 | 10.3 | 11.2 |
| 10 | 7.8 | 114.9 | 182.2 | 49.7 | 7.3 |

## Cause

The offset at ctrl 0.5 is mostly not of the form gain times `vos` plus `voff`. A Vth mismatch between the two steering pairs shifts their laws apart, and the bias current that each pair steers then splits unequally between `ap` and `an`. That offset follows the slope of the steering law, which peaks near balance, at ctrl 0.5, and is a few percent of its peak at ctrl 0.25 and 0.75. The two fitted points cannot see it. The same ten samples at ctrl 0.375 and 0.625 (the bench's offset deck with five points, run by hand) show the peak on both sides of the middle.

## Attempts

Three forms were tried on the same ten samples. The first is the bench's own run. The other two were computed by a script outside the bench from the five-point offset runs and the model card of each sample, with the slope term taken as the model's own slope of the share times its TI transfer.

| Attempt | Form and fit points | Worst figure | Samples outside |
|---|---|---|---|
| 1 | gain `vos` + `voff`, at ctrl 0.25 and 0.75 | 27.5 | 10 |
| 2 | as 1, plus a steering-slope term, at ctrl 0.25, 0.625 and 0.75 | 1.89 | 6 |
| 3 | as 2, least squares at ctrl 0.25, 0.375, 0.625 and 0.75 | 1.97 | 5 |

With the slope term the model comes within 23 mV (19%) of the transistors at ctrl 0.5, but it reads low in 7 of the 10 samples, and a fit that reaches the peak from its flanks magnifies every error of the slope's shape by about four. The operating point itself moves by up to 1.6 mV at ctrl 0.5 with the order in which the control points are run (sample 1 gave 11.70 mV after ctrl 0.75 and 10.12 mV after ctrl 0.375), which is close to the floor of 2 mV. The bench kept the form of attempt 1, the one that design review item R17 asks for, since neither of the others met the limit, until the fourth form below.

## Steering shift

The fourth form adds the term that the mechanism asks for, a shift of the steering law between the two sides. The model now carries `shift` and `kio`. The p pair's law sits `shift`/2 ahead along `vgc - vsteer` and the n pair's `shift`/2 behind, each with its own common source, and the output gains kio (alpha(x + shift/2) - alpha(x - shift/2)) Rf A / (1 + A + g Rf) beside `vos` and `voff`.

The shift is not fitted at ctrl 0.5. On each sample the bench runs benches/model/shift.sp, which holds `ap` and `an` at the TI input voltages that the compared deck has at ctrl 0.5 and sweeps `vctrl` over 0.2 to 0.8 `vdd`. The steered DC difference between `ap` and `an` is fitted as a alpha + b dalpha/dvgc, with the model's own law, over ctrl 0.25 to 0.45 and 0.55 to 0.75. Only b enters the model, because the a part (followers, mirrors, bleeds, PMOS copies) is already in `vos` and `voff`. It enters as `shift` = b / `kio`, with `kio` at its design value of 3.4 uA. A first form measured `kio` from the steered difference with a clipped input, but past the clip point the follower loop breaks and the difference kept rising (6.9 uA at 80 mV and 8.5 uA at 200 mV of differential input, shift deck on the schematic at tt and ctrl 0.75 without mismatch, run by hand), so it was dropped. b is K I0 times the shift, so the term follows b to first order whatever `kio` is. ngspice hands out the mismatch draws in netlist order, so the sweep's deck places `maira_dac`, `maira_bias` and `maira_tc` first and in the order of spice/maira.spice, and the bench checks on each sample that the follower sources `xp` - `xn` of the two decks agree within 10 uV. They agreed to the printed digits, within 10 nV, on every sample of the sign-off run. `vos` and `voff` are then fitted at ctrl 0.25 and 0.75 to what the shift term leaves.

| Attempt | Form and fit points | Worst figure | Samples outside |
|---|---|---|---|
| 4 | as 1, plus the steering shift from the held sweep | 1.575 | 1 |

On the 10 samples of the sign-off run the model's offset at ctrl 0.5 lies within 0.03 mV to 6.5 mV of the transistors' (figures 0.009 to 1.575). Only sample 8 is outside, 18.8 mV against 22.3 mV. The model's offset is smaller in magnitude than the transistors' in every sample, which points to a part of the offset at ctrl 0.5 that neither the shift nor the two end points hold. On the schematic the same form gave 0.003 to 1.25 with 2 of 10 outside (`signoff sim signoff/maira.toml model --schematic --corner tt --samples 10`). The bench keeps this form, the best that it has, and the row stays unmet in signoff/pending with its figure. With the output common mode held at 0.6 V by `maira_ref`, which the amplifier instantiates after the other blocks so that the samples keep their draws, the same bench reads 0.028 to 1.504, sample 8 18.6 mV against 21.9 mV, and the model is still smaller in magnitude in every sample (within 0.12 mV to 6.7 mV, sign-off run of the six drawn blocks).
