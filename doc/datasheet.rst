==============================
gigrx Optical Receiver, SG13G2
==============================

1 Description
=============

gigrx is an optical-wireless receiver front end for IHP SG13G2, delivered
as a hard IP block for a microcontroller. It takes infrared data at 2 Mb/s
from an external 5 pF photodiode and gives CMOS data on rx. A
transimpedance amplifier (TIA) with delayed feedback turns the photocurrent
into a voltage, and a continuous-time slicer with hysteresis compares it
with a threshold that a quarter-scale replica of the TIA sets half a peak
above the dark level. A switched injector and a SystemVerilog sequencer
test the whole channel on the test pin. Every analog block is built from
sg13_lv devices and the PDK's passives, runs from 1.08 to 1.32 V over -40
to 85 C, takes its bias from the ibias pin and is never trimmed.

The TIA is a non-inverting NMOS pair with a PMOS mirror load, followed by
a degenerated PMOS common-source stage with a MIM capacitor C_D from its
gate to its drain. That stage inverts and closes the loop through an rhigh
feedback resistor RF. C_D is sized by the design script from the
maximum-flatness condition G <= 1 / (delta [2 + delta (1 + phi (1 - phi)))]
with measured loop gain, open-loop pole and intrinsic delay. Section 5
describes what the delay stage does in the built circuit.

The signal path is shown below.

::

            vdda                                        vddd
             |                                           |
  pd ----+---+----[ gigrx_tia_core ]--------+----> [ gigrx_slicer ] --buf--> rx
 (5 pF)  |   |   pair > delay(C_D) > out    |             ^ thr
         |   +------------RF----------------+             |
         |        ^ vref                        [ gigrx_tia_replica ] <- ibias/16
  [ gigrx_injector ] <--buf-- inj        [ gigrx_reference ] -> vref (shared)
         ^ test (buf)       [ gigrx_seq ] <-- clk rst_n test rx   [ gigrx_bias ] <- ibias

2 Pins
======

The pins of the receiver (spice/gigrx.spice) and of the sequencer
(rtl/gigrx_seq.sv) are listed below. Light draws current out of pd, so out
and rx rise with light.

============  =========  =====================================================
Pin           Direction  Function
============  =========  =====================================================
pd            analog in  photodiode cathode; the anode is at vss
ibias         analog in  2 uA bias reference into a diode-connected NMOS
test          in         test mode: enables the injector and starts the sequencer
inj           in         injector data from the sequencer, 1 = test current on pd
range         in         gain range: 0 = high gain, 1 = low gain (RF/7.9)
amb           in         ambient-light servo: 0 = off, 1 = on (section 13.3)
rx            out        slicer data, high for light
ready         out        high once the power-up blanking has ended and rx is valid
vdda          supply     analog supply
vddd          supply     supply of the pin buffers and the sequencer
vss           supply     common ground
clk           in         sequencer clock, 16 MHz (8 clocks a bit)
rst_n         in         sequencer reset, asynchronous, active low
pass          out        high after a run whose 32 bits all matched
done          out        high after the last comparison of a run
err[5:0]      out        mismatches counted in the last run (0 to 32)
============  =========  =====================================================

3 Operating conditions
======================

The receiver is specified over the conditions below. The sign-off corners
pair slow devices with worst-case passives at 1.08 V and fast devices with
best-case passives at 1.32 V, each at -40 and 85 C.

====================================  =======================================
Condition                             Range
====================================  =======================================
vdda, vddd                            1.08 to 1.32 V
temperature                           -40 to 85 C
ibias                                 2 uA into the pin
photodiode                            5 pF, 100 ohm in series
data rate                             2 Mb/s, NRZ
photocurrent peak                     1 uA nominal (range in section 8)
dark time after the supply ramp       35 us before data or test
====================================  =======================================

4 Electrical characteristics
============================

The figures below come from ``signoff run signoff/gigrx.toml`` at commit
65b0c30 on a clean clone, which ended SIGNOFF OPEN with only the rows of
signoff/pending missed (section 13). In that run the amplifier core
gigrx_tia_core was simulated from its extracted layout (capacitance only)
and every other block from its schematic netlist
(build/signoff/gigrx/netlists/ holds gigrx_tia_core.spice, the extraction,
and the schematic netlists of the rest). The range is low (high gain). The
AC figures are the worse of the dark and a 1 uA DC photocurrent. The model
row compares the Verilog-A model with the extracted core, dark and lit.

