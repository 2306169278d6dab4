.. ===========================================================================
.. design_review.rst     MAIRA design review findings and their cover
.. ===========================================================================

=====================
MAIRA design review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the requirements and the plan. The table below lists each fault that was shown with a failing case, its severity, the fix and the bench, row or make target that covers it. Figures come from ``signoff run signoff/maira.toml`` on the schematic unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With `vsteer` at `vdd/2` and a weak-inversion pair, alpha at ctrl 0.25 is 1e-4 and the tails fall at 260 dB/V, so a logistic model misses the five control points by 1 to 1.65 dB.
     - blocks model_gain
     - The steering input is 0.6 (`vctrl` - 0.5 `vdd`) from rhigh networks, raised to 0.7 for R11. The model uses the EKV pair law fitted to a dense sweep of `maira_tc` alone, and misses the five control points by 0.28 dB at most (ss_cold).
     - bench ``tc`` (rows ``steering_max``, ``steering_min``); bench ``model`` (row ``model_gain``)
   * - R2
     - At ctrl 0.375 the steering input moves 30 mV between 1.08 V and 1.32 V, which is 5 to 8 dB of gain, so the control is not ratiometric.
     - false datasheet claim
     - The claim is dropped. The datasheet states the law's supply dependence, 13.1, 10.6 and 8.1 dB at ctrl 0.375 for 1.08, 1.2 and 1.32 V at tt.
     - bench ``ac`` at tt over ctrl and 1.08 V to 1.32 V (``make gain-law``, doc/runs/gain_law_vdd.txt)
   * - R3
     - The common-mode loop has negative phase margin with 5 pF and no zero.
     - blocks pm_cm
     - An integrating error amplifier whose rhigh and cap_cmim zero tracks Rf Cf, with degenerated pair and trim sources.
     - row ``pm_cm`` at every corner and ctrl (bench ``stability``)
   * - R4
     - A control step from 0.25 to 0.75 adds 2.9 uA at each TI input and drives both outputs to `vdd` for up to 18 us.
     - loses margin
     - A replica steering pair returns the steered DC to each TI input.
     - row ``ctrl_step_cm`` (bench ``startup``)
   * - R5
     - The mirror near gm/ID 18 makes the offset 2.0 mV at tt and 2.2 mV at ss_cold, so a 30-sample sigma can exceed 2.5 mV.
     - loses margin
     - Mirror and sink areas raised, 0.67 mV sigma at tt and 0.71 mV at ss_cold.
     - row ``offset`` (bench ``offset``, 30 samples at tt and ss_cold)
   * - R6
     - A 1.6 mV offset at 43 dB leaves a 2-sigma part 0.21 V of swing beside 400 mVpp, and no CI row combines mismatch and swing.
     - loses margin
     - Offset target 1.3 mV at ss_cold, met with 0.71 mV. The 30-sample THD run at ss_cold gives -71.2 dB at worst in the 29 samples whose operating point converges (sample 6 does not).
     - ``make thd-mismatch`` (30 samples at ss_cold, results kept in ``doc/runs``)
   * - R7
     - A pseudo-resistor corner below 100 Hz leaves each TI far from its bias for seconds after power-up.
     - loses margin
     - Biased pseudo-resistor with a corner of 320 Hz at tt and 190 Hz at ss_cold (ac bench operating deck, run by hand), and a `hold` switch until the bias is up. The corner was 2.8 kHz at ff_hot. On the final design it is 1.16 kHz at ff_hot (doc/notes/pseudo-resistor.md), and the gain at 1 kHz, the channel's low end, is held within 0.5 dB of the gain at 10 kHz by row ``flatness_1k``.
     - rows ``function``, ``function_typ`` (bench ``startup``), ``supply_current``, ``flatness_1k`` (bench ``ac``)
   * - R8
     - A fixed 3.3 mVpp input gives 277 mVpp to 466 mVpp out, so THD is judged at the wrong level.
     - blocks thd
     - The THD bench measures the 10 kHz gain first and scales its input.
     - row ``thd_level`` (bench ``thd``)
   * - R9
     - Trim and copy sources at the TI input fall into triode at ff_hot at gm/ID 8.
     - loses margin
     - The copies run at gm/ID 14 and the degenerated trim sources at gm/ID 12, and the TI PMOS keeps Vsg near 0.38 V at ff_hot, so the copies keep 0.35 V.
     - row ``gain_max`` at ff_hot
   * - R10
     - The DC current through Rf was missing from the current table.
     - cosmetic
     - Counted within the trim source current.
     - row ``supply_current``

