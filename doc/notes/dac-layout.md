# Drawing maira_dac

The kit's DRC deck and the gate resistance of the pin gate each asked for a change while `maira_dac` was drawn. Each was mended in `layout/maira_dac.py` as below (`signoff run signoff/maira_dac.toml`, SIGNOFF PASS after the last change).

| Failure | Cause | Fix |
|---|---|---|
| gate contact enclosure | the strap that `Mos` draws is only as wide as the gates, which leaves a contact on the l=0.2u tap PMOS and the l=0.13u xbot and xpn without enough GatPoly | the strap of short devices is widened by 0.09 um at each end (`widen` in the script) |
| M1.e | the Metal1 strap joining the outer strips of each tap PMOS ran more than 1 um beside the ntap rail at 0.19 um, against 0.22 um | the strap is 0.2 um wide |
| V2.a, M2.d | the column of tap 5 stood 0.02 um from its own tap via, so the two Via2 merged into one of the wrong size and left a Metal2 stub under the minimum area | a column over its own bridge rises straight from it |
| M1.d | the two `pd` input pads were under the minimum Metal1 area on their own | both pads are longer |
| pin gate at 15.1 kohm | xpn drawn as two 0.75 um fingers has the higher threshold of the narrower device, which raised the gate's worst point at ss_cold from 12.4 kohm to 15.1 kohm (dac bench on the extraction) | xpn is one 1.5 um finger that reaches 0.25 um below the NMOS row |

Drawn, the pin gate's PMOS is eight fingers of 1 um, and with `vctrl` at a rail in code mode the gate passes 3.03 nA into `vc` and moves tap 13 by 1.08 mV at ff_hot, against 2.25 nA and 0.80 mV on the schematic (dac bench on the extraction, row `dac_pin_off` at most 5 nA). Four fingers of 2 um would pass 2.62 nA but need a taller PMOS row.

## Taps for the 0.5 vdd network

When `make dac-taps` moved the taps to units 53 to 121 for the new `vgc` network (design note on the steering offset), the three Metal2 tracks no longer carried them. The heads of taps 0 to 3 lie within a few strips of each other at the left end, and their jogs to columns 0 to 3 overlap in x, so no assignment of three tracks and head shifts kept the spacing (tap 0's head cannot lie left of 36.79 um while column 3 starts at 36.80 um). A fourth track was added, 0.8 um apart from the next, and taps 0 and 10 land on one head instead of the middle of their bridge. The cell size is unchanged, and `signoff run signoff/maira_dac.toml` ends SIGNOFF PASS (`dac_cell_gate` 1.17 kohm to 11.40 kohm). The extracted netlist was traced once by hand to a chain of 192 units with each tap gate at its unit.
