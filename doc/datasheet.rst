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

The signal path with the cells of the modes (section 13) is shown below.

::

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
photocurrent edges                    20 ns, 0 to 100 %, as in the benches
dark time after the supply ramp       35 us before data or test
====================================  =======================================

4 Electrical characteristics
============================

The figures below come from ``signoff run signoff/gigrx.toml`` run by
``.ci/run`` at commit 282006c on a clean clone (the clean-clone run named
throughout this datasheet). In that run the amplifier core gigrx_tia_core
was simulated from its extracted layout (capacitance only) and every other
block, the clamp and the disabled servo included, from its schematic
netlist. The range and amb are low (high gain, servo off). The AC figures
are the worse of the dark and a 1 uA DC photocurrent. The model row
compares the Verilog-A model with the extracted core, dark and lit.

===================================  ========  ========  ========  ========  ========  ==============
Figure                               tt        ss_cold   ss_hot    ff_cold   ff_hot    Limit
===================================  ========  ========  ========  ========  ========  ==============
transimpedance (kohm)                155.0     228.9     167.6     136.7     99.1      at least 85
bandwidth (MHz)                      5.56      5.46      4.26      7.96      5.70      at least 1.5
peaking (dB)                         0.03      0.48      0.00      0.38      0.00      below 2
loop phase margin (deg)              63.6      58.2      67.0      59.0      70.0      at least 45
replica phase margin (deg)           70.4      64.6      74.5      64.4      75.4      at least 45
input noise, 1 kHz to 2 MHz (nA)     0.98      0.73      1.13      0.85      1.35      at most 1.5
PRBS7 errors in 64 bits              0         0         0         0         0         0
pulse-width error (UI)               0.001     0.005     0.005     0.002     0.009     at most 0.15
rx high in the dark after power-up   0         0         0         0         0         0
ready after a 5 us ramp (us)         28.1      35.5      35.3      21.8      25.7      12 to 38
sequencer PASS, errors, bits         1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32  1, 0, 32
headroom (mV)                        67        52        73        58        75        at least 50
delta / delta*, high range           0.91      1.20      0.82      1.08      0.72      0.6 to 1.3
model bandwidth error (%)            4.6       3.8       4.2       4.7       4.9       at most 10
===================================  ========  ========  ========  ========  ========  ==============

The largest peaking is 0.48 dB, lit at ss_cold, and delta / delta* of the
high range is 1.20 at ss_cold, within its bound of 1.3. The model
bandwidth error is the worse of the dark and 1 uA.

The rows that the specification sets at typical alone are given below,
from the same run.

=========================================  ==========  ================================
Figure                                     tt          Limit
=========================================  ==========  ================================
bandwidth gain over the loop without C_D   1.329       at least 1.4 (schematic row), not met
analog supply current, injector off        66.6 uA     at most 100 uA
idle power                                 80.0 uW     60 uW (stretch, missed)
=========================================  ==========  ================================

Under mismatch (10 samples with fixed seeds at each corner named) the
channel decodes without error, and rx stays low in the dark after
power-up in every sample. The worst pulse-width error is 0.006 UI at tt,
0.017 UI at ff_hot and 0.010 UI at ss_hot.

The sequencer's logic is judged on its RTL and its routed block. The
self-checking bench around the channel model has no failure in its cases,
the reset test finds no unknown output, and the stock OpenROAD flow routes
it with no violation (gigrx Sequencer Flow gives its slack).

The stretch figures are met for the bandwidth (5.56 MHz at tt against
2.5 MHz) and missed for the noise (1.35 nA at ff_hot against 1.0 nA, met
at tt, ss_cold and ff_cold) and for the idle power (80.0 uW against
60 uW). The input pair runs at 32 uA to hold the noise row, which sets the
power, and the power-up senses and the clamp add about 3.6 uA.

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
tt         26.4       5.91         14.3        11.1          0.80         -0.34
ss_cold    38.6       6.76         20.5        7.77          0.21         -0.64
ss_hot     22.5       6.47         16.6        9.60          0.95         -0.29
ff_cold    32.6       5.27         12.0        13.3          0.59         -0.43
ff_hot     18.3       5.26         9.41        16.9          1.20         -0.17
=========  =========  ===========  ==========  ============  ===========  ============

