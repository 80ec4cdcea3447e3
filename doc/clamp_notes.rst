====================
gigrx Overload Clamp
====================

1 Design
========

gigrx_clamp sources current from vdda into pd once the photocurrent drives
the TIA out of its linear range, so that pd does not discharge over a run of
ones and the falling edge after a large peak is not held back. It is in the
receiver in both ranges and with amb at either level.

The clamp senses pd against inr, the replica's input, which carries the
core's systematic offset. The NMOS pair MA (pd) and MB (inr) has a 1 uA tail
on each side from nbias, and the sources are joined through RD (65 kohm
rppd), so RD carries no DC current and widens the pair's linear range to
about 0.15 V. MD1 carries the pd side, and MD2 mirrors it 1.4 times onto the
gate node, which the inr side pulls down. While the inr side carries less
than 1.4 times the pd side, MD2 holds the gate near vdda and MC is off. Past
that point the excess flows through the gate diode MG, and MC mirrors it 18
times into pd, up to about 36 uA. The onset lies about 18 mV below inr, past
the 1 uA operating point (pd 4 to 7 mV below inr) and close to where the
core leaves its linear range.

In the low range MS connects MD3, which raises the ratio to 2.0. There pd
moves further for the same output swing, because the core's output
resistance and not RF sets the input impedance, and with the high range's
ratio the clamp began to conduct at 6.75 uA at ss_hot.

The clamp's loop closes through pd. Under overload the core's output sits
at its upper limit, so the loop is the clamp's transconductance of about
300 uS against the photodiode's 5 pF and RF, and it crosses at 3.8 to
5.6 MHz. The gate pole of MG and MC (l = 0.5 um) lies far enough above that
crossover to keep 45 deg. The crossover is above the 2 MHz that the
architecture's plan of the modes gave, because a clamp slow enough for that
lets pd sag during the first ones of every run and stretches the pulses past
0.15 UI.

2 Pins
======

The pins of gigrx_clamp are listed below.

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
pd       in, out    photodiode node, sensed by MA and fed by MC
inr      in         replica input, the reference of the sense pair
range_b  in         low in the low range (rng_b of the range shifter)
nbias    in         NMOS bias of the bias cell, for the two tails
vdda     supply     analog supply
vss      supply     ground
=======  =========  ==========================================================

3 Thresholds
============

The table gives the clamp's DC points at each corner. They come from a DC
sweep of the photocurrent on the receiver deck of tia_ac, with a sense
source in series with the clamp's pd and vdda pins, at commit 84d188f with
the core extracted and every other block from its schematic. The sweep is a
design run and no bench of the project. The onset is the photocurrent at
which the clamp passes 0.1 uA. The figures at 1 uA and 8 uA are the clamp's
current at the lit points of the high and the low range's small-signal rows.

=================================  =======  =======  =======  =======  =======
Figure                             tt       ss_cold  ss_hot   ff_cold  ff_hot
=================================  =======  =======  =======  =======  =======
onset, high range (uA)             3.00     2.15     2.30     3.75     2.80
out above dark at onset (mV)       451      460      370      502      271
pd - inr at onset (mV)             -18.2    -18.7    -18.3    -16.3    -14.8
onset, low range (uA)              19.8     14.3     16.3     23.3     20.8
clamp current in the dark (nA)     0.08     0.00     0.45     0.02     5.4
clamp current at 1 uA, high (nA)   0.83     0.00     5.1      0.07     38.0
clamp current at 8 uA, low (nA)    0.37     0.00     2.1      0.04     20.4
clamp current at 12 uA, high (uA)  7.9      9.7      9.0      6.5      5.3
clamp current at 60 uA, low (uA)   29.1     39.6     35.1     21.1     15.0
=================================  =======  =======  =======  =======  =======

At ff_hot the figures in the dark, at 1 uA and at 8 uA are leakage of MC,
whose gate rests about 40 mV below vdda, where MD2 leaves saturation while
it carries the inr side's 1 uA. In the low range the larger ratio brings the
gate closer to vdda and halves the leakage.

4 Loop
======

The clamp_loop bench opens the loop at the gate of MA and measures it by
Tian's method at 10 uA DC in the high range and 50 uA DC in the low range,
at commit 84d188f with the core extracted.

=================================  =======  =======  =======  =======  =======
Figure                             tt       ss_cold  ss_hot   ff_cold  ff_hot
=================================  =======  =======  =======  =======  =======
high range, low-frequency gain     19.9     46.7     25.3     10.8     1.94
high range, crossover (MHz)        4.76     5.24     4.14     5.58     4.10
high range, phase margin (deg)     49.3     49.1     50.6     50.7     91.8
low range, low-frequency gain      5.41     5.90     4.47     2.57     0.72
low range, crossover (MHz)         3.78     2.58     2.58     4.52     none
low range, phase margin (deg)      66.3     67.3     73.7     87.1     none
=================================  =======  =======  =======  =======  =======

At ff_hot the low range at 50 uA keeps the core linear (out 0.45 V above
its dark level), the clamp carries 10.4 uA of it, and its loop gain stays
below 1 at every frequency (0.72 at most). The bench finds no crossover
there and prints no margin, so the clamp_loop row stays open at ff_hot.

At the slow corners the saturated core gives the open loop a resonance near
50 kHz, across which the phase climbs by half a turn. The bench reads the
margin modulo a turn.

5 Supply and noise in the dark
==============================

