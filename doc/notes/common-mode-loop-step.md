# Common-mode loop step inside the loop

The first common-mode step rows moved the input common mode by 50 mV. The followers and the degeneration reject that step before it reaches the TI inputs, so the output common mode moved by 0.03 mV at most and rows `cm_step_overshoot` and `cm_step_settle` could not fail for a poorly damped loop. The stability bench now also steps a current of 100 nA into each TI input, from a bench source beside `ap` and `an`, so the common-mode loop itself must take the step back. Rows `cm_loop_overshoot` (at most 20% of the peak) and `cm_loop_settle` (within 1 mV in 10 us) read it at ctrl 0.25, 0.5 and 0.75 at every corner. The input step stays as a rejection figure.

With the loop as designed, the step moves the output common mode by 28.1 mV to 38.6 mV and it returns without overshoot in 1.79 us to 4.45 us (stability bench of the sign-off run, all five blocks extracted, 12 points). The loop's phase margin there is 62.2 to 67.8 degrees.

## The rows without compensation

The compensation of `maira_cmfb` is Cc (`xcc`, 2.5 pF) in series with Rz (`xrz`, 260 kohm). The stability bench was run once on a scratch copy of the project with each part of it removed, outside CI, on the schematic (`signoff sim signoff/maira.toml stability --schematic` in the copy, 12 points). The first line of the table below is the same command on the design itself.

| Change | Phase margin | cm_loop_overshoot | cm_loop_settle | Row verdicts |
|---|---|---|---|---|
| as designed | 65.8 to 71.4 deg | 0% | 1.79 to 4.47 us | met |
| Rz shorted, Cc kept | 26.3 to 32.6 deg | 38.6% to 47.7% | 4.11 to 11.11 us | `cm_loop_overshoot` missed at all 12 points, `cm_loop_settle` missed at ss_cold |
| Cc removed | none | no figure | no figure | every row of the bench unmeasured, so failed |

With Cc removed the loop oscillates. At tt and ctrl 0.5 the output common mode swings between 0.20 V and 1.04 V from the first step on (read from the run's record), and the bench's measure refuses the unsettled record, so no row of the bench gets a figure. With Rz shorted the loop settles with ringing, and the overshoot row fails by about a factor of two.