===================================  ========  ========  ========  ========  ========  ==============
Figure                               tt        ss_cold   ss_hot    ff_cold   ff_hot    Limit
===================================  ========  ========  ========  ========  ========  ==============
transimpedance (kohm)                155.0     228.9     167.6     136.7     99.4      at least 85
bandwidth (MHz)                      5.59      5.39      4.32      7.90      5.85      at least 1.5
peaking (dB)                         0.18      0.77      0.00      0.65      0.00      below 2
loop phase margin (deg)              61.6      56.0      65.0      56.9      68.1      at least 45
replica phase margin (deg)           69.9      64.0      74.1      63.7      74.8      at least 45
input noise, 1 kHz to 2 MHz (nA)     0.98      0.72      1.12      0.85      1.33      at most 1.5
PRBS7 errors in 64 bits              0         0         0         0         0         0
pulse-width error (UI)               0.001     0.007     0.003     0.003     0.005     at most 0.15
rx high in the dark after power-up   0         0         0         0         0         0
ready after a 5 us ramp (us)         18.4      18.3      20.3      16.4      22.7      12 to 38
sequencer PASS, errors, bits         1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32
headroom (mV)                        67        53        73        58        75        at least 50
delta / delta*, high range           0.98      1.29      0.88      1.15      0.77      0.6 to 1.3
model bandwidth error (%)            4.4       3.5       4.1       4.3       4.9       at most 10
===================================  ========  ========  ========  ========  ========  ==============

The off range switch adds its capacitance to pd and the loop, so delta /
delta* of the high range rose from 1.19 to 1.29 at ss_cold, close to its
bound of 1.3, and the peaking there from 0.55 to 0.77 dB. The model
bandwidth error is the worse of the dark and 1 uA.

The rows that the specification sets at typical alone are given below,
from the same run.

=========================================  ==========  ================================
Figure                                     tt          Limit
=========================================  ==========  ================================
bandwidth gain over the loop without C_D   1.422       at least 1.4 (schematic row)
analog supply current, injector off        62.9 uA     at most 100 uA
idle power                                 75.5 uW     60 uW (stretch, missed)
=========================================  ==========  ================================

Under mismatch (10 samples with fixed seeds at each corner named) the
channel decodes without error, and rx stays low in the dark after
power-up in every sample. The worst pulse-width error is 0.008 UI at tt,
0.016 UI at ff_hot and 0.010 UI at ss_hot.

The sequencer's logic is judged on its RTL and its routed block. The
self-checking bench around the channel model has no failure in its 20
cases, the reset test finds no unknown output, and the stock OpenROAD flow
routes it with no violation. With a 5 % derate the worst setup slack is
48.69 ns at the slow corner and 49.45 ns at the fast corner, and the worst
hold slack 0.29 ns and 0.12 ns (gigrx Sequencer Flow).

The stretch figures are met for the bandwidth (5.59 MHz at tt against
2.5 MHz) and missed for the noise (1.33 nA at ff_hot against 1.0 nA, met
at tt, ss_cold and ff_cold) and for the idle power (75.5 uW against
60 uW). The input pair runs at 32 uA to hold the noise row, which sets the
power.

5 Delay stage
=============

The delay stage is driven from the first stage's output resistance R1/2,
so C_D, multiplied by the stage's gain, forms a pole at the stage's input
far below its right-half-plane zero. The stage therefore acts mostly as a
lag with a small all-pass part, and not as the first-order Pade all-pass
of the delayed-feedback design (gigrx Design Review, item R18). Most of the
bandwidth gain comes from placing that pole. The model_fit bench fits the
ratio of the loop gains with and without C_D as an all-pass section
(1 - s tau_a/2) / (1 + s tau_a/2) times a lag 1 / (1 + s tau_s), and the
design script prints the same figures beside delta / delta*.

The fitted figures of the run of section 4 are listed below. The stage's
magnitude change at the loop's crossover would be 0 dB for an all-pass.

=========  =========  ===========  ==========  ============  ===========  ============
Corner     Loop gain  Intrinsic    Lag tau_s   Lag pole      All-pass     Change at
           G          delay (ns)   (ns)        (MHz)         tau_a (ns)   crossover (dB)
