=============================
gigrx Design Review Findings
=============================

1 Findings
==========

The plan of the receiver was reviewed before design work by readers who had
only the specification and the plan. Each finding below was worked as a
concrete case, and the plan was changed where it held. The table gives each
finding, its severity, the fix, the test or run that covers it and whether
that test exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by (exists)
   * - R1
     - The flatness condition read with (1/delta) multiplying the bracket
       allows delta = 0.29 at G = 8, where the first-order loop oscillates.
     - high
     - Read as G <= 1/(delta [2 + delta (1 + phi (1 - phi))]), stated in the
       solver.
     - pytest solver case, delta = 0.0607 at G = 8 with no peaking (yes);
       tia_ac peaking row (yes)
   * - R2
     - R1 across the mirror gives A1 = gm1 R1/2. With 40 kohm the
       transimpedance falls to 79 kohm at ff_hot and the bandwidth to
       1.41 MHz at ss_hot.
     - high
     - R1 = 79 kohm rppd; the first-stage node resistance is R1/2.
     - design script prints G and p1 (yes); tia_ac at ff_hot and ss_hot
       (yes, met)
   * - R3
     - The delay stage starved at ss_cold with a 1 uA peak when its current
       came only through RC.
     - high
     - The stage takes 3 uA from a PMOS source mirrored from the bias cell
       beside RC.
     - tia_loop worst of dark and 1 uA (yes, unmet at ss_cold); prbs duty
       at ss_cold (yes, unmet); operating-point table (yes)
   * - R4
     - The delay device left saturation at ff_hot in the dark because RE's
       drop approached VREF.
     - high
     - RE is 25 kohm with I RE about 0.14 V at tt, and headroom is a row at
       every corner.
     - tia_ac headroom_v, project row (yes, unmet at ss_cold, ss_hot and
       ff_hot)
   * - R5
     - Driven from R1/2, the delay stage is a lag-lead, so a C_D sized from
       the all-pass formula leaves the delay short.
     - high
     - The design script measures the delay per unit C_D and confirms with a
       closed-loop AC run.
     - bw_gain row (yes); design script pytest (yes); model_bandwidth row
       (no, the model is not built)
   * - R6
     - The first-stage level gap moves over corners and becomes pair
       imbalance through R1.
     - medium
     - Levels set to match at tt (x and d within 5 mV); corners are measured
       in the operating-point table.
     - operating-point table (yes); tia_ac at ss_cold and ff_hot (yes)
   * - R7
     - A delay read one zero crossing early gives a negative delay and a
       negative phi that the old guard accepted.
     - medium
     - Only finite p1 > 0, G > 0, 0 < phi < 1 and a delay under a quarter of
       the tone's period are accepted.
     - pytest cases for NaN, negative delay, phi >= 1, garbled and missing
       input (yes)
   * - R8
     - DONE rose before the last bit was compared because LATENCY exceeds one
       bit.
     - medium
     - The sequencer compares against a delayed copy of the sent bits and
       raises DONE after the last comparison.
     - seq_channel bits row (yes); seq_rtl bench (no, not built)
   * - R9
     - A 4 us VREF filter left the first bits of a pattern wrong after the
       supply ramp.
     - medium
     - Filter time constant below 2 us at ss_cold; benches leave 20 us of
       dark after the ramp.
     - prbs and seq_channel from a supply ramp at every corner (yes)
   * - R10
     - The replica's delta was 1.3 times the core's with the slicer load and
       the bcs MIM corner.
     - medium
     - C_IN,REP is a 1.55 pF MIM.
     - replica_loop phase margin at every corner (yes, unmet at ss_cold)
   * - R11
     - The noise budget left out the delay stage and the mirror's flicker
       noise, and named the wrong worst corner.
     - medium
     - Mirror long and in moderate inversion; the delay-stage source has low
       gm and the core's bias lines are filtered; ff_hot is the worst corner.
     - tia_noise at every corner (yes, met at tt and ff_cold, unmet at ss_cold, ss_hot
       and ff_hot)
   * - R12
     - The drawn core cannot be judged for DRC, LVS and extraction by the
       models configuration alone.
     - medium
     - The core gets its layout key and a configuration of kind analog once
       drawn.
     - analog configuration (no, the core is not drawn)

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
     - Covered by (exists)
   * - S1
     - PASS defined as a zero error count is high after reset before any bit
       is compared, and rises again when TEST falls after a failed run.
     - high
     - PASS is DONE and a zero count, so it is low in reset, during a run,
       after a failed run and after TEST falls.
     - seq_channel pass row (yes); seq_rtl state checks (no, not built)
   * - S2
     - A run started 4 us after power-up meets VREF far from its final
       value at ss_cold, so a good part reports errors.
     - medium
     - The sequencer holds INJ low for 40 bit times (20 us) before the
       pattern, and TEST high at reset release starts a run.
     - seq_channel starts from the supply ramp with TEST high at reset
       release (yes, at every corner)
