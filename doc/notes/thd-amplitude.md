# THD input amplitude not applied

`alter @vtp[sin] = [...]` raised no error but left the sine at its netlist amplitude, so the THD bench ran at 425 mVpp instead of 400 mVpp. The amplitude is now a parameter, set with `alterparam` and applied by `reset` before the transient. The row `thd_level` holds the output level between 392 and 408 mVpp.