=========  =========  ===========  ==========  ============  ===========  ============
tt         26.4       5.90         15.6        10.2          0.94         -0.40
ss_cold    38.6       6.75         22.4        7.11          0.39         -0.74
ss_hot     22.5       6.47         18.2        8.76          1.12         -0.35
ff_cold    32.6       5.26         13.2        12.1          0.69         -0.51
ff_hot     18.3       5.26         10.4        15.3          1.30         -0.21
=========  =========  ===========  ==========  ============  ===========  ============

The bandwidth gain of 1.42 at tt holds the specification's row, but it is
below 1.4 at eight of the twelve corner crossings (1.32 at ff, 1.32 V,
-40 C with worst-case passives, gigrx Crossings of the Corners). Bringing
the stage toward a true all-pass, with a lower stage gain, more
degeneration and a lower drive impedance, is left for later work.

6 Test mode
===========

The sequencer runs from clk at 16 MHz, 8 clocks a bit, and needs that
clock whenever test is used. test and rx pass two-flop synchronisers.
When test rises, the sequencer holds inj low for 70 bits (35 us), which
covers the receiver's settling after power-up, and then sends the 32-bit
pattern AF826CBA (hexadecimal, first bit the most significant). Each bit
of rx is compared with a copy of the sent bit delayed by LATENCY clocks
(5 as built), which puts the sample 309 ns after the injected edge, in the
middle of the window that the channel's latency allows at every corner
(gigrx Sequencer Latency). Every mismatch increments err. done rises after the 32nd comparison, and pass rises with it when
no bit failed. Falling test clears the run, and rst_n clears everything.

The timing of one run is given below, from the rising edge of test.

===========================  ==============================
Event                        Time
===========================  ==============================
run starts (synchronised)    2 to 3 clocks
first pattern bit on inj     70 bits, 35 us later
last comparison, done        32 bits and LATENCY later
whole run                    about 51 us (818 clocks)
===========================  ==============================

On the transistor channel the run passes at every corner with 0 errors
and 32 bits compared (section 4). The channel latency from the inj edge to
the rx edge is 67.5 to 96.8 ns over the five corners (gigrx Sequencer
Latency) and 71.9 to 94.0 ns over the corner crossings.

7 Start-up
==========

The reference filter and the threshold low-pass settle in about 35 us
after the supply ramp at ss_cold, and the slicer is blanked until they
have. The blanking is released by the bias (gigrx_powerup). A 25 nA
current mirrored from ibias charges a 0.6 pF MIM, so nothing charges
without ibias, and a supply sense clears the capacitor while vdda is below
0.80 V (ff_cold) to 1.00 V (ss_hot). An early trip of the capacitor lets
thr go from vdda (lift), and a late trip releases the slicer's output and
raises ready. The table below gives when ready rises and when thr is within
1 mV of its level, from the prbs and power-up benches on the schematics
(core extracted) in the sign-off runs of the power-up cell.

=========  ==============  ==============  ==============  ===============
Corner     ready, 5 us     thr within      ready, 1 ms     ready, ibias
           ramp (us)       1 mV (us)       ramp (us)       at 105 us (us)
=========  ==============  ==============  ==============  ===============
tt         18.4            30.2            683             120.3
ss_cold    18.3            38.1            814             120.2
ss_hot     20.3            34.1            919             122.4
ff_cold    16.4            24.8            500             117.9
ff_hot     22.7            19.4            557             128.3
=========  ==============  ==============  ==============  ===============

rx stays low in the dark over a 5 us and a 1 ms ramp, with ibias 100 us
late and over a supply step from 1.08 to 1.32 V in 100 ns, at every
corner, and the step moves thr by at most 0.94 mV. The sequencer starts
its hold when ready rises, so its self-test passes with ibias 100 us late.
A dip of vdda to 0.8 V in 200 ns for 2 us restarts the blanking at tt, but
at ss_hot rx rose for 190 ns before the supply sense reacted, and no row
holds the dip yet.

8 Range of photocurrent
=======================

