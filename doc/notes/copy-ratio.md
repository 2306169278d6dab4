# Wide single-finger PMOS copies

The PMOS copies of the replica diode (24 um by 4 um against 8 um by 4 um) gave 2.15 times the diode current instead of 3. A lone test pair gave the same ratio, and the same copy drawn as three 8 um fingers gave 3.00. The common-mode loop had to absorb the difference of 0.9 uA, ran out of trim range at ss_cold and left a DC operating point in which the two outputs sat at 0.27 V and 0.94 V.

Every ratioed device now repeats the finger width of its reference (IB1, the steering pairs, the replica and its copies).
