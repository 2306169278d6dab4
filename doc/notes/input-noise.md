# Input noise at the stretch row

With the first transistor sizes the input noise at 10 kHz and maximum gain read 79.6 to 91.8 nV/rtHz over the four corners, against the stretch row's 80 nV/rtHz, with the worst at `fs_hot_low` (sign-off run on the schematic, 29.7 uA at tt). A `.noise` run at `fs_hot_low` and ctrl 0.75 with the contribution of each device put 52% of the output noise power in the two input followers, 19% in the IB2 sinks, 12% in the IB1 sources, 8% in the PMOS copies and 3% in R. Of the followers' share, 49% was flicker noise, 37% channel thermal noise and 14% gate current noise.

One attempt was made within the supply-current row. The follower area was doubled (each follower is two halves of 32 um by 2 um), the follower and IB2 current went from 1 uA to 2 uA (IB2 two fingers of the `vbn` diode), and IB1 went from four to five fingers of the `vbp` diode (5.5 uA). On the schematic the noise read 69.6, 78.7, 72.2 and 69.8 nV/rtHz at tt, `fs_hot_low`, ff_hot and ss_cold, at 31.9 uA (sign-off run of a scratch copy of the configuration on the changed schematic). Doubling the follower area alone gave 84.2 nV/rtHz at `fs_hot_low` (noise bench run by hand), so both changes are needed.

The attempt meets the stretch row and is kept. Its one side effect was the supply current 1 ms after the supply step at ss_cold, 46.1 uA against the row `supply_step_current` (at most 45 uA) in the same run, because the larger TI PMOS had lowered the pseudo-resistor bias. The bias device is now 8 um long instead of 10 um, which gave 39.5 uA on the schematic (supplystep bench at ss_cold, run by hand). With the drawn core the noise reads 68.9 to 78.0 nV/rtHz, the supply current 32.0 uA at tt and the supply-step current 43.4 uA at ss_cold (sign-off run of `signoff/maira.toml`).