The threshold is fixed at half of the 1 uA design peak, so the decoded
range is bounded below by the threshold and above by overload of the delay
stage, whose device leaves saturation as out nears the supply. The range
was swept with the range bench (64 bits of PRBS7, a peak scaled from the
prbs bench's pattern) by ``make characterise``, with the core extracted
and the other blocks from their schematics, at commit 1cf84ae (0.5 uA at
ss_cold and ff_cold was added at commit b5e5602 with the same circuit). A peak
counts as decoded when all 64 bits are right and the pulse-width error is
at most 0.15 UI. The table gives the least and the greatest peak of the
unbroken decoded span around 1 uA, and the first peak beyond each end that
failed.

=========  ============  ===============  ==============  ================
Corner     Least peak    Failed below     Greatest peak   Failed above
           (uA)          (uA)             (uA)            (uA)
=========  ============  ===============  ==============  ================
tt         0.60          0.55             3.5             4.0
ss_cold    0.55          0.50             2.0             2.5
ss_hot     0.65          0.60             2.5             3.0
ff_cold    0.55          0.50             4.0             not swept
ff_hot     0.65          0.60             4.0             not swept
=========  ============  ===============  ==============  ================

Peaks from 0.65 to 2.0 uA decode at every corner. At ss_cold a 2.5 uA peak
gives a pulse-width error of 0.48 UI and 3 uA gives bit errors, because
out clips, the loop opens and pd discharges over a long run of ones.

A DC ambient photocurrent is not rejected, and it moves out against the
fixed threshold. With ambient light present from power-up and 1 uA peaks,
the pulse-width error stays within 0.15 UI up to the ambient below (same
bench and commit, swept in steps of 0.1 uA). At 0.5 uA the channel fails
at every corner but ss_cold.

=========  ==========================
Corner     Largest ambient (uA)
=========  ==========================
tt         0.4
ss_cold    0.4
ss_hot     0.3
ff_cold    0.4
ff_hot     0.3
=========  ==========================

9 Supply rejection
==================

The supply_ac bench applies a small signal on vdda and reads the gain to
the decision, v(out) - v(thr), in the dark, with the same views and commit
as section 8. The dark decision margin is thr - out at DC.

=========  ==========  =========  =========  =========  ==========  ========
Corner     Dark        Gain at    Gain at    Gain at    Gain at     Largest
           margin      100 kHz    1 MHz      3 MHz      10 MHz      gain
           (mV)
=========  ==========  =========  =========  =========  ==========  ========
tt         77.3        0.0014     0.036      0.26       1.02        1.08
ss_cold    111.4       0.0039     0.058      0.41       1.09        1.11
ss_hot     85.0        0.0025     0.053      0.35       1.02        1.08
ff_cold    66.8        0.0008     0.021      0.16       1.03        1.11
ff_hot     50.4        0.0022     0.017      0.15       0.86        1.03
=========  ==========  =========  =========  =========  ==========  ========

Ripple on vdda above about 3 MHz reaches the decision almost unattenuated,
so at ff_hot 50 mV of ripple near 10 MHz can flip the slicer in the dark.
The supply of the IP must be filtered to well under the dark margin above
1 MHz.

10 Long records
===============

Long records through the Verilog-A model of the core, with the threshold
path at transistor level and the input noise added as a seeded random
current (an estimate, because ngspice's devices are silent in transient),
decode 2032 bits of PRBS7 and 2044 bits of PRBS9 without error at every
corner (``make long`` on a clean clone of commit c187281). The worst
pulse-width error is 0.0105 UI (ss_cold) and the eye height over the
in-band noise is 740 to 1372. The set-up and all figures
are in gigrx Long Records. The model is linear, so these records do not
cover overload.

11 Area
=======

The drawn amplifier core gigrx_tia_core measures 85.5 um by 152.9 um
(13,076 um2, the figure gigrx_tia_core.area_um2 of the run of section 4).
The sequencer's cells take 3,885 um2 in a 140 um by 140 um routed block.
The other analog blocks are not drawn, so their area is not given.

12 Typical curves
=================

The curves below are drawn by ``make plots`` (gigrx/plots.py) from
tia_ac, tia_noise and prbs runs at the five corners at commit b5e5602,
with the core extracted and the other blocks from their schematics.

.. figure:: gigrx_transimpedance.png

   Transimpedance over frequency in the dark at the five corners.

.. figure:: gigrx_noise_density.png

   Input-referred noise density at the decision point, v(out) - v(thr).

.. figure:: gigrx_prbs_waveform.png

   PRBS7 at tt: out and thr (top) and rx (bottom).

.. figure:: gigrx_tia_core_layout.png

   Layout of gigrx_tia_core.

13 Modes
========

13.1 Second gain range
----------------------

With range high, gigrx_range switches RF2 (rhigh 1u by 15.7u) across RF
through a transmission gate on the pd side, so the transimpedance falls by
7.83 to 7.96 and the threshold in photocurrent rises by the same factor,
since the replica is unchanged and both resistors are rhigh of one width.
CF (a 14 um MIM, 0.31 pF) sits across RF2 and so is switched with it. The
design script solves the flat point at the low range's own loop gain and
pole and prints delta_ratio for each range. range, test and inj reach vdda
devices through level shifters (gigrx_level), which hold their outputs low
while vddd is absent. In the low range the injector sinks 8 uA.

The table below gives the low range's figures at the five corners from the
sign-off run of section 4 (new cells from their schematics, core
extracted, AC dark and at 8 uA DC).

=============================  ========  ========  ========  ========  ========
Figure                         tt        ss_cold   ss_hot    ff_cold   ff_hot
=============================  ========  ========  ========  ========  ========
transimpedance (kohm)          17.5      27.5      18.8      15.7      10.6
bandwidth, dark (MHz)          13.9      12.0      11.1      18.6      16.4
peaking, lit (dB)              0.75      0.23      0.36      1.51      1.08
phase margin (deg)             54.2      55.6      58.1      48.7      55.4
noise (nA, 1 kHz to 2 MHz)     3.58      2.18      3.67      3.51      6.24
switch Ron / RF2 (%)           0.44      2.75      1.59      0.24      0.35
delta_ratio, low range         0.858     0.740     0.787     1.008     0.956
=============================  ========  ========  ========  ========  ========

64 bits of PRBS7 at 6 uA peaks decode without error with a pulse-width
error of at most 0.061 UI, the range changes in either direction within
20 us, and the sequencer passes its self-test in the low range at every
corner. The range and test pins drive the switch and the injector at full
level with vddd at the other end of its range from vdda. Peaks of 50 uA
decode without error, but their pulse-width error reaches 0.48 UI at
ss_cold, because the TIA overloads without the clamp (section 14).

13.2 Clamp and ambient-light servo
----------------------------------

gigrx_ambient (a clamp from vdda into pd that senses pd against inr, and a
servo that follows the dark level through bottom holds, with a forced
acquisition timer of 8.1 to 10.5 us) is drawn as a schematic and has its
own benches, but it is not wired into the receiver. With it in place the
servo removed the DC photocurrent that the AC, loop, headroom and
threshold-ramp benches apply as the data's peak, so those rows of the
specification failed (transimpedance 7.6 kohm at 1 uA at tt, headroom
-73 mV at ss_cold). The receiver therefore tolerates about 0.3 uA of
ambient light and peaks up to 2 to 3.5 uA in the high range, as in
section 8.

13.3 Photodiode capacitance
---------------------------

The loop is sized for 5 pF. A 2.5 pF photodiode gives 3.2 to 4.2 dB of
peaking at ff_cold and ss_cold and a 4 pF one 1.37 dB, in the runs of the
review of the complete receiver (gigrx Design Review Findings, section 6),
which no bench of the project repeats. The photodiode must therefore be at
least 4 pF.

14 Not met and not covered
==========================

The items below are unmet or outside what was run.

* The noise stretch (1.0 nA) is missed at ss_hot and ff_hot, and the power
  stretch (60 uW) at tt.
* delta / delta* lies above the design target of 1.0 at ss_cold (1.19)
  and ff_cold (1.07), within the plan's bound of 1.3.
* The delay stage is mostly a lag (section 5), and the bandwidth gain falls
  below 1.4 away from typical.
* The clamp and the ambient-light servo are not wired into the receiver
  (section 13.2), so overload beyond 2 uA in the high range and 50 uA in
  the low range and ambient light above about 0.3 uA are not handled.
* Only the amplifier core is drawn and extracted. The bias, reference,
  replica, slicer and injector are simulated from their schematics with
  estimated wire loads.
* The routed sequencer was not simulated at gate level and has no LVS.
