# Drain room of the replica steering device

At fs_hot_low and ctrl 0.75 the replica steering device `xrg` had 0.095 V across it against a VDSAT of 0.134 V (tc bench on the extracted core), while the main device `xsgp` had 0.163 V. Both sources sit at `vgc` less one Vgs, but the replica drain `pd` is the diode of the PMOS copies, which needed 0.44 V of Vsg (w=24u l=4u), while the TI input `ap` sits one TI PMOS Vsg of 0.36 V below `vdd`. The replica then returned less DC than the main pairs steered. The tc bench now prints `replica_room_mv`, the VDS of `xrg` less the VDSAT of a probe copy of it biased at the core's node voltages, held to at least 20 mV by row `replica_room`.

The diode and its copies were widened together, so that the mirror ratio holds. The sizes tried, with the room at fs_hot_low (tc bench on the schematic at 1.08 V, run by hand) and the stretch noise at fs_hot_low, were:

| xpd, xpcp, xpcn | Room (mV) | Noise (nV/rtHz) |
|---|---|---|
| w=24u l=4u ng=3 | -38 | 78.7 |
| w=48u l=4u ng=6 | 6 | 78.5 |
| w=48u l=2u ng=6 | 41 | 81.9 |
| w=96u l=4u ng=6 | 43 | 78.4 |

The 2 um devices gave the room at the same area, but their higher gm/ID put more current noise into `ap` and `an`, and the stretch noise row read 81.2 nV/rtHz in the full simulation with the three blocks extracted. The copies are now w=96u l=4u in 16 um fingers, which gives 41.8 mV of room and 77.7 nV/rtHz at fs_hot_low on the extracted core (`signoff sim` of the tc and noise benches).
