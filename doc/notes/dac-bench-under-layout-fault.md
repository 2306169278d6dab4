# DAC bench under a layout fault

Once `maira_dac` was drawn, its planted fault on the pin gate was still a patch on the schematic, and the dac bench probed inner nodes of the DAC (`u192`, `u0` and the taps) for the end switches and tap gates. In the first whole sign-off run with the DAC extracted, every run of the fault's rows stopped on `Error: RHS "(v(vdd) - v(xdut.u192)) / string_ua * 1e3" invalid`, because under a fault the extraction no longer matches the schematic and only the nets labelled in the top cell keep their names. signoff counts a row that gives no value as no catch, and the faults check failed.

The bench is now two. `benches/dacpin.sp` measures the pin gate, the idle supply and the leakage of the pin into `vc` at the ports only, and `benches/dac.sp` keeps the end switches and tap gates. Rows `dac_gate`, `dac_idle` and `dac_pin_off` read dacpin, `dac_tap` reads dac, and `signoff/maira_dac.toml` judges its own row on dacpin. The fault became a layout patch on `layout/maira_dac.py` that drives the PMOS of the pin gate from `pin` like its NMOS (`tests/faults/pin_gate_pmos_on_pin.patch`). It reads 69.9 kohm at ss_cold against 20 kohm (dacpin bench on a patched copy, run by hand), and the faults check of the clean-clone CI run caught it.
