=============================
gigrx Design Review Findings
=============================

1 Findings
==========

The plan of the receiver was reviewed before design work by readers who had
only the specification and the plan. Each finding below was worked as a
concrete case, and the plan was changed where it held. The table gives each
finding, its severity and the fix. Its last column, in this section and in
the later ones, names the rows of signoff/gigrx.toml that cover the case,
each with its status and worst figure in the clean-clone run of the
datasheet's section 4, or says pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The flatness condition read with (1/delta) multiplying the bracket
       allows delta = 0.29 at G = 8, where the first-order loop oscillates.
     - high
     - Read as G <= 1/(delta [2 + delta (1 + phi (1 - phi))]), stated in the
       solver.
     - pytest solver case, delta = 0.0607 at G = 8 with no peaking; row
       peaking (met, 0.4823 dB at ss_cold)
   * - R2
     - R1 across the mirror gives A1 = gm1 R1/2. With 40 kohm the
       transimpedance falls to 79 kohm at ff_hot and the bandwidth to
       1.41 MHz at ss_hot.
     - high
     - R1 = 79 kohm rppd; the first-stage node resistance is R1/2.
     - rows transimpedance (met, 9.913e+04 ohm at ff_hot) and bandwidth (met, 4.262e+06 Hz at ss_hot);
       the design script prints G and p1
   * - R3
     - The delay stage starved at ss_cold with a 1 uA peak when its current
       came only through RC.
     - high
     - The level plan made the delay device a PMOS common source from x
       with RE to vdda and RC from out to vss. Its current is set by the
       first-stage level across RE and grows with light, so it needs no
       separate source, and none is in the netlist. It carries at least
       5.2 uA in the dark at every corner.
     - rows phase_margin (met, 58.19 deg at ss_cold) and duty (met, 0.009081 UI at ff_hot); operating-point
       table of the level plan
   * - R4
     - The delay device left saturation at ff_hot in the dark because RE's
       drop approached VREF.
     - high
     - RE is 3 squares of rhigh (about 4 kohm), and the PMOS device keeps
       its margin from vdda. Headroom is a project row at every corner,
       dark and at 1 and 1.5 uA.
     - row headroom (met, 0.0519 V at ss_cold)
   * - R5
     - Driven from R1/2, the delay stage is a lag-lead, so a C_D sized from
       the all-pass formula leaves the delay short.
     - high
     - The design script measures the delay per unit C_D and confirms with a
       closed-loop AC run.
     - rows bandwidth_gain (pending, 1.329 at tt) and model_bandwidth
       (met, 4.863 % at ff_hot); design script pytest cases
   * - R6
     - The first-stage level gap moves over corners and becomes pair
       imbalance through R1.
     - medium
     - The mirror's diode node d and the delay gate x are set to track,
       not to match: x - d is 88 mV at tt and stays within -13 to +105 mV
       from dark to 1.5 uA at every corner, with a systematic offset of at
       most 21 mV (operating-point table).
     - rows transimpedance (met, 9.913e+04 ohm at ff_hot) and bandwidth (met, 4.262e+06 Hz at ss_hot);
       operating-point table of the level plan
   * - R7
     - A delay read one zero crossing early gives a negative delay and a
       negative phi that the old guard accepted.
     - medium
     - Only finite p1 > 0, G > 0, 0 < phi < 1 and a delay under a quarter of
       the tone's period are accepted.
     - pytest cases for NaN, negative delay, phi >= 1, garbled and
       missing input
   * - R8
     - DONE rose before the last bit was compared because LATENCY exceeds one
       bit.
     - medium
     - The sequencer compares against a delayed copy of the sent bits and
       raises DONE after the last comparison.
     - row channel_bits (met, 64 at ff_cold); rows sequencer_bits
       (met, 32 at ff_cold); the seq_rtl bench runs its latency lanes (row
       logic_bench (met, 0 at tt))
   * - R9
     - A 4 us VREF filter left the first bits of a pattern wrong after the
       supply ramp.
     - medium
     - Filter time constant below 2 us at ss_cold; benches leave 20 us of
       dark after the ramp. The level plan's slower filters later needed
       35 us (item L1).
     - rows channel_corners (met, 0 at tt) and sequencer_pass
       (met, 1 at ff_cold), both from a supply ramp
   * - R10
     - The replica's delta was 1.3 times the core's with the slicer load and
       the bcs MIM corner.
     - medium
     - C_IN,REP is a 1.55 pF MIM.
     - row replica_phase_margin (met, 64.36 deg at ff_cold)
   * - R11
     - The noise budget left out the delay stage and the mirror's flicker
       noise, and named the wrong worst corner.
     - medium
     - Mirror long and in moderate inversion; the delay-stage source has low
       gm and the core's bias lines are filtered; ff_hot is the worst corner.
     - row noise (met, 1.346e-09 A at ff_hot), core extracted
   * - R12
     - The drawn core cannot be judged for DRC, LVS and extraction by the
       models configuration alone.
     - medium
     - The core gets its layout key and a configuration of kind analog once
       drawn.
     - signoff/gigrx_tia_core.toml: drc, lvs and pex, with the planted
       fault core_pair_drain (SIGNOFF PASS)