Because the stage is a lag, the bandwidth gain in the receiver is 1.33 at
tt (the worse of the dark and 1 uA), under the specification's 1.4, and
the row stands open in signoff/pending. A lag that keeps the response
maximally flat gains at most about 1.39 over the loop without it. Meeting
the row needs the stage toward the all-pass condition, with a stage gain
near 2 and a lower drive impedance, which lowers G, so the clamp's
threshold and the replica must change with it (gigrx Design Failures,
section 6.3).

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

The slicer is blanked until the threshold has settled after power-up, and
the blanking is released by the bias (gigrx_powerup). Two senses must agree
before anything starts. The supply sense compares a PMOS pull-up that grows
with vdda with a 1 uA sink mirrored from nbias, and reads a good supply
above 0.83 V (ff_cold) to 1.00 V (ss_hot). The bias sense compares another
1 uA sink from nbias with a weak pull-up, so a lost bias reads as bad.
While either is bad, the timer capacitor (1.7 pF MIM) is cleared, thr is
held at vdda (lift) and the slicer's output is held low (release). Once
both are good, thr settles from vdda through the replica's filter and a
25 nA current from pgate charges the timer. The timer ends where a long
NMOS carries a 100 nA load mirrored from pgate, a trip that is highest at
the slow corners, where thr settles slowest, and its end raises ready. With
amb high the end of the blanking also waits for the servo's acquired
(section 13.3).

The table below gives when ready rises after a 5 us ramp (prbs bench) and
with ibias ramped at 105 us (powerup_late bench) in the clean-clone run,
and when it rises again after a 10 us loss of ibias at 50 us, counted from
the loss (powerup_dropout bench at commit d144b71, before the clamp and
the servo were added). thr within 1 mV of its level comes from the hand
run of gigrx Power-up Timing, section 2, at the same commit.

=========  ==============  ==============  ==================  ================
Corner     ready, 5 us     thr within      ready after a bias  ready, ibias
           ramp (us)       1 mV (us)       loss (us)           at 105 us (us)
=========  ==============  ==============  ==================  ================
tt         28.1            23.8            34.8                132.8
ss_cold    35.5            30.7            41.6                139.3
ss_hot     35.3            27.0            41.3                138.8
ff_cold    21.8            19.7            29.0                128.3
ff_hot     25.7            17.7            32.9                131.4
=========  ==============  ==============  ==================  ================

rx stays low in the dark over a 5 us and a 1 ms ramp, with ibias 100 us
late, over supply steps from 1.08 to 1.32 V and back in 100 ns, through a
10 us loss of ibias and through a dip of vdda to 0.8 V in 200 ns for
2 us, at every corner. ready falls within 30 to 234 ns of the loss of
ibias and within 125 to 259 ns of the start of the dip, and 64 bits of
0.65 uA PRBS7 that start one bit after ready decode without error within
0.132 UI (rows bias_dropout_ready, supply_dip_ready and
data_from_ready_duty at commit d144b71; section 13 gives them from the
clean-clone run). The sequencer starts its hold when ready rises, so its
self-test passes with ibias 100 us late.

With a fall and a return of 100 ns in place of 200 ns, rx does rise
briefly in the dark. At ff_hot it is high from 135 to 169 ns after the
start of the dip and ready falls only at 158 ns, so 23 ns of the pulse
are presented as valid data; at ss_hot it is high from 145 to 181 ns,
after ready has fallen at 91 ns. These come from runs of the powerup_dip
deck with its edges shortened to 100 ns and its time step to 2 ns, at
commit d41b421 (core extracted, other blocks from their schematics),
which is no committed bench; the other corners were not run.

The supply sense's trip moves with ibias, because its sink is mirrored
from nbias, so on a 1 ms ramp of supplies and bias together ready rises at
vdda 0.73 V (ff_cold) to 1.01 V (ss_hot), below the operating range, while
rx stays low and the data after ready decode (gigrx Power-up Timing,
section 4). At the crossing of ff transistors with wcs passives at -40 C,
which no row runs, ready rose at 26.2 us while thr was within 1 mV only
from 31.5 us, although 0.65 uA data from ready still decoded there.

8 Range of photocurrent
=======================

