# Operating point with the hold timer uncharged

With `reltol=1e-4` in the simulator options, gmin and source stepping both failed and ngspice fell back to a transient operating point. That stopped before the hold timer capacitor had charged, so `hold` stayed asserted, each TI NMOS gate was tied to `vbq`, and the ac bench read 40.5 dB instead of 41.0 dB at tt. The THD bench then scaled its input from that wrong gain.

The sign-off options now give `method=gear` alone, and source stepping converges. Every bench with an operating point also sets `.nodeset` on the timer node at `vdd`, its state after power-up.

At ss_cold the operating point failed again, after the pseudo-resistor became a stack of four devices. Their inner nodes float while the stack is off, early in each stepping method. The options now add `rshunt=1e13`, a 10 Tohm resistor from every node to ground. It moves the quasi-floating gate by about 0.1 mV and is far below the stack's 2 Gohm, and source stepping converges at every corner.
