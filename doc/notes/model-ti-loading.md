# Model gain high near the middle of the range

The first model took Av = 2 alpha Rf/R times A/(1 + A), with alpha from the tc bench's vctrl sweep and A from one TI cell alone fed a current at its input (A = 45 at tt). It agreed with the transistors within 0.08 dB at ctrl 0.25 but read 0.55 dB high at ctrl 0.5, 0.40 dB at 0.625 and 0.22 dB at 0.75 (model bench at tt, run by hand from a scratch configuration). That misses the 0.5 dB of model_gain.

A current injected at `ap` and `an` of the whole amplifier at ctrl 0.5 gave 1.198 Mohm of transresistance against 1.285 Mohm for the TI cell alone (ac deck at tt, run by hand with `ap` and `an` brought out as ports). Two loads were missing. The common-mode sense resistors and trim sources lower the TI loop gain to about 22, and the steering drain loads the TI input most near balance, where the conducting device is degenerated only by the other one. A 1 mV step of `ap` in the tc sweep gives that drain conductance, 4 nS at ctrl 0.25, 1.18 uS at ctrl 0.5 and 0.2 uS at ctrl 0.75 at tt, and 4 g_mid s(1 - s) + g_on s fits it within 10% from ctrl 0.45 to 0.75 and within 25% below, where g Rf is under 0.3 (s is the share before alpha_max).

The model now takes A from the TI pair with its common-mode loop (benches/model/parts.sp) and divides by 1 + A + g Rf, with g from that fit. The tc bench holds `ap` and `an` at the input voltage of that same TI pair, 0.826 V at tt, instead of that of a lone TI cell (0.817 V), both from operating points of the two decks at tt run by hand. The worst difference over the five control points is now 0.13 dB at tt, 0.20 dB at ss_cold, 0.09 dB at ff_hot and 0.20 dB at fs_hot_low (model bench, `signoff sim signoff/maira.toml model` at each corner).

## Stale compiled model

One run of the model bench used a compiled model older than its source, and ngspice only warned that the new parameters were unrecognised and went on without them. The bench now stops on that warning and on any ngspice error line, and `make model` rebuilds build/model/maira.osdi whenever model/maira.va is newer.

## Hold voltage moving between sweeps

The tc bench first copied the TI pair's input voltage onto `ap` and `an` with ideal controlled sources, so each DC sweep solved the TI pair again. Under the planted Rf fault that voltage came out different in the sweep with the 1 mV step, and the drain conductance read -5.7 uS at ctrl 0.5 (model bench of the fault run at tt). The fit then stopped with an error, which signoff would count as no catch. The bench now sets two fixed sources from the operating point and keeps them through every sweep, and the fault run reads 1.14 uS there, as the clean design does.