The threshold is fixed at half of the 1 uA design peak, so the decoded
span is bounded below by the threshold. Above, the clamp (section 13.2)
keeps the loop closed, and the high range decodes 0.65 to 20 uA peaks at
every corner and the low range 6 to 50 uA. Both spans come from
``make characterise`` and are given in section 13.4.

A DC ambient photocurrent with amb low is not rejected, and it moves out
against the fixed threshold. With ambient light present from power-up and
1 uA peaks, the pulse-width error stayed within 0.15 UI up to 0.3 uA
(ss_hot, ff_hot) and 0.4 uA (tt, ss_cold, ff_cold) in the characterisation
at commit 1cf84ae, before the clamp and the servo were added, and this
sweep was not repeated. With amb high the servo removes the ambient light
(section 13.3).

9 Supply rejection
==================

The supply_ac bench applies a small signal on vdda and reads the gain to
the decision, v(out) - v(thr), in the dark, and ``make characterise``
runs it at the five corners. This section gave a table of its figures
from the run of section 8 at commit 1cf84ae. That table is withdrawn: it
predates the clamp and the servo and understates the gain of the
receiver as built, so a supply filter sized from it would filter too
little. The receiver as built was run at tt alone (``signoff sim`` of
the bench at commit d41b421, core extracted, other blocks from their
schematics): the gain is 0.0029 at 100 kHz, 0.052 at 1 MHz, 0.28 at
3 MHz, 1.01 at 10 MHz and 1.07 at most, 2.1, 1.4 and 1.1 times the
withdrawn figures at the first three, and the dark decision margin
(thr - out) is 77.4 mV. The other corners have no figure from the
receiver as built. Ripple on vdda near 10 MHz reaches the decision
unattenuated, so the supply of the IP must be filtered to well under the
dark decision margin above 1 MHz.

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

Three parts beyond the specification's receiver give it a second gain
range, overload handling and ambient-light rejection, and the power-up of
section 7 serves all of them. Every row of the specification is judged in
the default state (range and amb low, dark) with the clamp in place, since
the clamp is in the receiver in every state. The figures of this section
come from the clean-clone run of section 4 unless a table names another
run.

13.1 Second gain range
----------------------

With range high, gigrx_range switches RF2 (rhigh 1u by 15.7u) across RF
through a transmission gate on the pd side. RF falls by 7.83 to 7.96,
since both resistors are rhigh of one width, while the transimpedance
falls by 8.3 to 9.3 (228.9 to 27.5 kohm at ss_cold, 99.1 to 10.6 kohm at
ff_hot, tables of sections 4 and 13.1). The replica is unchanged, so the
threshold in photocurrent rises with the transimpedance ratio.
CF (a 14 um MIM, 0.31 pF) sits across RF2 and so is switched with it. The
design script solves the flat point at the low range's own loop gain and
pole and prints delta_ratio for each range. range, test, inj and amb reach
vdda devices through level shifters (gigrx_level), whose outputs fall to
their inactive state whenever vddd is absent. In the low range the
injector sinks 8 uA and the clamp's onset moves out (section 13.2).

The table below gives the low range's figures at the five corners (AC dark
and at 8 uA DC).

=============================  ========  ========  ========  ========  ========
Figure                         tt        ss_cold   ss_hot    ff_cold   ff_hot
=============================  ========  ========  ========  ========  ========
transimpedance (kohm)          17.5      27.5      18.8      15.7      10.6
bandwidth, dark (MHz)          13.9      12.0      11.0      18.8      16.4
peaking, lit (dB)              0.55      0.09      0.20      1.26      0.86
phase margin (deg)             55.5      57.0      59.5      50.1      56.7
noise (nA, 1 kHz to 2 MHz)     3.59      2.18      3.67      3.51      6.25
switch Ron / RF2 (%)           0.44      2.77      1.73      0.24      0.35
delta_ratio, low range         0.802     0.670     0.730     0.948     0.908
6 uA peaks, duty (UI)          0.034     0.024     0.044     0.024     0.050
50 uA peaks, duty (UI)         0.058     0.109     0.066     0.049     0.044
=============================  ========  ========  ========  ========  ========

The switch column gives the worse of 4 and 8 uA DC. Both 6 uA and 50 uA
peaks decode without error at every corner.