2 Second review
===============

Two further cases were found by reading the plan. Each was simulated at the corner that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - After `hold` releases on a slow supply ramp, or after a supply step from 1.32 V to 1.08 V, each TI stays wrongly biased until the pseudo-resistor settles, which takes seconds with an unbiased pseudo-resistor.
     - loses margin
     - Partly fixed. The pseudo-resistor is biased from a replica, so the gate settles in milliseconds instead of seconds: a time constant of about 3.6 ms at tt and 8 ms at ss_cold (supplystep deck run by hand). The gain stays above 37.9 dB and the current between 25.5 uA and 41 uA at every corner (signoff run). `hold` is still released by its timer and not once `vdd` has settled, which is listed as open.
     - bench ``supplystep`` (rows ``supply_step_gain``, ``supply_step_current``)
   * - C2
     - Steering-pair mismatch at ctrl 0.5 moves the outputs by 39 mV per mV of pair offset at ss_cold and may clip them.
     - loses margin
     - The steering pairs were kept at 7.5 um2 at first, because the 30-sample run gave a 3-sigma output shift of 156 mV at ss_cold, within the 0.29 V beside the signal. They are 30 um2 since R25.
     - row ``offset_mid_swing`` (bench ``offset`` at ctrl 0.5, 30 samples at tt and ss_cold)

3 Review of the first circuit
=============================

The netlists of the first circuit were reviewed with operating points at the skew corners and at both temperatures at 1.08 V. The sign-off corners gained ``fs_hot_low`` (fast NMOS, slow PMOS, 1.08 V, 85 C) for R11 and R12. The table below gives each finding with the run or row that covers it. Figures come from ``signoff run signoff/maira.toml`` with the drawn ``maira_tc`` extracted, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R11
     - At ctrl 0.75 and `fs_hot_low` the steering cascode has 0.098 V across it against a VDSAT of 0.134 V, and the steered share reads 0.899 (0.895 at ss, 1.08 V, 85 C).
     - loses margin
     - Raising the TI input node by 100 mV in the tc bench moved the share only to 0.904, so the main loss is the tail of the steering law at 85 C. The steering input is now 0.7 (`vctrl` - 0.5 `vdd`), and the TI PMOS is four times wider, which gives the cascode 0.16 V at `fs_hot_low`. The share reads 0.914 at `fs_hot_low`, and 0.910 and 0.908 at the ff, 1.08 V and ss, 1.08 V, 85 C crossings.
     - row ``steering_max`` at every corner; ``make crossings`` (``doc/runs``)
   * - R12
     - The error amplifier input device is in triode at ctrl 0.25 and `fs_hot_low` (0.05 V against 0.13 V), and the output common mode errs by 15 mV there.
     - loses margin
     - Narrower input pair and half the trim degeneration, with the error amplifier degeneration raised to 1.7 Mohm to keep the crossover. The device has 0.19 V against 0.14 V at `fs_hot_low` (operating point run by hand), and pm_cm is 65.7 to 70.9 degrees.
     - rows ``pm_cm``, ``function_typ``
   * - R13
     - At ff, 1.32 V, 85 C the gate tunnelling of the hold timer's first inverter equals its 5 nA charging current.
     - loses margin
     - The first inverter's NMOS is 0.15 um by 0.13 um and tunnels under 30 pA. The release time is printed at each corner: 137 us at tt, 200 us at ss_cold, 87 us at ff_hot and 141 us at `fs_hot_low` from the start of the supply ramp.
     - row ``hold_release`` (bench ``startup``)
   * - R14
     - Sizing comments disagree with the devices.
     - cosmetic
     - Restated from runs: the `vbn` filter corner is 1.7 MHz at tt (ac from `iref`), the pseudo-resistor 2.4 Gohm at tt (DC sweep of the stack alone at the tt operating point), the K mirror VDSAT 0.20 V, the copy VSD 0.29 V at ff_hot against 0.17 V, and the hold switch 22 fS off at tt (operating points run by hand). The review's figure of 4 fS for the switch and 0.9 Gohm for the stack were not reproduced.
     - reading
   * - R15
     - With both TI loops broken in phase, the common-mode return ratio has right-half-plane open-loop poles and cannot be read as a margin.
     - open question
     - A closed-loop step of 50 mV in 10 ns on the input common mode, through the 1 kohm sources, gives no overshoot and settles within 1 mV in 3.6 us at worst (ss_cold, ctrl 0.75). The largest excursion is 16 mV.
     - rows ``cm_step_overshoot``, ``cm_step_settle`` (bench ``stability``)
   * - N1
     - A ``.noise`` run at tt and ctrl 0.75 puts about half of the output noise power at 10 kHz in the input followers, 15% in the IB2 sinks and 10% in the IB1 sources. The stretch noise row read up to 93 nV/rtHz at `fs_hot_low`.
     - stretch row missed
     - One attempt within the supply-current row: twice the follower area and 2 uA in each follower and IB2 sink. The noise read 68.9 to 78.0 nV/rtHz at 32.0 uA. After the PMOS copies were widened for R18 it reads 72.0 to 81.2 nV/rtHz, which misses the stretch row at `fs_hot_low`.
     - stretch row ``noise``; the attempt is recorded in the design notes

