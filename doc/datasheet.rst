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
rx            out        slicer data, high for light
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
b5e5602, which ended SIGNOFF PASS. In that run the amplifier core
gigrx_tia_core was simulated from its extracted layout (capacitance only)
and every other block from its schematic netlist
(build/signoff/gigrx/netlists/ holds gigrx_tia_core.spice, the extraction,
and the schematic netlists of the rest). The AC figures are the worse of
the dark and a 1 uA DC photocurrent. The model row compares the
Verilog-A model with the extracted core.

===================================  ========  ========  ========  ========  ========  ==============
Figure                               tt        ss_cold   ss_hot    ff_cold   ff_hot    Limit
===================================  ========  ========  ========  ========  ========  ==============
transimpedance (kohm)                155.0     228.9     167.6     136.7     99.4      at least 85
bandwidth (MHz)                      5.65      5.53      4.34      8.07      5.83      at least 1.5
peaking (dB)                         0.06      0.55      0.00      0.45      0.00      below 2
loop phase margin (deg)              63.0      57.6      66.3      58.4      69.3      at least 45
replica phase margin (deg)           69.9      64.0      74.1      63.7      74.8      at least 45
input noise, 1 kHz to 2 MHz (nA)     0.98      0.72      1.12      0.84      1.33      at most 1.5
PRBS7 errors in 64 bits              0         0         0         0         0         0
pulse-width error (UI)               0.001     0.006     0.003     0.003     0.005     at most 0.15
rx high in the dark after power-up   0         0         0         0         0         0
sequencer PASS, errors, bits         1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32
headroom (mV)                        67        53        73        58        75        at least 50
delta / delta*                       0.91      1.19      0.82      1.07      0.72      0.6 to 1.3
model bandwidth error (%)            4.5       3.5       4.3       4.3       5.1       at most 10
===================================  ========  ========  ========  ========  ========  ==============

The rows that the specification sets at typical alone are given below,
from the same run.

=========================================  ==========  ================================
Figure                                     tt          Limit
=========================================  ==========  ================================
bandwidth gain over the loop without C_D   1.422       at least 1.4 (schematic row)
analog supply current, injector off        62.6 uA     at most 100 uA
idle power                                 75.2 uW     60 uW (stretch, missed)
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

The stretch figures are met for the bandwidth (5.65 MHz at tt against
2.5 MHz) and missed for the noise (1.33 nA at ff_hot against 1.0 nA, met
at tt, ss_cold and ff_cold) and for the idle power (75.2 uW against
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
after the supply ramp at ss_cold, so the receiver needs that much dark
before data, and the sequencer's hold provides it in test mode. While the
supply ramps, the slicer blanks itself. A node lags vdda through a 1 Mohm
rhigh and a 5.4 pF MIM, so two PMOS devices conduct during the ramp. One
lifts thr to vdda, from where it settles onto its level from above, and the
other holds the slicer's output low until its input pair is biased. Both
are off in operation. With the supplies and ibias ramped over 5 us and no
light, rx stays low from power-up until the first light at every corner
and in every mismatch sample of the run of section 4, and at the twelve
corner crossings.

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

13 Not met and not covered
==========================

The items below are unmet or outside what was run.

* The noise stretch (1.0 nA) is missed at ss_hot and ff_hot, and the power
  stretch (60 uW) at tt.
* delta / delta* lies above the design target of 1.0 at ss_cold (1.19)
  and ff_cold (1.07), within the plan's bound of 1.3.
* The delay stage is mostly a lag (section 5), and the bandwidth gain falls
  below 1.4 away from typical.
* There is no clamp against overload, no second gain range and no rejection
  of ambient light (section 8).
* Only the amplifier core is drawn and extracted. The bias, reference,
  replica, slicer and injector are simulated from their schematics with
  estimated wire loads.
* The routed sequencer was not simulated at gate level and has no LVS.