The range changes in either direction within 20 us during data, and the
sequencer passes its self-test in the low range in the combined run of
section 13.5.

13.2 Overload clamp
-------------------

gigrx_clamp sources current from vdda into pd once the photocurrent drives
the TIA past its linear range, so that pd does not discharge over a run of
ones. An NMOS pair with 0.5 uA tails compares pd with inr, the replica's
input, and a ratio mirror of 1.4 (2.0 in the low range) turns the clamp
device MC (4.5u/0.5u, a 36 times mirror of its gate diode) on once pd sits
about 18 mV below inr, past the 1 uA operating point. Its loop closes
through pd's 5 pF and crosses at 3.2 to 4.6 MHz at 10 uA in the high
range, above the 2 MHz first planned, because a slower clamp let pd sag
during every run of ones. The clamp draws 0.94 to 1.03 uA and leaks
7 nA into pd in the dark at ff_hot. Its design and thresholds are in gigrx Overload Clamp.

The table gives the clamp loop's phase margin, at 10 uA DC in the high
range and 50 uA DC in the low range, and the span rows at the high range's
ends (64 bits of PRBS7, 0 errors in every case).

=================================  ========  ========  ========  ========  ========
Figure                             tt        ss_cold   ss_hot    ff_cold   ff_hot
=================================  ========  ========  ========  ========  ========
clamp loop, 10 uA (deg)            50.7      48.5      47.8      57.2      83.5
clamp loop, 50 uA, low (deg)       74.2      180       81.9      87.6      180
0.65 uA peaks, duty (UI)           0.094     0.078     0.125     0.064     0.129
10 uA peaks, duty (UI)             0.088     0.085     0.095     0.084     0.082
=================================  ========  ========  ========  ========  ========

A margin of 180 deg marks a loop whose gain stays below 1 at every
frequency (at ss_cold the clamp is at its largest current, at ff_hot
50 uA keeps the core linear).

These margins hold at 10 and 50 uA only. Just past the clamp's onset in
the high range the margin is below 45 deg: from 2.25 uA DC, the least
current swept, to 7 uA at ss_cold, with 18.8 deg at its lowest and under
30 deg up to 4 uA, and from 3 to 7 uA at ss_hot, with 35.4 deg at its
lowest; tt and the fast corners were not swept. pd therefore rings
after a step of the photocurrent in that region (gigrx Overload Clamp,
section 4). No row of the specification binds the clamp's own
loop, and 4 uA peaks, the swept point in that region, decoded at every
corner in the sweep of section 13.4.

13.3 Ambient-light servo
------------------------

gigrx_ambient sources into pd the DC photocurrent that is not data. It
follows the dark level and not the mean of the data: a bottom hold of a
tap Delta below out (16 mV at tt, 10 mV at ff_hot) is compared with a
matching hold on inr, and the result is integrated on a 10 pF hold that
drives the source. It raises the source slowly during zeros, holds during
ones, acquires fast while the power-up blanking holds rx low, and lowers
the source fast when out falls 60 to 90 mV under its target. A timer
forces acquisition when slc stays high for longer than the data's longest
run. With amb low (the default) its tap string is switched off out and held
at vss, the cell passes no bias, its source is cut and acquired is held high, so the power-up behaves as without it. With amb
high the blanking also waits for acquired. Its design is in Ambient-Light
Servo.

The table gives the servo's rows with amb high. The ambient rows hold
20 uA of DC light from power-up (1 uA peaks in the high range decoded from
86 us, 8 uA peaks in the low range from 149.5 us) and a 10 uA rise or fall
in 1 us at 49.5 us during 1 uA data (bits from 149.5 us). Every case that
gave a figure decoded without error except the 10 uA rise at ff_cold.