2 Second reading of the sequencer and start-up
==============================================

Two more cases came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - PASS defined as a zero error count is high after reset before any bit
       is compared, and rises again when TEST falls after a failed run.
     - high
     - PASS is DONE and a zero count, so it is low in reset, during a run,
       after a failed run and after TEST falls.
     - row sequencer_pass (met, 1 at ff_cold); seq_rtl state checks at every
       clock (row logic_bench (met, 0 at tt))
   * - S2
     - A run started 4 us after power-up meets VREF far from its final
       value at ss_cold, so a good part reports errors.
     - medium
     - The sequencer holds INJ low for 40 bit times (20 us) before the
       pattern, and TEST high at reset release starts a run. The hold is
       now 70 bit times (35 us, item L1).
     - row sequencer_pass (met, 1 at ff_cold), from the supply ramp with
       TEST high at reset release

3 Review of the level plan
==========================

The level plan of the TIA (gigrx Level Plan of the TIA) changed the
receiver after the first reading. The photocurrent is drawn out of pd, the
delay device is a PMOS with RE to vdda and RC from out to vss, VREF is one
diode behind an rhigh and MIM filter, the tail runs at 32 uA and the replica
carries an rhigh and MIM low-pass on thr. The plan was read against the
specification for headroom, range, stability, start-up, noise at the
decision point, threshold placement and power, and every case was shown by
a short run on the schematic netlists of commit 3d47e25. The review was made
after the schematics had been changed to the level plan, not ahead of the
change.

