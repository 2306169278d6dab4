# Drawing maira_bias

The first layout of the bias block was refused by LVS, and the kit's DRC deck reported three rules. Each was mended in `layout/maira_bias.py` as below (`signoff run signoff/maira_bias.toml`, SIGNOFF PASS after the last change).

| Failure | Cause | Fix |
|---|---|---|
| LVS: the schematic holds ideal elements | the `cparasitic` wire loads of the schematic (hold capacitor and filter bottom plates) are ideal capacitors, which LVS refuses | the loads were removed from `spice/maira_bias.spice` when the block got its layout key. The extraction gives 17 fF on `hc`, 11 fF on `vgc` and 8.5 fF on `vsteer`, against the 200 fF and 250 fF estimated, because every bottom plate is drawn on `vss` |
| pSD.b | the pSD of neighbouring switch PMOS ended 0.26 um apart, against 0.31 um | one pSD rectangle covers the switch PMOS row, as in `maira_tc` |
| gate contact enclosure | the strap that `Mos` draws is only as wide as the gates, too narrow for a contact at l=0.13u | single-finger devices are placed by their gate centre with a strap widened to 0.3 um (`switch` in the script) |
| TM1.b | the top plates of xch and xcg sit 0.25 um and 0.36 um inside their MIM, so MIMs 0.6 um apart left the top plates too close | the two MIMs stand 1.1 um apart, 1.64 um between top plates. Their Metal5 bottom plates merge, both on `vss` |

With the smaller loads the hold timer at ff_hot releases after 81.5 us instead of 87 us (row `hold_release`, at least 75 us, sign-off run of the first drawn block), and the `vgc` and `vsteer` filters are faster, so the common-mode excursion after a control step at ff_hot was 93.7 mV and after a code step 73.1 mV in that run (limit 150 mV each). With the larger steering devices they are 128.5 mV and 80.1 mV (design note on the steering offset).

## Array for the 0.5 vdd gate levels

The `vgc` network became 3, 14 and 14 units and the string 10 and 10 units with `vsteer` hung from `vmid` by one more (design note on the steering offset), so the array shrank from 68 to 54 strips. A run of three strips starts and ends on opposite sides, so the `vc` arm and `vgc` can no longer both exit on the left heads. `vc` keeps its left head, where the planted fault can still land the jumper on it, and `vgc` meets the arm to `vss` on the right heads. A Metal2 line along the gap between strips 17 and 18 carries `vgc` back to the left exit, the jumper from the arm to `vdd` and the filter capacitor. The line runs 85 um over the edges of two strips of its own network. The capacitors still set the height, so the cell is 88.6 um by 70.3 um, 6,232 um2, with the space above the array under them empty (`signoff run signoff/maira_bias.toml`, SIGNOFF PASS, rows `bias_cell_vgc_slope` 0.70005 to 0.70006 and `bias_cell_vsteer` 0.49979 to 0.49982).

## String middle without an exit

`vmid` now comes from `maira_ref` (design note on the output common mode), so the middle of the string is the inner net `smid`, which only `vsteer` hangs from. Its Metal2 exit and label at the left edge were removed and nothing else was moved, so the extraction keeps its devices in the same order and the mismatch samples of the blocks behind it keep their draws (`signoff run signoff/maira_bias.toml`, SIGNOFF PASS, 80 devices and 12 ports, 6,232 um2, 796 fF of wiring).
