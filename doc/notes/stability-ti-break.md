# TI loop break and the common-mode loop

Broken on one side only, a TI loop read a low-frequency loop gain of 0.86 with a 23 dB peak near 1 MHz, so no phase margin could be read. The common-mode loop closes through the other, still closed, TI amplifier, and with one TI open it has no stable operating point: opened at AC alone through a large inductor, the output swung from rail to rail.

The stability bench therefore injects at both TI breaks (between `fb` and `in`) at the same time in antiphase, which leaves the common-mode loop at rest. It reports each side's margin from its own break. The common-mode loop is injected at both sense inputs in phase.
