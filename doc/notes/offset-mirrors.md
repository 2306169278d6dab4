# Offset near the limit at typical

The first 30-sample run gave 2.44 mV sigma at tt, against 2.5 mV. With the kit's mismatch (3.9 mV um for NMOS Vth, 2.2 mV um for PMOS) the shunt and mirror NMOS (36 um2, gm/ID 20) and the IB2 sinks (8 um2) gave most of it, not the follower pair.

The shunt and mirror devices are now 8 um by 16 um, the IB2 sinks, bleeds and the `vbn` diode 6 um by 12 um, the PMOS copies 24 um by 4 um and the followers 32 um by 2 um. The offset sigma is 0.71 mV at tt and 0.73 mV at ss_cold (signoff run, offset row, 30 samples).
