# Operating point with the hold timer uncharged

With `reltol=1e-4` in the simulator options, gmin and source stepping both failed and ngspice fell back to a transient operating point. That stopped before the hold timer capacitor had charged, so `hold` stayed asserted, each TI NMOS gate was tied to `vbq`, and the ac bench read 40.5 dB instead of 41.0 dB at tt. The THD bench then scaled its input from that wrong gain.

The sign-off options now give `method=gear` alone, and source stepping converges. Every bench with an operating point also sets `.nodeset` on the timer node at `vdd`, its state after power-up.