==================================  ========  ========  ========  ========  ========
Figure                              tt        ss_cold   ss_hot    ff_cold   ff_hot
==================================  ========  ========  ========  ========  ========
20 uA, high range: duty (UI)        0.095     no figure no figure no figure 0.111
20 uA, high range: ready (us)       28.1      no figure no figure no figure 28.4
20 uA, low range: duty (UI)         0.010     0.075     0.053     0.008     0.022
20 uA, low range: ready (us)        28.1      35.5      35.3      21.8      92.8
10 uA rise: errors                  0         0         0         26        0
10 uA rise: duty (UI)               0.033     0.057     0.045     no figure 0.046
10 uA fall: duty (UI)               0.044     0.005     0.006     0.002     0.015
1 uA PRBS7, dark: duty (UI)         0.002     0.005     0.005     0.002     0.011
0.65 uA PRBS7, dark: duty (UI)      0.094     0.079     0.126     0.065     0.129
forced-acquisition timer (us)       9.67      10.27     10.52     8.07      9.61
servo supply (uA)                   0.36      0.28      0.34      0.35      0.49
noise, dark (nA)                    0.99      no figure 1.13      0.85      1.36
==================================  ========  ========  ========  ========  ========

At ss_cold, ss_hot and ff_cold rx was high when the decoded pattern of the
high range's ambient row started, so the decoder gave no figure; after the
10 uA rise at ff_cold the servo takes up the step only about 15 us before
the decoded bits and 26 of them are wrong (gigrx Design Failures, section
6.4); and at ss_cold the noise bench's operating point fails
(signoff/pending). The ambient tolerance between 0.1 and 20 uA was not
swept.

13.4 Span of each range
-----------------------

The span of each range was swept with the range bench (64 bits of PRBS7 from
power-up in the dark, amb low, a peak scaled from the prbs bench's pattern)
by ``make characterise`` at commit 14e17fe, with the core extracted and the
other blocks from their schematics. A peak counts as decoded when all 64
bits are right and the pulse-width error is at most 0.15 UI. The table
gives the least and the greatest peak of the unbroken decoded span around
1 uA (high range) and 8 uA (low range), and the first peak beyond each end
that failed. The high range was swept at 0.5, 0.55, 0.6, 0.65, 1, 4, 10, 20
and 30 uA and the low range at 3, 4, 5, 6, 8, 30, 50 and 100 uA.

=========  ===================  ===================  ===================  ===================
Corner     High range, least    High range,          Low range, least     Low range,
           (failed below)       greatest (failed     (failed below)       greatest (failed
                                above)                                    above)
=========  ===================  ===================  ===================  ===================
tt         0.60 (0.55)          30 (not swept)       5 (4)                50 (100)
ss_cold    0.55 (0.50)          30 (not swept)       5 (4)                50 (100)
ss_hot     0.65 (0.60)          30 (not swept)       5 (4)                50 (100)
ff_cold    0.55 (0.50)          20 (30)              5 (4)                50 (100)
ff_hot     0.65 (0.60)          30 (not swept)       6 (5)                100 (not swept)
=========  ===================  ===================  ===================  ===================

Every figure is in uA. The high range decodes 0.65 to 20 uA and the low
range 6 to 50 uA at every corner, so the two overlap from 6 to 20 uA and
the receiver covers 0.65 to 50 uA without a hole, a span of 38 dB. Between
the swept points the span was not searched, so a narrow hole between 1 and
4 uA or between 8 and 30 uA would not show. At the upper ends the
pulse-width error grows (0.208 UI at 30 uA at ff_cold in the high range,
0.166 to 0.254 UI at 100 uA in the low range), because the clamp reaches
its largest current and pd discharges over a run of ones.

The benches drive the photocurrent with 20 ns edges (section 3), and the
low end of the high range depends on them: slower edges shorten the
ones further. At ff_hot, 0.65 uA peaks give 0.129 UI with 20 ns edges
(clean-clone run), 0.134 UI with 40 ns and 0.142 UI with 60 ns, and
0.147 UI with 60 ns when the core is simulated from its schematic (span
bench with its pattern's edges changed, at commit d41b421, which is no
committed bench). With edges slower than 60 ns the least decoded peak at
ff_hot may lie above 0.65 uA; they were not run.

13.5 Power-up and sequencer with the modes
------------------------------------------

The power-up of section 7 serves the modes. With amb high the blanking
also waits for the servo's acquired, so under 20 uA of ambient light from
power-up ready rises at up to 92.8 us in the low range at ff_hot
(ambient_low_range_ready). The sequencer starts its hold on ready, and one
run of the seq_channel bench holds range and amb high, ibias 100 us late
and vddd at the far end of its range from vdda (1.32 V at the slow corners,
1.08 V at the others). It ends with PASS, no error and 32 bits at every corner
(sequencer_modes_pass, _errors and _bits).

13.6 Photodiode capacitance
---------------------------

The loop is sized for 5 pF. The tia_ac bench was swept over the
photodiode's capacitance by ``make characterise`` at commit 14e17fe (core
extracted), at tt, ss_hot, ff_cold and ff_hot. Its runs at ss_cold stopped
at the operating point, before the simulations were given a 1 Tohm shunt
on every node, and were not repeated. The table gives the largest lit
peaking of those four corners in each range and the least dark bandwidth
of the high range.