4 Review of the drawn core and the model
========================================

The drawn core, its extracted netlist and the model were reviewed with runs at the four sign-off corners. The table below gives each finding with the run or row that covers it. Figures come from ``signoff run signoff/maira.toml`` with ``maira_tc``, ``maira_ti`` and ``maira_cmfb`` extracted, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R16
     - The model's only pole was the TI pair's, so at 100 kHz it lagged 21.9 degrees against 29.0 degrees in the circuit at tt, and its bandwidth read 20 to 22% high at ff_hot. The model was compared on the 10 kHz gain alone.
     - loses margin
     - The model carries three poles built with ``ddt``: the TI pair's -3 dB point, a second TI pole for the rest of its phase at 100 kHz, and the transconductor's pole from an ac run of ``maira_tc`` at the corner inside the model bench. In the sign-off run the model's bandwidth is within 3.1% (ff_hot) and its phase at 100 kHz within 0.37 degrees (ff_hot) of the transistors', and its gain within 0.28 dB (ss_cold).
     - rows ``model_bandwidth`` (within 5%) and ``model_phase`` (within 2 degrees) at ctrl 0.25, 0.5 and 0.75, every corner (bench ``model``)
   * - R17
     - The model's offset came from no run, and its supply current was a fixed 32 uA.
     - loses margin
     - The model bench takes ``idd`` from the supply deck at the corner, and on each mismatch sample fits an input offset scaled by the gain and an output offset to the transistors' output offset at ctrl 0.25 and 0.75. At ctrl 0.5 the fit misses: the mismatch of the two steering pairs gives an offset that follows the slope of the steering law, which the end points cannot see. Three forms were tried (design note on the model offset), the best at 1.89 against 1. The row is listed as unmet in signoff/pending.
     - row ``model_offset``, 10 samples at tt (bench ``model``), unmet
   * - R18
     - The replica steering device ``xrg`` had 0.095 V against a VDSAT of 0.134 V at ``fs_hot_low`` and ctrl 0.75, because the PMOS diode above it needed 0.43 V of Vsg.
     - loses margin
     - The PMOS diode and its copies are w=48u l=2u (same area, four times the W/L), which lifts ``pd`` by about 80 mV at ``fs_hot_low`` (tc bench on the schematic, run by hand). The tc bench prints the replica's VDS less the VDSAT of a probe copy biased at the core's node voltages: 41.1 mV at ``fs_hot_low`` and 121 mV to 166 mV at the other corners. Larger copies met the stretch noise row too but slowed ``pd`` in a control step (design note on the replica drain room), so the stretch noise row is now missed by about 2 nV/rtHz at ``fs_hot_low``.
     - row ``replica_room`` (at least 20 mV) at every corner (bench ``tc``)
   * - R19
     - The IB1 source pair and the PMOS copies were drawn mirror-symmetric, 65.7 um apart, not common-centroid.
     - loses margin
     - Both groups are drawn finger by finger in common centroid, the IB1 sources as A B B A A X B B A B A in a row of their own, the copies as C D E E D C three times. The layout script prints every matched group's centroid distance, listed in doc/layout.md: 0.00 um for both. The offset row reads 0.67 mV sigma at tt and 0.71 mV at ss_cold, against 0.70 mV and 0.74 mV before.
     - row ``offset``, 30 samples at tt and ss_cold; doc/layout.md section 8
   * - R20
     - Documents: the rppd body capacitance was said to be lost in extraction, the crossings left out ss at 1.32 V, the follower overshoot was printed without a row, the output offset at ctrl 0.5 and 0.75 was not in the datasheet, and the n-well capacitance of the follower islands was not said.
     - cosmetic
     - The kit's rppd model puts 10.8 fF of R's body capacitance on its terminals (ac run of the device alone), as doc/layout.md and the datasheet now say. ``make crossings`` runs ss_cold at 1.32 V as well. The follower overshoot has row ``ssf_overshoot`` (at most 10%). The datasheet gives the output offset sigma at ctrl 0.5 and 0.75, and says that the well capacitance of the follower islands is not extracted.
     - reading; row ``ssf_overshoot`` (bench ``stability``)

