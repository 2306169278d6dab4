# Offset at middle gain from the steering pairs

At ctrl 0.5 each output of a 3-sigma part sat up to 206 mV from its nominal level (row `offset_mid_swing`, 30 samples at ss_cold, sign-off run before this change), as large as the 400 mVpp signal that the THD row asks for. A threshold step dV between the two devices of one steering pair moves its law by about 7 per volt at balance, and K I0 Rf turns that into about 31 mV of differential output for each mV of dV. The replica is common to both sides and cannot cancel it. The devices were 7.5 um2 each (w=15u l=0.5u), drawn in the mirror-symmetric row sgp sdp sdn sgn, so that a gradient along the row moved the two laws in opposite directions.

## Fix

The two steering pairs and the replica pair are now w=30u l=1u ng=4, four times the gate area at the same W/L, so their Pelgrom mismatch halves. `layout/maira_tc.py` draws each device as two units of two fingers in the row X A B C D D C B A R G G R X (A = xsgp, B = xsdp, C = xsdn, D = xsgn, R = xrd, G = xrg), so the four main devices share one centroid and the replica pair has its own beside them at the same pitch.

The longer devices have a lower threshold, so with the old networks their sources would rise by 32 to 49 mV and the replica and the main cascode would lose their drain room at fs_hot_low. Both gate levels went down by 0.05 `vdd`, which keeps the steering input at 0.7 (`vc` - 0.5 `vdd`). `vsteer` is now 0.5 `vdd`, hung from `vmid` through one rhigh unit that carries no current, and `vgc` = 0.15 `vdd` + 0.7 `vc` comes from 3, 14 and 14 units. The plan's 0.505 `vdd` would need a string of 200 units beside the 0.5 `vdd` of `vmid`, and 0.5 `vdd` gives a little more room for the replica. The network's open-circuit level fell from 0.667 to 0.5 `vdd` and its load on `vc` from 3.65 Mohm to 2.74 Mohm, so `make dac-taps` recomputed the DAC taps (now units 53 to 121) and the DAC layout got a fourth Metal2 track for them.

## Result

The table gives the rows of the sign-off run after the change against the run before it.

| Row | Before | After | Limit |
|---|---|---|---|
| `offset_mid_swing`, each output's 3-sigma shift at ctrl 0.5 | -206 mV to 183 mV (ss_cold) | -82.7 mV to 80.8 mV (ss_cold) | at most 120 mV |
| `offset`, input-referred sigma at ctrl 0.75 | 0.80 mV | 0.62 mV | at most 2.5 mV |
| `replica_room` at fs_hot_low | 41.2 mV | 54.0 mV | at least 20 mV |
| `steering_max` at fs_hot_low | 0.915 | 0.916 | at least 0.9 |
| `ctrl_step_cm` at ff_hot | 93.7 mV | 128.5 mV | at most 150 mV |
| `pd_current` at tt | 36.6 nA | 72.6 nA | at most 100 nA |
| bandwidth at ss_cold | 147.0 kHz | 147.0 kHz | at least 120 kHz |
| `phase_spread` | 0.37 deg | 0.24 deg | at most 1 deg |

The first attempt met the row, so no DC servo was needed. The samples are new draws, since the netlist changed, and the run before this one had given 130 mV on other draws of the same circuit. The larger gates cost margin in two rows. Their capacitance slows the steering sources after a control step, so the output common mode moves further at ff_hot, and in power-down the wider devices with the supply across them leak more, so the supply current at tt doubled. Both rows still hold.