============  ==================  ==================  ====================
Photodiode    Peaking, high       Peaking, low        Bandwidth, high
(pF)          range (dB)          range (dB)          range (MHz)
============  ==================  ==================  ====================
2.5           4.45 (ff_cold)      4.44 (ff_hot)       7.44 (ss_hot)
3             3.32 (ff_cold)      3.65 (ff_cold)      6.61 (ss_hot)
4             1.78 (ff_cold)      2.45 (ff_cold)      5.28 (ss_hot)
5             0.83 (ff_cold)      1.55 (ff_cold)      4.26 (ss_hot)
6             0.28 (ff_cold)      0.88 (ff_cold)      3.49 (ss_hot)
8             below 0.01          0.08 (ff_cold)      2.46 (ss_hot)
10            below 0.01          below 0.01          1.86 (ss_hot)
============  ==================  ==================  ====================

The photodiode must therefore be 5 to 10 pF for both ranges to hold their
2 dB and 1.5 MHz rows at these corners. In the high range alone 4 pF gives
1.78 dB. ss_cold, where the 5 pF peaking is 0.48 dB in section 4, is not
covered by the sweep.

13.7 Cost of the modes
----------------------

With range and amb low the clamp draws 0.94 to 1.03 uA and the disabled
servo a few nanoamperes, and the idle bench reads 66.6 uA of analog supply
at tt, against 62.9 uA before the modes' cells (65.5 uA with the power-up
repairs alone). The clamp leaks 7 nA into pd in the dark at ff_hot and the
disabled servo's source 3.4 nA (gigrx Level Plan, section 5), and the
input noise at ff_hot is 1.35 nA against 1.33 nA before them. With amb
high the servo adds 0.28 to 0.49 uA (servo_supply), so the clamp and servo
together stay within 3 uA.

14 Not met and not covered
==========================

The items below are unmet or outside what was run, and each unmet row
stands in signoff/pending.

* After a 10 uA rise of the ambient light at ff_cold with amb high, 26 of
  the 64 decoded bits are wrong (ambient_step_rise), because the servo
  takes up the step only about 15 us before they start. Under 20 uA from
  power-up the high range gives no figure at ss_cold, ss_hot and ff_cold.
* The noise with amb high (servo_noise) is met at four corners, but at
  ss_cold the noise bench's operating point fails.
* With vddd removed after the pins were held high, vdda draws 1.38 uA
  above idle at ff_cold (vddd_absent_current), and at ff_hot the transient
  of that bench stops at 50.65 us with a time step too small, so the three
  vddd rows have no figure there.
* With amb low several nodes of the disabled servo are set by leakage
  alone, so every simulation runs with a 1 Tohm shunt on each node,
  without which the operating point at ss_cold failed. Those nodes should
  be tied to a rail while the servo is disabled.
* The supply sense's trip follows ibias, so on a 1 ms ramp of supplies and
  bias together ready can rise at vdda 0.73 V (section 7).
* The corner crossings of the modes, the long records with ambient light,
  the amb-low ambient sweep with the clamp in place, the photodiode sweep at
  ss_cold and the ambient tolerance from 0.1 to 20 uA at every corner were
  not run. The ambient rows hold 20 uA from power-up and 10 uA steps.
* The noise stretch (1.0 nA) is missed at ss_hot and ff_hot, and the power
  stretch (60 uW) at tt.
* The bandwidth gain of C_D in the receiver is 1.33 at tt against the
  specification's 1.4, because the delay stage is mostly a lag (section 5).
* Only the amplifier core is drawn and extracted. The other cells are
  simulated from their schematics with estimated wire loads.
* The routed sequencer was not simulated at gate level and has no LVS.
* The supply rejection of the receiver as built was measured at tt alone
  (section 9).
