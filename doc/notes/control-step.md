# Output jump after a control step

With a 1 uA replica and 1:3 PMOS copies, a control step from 0.25 to 0.75 in 1 us moved the output common mode by up to 0.55 V for about 2 us. The replica diode starts from a few nA at minimum gain and its node lagged the main steering pairs by about 0.5 us, so the steered current reached each TI input before its copy.

The replica now carries the full K I0 with 1:1 copies, and 1.9 pF on `vgc` and `vsteer` slows the steering input to about 1 us. The largest excursion was then 85 mV (signoff run, startup bench, ff_hot), against the row `ctrl_step_cm` at 150 mV.

The control-step figures in this note and in the notes on the replica drain room, the steering offset and the bias layout were read by the startup bench with a maximum time step of 0.5 us, which reads the peak low. The bench now takes steps of 20 ns or less for 5 us from the step, and the present figures, which miss the row at ff_hot, are in the datasheet, section 4.2. No change to the circuit has been tried against them yet, and the row stands open in signoff/pending.
