# gigrx

gigrx is an optical-wireless receiver front end for IHP SG13G2, delivered as a
hard IP block for a microcontroller. It takes infrared data at 2 Mb/s from an
external 5 pF photodiode and turns it into CMOS data on 75.5 uW at typical. The
transimpedance amplifier uses delayed feedback: a first-order Pade delay,
built as a degenerated common-source stage with a MIM capacitor C_D from gate
to drain, sits inside the loop and is sized by the maximum-flatness
condition, so the bandwidth widens without peaking. A quarter-scale replica
of the amplifier sets the slicer threshold half a peak above the dark level,
and a switched injector with a SystemVerilog sequencer tests the channel on
TEST. Every analog block is built from sg13_lv devices and the PDK's
passives, runs from 1.08 to 1.32 V over -40 to 85 C and is never trimmed.

## 1 Block diagram

```
            vdda                                             vddd
             |                                                |
  pd ----+---+----[ gigrx_tia_core ]---------+----> [ gigrx_slicer ] --buf--> rx
 (5 pF)  |   |   pair > delay(C_D) > out     |             ^ thr   ^ lift, release
         |   +------------RF-----------------+             |       |
         |   +--[ gigrx_range ] RF2 || CF ---+    [ gigrx_tia_replica ]  [ gigrx_powerup ] --buf--> ready
         |          ^ range (level shift)    |          ^ inr               ^ acquired
         +--[ gigrx_clamp ] <-- pd vs inr    |          |                   |
         +--[ gigrx_ambient ] servo <--------+ out, inr, slc, blank, lift --+
         |          ^ amb (level shift)
  [ gigrx_injector ] <-- test, inj (level shift)      [ gigrx_reference ] -> vref
                         [ gigrx_seq ] <-- clk rst_n test rx ready           [ gigrx_bias ] <- ibias
```
The pins of the top cell `gigrx` (spice/gigrx.spice) are listed below. The
sequencer gigrx_seq (rtl/gigrx_seq.sv) runs beside it from vddd and needs
its 16 MHz clock (8 clocks a bit) whenever test is used.

