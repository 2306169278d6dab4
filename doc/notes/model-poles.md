# Model phase short of the transistors

With the TI pair's pole as its only pole, the model read the -3 dB bandwidth at 219 kHz against 207 kHz to 209 kHz for the transistors at tt, and the phase at 100 kHz at -24.5 degrees against -32.2 to -32.5 degrees (model bench at tt before the change, and the ac decks of that run at ctrl 0.25, 0.5 and 0.75 rerun by hand to keep their response files). The lag that the model lacked comes from two places. The transconductor alone, with `ap` and `an` held at the TI input voltage, lags 5.3 to 8.7 degrees at 100 kHz and falls by 3 dB at 0.71 MHz to 1.17 MHz over the four corners. The TI pair lags 1.4 to 1.6 degrees more at 100 kHz than one pole at its own -3 dB point. The sum of the two blocks' phases at 100 kHz was within 0.3 degrees of the whole amplifier at every corner (benches/model/parts.sp and a first form of benches/model/tc_ac.sp, run by hand at the four corners with the TI and common-mode cells still from their schematics).

A first form took each block's pole at its -3 dB point. Computed from the same block runs, it put the bandwidth within 1.6% of the transistors' but left the phase at 100 kHz 1.9 to 2.5 degrees short, against the limit of 2 degrees.

The model now carries three poles, each built with `ddt`. Their values in the runs of the second table are listed here.

| Parameter | Taken from | tt | ss_cold | ff_hot | fs_hot_low |
|---|---|---|---|---|---|
| `pole_hz` | -3 dB point of the TI pair (kHz) | 217.8 | 149.7 | 367.3 | 181.8 |
| `ti_pole2_hz` | rest of the TI pair's phase at 100 kHz (MHz) | 4.19 | 3.91 | 3.98 | 3.53 |
| `tc_pole_hz` | transconductor's phase at 100 kHz, ctrl 0.75 (kHz) | 894 | 1037 | 657 | 709 |

The model bench compares the bandwidth and the phase of `v(outp) - v(outn)` at 100 kHz with the ac bench at ctrl 0.25, 0.5 and 0.75 (rows `model_bandwidth` and `model_phase`). The worst figures of those three points are given below.

| Corner | Bandwidth error (%) | Phase error (deg) | Gain error (dB) |
|---|---|---|---|
| tt | 1.01 | 0.21 | 0.146 |
| ss_cold | 0.52 | 0.22 | 0.228 |
| ff_hot | 3.13 | 0.42 | 0.098 |
| fs_hot_low | 0.86 | 0.23 | 0.199 |

The tt figures are from the nominal run of `signoff sim signoff/maira.toml model --corner tt --samples 10`, made before `maira_tc` was redrawn with the new replica sizes. The other three are from `signoff sim signoff/maira.toml model --corner C` on the redrawn cell. At tt on the redrawn cell, the ac bench's operating point at ctrl 0.75 failed (transient operating point, timestep too small), so that run gave no figures. The model's bandwidth stays 3% low at ff_hot. There the transconductor's -3 dB point lies furthest above the pole that gives its phase at 100 kHz (716 kHz against 657 kHz in the block runs by hand), so the model loses more magnitude near 300 kHz than the circuit does.

The transconductor's phase at 100 kHz moves by less than 0.3 degrees between ctrl 0.25 and 0.75 (block runs by hand at the four corners), so it is taken at ctrl 0.75 alone.

## Sign check of a response with a low corner

The fit first refused any block response whose phase at the start of its sweep (1 kHz) lay more than 10 degrees from zero, to catch a swapped sign. Under the planted fault `feedback_resistor_rppd` at ff_hot, the TI pair led by 11.9 degrees at 1 kHz, because the quasi-floating gates' corner lies near the bottom of the sweep, and the model bench stopped, so the fault was not caught (`signoff run signoff/maira.toml`). The fit now judges only the sign of the real part, within 90 degrees of zero, which a swapped sign near 180 degrees still fails, and a test holds a 14 degree lead to the right lag.
