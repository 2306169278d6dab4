# MAIRA

MAIRA is the variable-gain stage of the bioimpedance read-out channel of a wearable impedance spectroscopy chip. It sits between the fixed-gain LNA and the quadrature demodulator, takes the LNA's differential output at a 0.35 V common mode, and drives 2 pF on each output at half the supply. The gain is set by an analog control voltage from below -9 dB to above 38 dB with a bandwidth that does not depend on the gain. It is built on sg13_lv devices of IHP SG13G2 at 1.2 V (1.08 V to 1.32 V, 0 C to 85 C) and draws 29.6 uA (supply row, tt).

The signal path is a transconductance-transimpedance VGA. PMOS super source followers force the input difference across the degeneration resistor R. An NMOS mirror copies each follower's signal current into a cascode steering pair, which passes the share alpha to the input of a class-AB transresistance (TI) amplifier and dumps the rest. Each TI amplifier sets its output through Rf and Cf, so that

    Av = 2 alpha Rf / R,    f(-3 dB) = 1 / (2 pi Rf Cf)

A replica steering pair returns the steered DC to each TI input, and a continuous-time common-mode loop holds the outputs at `vdd/2`.

## 1 Block diagram

```
 vctrl -> [maira_bias: rhigh networks] -> vgc, vsteer, vmid, vbp, vbn, vbq, hold
 iref  ->
                vgc  vsteer
                 |     |
 inp --[SSF]-- X+ --R-- X- --[SSF]-- inn          maira_tc
          mirror K, steering pairs, replica
          |                          |
          ap                         an
          |  trim PMOS and bleeds    |            maira_cmfb
     [TI: Rf || Cf]             [TI: Rf || Cf]    maira_ti (twice)
          |                          |
        outn                       outp ---- 2 pF each
          \______ rhigh sense _______/ -> error amplifier against vmid -> trim gates
```

## 2 Pins

The pins of the top cell `maira` are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| inp, inn | input | differential input, common mode 0.35 V |
| outp, outn | output | differential output, common mode `vdd/2`, 2 pF load each |
| vctrl | input | gain control, 0.25 `vdd` (minimum gain) to 0.75 `vdd` (maximum gain), 2.5 Mohm to 0.625 `vdd` |
| iref | input | bias reference, 1 uA into the pin |

## 3 Results

The figures below come from `signoff run signoff/maira.toml` on the schematic, at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). Each is the worst value over the corners and control points that its row names.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Maximum gain at 10 kHz | at least 36 dB | 38.3 dB | ff_hot |
| Minimum gain at 10 kHz | at most 8 dB | -9.3 dB | ff_hot |
| -3 dB bandwidth at ctrl 0.25, 0.5, 0.75 | at least 120 kHz | 145 kHz | ss_cold |
| Offset sigma at maximum gain, 30 samples | at most 2.5 mV | 0.73 mV | ss_cold |
| THD at 400 mVpp, 10 kHz, maximum gain | at most -40 dB | -85.4 dB | ff_hot |
| Phase margin of each TI loop | at least 50 deg | 92.6 deg | tt |
| Phase margin of the common-mode loop | at least 50 deg | 59.2 deg | ff_hot |
| Gain of a tone after power-up | at least 36 dB | 38.3 dB | ff_hot |
| Output common mode after power-up | 0.57 V to 0.63 V | 0.605 V | tt |
| Supply current, reference excluded | at most 35 uA | 29.6 uA | tt |
| Model gain against transistors | at most 0.5 dB | not built | |
| Gain range (stretch) | at least 40 dB | 47.6 dB | ff_hot |
| Input noise at 10 kHz (stretch) | at most 80 nV/rtHz | 87.2 nV/rtHz, missed | ff_hot |

The verdict of that run is SIGNOFF OPEN, and `.ci/run` on a clean clone took 72 s on 8 cores. The verdict is OPEN because the rows and parts in `signoff/pending` are not met or not built yet. The project's own rows (output level of the THD run, steering law of `maira_tc`, common-mode excursion after a control step, output shift by offset at middle gain, and behaviour after a supply ramp and step) are met in the same run.

## 4 Tools

`signoff` is a tool that the project needs. It runs the project's benches at every corner and with fixed-seed mismatch, and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. The machine must also provide ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with pip.

## 5 Use

The main job simulates the VGA at typical and prints the gain at 10 kHz and the bandwidth at the three control points:

    make vga

The tests install what they need, run the short tests of the sizing and measurement scripts, and then the whole sign-off:

    make test

Other targets are listed below.

| Target | Does |
|---|---|
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt 27 C, ss 0 C and ff 85 C, in `build/gmid` |
| `make signoff` | the sign-off alone |
| `make thd-mismatch` | THD on 30 mismatch samples at ss_cold, kept in `doc/runs` |
| `make crossings` | the shortest benches at the crossings of the ranges, kept in `doc/runs` |

## 6 Files

The files of the project are listed below.

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, and the top `maira` |
| `benches/` | ngspice testbenches, and `measure.py` for the figures that need a Fourier or loop analysis |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sizing/gmid.py` | gm/ID table generator |
| `tests/` | short tests, their cases, and the planted faults |
| `doc/` | design review, design notes and recorded runs |