The project's benches were run with ``signoff sim signoff/gigrx.toml BENCH
--corner CORNER`` at the five corners. The replica_loop figures were taken
with the loop probed at the replica's out, ahead of its output filter, with
the slicer's 30 fF on thr. The committed bench probes after the filter, so
its figures were not used. Four short decks outside the project gave the
rest. They are a 150 us dark transient from the supply ramp (start-up), an
operating point of the slicer and replica at 0, 1 and 1.5 uA, the AC
response at 1 and 1.5 uA, and the tia_loop bench with 1.5 uA in place of
1 uA. A prbs run with the pattern moved to 65 us and a replica with half
its RT were run the same way. No row of the project holds these decks.

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The threshold has not settled when the pattern starts 20 us after
       the supply ramp at ss_cold. At 25 us, thr - out is 20.3 mV short of
       its final 111.4 mV (8.3 mV at 30 us), because the RT and CT low-pass
       settles with about 5.5 us there. The first run of seven ones comes
       out 0.024 UI too long, against an error of 0.006 UI when the pattern starts at
       65 us. The reference filter settles with 3.8 us at ss_cold, above
       the plan's 2 us, but it is within 1.5 mV at 25 us and moves out and
       thr together.
     - medium
     - RT and CT stay, because half the RT settles to 1.8 mV at 25 us but
       raises the noise to 1.51 nA at ss devices with best-case passives at
       85 C and 1.08 V. The receiver is ready 35 us after the ramp (thr
       within 1.3 mV at ss_cold), and the prbs and seq_channel benches and
       the sequencer's INJ hold (70 bits) leave that much dark.
     - rows duty (met, 0.009081 UI at ff_hot), ready_after_ramp (met, 3.548e-05 s at ss_cold) and
       data_from_ready_duty (met, 0.1291 UI at ff_hot)
   * - L2
     - The 32 uA tail raises the idle supply to 62.6 uA and 75.2 uW at tt,
       against the specification's 60 uW. The stretch row misses at tt, and
       the power spans 62.2 to 90.3 uW over the corners. The core takes
       37.7 uA of the total and the replica 10.4 uA.
     - low
     - None. The noise row binds, since the pair's noise follows its tail
       current and the noise reaches 1.46 nA at ss devices with best-case
       passives at 85 C. The stretch stays listed as missed.
     - row power_stretch (missed, 7.982e-05 W at tt) (stretch, missed)
   * - L3
     - tia_ac takes its AC figures in the dark only and its headroom at 0
       and 1 uA, while the plan's range reaches 1.5 uA, where the figures
       move. At ff_cold the peaking is 0.0001 dB dark and 0.31 dB at
       1.5 uA, and the least core margin at ss_cold is 56 mV (M5 at 1.5 uA)
       against the row's 60 mV. The replica's tail (54 mV at ss_cold) and
       the slicer's input device on out (54 mV at ss_cold and 1.5 uA) are
       in no row.
     - low
     - tia_ac takes its rows as the worst of dark and 1 uA and prints the
       1.5 uA figures. The headroom bench judges the core, the replica and
       the slicer's input stage at 0, 1 and 1.5 uA.
     - rows transimpedance (met, 9.913e+04 ohm at ff_hot) and headroom (met, 0.0519 V at ss_cold)

The cases below hold at the five corners, dark and at 1.5 uA.

* Every saturated device of the core keeps at least 56 mV above its
  saturation voltage (M5 at ss_cold, 1.5 uA), and both tails keep at least
  54 mV.
* RF spans 106.7 to 236.7 kohm (0.66 to 1.45 of its 162.8 kohm at tt). The
  transimpedance is 98.9 to 228.3 kohm, the bandwidth at least 4.25 MHz
  (ss_hot, dark) and the peaking at most 0.31 dB, dark and lit.
* The loop gain is 18 to 38, well above the plan's first estimate. The core
  keeps a phase margin of at least 59.9 deg (ff_cold, 1.5 uA) and the
  replica at least 61.7 deg (ff_cold).
* The delay stage never starves. I5 is at least 5.2 uA in the dark and
  rises with light.
* The first-stage gap stays within -13 to +105 mV, the pair imbalance
  within 5.5 uA and the systematic offset within 21 mV.
* Every corner reaches the same operating point from the supply ramp as
  from an operating-point analysis.
* The noise at the decision point is 1.00 nA at tt and at most 1.38 nA
  (ff_hot). The 1.0 nA stretch misses at tt by 0.3%.
* The threshold sits at 0.488 to 0.508 of the 1 uA swing.
* The channel decodes without error at every corner, with a pulse-width
  error of at most 0.024 UI, and at most 0.031 UI over 10 mismatch samples
  a corner.
* The bandwidth gain is 1.42 at tt.

4 Review of the first transistor version
========================================

