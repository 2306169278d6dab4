# Common-mode trim current in power-down

The first power-down cut the reference diode, the `vsteer` string and both supply ends of the `vgc` network, and sent `vbn`, `vbq` to `vss` and `vbp` to `vdd`. In pin mode the DAC's pin gate still passed `vctrl` to `vc`, so `vgc` followed `vc` at 0.9 V and held the main steering devices on. With the tail of the common-mode error amplifier off, its output `eo` floated to about 0.6 V and the trim PMOS of `maira_cmfb` passed current into `ap` and `an`, which the steering devices took to `vss`. The analog part drew 661 nA at tt, against 100 nA (pdown bench at tt on the schematic, run by hand).

The pin gate of `maira_dac` now opens in power-down as well (its gates come from a NOR of `en` and `pd`), and the `vgc` network is cut at its `vdd` end only, so it hangs from `vss` and takes `vgc` and `vc` to `vss`. The steering devices are then off, nothing sinks the trim current at `ap` and `an`, and both nodes sit at `vdd` with the outputs. The `vctrl` pin draws nothing. The analog part draws 35.9 nA at tt and 255 nA at ff_hot in pin mode (same deck). `maira_cmfb` needed no change.
