# Operating point with the hold timer uncharged

With `reltol=1e-4` in the simulator options, gmin and source stepping both failed and ngspice fell back to a transient operating point. That stopped before the hold timer capacitor had charged, so `hold` stayed asserted, each TI NMOS gate was tied to `vbq`, and the ac bench read 40.5 dB instead of 41.0 dB at tt. The THD bench then scaled its input from that wrong gain.

The sign-off options now give `method=gear` alone, and source stepping converges. Every bench with an operating point also sets `.nodeset` on the timer node at `vdd`, its state after power-up.

At ss_cold the operating point failed again, after the pseudo-resistor became a stack of four devices. Their inner nodes float while the stack is off, early in each stepping method. The options now add `rshunt=1e13`, a 10 Tohm resistor from every node to ground. It moves the quasi-floating gate by about 0.1 mV and is far below the stack's 2 Gohm, and source stepping converges at every corner.

## Transients and fallbacks that start with hold asserted

A transient operating point ignores `.nodeset`, so the follower step of the stability bench and the THD transient started with `hc` near 0.07 V and `hold` asserted. The THD transient skips its first 300 us, but the common-mode step of the stability bench falls within the first 60 us, where the output common mode was still rising by 25 mV. Both benches now also give `.ic` on `hc` at `vdd`.

With the drawn core and with mismatch, some operating points at ss_cold still failed by source stepping. ngspice then runs a transient of 10 us, which ends long before the hold timer, the gate filters and the pseudo-resistor bias settle. In nine of sixty offset runs at ss_cold `vsteer` was left 56 mV low, and the gain at ctrl 0.5 read 73 to 101 instead of 44 to 53. The benches with an operating point now start the outputs at `vdd/2` with `.nodeset` and set `optran 1 1 1 1u 2m 0`, so that a fallback runs 2 ms. The offset runs at ss_cold then read a gain of 44 to 53 at ctrl 0.5 in every sample (`signoff sim` of the offset bench with 30 samples). signoff still notes the fallback for the offset bench.

## A second solve of the same operating point

In the THD bench run on 30 mismatch samples at ss_cold (`make thd-mismatch`), sample 20 failed. Its `op` converged by the transient fallback, and the `ac` that followed solved the operating point again and failed there ("Transient op failed, timestep too small"). The rejection deck met the same failure in sample 11 at ss_cold and ctrl 0.75 when it solved a second time. The THD bench now leaves out the separate `op`, so the `ac` analysis solves once, and sample 20 then runs to the end (its deck rerun by hand). The rejection deck resets the circuit before each further analysis, so that each solve starts afresh, and all 180 of its runs converge (`make rejection`).

## A sample that fails every method

With `maira_tc`, `maira_ti` and `maira_cmfb` extracted, sample 6 of the THD run on 30 mismatch samples at ss_cold (`make thd-mismatch`) fails its operating point by every method: dynamic and true gmin stepping, source stepping, and the 2 ms transient fallback, which stops with "timestep too small". The other 29 samples run. A first draw with PMOS copies of w=96u l=4u failed the same way in the ac and THD benches at tt and in five of the 120 offset runs, and the drawn copies of w=48u l=2u run every deck of the sign-off run. The failed sample was not mended and stayed in doc/runs as a listed miss. With the output common mode held at 0.6 V by `maira_ref`, about 60 mV above its old level at 1.08 V, the same sample runs (-82.2 dB), and so do all 30 (`make thd-mismatch` after that change).

## One operating point for each gain code

The code bench solves the amplifier sixteen times, once for each code, in one deck. The first version left the `optran` setting to the first solve only, so that each later code fell to gmin and source stepping. At ss_cold, source stepping converged for codes 1 to 15 to a wrong state, 37 to 43 dB below the gain of its neighbours (code 1 read -41.0 dB, code 14 read 38.9 dB and code 15 read -2.5 dB), and the step rows read -41.4 and 46.0 dB. The same run at tt, ff_hot and fs_hot_low gave monotonic codes, because there source stepping reached the right state. Each code now sets `optran` again before its `ac`, so that every code takes the 2 ms transient operating point. At ss_cold the codes then run from -3.87 dB to 41.96 dB with steps of 2.18 to 3.52 dB (`signoff sim` of the code bench at ss_cold), at about 7 s for each code.

## The reference pin in the transient fallback

With `maira_dac` ahead of `maira_bias`, the mismatch draws of every later device moved, and sample 7 at tt became a circuit whose operating point failed by every method at ctrl 0.75 (offset bench and the ac run of the model bench, sign-off run). The 2 ms transient fallback stopped with "timestep too small; trouble with node iref". The fallback starts with the supplies and the ideal 1 uA reference at full value, and `iref` holds only the diode's drain capacitance, while the diode's gate charges through the 20 kohm filter. The reference then drives `iref` far past the rails in the first steps, and whether the solver recovers depends on the draw.

A first step of 10 us instead of 1 us rescued sample 7 but made four more offset runs and six of the ten model samples fail the same way, and a 100 us supply ramp in the fallback converged to a wrong state (gain 6.7 instead of 116). With 1 pF of pin wiring from `iref` to ground in every transistor bench, sample 7 converges with the 1 us step (gain 115.68, offset -0.044 mV) and so does sample 1 of the model bench with the 10 us step that had failed it (gain -17.836 dB, as with 1 us). Each deck was rerun by hand in a copy of its run folder. The capacitor carries no DC and lies outside the signal path.