| Pin | Direction | Function |
|---|---|---|
| pd | analog in | photodiode cathode; light draws current out of it |
| ibias | analog in | 2 uA bias reference into a diode-connected NMOS |
| test | in | enables the injector (k times its current in the low range) and starts the sequencer |
| inj | in | injector data from the sequencer, 1 = test current on pd |
| range | in | gain range: 0 = high gain (the specification's receiver), 1 = low gain, RF/8 |
| amb | in | ambient-light servo: 0 = off (the specification's receiver), 1 = on |
| rx | out | slicer data, high for light |
| ready | out | high once the power-up blanking has ended and rx is valid |
| vdda, vddd, vss | supply | analog and digital 1.2 V supplies, common ground |
| clk, rst_n | in | sequencer clock (16 MHz) and asynchronous reset, active low |
| pass, done, err[5:0] | out | sequencer result: all bits matched, run ended, mismatch count |

The datasheet (doc/datasheet.rst) gives the electrical characteristics at
the five corners, the delay stage's measured character, the test mode, the
start-up, the decoded range of photocurrent, the supply rejection (at tt
alone) and what is not met.

## 2 Results

The figures below come from `signoff run signoff/gigrx.toml`, run by
`.ci/run` at commit 282006c on a clean clone (its sign-off list is in section 2.1). In that run the
amplifier core gigrx_tia_core was simulated from its extracted layout
(capacitance only) and every other block, the clamp and the disabled servo
included, from its schematic netlist (build/signoff/gigrx/netlists/ shows
the views). The table that `signoff` writes says "met on the schematic" for
every row of this configuration, also where the core's extraction ran. The
worst column gives the worst of the five corners, or of the 10 mismatch
samples for the mismatch rows. Range and amb are low.

| Row | Bench | tt | Worst (where) | Limit |
|---|---|---|---|---|
| transimpedance | tia_ac | 155.0 kohm | 99.1 kohm (ff_hot) | at least 85 kohm |
| bandwidth | tia_ac | 5.56 MHz | 4.26 MHz (ss_hot) | at least 1.5 MHz (stretch 2.5 MHz at tt) |
| peaking | tia_ac | 0.03 dB | 0.48 dB (ss_cold) | below 2 dB |
| bandwidth gain | bw_gain | 1.329 (not met, pending) | tt only | at least 1.4 |
| phase margin | tia_loop | 63.6 deg | 58.2 deg (ss_cold) | at least 45 deg |
| replica phase margin | replica_loop | 70.4 deg | 64.4 deg (ff_cold) | at least 45 deg |
| input noise at the decision point, 1 kHz to 2 MHz | tia_noise | 0.98 nA | 1.35 nA (ff_hot) | at most 1.5 nA (stretch 1.0 nA) |
| PRBS7 errors in 64 bits | prbs | 0 | 0 | 0 |
| pulse-width error | prbs | 0.001 UI | 0.009 UI (ff_hot) | at most 0.15 UI |
| pulse-width error, 10 mismatch samples | prbs | 0.006 UI | 0.017 UI (ff_hot) | at most 0.15 UI |
| analog supply current | idle | 66.6 uA | tt only | at most 100 uA |
| idle power | idle | 80.0 uW | tt only | 60 uW (stretch, missed) |
| sequencer PASS, errors, bits | seq_channel | 1, 0, 32 | 1, 0, 32 | 1, 0, at least 32 |
| model bandwidth error, dark and at 1 uA | model_fit | 4.6 % | 4.9 % (ff_hot) | at most 10 % |
| headroom (project row) | headroom | 67 mV | 52 mV (ss_cold) | at least 50 mV |
| delta/delta* (project row), high and low range | design | 0.91, 0.80 | 1.20 (ss_cold, high range) | 0.6 to 1.3 |
| rx high in the dark after power-up (project rows) | prbs | 0 | 0, also in 30 mismatch samples | 0 |
| fitted lag of the delay stage (project row) | model_fit | 14.3 ns | 9.4 ns (ff_hot) to 20.5 ns (ss_cold) | 7 to 34 ns |

The sequencer's own benches (seq_rtl, seq_reset) and its flow (seq_flow)
have no failure, no unknown output and no routing violation.
The drawn core passes its own configuration, `signoff run
signoff/gigrx_tia_core.toml`, with SIGNOFF PASS: DRC and LVS are clean on
the redrawn schematic, the core alone (core_ac) reaches 4.3 MHz at ss_hot
on its extraction, and a pair drain drawn on the wrong net fails LVS. The
core measures 85.5 um by 152.9 um (13,076 um2).

### 2.1 Modes

The modes beyond the specification are judged by project rows of the same
configuration and are described in section 13 of the datasheet. Their
figures come from the same run unless named otherwise.

| Row | Figure | Limit |
|---|---|---|
| low range transimpedance | 10.6 kohm (ff_hot) to 27.5 kohm (ss_cold) | at least 10 kohm (85 kohm over 8) |
| low range bandwidth, peaking | at least 11.0 MHz, at most 1.26 dB | 1.5 MHz, 2 dB |
| low range phase margin | at least 50.1 deg (ff_cold) | 45 deg |
| low range noise | at most 6.25 nA (ff_hot) | 8 times 1.5 nA |
| switch on-resistance | at most 2.77 % of RF2 at 4 and 8 uA (ss_cold) | 5 % |
| high range span, 0.65 and 10 uA peaks | 0 errors, at most 0.129 UI (0.65 uA, ff_hot) | 0, 0.15 UI |
| low range span, 6 and 50 uA peaks | 0 errors, at most 0.109 UI (50 uA, ss_cold) | 0, 0.15 UI |
| clamp loop phase margin, at 10 and 50 uA | at least 47.8 deg (10 uA, ss_hot); just past the onset 18.8 deg at ss_cold and 35.4 deg at ss_hot, where pd rings after a step and no row binds (datasheet section 13.2) | 45 deg |
| range change, either way | 0 errors from 20 us after the step | 0 |
| ready after a 5 us ramp | 21.8 to 35.5 us | 12 to 38 us |
| 0.65 uA data from one bit after ready | 0 errors, at most 0.129 UI | 0, 0.15 UI |
| ibias lost for 10 us, vdda dipped to 0.8 V in 200 ns | rx never high; ready falls within 249 ns and 258 ns; a 100 ns fall gives a short rx pulse at ff_hot and ss_hot (datasheet section 7) | never high, 500 ns |
| rx in the dark over a 1 ms ramp, ibias 100 us late, supply steps | never high; dark margin after the downward step at least 20.0 mV | never high, 10 mV |
| vddd absent with the pins high | outputs inactive at four corners; vdda current 1.38 uA above idle at ff_cold; no figure at ff_hot, whose transient stops (pending) | 1 uA |
| sequencer with range and amb high, ibias late, vddd split, in one run | pass, 0 errors, 32 bits | pass, 0, 32 |
| 20 uA of ambient from power-up, amb high | 0 errors, at most 0.111 UI in the high range (no figure at ss_cold, ss_hot and ff_cold, pending) and 0.075 UI in the low range | 0, 0.15 UI |
| 10 uA rise or fall of the ambient, amb high | 0 errors from 100 us after the step, except 26 after the rise at ff_cold (pending) | 0 |
| 0.65 and 1 uA data in the dark, amb high | 0 errors, at most 0.129 UI | 0, 0.15 UI |
| forced-acquisition timer, servo supply | 8.07 to 10.52 us, at most 0.49 uA | at least 6 us, 3 uA with the clamp |
| noise in the dark, amb high | at most 1.36 nA at four corners; no figure at ss_cold, whose operating point fails (pending) | 1.5 nA |
The open rows and items stand in
signoff/pending. The span of each range swept past its ends, the
photodiode capacitance and the operating points of the modes come from
`make characterise` (datasheet sections 13.4 and 13.6, level plan section
5).

## 3 Set-up

On a machine with the tools below, two commands build and check the IP.

```
make          # netlists, layout, sequencer, then the receiver at typical (prbs, tia_ac)
make test     # pytest cases, then signoff run on every configuration
```

`make design` reruns the design script, which sizes C_D at tt and prints its
figures. `make layout` draws the core into build/layout/gigrx_tia_core.gds,
and `make noise-budget` prints the grouped noise budget. `make long` runs
long PRBS7 and PRBS9 records through the Verilog-A model of the TIA at every
corner, outside CI, and its results are kept in the document Long Records. The PDK is taken from `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk).

`make plots` draws the datasheet's curves into doc/ from fresh tia_ac,
tia_noise and prbs runs at the five corners, and `make characterise` sweeps
the peak and the ambient photocurrent and measures the supply rejection at
every corner for the datasheet. Both run outside CI.

`make flow` takes the sequencer through the stock OpenROAD flow into
build/flow, in about two minutes on two cores, and prints its routing
violations and its slack at the slow and fast corners.

## 4 Tools

The build needs xschem, ngspice 45, Icarus Verilog, OpenVAF (which compiles
the Verilog-A model of the TIA into build/model/gigrx_tia.osdi), KLayout with
its Python module (the layout script runs under $PYTHON_EXE) and Python 3
with numpy, pytest and matplotlib (requirements.txt), which `make` installs
into a virtual environment in build/venv. Magic and Netgen are
called by the sign-off for the drawn core. The sequencer flow needs
OpenROAD, Yosys with its built-in slang front end and the OpenROAD flow
scripts in $FLOW_HOME (default /opt/orfs/flow). Sign-off needs `signoff`, the sign-off command
installed on the design machine, which runs the benches at every corner and
judges them against signoff/gigrx.limits.toml. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list in signoff/pending.

## 5 Contents

The folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | gigrx.spice, the top level |
| benches/ | ngspice decks, and the characterisation configuration datasheet.toml |
| gigrx/ | design script, model fit, loop, bandwidth, headroom and noise benches, PRBS source and decoder, long records, flow and RTL readers, datasheet curves |
| layout/ | script that draws gigrx_tia_core |
| model/ | Verilog-A model of the TIA |
| rtl/ | sequencer, its channel model and, in rtl/tb/, its Icarus testbenches |
| flow/ | ORFS configuration, constraints, run script and timing step of the sequencer |
| signoff/ | configuration, copied limits, open items |
| tests/ | pytest cases and their inputs |
| doc/ | datasheet and its curves, level plan, design review, crossings, noise budget, layout, long records, sequencer latency, testbenches and flow, failure notes, operating points, and the notes of the clamp, the servo and the power-up |

## 6 Benches

Each bench is a plain ngspice deck in benches/ or a command bench in gigrx/,
and `signoff` runs it at every corner. The benches that carry the amplifier
and channel rows are listed below.

| Bench | Method | Figures |
|---|---|---|
| tia_ac | AC of the whole receiver from the photodiode, dark and at 1 uA and 1.5 uA DC | zt_ohm, bw_hz and peaking_db once for the dark and once for 1 uA; the 1.5 uA figures under their own names |
| headroom | operating points of the receiver dark and at 1 uA and 1.5 uA DC, with the saturated devices of the core, the replica and the slicer's input stage found by their nets | headroom_v over all three states, and each device's margin |
| design | the design script: G, p1 and the intrinsic delay, C_D for maximum flatness, and the lag and all-pass parts of the drawn delay stage | delta_ratio of the drawn C_D, cd_side_um, stage_lag_s, stage_tau_a_s, stage_change_db |
| model_fit | the design script's open-loop runs, with and without C_D, set the Verilog-A model, whose closed-loop AC is compared with the transistors' | g_loop, p1_hz, tau_i_s, stage_lag_s, stage_tau_a_s, stage_change_db, model_bw_hz, transistor_bw_hz, bw_error_pct |
| tia_loop | loop gain by Tian's method at the core's RF node, in the receiver as wired at the top level, dark and at 1 uA and 1.5 uA DC | pm_deg as the worst of dark and 1 uA; g_peak15, pm_peak15_deg |
| replica_loop | the same at the replica's RF node, with the half-peak current at its input and the slicer's input and wire as its load, rx low and high | pm_deg |
| prbs | transient from a supply ramp, 35 us of dark, 64 bits of PRBS7, then a slow ramp to 1 uA and back | errors, bits, duty_error_ui; dark_high_s, the time rx is high before the pattern; threshold_offset_a and threshold_offset_v from the ramp |
| idle | transient, supply currents after settling, test low | ivdda_a, power_w |
| tia_noise | .noise from the photodiode source at v(out) - v(thr), the slicer's decision, and at out; the post script groups the budget by block | in_rms_a, in_out_rms_a, budget_GROUP_a, rf_noise_ratio |
| bw_gain | AC of the whole receiver from the photodiode, dark and at 1 uA DC, once as drawn and once with C_D removed from the core | bw_STATE_hz, bw_nocd_STATE_hz, ratio_STATE, and ratio as the worse of the two states |
| seq_channel | the sequencer in d_cosim through the whole channel from the supply ramp, and in one run with range and amb high, ibias 100 us late and vddd at the far end of its range | pass, errors, bits (the sequencer's own compare count), channel latency |
| seq_rtl | the sequencer in Icarus on a behavioural channel model (rtl/gigrx_channel.sv), six latency lanes, flipped bits, TEST and reset mid-run, PASS in every state | failures, with one line for each case |
| seq_reset | the sequencer in Icarus from an undriven power-up through a run with TEST toggled | unknown_outputs at every clock edge and output change |
| seq_flow | the sequencer through ORFS on ihp-sg13g2, then OpenSTA on the extracted block at the slow and the fast corner alone, 5 % derate | route_violations, setup and hold slack at each corner, cells, cell_area_um2 |
| span | the range deck (64 bits of PRBS7 from power-up, peak, DC ambient and amb set by the row), range 0 at 0.65 and 10 uA and range 1 at 6 and 50 uA, and 0.65 uA with amb high | errors, bits, duty_error_ui |
| clamp_loop | loop gain of the clamp by Tian's method at its sense gate, 10 uA DC in range 0 and 50 uA DC in range 1; 180 deg where the loop gain stays below 1 | pm_deg, crossover and low-frequency gain of each state |
| ambient_start, ambient | 1 uA PRBS7 (8 uA in range 1) with amb high under DC ambient light from power-up, decoded from 86 us, or from 149.5 us after a 10 uA rise or fall in 1 us during data | errors, bits, duty_error_ui, ready_s |
| ambient_timer | forced-acquisition timer of the servo under steady light | timer_s |
| servo_supply | vdda current of gigrx_ambient through a sense source on its own supply pin, dark, amb high | servo_supply_a |
| range_dc | DC on-resistance of the range switch against RF2 | ron_ratio |
| range_change | range toggled 20 us before the decoded bits | errors, bits |
| split_supply, supply_order | range and test with vddd at the other end of its range from vdda; either supply first | full_level, ron_ratio, waiting and settled levels |
| powerup_ramp, powerup_late, powerup_step | dark power-up over a 1 ms ramp, with ibias 100 us late, and supply steps from 1.08 to 1.32 V and back | dark_high_s, ready_s, thr_step_v, step_down_margin_v |
| powerup_dropout, powerup_dip | ibias at 0 for 10 us, and vdda dipped to 0.8 V in 200 ns for 2 us, after power-up in the dark | dark_high_s, ready_fall_s, ready_return_s |
| powerup_vddd | vddd removed with range, test, inj and amb high | absent_level, pins_on_level, current_excess_a |
| prbs_ready | a dark run finds ready, then 64 bits of 0.65 uA PRBS7 start one bit after it | errors, bits, duty_error_ui |
| core_ac (gigrx_tia_core.toml) | AC of the drawn core alone, extracted, with the photodiode, bench bias and VREF and the slicer's input as load | bw_hz, zt_ohm, peaking_db |

The threshold offset is the mean of the photocurrents at which rx switches
on the ramp, less half the peak, and is referred to volts at out by the
transimpedance measured on the same ramp. A positive offset lies toward the
peak and shortens the pulses. The pulse-width error is held over 10 mismatch
samples at tt, ff_hot and ss_hot.
