# TI quiescent current twice its target

The TI NMOS (5 um by 1 um) drew 5.7 uA against a 1 um by 1 um diode at 0.5 uA, so the supply reached 33 uA at tt. The kit's narrow-width and drain-induced effects make a single 1 um device a poor reference for a 5 um one.

The TI NMOS is now five 1 um fingers at L = 2 um, the `vbq` diode one such finger, and the 0.5 uA source that feeds it was lengthened. The TI current became 2.5 uA, and the supply 26.5 uA at that stage (supply bench, tt). It is 29.6 uA now with the replica at full current (signoff run, supply row).