The clamp draws 2.22 to 2.31 uA from vdda in the dark (the two tails), from
the DC sweep of section 3. The idle bench reads 65.2 uA of analog supply at
tt with the clamp (commit cd0fcde, the same clamp as 84d188f), against
62.9 uA in the datasheet's table. With the clamp in place the input noise at ff_hot
is 1.37 nA (tia_noise, commit 84d188f), against 1.33 nA without it in
the datasheet's five-corner table (commit 65b0c30), and 0.99 nA at tt
against 0.98 nA.

6 Span
======

The span bench decodes 64 bits of PRBS7 from power-up in the dark at commit
84d188f. The pulse-width errors are listed below. Every case decodes without
error.

=================================  =======  =======  =======  =======  =======
Peak                               tt       ss_cold  ss_hot   ff_cold  ff_hot
=================================  =======  =======  =======  =======  =======
0.65 uA, high range (UI)           0.098    0.083    0.133    0.066    0.179
10 uA, high range (UI)             0.092    0.104    0.106    0.077    0.077
6 uA, low range (UI)               0.036    0.025    0.047    0.024    0.063
50 uA, low range (UI)              0.056    0.068    0.065    0.048    0.045
=================================  =======  =======  =======  =======  =======

The pulse-width error of 0.65 uA peaks at ff_hot is 0.179 UI, against
0.132 UI before the clamp and the 0.15 UI of the span_duty row. The 28 nA
that MC leaks into pd there lowers out by about 3 mV against thr, which
the replica does not see, and takes that much from the small margin of the
weakest peak. A keeper that held the gate at vdda while slc was low brought
the figure to 0.145 UI, but it moved the DC solution of the power-up cell at
ss_cold and failed the headroom row there, so it is not fitted.

7 Not covered
=============

The clamp was run at the five sign-off corners only, with no mismatch
samples and not at the crossings. Its operating points are not in the level
plan. With amb at 1 the clamp was not run beside the ambient servo, which
is not wired into the receiver.

8 Design failures
=================

The failures met while the clamp was built are listed below with their
cause and fix. Figures are from the span and clamp_loop benches on the
schematic of the clamp with the core extracted.

8.1 Clamp of the ambient cell too weak
--------------------------------------

The clamp that sat inside gigrx_ambient (a PMOS pair sensing pd against
inr, a dead zone of 0.75 uA and a 24 times mirror) gave 0.151 UI at 10 uA
peaks at tt, with out at its upper limit and pd 100 mV below its dark level
during a run of ones. It could not exceed 6 uA. The mirror was doubled to 48
times, which gave 0.134 UI at tt, and 96 times oscillated (7 UI).

8.2 Gate pole at the crossover
------------------------------

With 48 times and l = 1 um the clamp's loop margin was 33 deg at tt and
32 deg at ff_cold, because the gate diode's transconductance over the large
clamp device's gate capacitance put a pole near the 2.5 MHz crossover. The
clamp device and its diode now have l = 0.5 um and the mirror ratio is 18.

8.3 PMOS pair starved at ss_cold
--------------------------------

With the sense pair on PMOS devices the pair's sources sat within 0.1 V of
vdda at ss_cold, so the tail current fell and the clamp began only 60 mV
below inr, well after the core had left its linear range (0.22 UI at tt and
0.40 UI at ss_cold at 10 uA peaks). The pair is now NMOS, with its sources
near 0.2 V.

8.4 Dead zone against a fixed current
-------------------------------------

A dead zone made from a bias current against the pair's tail shifted with
the tail's headroom and left the clamp live in the dark at ff_hot, where its
mirror multiplied the pair's noise (1.54 nA at ff_hot against 1.33 nA). The
dead zone is now the ratio of MD2 to MD1, which does not depend on the tail
current and holds the gate near vdda in the dark (1.37 nA at ff_hot).

8.5 Onset moving with temperature
---------------------------------

With RD in rhigh the onset moved from about 30 mV below inr at ss_cold to
15 mV at ff_hot, because rhigh falls by a quarter at the fast, hot corner.
RD is now rppd, and the onset lies 15 to 19 mV below inr at every corner.

8.6 Clamp conducting at 8 uA in the low range
---------------------------------------------

In the low range pd moves further for the same output swing, so the clamp
began at 6.75 uA at ss_hot and carried 406 nA at the 8 uA point of the
low-range rows, which peaked by 2.73 dB at ss_cold and 3.55 dB at ss_hot.
MD3 raises the ratio to 2.0 in the low range, and the clamp now begins at
14 to 23 uA there. It is switched on its drain side, so that the gate sees
only a small junction in the high range.

8.7 Phase margin one turn high
------------------------------

At ss_cold and ss_hot the bench first printed 419 and 424 deg, because the
open loop's phase climbs across a resonance near 50 kHz and the unwrapped
phase reaches the crossover one turn high. The bench reads the margin modulo
a turn.

8.8 Keeper on the slicer output
-------------------------------

A keeper that held the gate at vdda while slc was low cut the leakage at
ff_hot from 28 nA to 5 nA and the pulse-width error of 0.65 uA peaks there
from 0.179 UI to 0.145 UI. In the DC operating points of the loop and
headroom benches at ss_cold, the power-up cell then settled in its blanking
state, which holds slc low, so the keeper held the clamp off and the
receiver found a second solution with pd at -0.85 V (no clamp loop at 50 uA
in the low range, headroom -0.07 V). Freeing the keeper during the blanking
and once the pd side stops still left the headroom row at -0.054 V at
ss_cold. The keeper is not fitted, and the leakage at ff_hot stays open.