5 Review of the plan beyond the specification
=============================================

The plan for the gain code, power-down and the remaining drawn blocks was reviewed against the signed-off netlists, at mode changes, limits and budgets. The table below gives each finding with the run or row that covers it. Figures come from ``signoff run signoff/maira.toml`` with all five blocks extracted, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R21
     - A registered one-hot decode of a code register that resets to 0 holds ``s0`` high in pin mode, after reset and after every change from code to pin mode. With the string cut at one end only, ``vc`` then sees the dead string, falls 9.8 mV at ctrl 0.375 (1.8 dB), and the pin sinks about 1.4 uA.
     - blocks model_gain in pin mode
     - ``maira_ctrl`` gates the decode by the mode ahead of its output register, so every tap line is low in pin mode and at reset and still changes on one clock edge. The string of ``maira_dac`` is cut at both ends by switches on ``en``. Under the logic in Icarus, in pin mode after reset and again after code 15, no tap line is high, and the gain and the pin current stay within 0.062 dB and 0.21% of the amplifier without the DAC at every corner. The decoder left ungated (planted fault) makes the logic bench fail.
     - rows ``mixed_pin_gain``, ``mixed_pin_current``, ``mixed_pin_taps``, ``mixed_return_gain``, ``mixed_return_current``, ``mixed_return_taps`` (bench ``mixed``) and ``ctrl_failures`` (bench ``ctrl``, fault ``ctrl_sel_in_pin_mode``)
   * - R22
     - In power-down the long NMOS devices with their gates at ``vss`` still leak about 0.25 uA at ff_hot, and the code register's flops leak as well, so 100 nA at every corner cannot be met. With the outputs held at ``vss``, ``ap`` follows through Rf and turns the TI PMOS fully on.
     - blocks the power-down row as first written
     - ``pd`` cuts the reference diode and every rhigh string at its supply end, sends the bias lines to their off rails, empties the hold capacitor and holds both outputs at ``vdd`` through a PMOS in each ``maira_ti``. The DAC's string and pin gate open as well, so that ``vgc`` falls to ``vss`` and no trim current of ``maira_cmfb`` finds a path (design note on the trim current in power-down). The analog part draws 36.6 nA at tt and 1.9 nA at ss_cold (at most 100 nA), and 254.4 nA at ff_hot and 141.9 nA at fs_hot_low (at most 500 nA), the larger of pin and code mode. The logic's leakage is the flow's figure at its fast corner (1.32 V, -40 C), 57.4 nW for the whole of ``maira_ctrl``. All figures from the sign-off run.
     - rows ``pd_current``, ``pd_current_hot``, ``pd_output``, ``wake_gain`` and ``wake_cm`` (benches ``pdown`` and ``wake``, fault ``dac_pd_tied_low``); bench ``flow`` (leakage printed, no row)
   * - R23
     - A pin gate of 1 um devices measures 78 kohm at mid-rail at ss_cold, and the ``vgc`` network draws about 37 nA through it, so ``vc`` sits 2.9 mV low (0.34 dB) while the model bench fits the network without the gate.
     - loses margin on model_gain
     - The pin gate has an NMOS of 1.5 um by 0.13 um and a PMOS of 8 um by 0.4 um: 11.3 kohm at mid-rail at ss_cold, 12.4 kohm at worst over 0.25 to 0.75 ``vdd`` (dacpin bench of the sign-off run, drawn gate). The longer PMOS has the lower threshold in this kit, and the short NMOS leaks least into ``vc`` with ``vctrl`` at a rail in code mode. The tc bench of the model fit drives the ``vgc`` network through ``maira_dac`` in pin mode, and the fit takes the network at ``vc`` and the gate's resistance from the same sweep. The model's gain is within 0.28 dB of the transistors at the five control points and at codes 0, 4, 8, 12 and 15 (ss_cold).
     - rows ``dac_gate`` (at most 20 kohm, every corner, bench ``dacpin``, fault ``pin_gate_pmos_on_pin``) and ``model_gain`` (bench ``model``)
   * - R24
     - Outside the core the bias, TI and common-mode blocks hold about 7,800 um of 0.5 um rhigh strip, so that with the core, the pseudo-resistor replicas, the DAC string and the switches the whole comes to 0.026 to 0.03 mm2. MIM over devices does not help, since the MIM already fits over the strips. The plan's DAC loading figure was also wrong: 16 mV at mid-string and 31 mV at code 0, not 8 mV.
     - loses margin (a budget that can't be met)
     - Every leaf block is drawn. The blocks of one VGA, with ``maira_ti`` twice, cover 29,259 um2 (``maira_tc`` 8,807, ``maira_ti`` 2,999, ``maira_cmfb`` 2,983, ``maira_bias`` 6,232, ``maira_dac`` 1,730, ``maira_ref`` 3,510), inside the 0.03 mm2 budget before the top-level wiring and above the 0.021 mm2 aim. ``maira_bias`` puts its four MIM capacitors over its rhigh array and devices, and its height is set by the two 1.9 pF filters stacked. The DAC's loading is set in the tap positions, computed with the network's load in place.
     - figure ``BLOCK.area_um2`` of ``signoff run signoff/BLOCK.toml`` for each block; datasheet section 11

6 Review of the drawn signal path and of the plan for its repair
================================================================

The signal path with ``maira_tc``, ``maira_ti`` and ``maira_cmfb`` drawn was read and rerun at the four corners, and the plan for its repair was reviewed in turn. The table below gives each finding with the run or row that covers it. Figures come from ``signoff run signoff/maira.toml`` with all five blocks extracted, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R25
     - At ctrl 0.5 each output of a 3-sigma part sat 196 mV to 206 mV from its nominal level. A threshold step between the two devices of one steering pair (7.5 um2 each) shifts its law, which K I0 Rf turns into about 31 mV of output per mV, and the mirror-symmetric row made a gradient along it differential.
     - loses margin
     - The steering pairs and the replica pair are w=30u l=1u, four times the gate area at the same W/L, drawn X A B C D D C B A R G G R X so that the four main devices share one centroid (doc/layout.md section 8). Each output's 3-sigma shift at ctrl 0.5 is -66.3 mV to 64.2 mV at tt and -82.7 mV to 80.8 mV at ss_cold (at most 120 mV), at the first attempt (design note on the steering offset).
     - row ``offset_mid_swing`` (bench ``offset``, 30 samples, tt and ss_cold); row ``offset_low_swing`` at ctrl 0.25
   * - R26
     - The model had no term for a shift of the steering law between the two sides, which sets the offset at ctrl 0.5, and the bench kept a two-point form 17.6 times over the tolerance.
     - loses margin
     - The model carries ``shift`` and ``kio``, and its output gains kio (alpha(x + shift/2) - alpha(x - shift/2)) Rf A / (1 + A + g Rf). The shift comes from the steered DC difference of a held sweep, fitted as a alpha + b dalpha/dvgc away from ctrl 0.5. The row reads 0.009 to 1.575 on 10 samples, one outside, and stays in signoff/pending with that figure after four recorded attempts (design note on the model offset).
     - row ``model_offset`` (bench ``model``, 10 samples at tt)
   * - R27
     - A 50 mV step of the input common mode barely reached the common-mode loop, so the step rows could not fail for a poorly damped loop.
     - loses margin
     - The stability bench steps 100 nA into each TI input beside ``ap`` and ``an``. The output common mode moves 28.1 mV to 38.6 mV and returns with no overshoot within 1.79 us to 4.45 us at every corner and at ctrl 0.25, 0.5 and 0.75. With Rz shorted the overshoot reads 38.6% to 47.7%, and with Cc removed the loop oscillates and no figure comes out (schematic runs on a copy, outside CI, design note on the common-mode loop step). The input step stays as a rejection figure.
     - rows ``cm_loop_overshoot`` (at most 20%) and ``cm_loop_settle`` (at most 10 us), bench ``stability``
   * - R28
     - The transconductor clips near I0 R, so at minimum gain THD passed 1% between 120 mVpp and 140 mVpp of input, and the datasheet did not say so.
     - loses margin
     - The thdin bench drives a given differential input level. At ctrl 0.25 a 120 mVpp input gives -48.5 dB at tt and -43.2 dB at ff_hot. ``make thd-input`` records THD against input level at ctrl 0.25, 0.5 and 0.75 at every corner, and the datasheet gives the curve and the input range at each gain (section 9).
     - row ``input_range`` (bench ``thdin``); doc/runs/thd_input.txt
   * - R29
     - The longer steering devices have a lower threshold, so with the networks unchanged the replica's room at fs_hot_low and ctrl 0.75 fell to -0.3 mV and the main cascode's to -11.4 mV.
     - blocks ``replica_room``
     - ``vsteer`` and ``vgc`` both went down by 0.05 ``vdd``: ``vsteer`` = 0.5 ``vdd``, hung from ``vmid`` through one unit that carries no current, and ``vgc`` = 0.15 ``vdd`` + 0.7 ``vc`` from 3, 14 and 14 units. The steering input is unchanged. The replica keeps 54.0 mV at fs_hot_low, and the steered share at ctrl 0.75 is at least 0.916. The DAC taps were recomputed by ``make dac-taps`` for the new load, and the code rows hold.
     - rows ``replica_room``, ``steering_max``, ``steering_min``, the code rows; rows ``bias_cell_vgc_slope`` and ``bias_cell_vsteer`` of signoff/maira_bias.toml
   * - R30
     - A passive mixer whose hold capacitors average reads 3.1 dB low in the demodulator bench.
     - blocks a later row
     - Not built. The demodulator interface is later work, and its bench is to use a tracking mixer onto at most 0.5 pF with I and Q formed by the bench.
     - the demodulator interface (later work); no row yet
   * - R31
     - ``ready`` of the logic stayed high through a power-down, and ``maira_ctrl`` had no ``pd`` port.
     - blocks a later row
     - Not built. The demodulator interface is later work, and ``maira_ctrl`` is to gain ``pd`` and a synchronised ``hold`` with it.
     - the demodulator interface (later work); no row yet
   * - R32
     - ngspice hands out mismatch draws in netlist order, so a shift taken from a deck with another instance order gets other draws than the compared netlist, about 70 mV sigma of uncorrelated error at tt.
     - blocks ``model_offset``
     - The held sweep's deck places ``maira_dac``, ``maira_bias`` and ``maira_tc`` first and in the order of spice/maira.spice, and the bench stops with an error unless the follower sources of the two decks agree within 10 uV on the sample. They agreed within 10 nV on every sample. Only b of the fit enters the model, since the a part is already in the input offset.
     - row ``model_offset`` (bench ``model``)
   * - N2
     - ``vmid`` was the middle of a string across the supply, so the outputs sat at ``vdd/2``, 0.540 V at fs_hot_low.
     - blocks ``output_cm``
     - ``maira_ref``, a bandgap of rhigh ratios, sets ``vmid`` at 0.6 V.
     - rows ``output_cm``, ``ref_cell_vmid``
   * - N3
     - A 0.5 us time step cut the control-step peak: 127.6 mV read, 157.5 mV at ff_hot.
     - false datasheet claim
     - Steps of 20 ns or less for 5 us; the row is pending.
     - row ``ctrl_step_cm`` (bench ``startup``)