The first transistor version of the receiver was read by a reviewer who
had no part in it, and each case below was shown by a short run at one
corner. The fixes came with the level plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R13
     - Noise was judged at out, while the slicer decides on out minus thr
       and thr carried the replica's noise: 3.58 nA at tt and 4.94 nA at
       ff_hot at the decision point, against 1.41 and 2.20 nA at out.
     - high
     - tia_noise judges v(out) - v(thr), and the replica's output passes an
       rhigh and MIM low-pass (RT, CT) inside its cell, so thr carries only
       DC. The decision point now reads 0.98 nA at tt and 1.33 nA at ff_hot
       on the extracted core.
     - row noise (met, 1.346e-09 A at ff_hot), at the decision point
   * - R14
     - The AC rows were judged only in the dark. With a 1 uA DC photocurrent
       the bandwidth was 0.70 MHz at ss_hot and the transimpedance
       80.2 kohm at ss_cold.
     - high
     - tia_ac runs dark, at 1 uA and at 1.5 uA and takes the worst of dark
       and 1 uA for its rows; the level plan keeps the delay stage alive to
       1.5 uA.
     - rows transimpedance (met, 9.913e+04 ohm at ff_hot), bandwidth (met, 4.262e+06 Hz at ss_hot) and
       peaking (met, 0.4823 dB at ss_cold), dark and lit
   * - R15
     - replica_loop added a light current that never reaches the replica,
       and loaded it with 20 fF instead of the slicer's input and wire.
     - medium
     - The replica is judged at its half-peak point inside the receiver as
       wired at the top level, so the real slicer and the wire load it, and
       the loop is opened at RF's own end ahead of the output low-pass.
     - row replica_phase_margin (met, 64.36 deg at ff_cold)
   * - R16
     - Mismatch was run at tt only, where the duty error spanned 0.004 to
       0.043 UI, while at ff_hot it reached 0.104 UI with threshold offsets
       up to +11.7 mV.
     - medium
     - Project rows hold the duty error over 10 samples at ff_hot and
       ss_hot, and the prbs bench prints the threshold offset of each
       sample from a slow ramp. On the extracted run the offsets span -4.1
       to +4.4 mV over the 30 samples at tt, ff_hot and ss_hot, and the duty
       error at most 0.016 UI (ff_hot), so the replica pair, slicer loads
       and output mirror keep their sizes.
     - rows duty_mismatch_ff_hot (met, 0.01737 UI at ff_hot sample 1) and
       duty_mismatch_ss_hot (met, 0.009799 UI at ss_hot sample 1)

5 Review of the drawn and extracted receiver
============================================

