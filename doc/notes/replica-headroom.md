# Drain room of the replica steering device

At fs_hot_low and ctrl 0.75 the replica steering device `xrg` had 0.095 V across it against a VDSAT of 0.134 V (tc bench on the extracted core), while the main device `xsgp` had 0.163 V. Both sources sit at `vgc` less one Vgs, but the replica drain `pd` is the diode of the PMOS copies, which needed 0.43 V of Vsg (w=24u l=4u), while the TI input `ap` sits one TI PMOS Vsg of 0.36 V below `vdd`. The replica then returned less DC than the main pairs steered. The tc bench now prints `replica_room_mv`, the VDS of `xrg` less the VDSAT of a probe copy of it biased at the core's node voltages, held to at least 20 mV by row `replica_room`.

The diode and its copies were widened together, so that the mirror ratio holds. The sizes tried are listed below with the room at fs_hot_low (tc bench on the schematic at 1.08 V), the stretch noise at fs_hot_low (noise bench on the schematic) and the output common-mode excursion after a control step at ff_hot (startup bench on the schematic), each run by hand with the copies changed in the deck's netlist.

| xpd, xpcp, xpcn | Gate area (um2) | Room (mV) | Noise (nV/rtHz) | Control step (mV) |
|---|---|---|---|---|
| w=24u l=4u ng=3 | 96 | -38.7 | 78.7 | 123 |
| w=32u l=2u ng=4 | 64 | 20.2 | 82.8 | 56 |
| w=40u l=2u ng=5 | 80 | 32.0 | 82.3 | 67 |
| w=48u l=2u ng=6 | 96 | 41.1 | 81.9 | 78 |
| w=48u l=2.5u ng=6 | 120 | 30.8 | 80.5 | 103 |
| w=56u l=2.5u ng=7 | 140 | 38.7 | 80.3 | 115 |
| w=48u l=3u ng=6 | 144 | 21.7 | 79.6 | 127 |
| w=60u l=3u ng=6 | 180 | 33.1 | 79.4 | 158 |
| w=64u l=3u ng=8 | 192 | 36.8 | 79.4 | 165 |
| w=96u l=4u ng=6 | 384 | 41.8 | 78.3 | 308 |

The room needs a lower Vsg, that is a higher W/L, which raises the copies' gm/ID and so the current noise that they put into `ap` and `an`. A larger area brings the flicker noise back down, but the gate capacitance of three copies then slows `pd`, which lags the main pairs after a control step, and the outputs jump. w=96u l=4u was drawn first and met the noise row, but the full simulation with the three blocks extracted gave a control-step excursion of 160 mV to 331 mV against the 150 mV of row `ctrl_step_cm` (`signoff sim` of every transistor bench). No size in the table meets all three with margin. The copies are w=48u l=2u, which keeps the room (41.8 mV at fs_hot_low on the extracted core) and the control step, and misses the stretch noise row by about 2 nV/rtHz at fs_hot_low. That row was met at 78.0 nV/rtHz before, with the replica 39 mV short of saturation.
