# gigrx

gigrx is an optical-wireless receiver front end for IHP SG13G2, delivered as a
hard IP block for a microcontroller. It takes infrared data at 2 Mb/s from an
external 5 pF photodiode and turns it into CMOS data on about 55 uW. The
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
            vdda                                        vddd
             |                                           |
  pd ----+---+----[ gigrx_tia_core ]--------+----> [ gigrx_slicer ] --buf--> rx
 (5 pF)  |   |   pair > delay(C_D) > out    |             ^ threshold
         |   +------------RF----------------+             |
         |        ^ vref                        [ gigrx_tia_replica ] <- ibias/16
  [ gigrx_injector ] <--buf-- inj        [ gigrx_reference ] -> vref (shared)
         ^ test (buf)       [ gigrx_seq ] <-- clk rst_n test rx   [ gigrx_bias ] <- ibias
```

The pins of the top cell `gigrx` (spice/gigrx.spice) are listed below. The
sequencer gigrx_seq (rtl/gigrx_seq.sv) runs beside it from vddd.

| Pin | Direction | Function |
|---|---|---|
| pd | analog in | photodiode cathode; light draws current out of it |
| ibias | analog in | 2 uA bias reference into a diode-connected NMOS |
| test | in | enables the injector |
| inj | in | injector data from the sequencer, 1 = test current on pd |
| rx | out | slicer data, high for light |
| vdda, vddd, vss | supply | analog and digital 1.2 V supplies, common ground |

## 2 Results at typical

The figures below come from `signoff run signoff/gigrx.toml` on the
schematic netlists of the leaf cells (2026-12-23), at tt, 1.2 V and 27 C.
No block is drawn yet, so no figure comes from an extracted layout, and
the rows that the specification sets on the extracted core are so far met on
the schematic only.

| Row | Bench | Figure at tt | Limit |
|---|---|---|---|
| transimpedance | tia_ac | 150.7 kohm | at least 85 kohm |
| bandwidth | tia_ac | 2.87 MHz | at least 1.5 MHz (stretch 2.5 MHz) |
| peaking | tia_ac | 0.0001 dB | below 2 dB |
| bandwidth gain | bw_gain | 1.47 | at least 1.4 |
| phase margin | tia_loop | 69.6 deg | at least 45 deg |
| replica phase margin | replica_loop | 55.6 deg | at least 45 deg |
| input noise, 1 kHz to 2 MHz | tia_noise | 1.41 nA rms | at most 1.5 nA (stretch 1.0 nA) |
| PRBS7 errors in 64 bits | prbs | 0 | 0 |
| pulse-width error | prbs | 0.005 UI | at most 0.15 UI |
| analog supply current | idle | 46.2 uA | at most 100 uA |
| idle power | idle | 55.5 uW | 60 uW (stretch) |
| sequencer PASS, errors, bits | seq_channel | 1, 0, 32 | 1, 0, at least 32 |
| core headroom (project row) | tia_ac | 0.077 V | at least 0.05 V |

The same run meets transimpedance, bandwidth, peaking, channel errors and
the sequencer rows at every corner. Phase margin at ss_cold, noise at
ss_cold, ss_hot and ff_hot, pulse-width error at ss_cold and headroom at
three corners are not met yet. signoff/pending lists each with its figure,
and doc/operating_points.rst gives the levels behind them.

## 3 Set-up

On a machine with the tools below, two commands build and check the IP.

```
make          # netlists, sequencer, then the receiver at typical (prbs, tia_ac)
make test     # pytest cases, then signoff run on every configuration
```

`make design` reruns the design script, which sizes C_D at tt and prints its
figures. The PDK is taken from `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk).

## 4 Tools

The build needs xschem, ngspice 45, Icarus Verilog and Python 3 with numpy
and pytest (requirements.txt). Sign-off needs `signoff`, the sign-off command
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
| benches/ | ngspice decks |
| gigrx/ | design script, loop and bandwidth benches, PRBS source and decoder |
| rtl/ | sequencer |
| signoff/ | configuration, copied limits, open items |
| tests/ | pytest cases and their inputs |
| doc/ | design review, failure notes, operating points |

## 6 Benches

Each bench is a plain ngspice deck in benches/ or a command bench in gigrx/,
and `signoff` runs it at every corner. The benches that carry the amplifier
and channel rows are listed below.

| Bench | Method | Figures |
|---|---|---|
| tia_ac | AC of the whole receiver from the photodiode, dark and at 1 uA and 1.5 uA DC; operating-point margins of the core's saturated devices in each state | zt_ohm, bw_hz and peaking_db as the worst of dark and 1 uA; zt_peak15_ohm, bw_peak15_hz, peaking_peak15_db; headroom_v over all three states |
| tia_loop | loop gain by Tian's method at the core's RF node, in the receiver as wired at the top level, dark and at 1 uA and 1.5 uA DC | pm_deg as the worst of dark and 1 uA; g_peak15, pm_peak15_deg |
| replica_loop | the same at the replica's RF node, with the half-peak current at its input and the slicer's input and wire as its load, rx low and high | pm_deg |
| prbs | transient from a supply ramp, 35 us of dark, 64 bits of PRBS7, then a slow ramp to 1 uA and back | errors, bits, duty_error_ui; threshold_offset_a and threshold_offset_v from the ramp |
| idle | transient, supply currents after settling, test low | ivdda_a, power_w |

The threshold offset is the mean of the photocurrents at which rx switches
on the ramp, less half the peak, and is referred to volts at out by the
transimpedance measured on the same ramp. A positive offset lies toward the
peak and shortens the pulses. The pulse-width error is held over 10 mismatch
samples at tt, ff_hot and ss_hot.