The receiver with its core drawn and extracted was read by a reviewer who
had no part in it, and each case below was shown by a short run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R17
     - With the supplies and IBIAS ramped over 5 us and no light, rx was
       high from 4.0 to 11.7 us at tt and from 6.8 to 15.3 us at ss_cold,
       because thr settles behind its RT and CT low-pass more slowly than
       out. At ss_cold rx also rose from 2.8 to 3.3 us, while both slicer
       inputs were still below threshold and its output was undefined.
     - high
     - The slicer blanks itself at power-up. MS1 lifts thr to vdda, from
       where it settles onto its level from above, and MS2 holds the output
       stage low until the input pair is biased. Both are off in operation
       (VSG = 0), so noise, offset and the 35 us lead-in are unchanged.
       They were first driven by an RC on vdda and are now driven by the
       power-up cell (R20).
     - rows dark_after_power_up (met, 0 s at tt) and
       dark_after_power_up_mismatch (met, 0 s at tt sample 9)
   * - R18
     - The delay stage acts as a lag, not as a first-order all-pass. Its
       pole at x (C_D times the stage's gain, driven from R1/2) lies far
       below its right-half-plane zero, and a plain capacitor from x to vss
       gives the same bandwidth. A Pade-only model of the fitted delay read
       22 % high.
     - high
     - The model writes the stage as it behaves, an all-pass section and a
       lag, both fitted on the ratio of the loop gains with and without
       C_D. The fitted lag is 10.4 to 22.4 ns and the all-pass delay 0.4
       to 1.3 ns, and the stage changes the loop's magnitude by -0.21 to
       -0.74 dB at crossover. The design script prints the same figures,
       and the datasheet says what the stage is. Bringing the stage toward
       the all-pass condition is left until the specification stands.
     - rows model_bandwidth (met, 4.863 % at ff_hot), stage_lag (met, 9.412e-09 s at ff_hot)
       (planted fault cd_on_mirror_diode_model) and bandwidth_gain
       (pending, 1.329 at tt)
   * - R19
     - Overload: at ss_cold a 2.5 uA peak gave 0.48 UI and 3 uA gave bit
       errors, because out clips, the loop opens and pd discharges over a
       long run of ones.
     - medium
     - No row asks for range. The decoded range is measured at every
       corner and stated in the datasheet: 0.60 to 3.5 uA at tt and 0.55
       to 2.0 uA at ss_cold, and 0.65 to 2.0 uA at every corner. A clamp and
       a second gain range are later work.
     - range sweep of ``make characterise`` in the datasheet, section 8
       (outside CI)

Lesser findings of the same reading and what was done with each:

* Items R3, R4 and R6 above described a delay-stage source, an RE of
  25 kohm and x - d within 5 mV. They now describe the circuit as built.
* The noise budget's design total was not the root-sum-square of its
  rows. It is now given as 1.04 nA (gigrx Noise Budget, section 3.3).
* The corner crossings predated the layout. They were run again on the
  extracted core (gigrx Crossings of the Corners).
* The gain from vdda to out - thr was 0.26 at 3 MHz at tt, against a dark
  margin of 50 to 111 mV, before the clamp and the servo were added. The
  supply_ac bench measures it, and the datasheet gives it for the receiver
  as built at tt alone, with the filtering that the supply needs. No row
  holds it.
* The sequencer's 16 MHz clock is stated in the README and the datasheet.
* The headroom bench failed once because ngspice wrote a note into a
  figure's line. The command benches now read figures from ngspice's
  standard output alone, and a test covers an interleaved note.

6 Review of the complete receiver
=================================

The receiver with its model, sequencer sign-off and datasheet was read by
a reviewer who had no part in it, and each case below was shown by short
runs at one corner at a time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R20
     - The blanking followed vdda alone. With the supplies ramped in 5 us
       and ibias 30 us later, rx was high in the dark for 7.6 us at tt,
       and a slow ramp of 20 to 200 us gave 5.8 to 17 us of rx high at
       ss_cold. A step of vdda within its range left the RC behind, and
       MS1 lifted thr by 8.3 mV.
     - high
     - A new cell, gigrx_powerup, releases the blanking from the bias. A
       25 nA current mirrored from pgate charges a 0.6 pF MIM, so without
       ibias nothing charges. A supply sense from nbias clears the
       capacitor while vdda is below 0.80 to 1.00 V. An early trip on the
       capacitor releases MS1 (lift) and a late trip, gated by the servo's
       acquired, releases MS2 (release) and raises ready. Both gate
       voltages come from inverter outputs on vdda, so a supply step
       moves them with the supply.
     - rows dark_slow_ramp (met, 0 s at tt), dark_late_bias
       (met, 0 s at tt), dark_supply_step (met, 0 s at tt),
       threshold_supply_step (met, 0.0007312 V at ff_cold) and ready_after_ramp
       (met, 3.548e-05 s at ss_cold)
   * - R21
     - The model was fitted and compared in the dark only. At 1 uA DC the
       transistors' bandwidth was 13 to 16 % above the model's, because the
       delay device's current rises with light.
     - medium
     - G, the input capacitance, tau_i, tau_a and tau_s are fitted in the
       dark and at 1 uA DC and follow the output level between the two
       points (gigrx Long Records, section 1). model_fit prints
       bw_error_pct for both states, 2.98 to 4.88 % on the extracted core
       in the run of that document.
     - row model_bandwidth (met, 4.863 % at ff_hot), dark and lit

7 Review of the modes
=====================

The plan of the modes (the clamp, the second gain range, ambient-light
rejection and power-up from the bias) was read by two reviewers who had no
part in it, working by arithmetic on the figures of the built receiver.
The table gives each finding with what was built. Section 13 of the
datasheet gives the figures of the modes and section 14 what is not met.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - With 20 uA of ambient at power-up, a servo slow enough for the data
       needs about 0.4 ms to acquire, while the bias is up in microseconds,
       so rx reads light for hundreds of bits.
     - high
     - The blanking ends only when the servo's acquired is high, and the
       servo acquires fast (about 20 mV/us) while blank is high.
     - rows ambient_high_range_errors (pending; 0 at ff_hot where measured),
       ambient_high_range_ready (pending; 2.836e-05 s at ff_hot where measured),
       ambient_low_range_errors (met, 0 at tt after=2e-05 amb_on=1 before=2e-05 gain_range=1 peak=8e-06) and
       ambient_low_range_ready (met, 9.276e-05 s at ff_hot after=2e-05 amb_on=1 before=2e-05 gain_range=1 peak=8e-06)
   * - M2
     - A servo that integrates out toward the dark level settles on the
       mean of PRBS7, which leaves the ones within 2 mV of the threshold.
     - high
     - The servo raises its source only while slc is low (about 1 mV/us)
       and holds while it is high, so it follows the zeros.
     - rows ambient_high_range_duty (pending; 0.1111 UI at ff_hot where measured),
       servo_prbs_duty (met, 0.01071 UI at ff_hot amb_on=1) and servo_weak_data_duty
       (met, 0.1288 UI at ff_hot amb_on=1 ambient=0 peak=6.5e-07)
   * - M3
     - With the drawn C_D alone the low range's phase margin falls to
       about 42 to 44 deg and delta/delta* rises to about 1.8.
     - high
     - The design script solves the flat point at the low range's own G
       and p1 and sizes CF (0.31 pF MIM) across RF2, so CF is switched
       with the range. delta_ratio is printed for both ranges.
     - rows delta_ratio (met, 0.6695 at ss_cold), low_range_phase_margin
       (met, 50.08 deg at ff_cold), low_range_peaking (met, 1.264 dB at ff_cold)
       and low_range_bandwidth (met, 1.101e+07 Hz at ss_hot)
   * - M4
     - A servo target at VREF moves the threshold to 0.71 of the swing at
       ff_hot, because the core's input sits 20 mV above VREF.
     - medium
     - The target is a tap 10 to 23 mV below out compared with inr, the
       replica's input, which carries the same systematic offset.
     - rows ambient_high_range_duty (pending; 0.1111 UI at ff_hot where measured) and
       servo_weak_data_duty (met, 0.1288 UI at ff_hot amb_on=1 ambient=0 peak=6.5e-07)
   * - M5
     - A clamp across RF draws overload current through M5, which leaves
       saturation near 5 uA at ss_cold.
     - medium
     - The clamp is its own leaf, gigrx_clamp, a PMOS source from vdda
       into pd (MC) driven through a ratio mirror from an NMOS pair that
       compares pd with inr, so it conducts only once pd sits about 18 mV
       below inr (gigrx Overload Clamp, section 1).
     - rows span_errors (met, 0 at tt ambient=0 peak=6.5e-07), span_duty (met, 0.1291 UI at ff_hot ambient=0 peak=6.5e-07),
       low_range_span_errors (met, 0 at tt gain_range=1 peak=6e-06) and
       low_range_overload_duty (met, 0.1089 UI at ss_cold gain_range=1 peak=5e-05)
   * - M6
     - The clamp closes a second loop of gain gm times the transimpedance
       that crosses near 16 MHz with under 30 deg of margin.
     - high
     - The clamp senses pd, whose 5 pF is its dominant pole, and has its
       own gate. Its loop crosses at 3.2 to 4.6 MHz in the high range and
       below 2.8 MHz in the low range (gigrx Overload Clamp, section 4),
       above the 2 MHz first planned, because a slower clamp let pd sag
       during every run of ones. These figures are at 10 and 50 uA. Just
       past the onset the margin is below 45 deg at ss_cold and ss_hot,
       and below 30 deg, this failing case, at ss_cold from 2.25 to 4 uA
       (gigrx Overload Clamp, section 4); no row binds it.
     - row clamp_loop at 10 and 50 uA (met, 47.77 deg at ss_hot), with
       the planted fault clamp_gate_diode_narrow
   * - M7
     - Acquisition on the blanked rx reads every bit as zero and removes
       the data's mean as well.
     - high
     - Acquisition while blank is high runs on bottom holds of out's taps,
       not on rx.
     - rows ambient_high_range_errors (pending; 0 at ff_hot where measured) and
       ambient_low_range_errors (met, 0 at tt after=2e-05 amb_on=1 before=2e-05 gain_range=1 peak=8e-06)
   * - M8
     - Nothing lowers the source quickly after a fall of the ambient
       light, and a clamp that shares the servo's gate writes its current
       into the held value.
     - high
     - A second comparator (below) lowers the source fast when out sits
       60 to 90 mV under its target, and the clamp is a cell of its own.
     - rows ambient_step_fall (met, 0 at tt after=0 amb_on=1 before=1e-05) and ambient_step_rise
       (pending; 26 at ff_cold after=1e-05 amb_on=1 before=0)
   * - M9
     - An eight-bit forced-acquisition timer cuts PRBS7's seven ones at
       its fast corner.
     - medium
     - The timer charges a MIM from pgate while slc is high and forces
       acquisition at its end, after 8.07 to 10.52 us (Ambient-Light
       Servo, section 2.4).
     - row ambient_timer (met, 8.065e-06 s at ff_cold amb_on=1)
   * - M10
     - The sequencer's hold started when test rose, while the blanking can
       last past 100 us with a late ibias or ambient light.
     - medium
     - The sequencer takes ready through two flops and starts its 70-bit
       hold on ready with test high. ready falling clears the run.
     - rows sequencer_modes_pass (met, 1 at ff_cold amb_on=1 bias_start=0.000105 gain_range=1 vddd_split=1),
       sequencer_modes_errors (met, 0 at tt amb_on=1 bias_start=0.000105 gain_range=1 vddd_split=1) and
       sequencer_modes_bits (met, 32 at ff_cold amb_on=1 bias_start=0.000105 gain_range=1 vddd_split=1); seq_rtl cases
       ready_rises_late and ready_falls_mid_run (row logic_bench
       (met, 0 at tt))

Lesser findings of the same reading and what was done with each:

* The low range starts at 6 uA, 1.5 times its threshold, and the span
  rows run at 6 and 50 uA.
* Every sign-off corner sets vddd equal to vdda, so the split_supply
  bench sets vddd at the opposite end of its range (1.32 V at the ss
  corners, 1.08 V at tt and the ff corners), and the level shifters drive
  the switch and the injector to full level there.
* The low range's noise from RF grows with the square root of k, so its
  row is held at 8 times 1.5 nA.
* The servo's source adds shot noise with ambient light present. The noise
  row stays a dark row, and with light the receiver is judged by decoding.
* The switch's on-resistance, which no reviewer checked, is held by the
  switch_resistance row within 5 % of RF2. The range switch's charge
  injection, the clamp at ss_hot and the servo's flicker noise were not
  checked by a row of their own.

8 Review of the modes landing
=============================

The receiver with the range pin, the power-up cell, the level shifters and
the ambient cell beside it was read again by one reviewer who had no part in
it, with short runs at one corner at a time. The table gives each finding
with what was built and the row that covers it, with its worst figure from the
clean-clone run of section 4 of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R22
     - ready rose before thr had settled (18.3 us against 38.1 us at
       ss_cold), so 0.65 uA data started on ready lost their first seven
       bits.
     - high
     - The timer of gigrx_powerup now ends where a long NMOS carries a
       100 nA load mirrored from pgate. That trip is highest at the slow
       corners, where thr settles slowest, and lift releases thr as soon as
       supply and bias are good, so ready rises after thr is within 1 mV
       of its level at the five corners (gigrx Power-up Timing,
       section 2).
     - rows data_from_ready_errors (met, 0 at tt),
       data_from_ready_duty (met, 0.1291 UI at ff_hot) and ready_after_ramp
       (met, 3.548e-05 s at ss_cold)
   * - R23
     - A lost bias read as a good supply, so ready stayed high and rx rose
       in the dark when the bias returned. A dip of vdda to 0.8 V gave a
       190 ns rx pulse at ss_hot.
     - high
     - A bias sense (a 1 uA sink from nbias against a weak pull-up) joins
       the supply sense, and either one clears the timer, lifts thr and
       lowers ready. The supply sense's sink is 1 uA with a 1.2u/15u
       pull-up, so it trips at 0.83 to 1.00 V.
     - rows bias_dropout_dark (met, 0 s at tt),
       bias_dropout_ready (met, 2.491e-07 s at ss_hot), ready_after_dropout
       (met, 2.901e-05 s at ff_cold), supply_dip (met, 0 s at tt) and
       supply_dip_ready (met, 2.58e-07 s at ff_cold); planted fault timer_on_nbias,
       aimed at ready_after_dropout
   * - R24
     - The level shifters held their last state without vddd, so a host
       that power-gates vddd left the injector sinking 8 uA.
     - medium
     - Each gigrx_level senses vddd in the vdda domain and clears its latch
       while vddd is absent, and an NMOS gated by vddd in series with the
       input pull-down keeps a pin left high from setting it.
     - rows vddd_absent_level (pending; 0.0001841 at ff_cold where
       measured), vddd_absent_pins_on (pending; 1 at ff_cold where measured)
       and vddd_absent_current (pending; 1.382e-06 A at ff_cold where
       measured)
   * - R25
     - The modes' review table named rows that existed in no
       configuration, and the README drew gigrx_ambient wired into pd.
     - high
     - Every covered-by entry of this document now names rows of the
       receiver's configuration with their figures from the clean-clone run,
       or says pending, and the README's diagram shows the receiver as built.
     - reading this document against signoff/gigrx.toml (done for this
       landing)
   * - R26
     - The servo treated every DC photocurrent as ambient light, so the
       benches that hold a DC photocurrent as the data's peak failed with
       it in place, and the clamp was left out with it.
     - high
     - The clamp is its own leaf, gigrx_clamp, in the receiver in every
       state. The servo, gigrx_ambient, has the enable pin amb, at 0 by
       default, where it passes no bias, its source is cut and acquired is
       held high.
     - every row of the specification with the clamp in place and amb at 0;
       rows span_errors (met, 0 at tt ambient=0 peak=6.5e-07), span_duty (met, 0.1291 UI at ff_hot ambient=0 peak=6.5e-07),
       low_range_overload_duty (met, 0.1089 UI at ss_cold gain_range=1 peak=5e-05), clamp_loop
       (met, 47.77 deg at ss_hot), ambient_high_range_errors
       (pending; 0 at ff_hot where measured), servo_prbs_errors (met, 0 at tt amb_on=1),
       servo_prbs_duty (met, 0.01071 UI at ff_hot amb_on=1) and servo_noise (pending; 1.355e-09 A at ff_hot where measured)

9 Defects found in the built receiver
=====================================

The table gives each defect found after the modes landed with what was
built and the row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R27
     - Bandwidth gain judged on the core alone; receiver gave 1.25.
     - high
     - Range PMOS narrowed, servo string switched off out, C_D resized on the receiver's loop; 1.33 remains, a lag's ceiling.
     - row bandwidth_gain (pending)
   * - R28
     - Datasheet overstated dip immunity, range gain ratio, supply
       rejection, edge tolerance and clamp margin.
     - medium
     - Conditions stated, supply table replaced by tt figures, margins near
       onset given.
     - no row; datasheet sections 3, 7, 9, 13
