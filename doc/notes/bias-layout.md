# Drawing maira_bias

The first layout of the bias block was refused by LVS, and the kit's DRC deck reported three rules. Each was mended in `layout/maira_bias.py` as below (`signoff run signoff/maira_bias.toml`, SIGNOFF PASS after the last change).

| Failure | Cause | Fix |
|---|---|---|
| LVS: the schematic holds ideal elements | the `cparasitic` wire loads of the schematic (hold capacitor and filter bottom plates) are ideal capacitors, which LVS refuses | the loads were removed from `spice/maira_bias.spice` when the block got its layout key. The extraction gives 17 fF on `hc`, 11 fF on `vgc` and 8.5 fF on `vsteer`, against the 200 fF and 250 fF estimated, because every bottom plate is drawn on `vss` |
| pSD.b | the pSD of neighbouring switch PMOS ended 0.26 um apart, against 0.31 um | one pSD rectangle covers the switch PMOS row, as in `maira_tc` |
| gate contact enclosure | the strap that `Mos` draws is only as wide as the gates, too narrow for a contact at l=0.13u | single-finger devices are placed by their gate centre with a strap widened to 0.3 um (`switch` in the script) |
| TM1.b | the top plates of xch and xcg sit 0.25 um and 0.36 um inside their MIM, so MIMs 0.6 um apart left the top plates too close | the two MIMs stand 1.1 um apart, 1.64 um between top plates. Their Metal5 bottom plates merge, both on `vss` |

With the smaller loads the hold timer at ff_hot releases after 81.5 us instead of 87 us (row `hold_release`, at least 75 us, sign-off run), and the `vgc` and `vsteer` filters are faster, so the common-mode excursion after a control step at ff_hot is 93.7 mV and after a code step 73.1 mV (limit 150 mV each).
