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
core's systematic offset. The NMOS pair MA (pd) and MB (inr) has a 0.5 uA
tail on each side from nbias, and the sources are joined through RD
(130 kohm rppd), so RD carries no DC current and widens the pair's linear
range to about 0.13 V. MD1 carries the pd side, and MD2 mirrors it 1.4 times
onto the gate node, which the inr side pulls down. While the inr side
carries less than 1.4 times the pd side, MD2 holds the gate near vdda and MC
is off. Past that point the excess flows through the gate diode MG, and MC
mirrors it 36 times into pd. The onset lies 16 to 19 mV below inr, past the
1 uA operating point (pd 4 to 6 mV below inr) and close to where the core
leaves its linear range.

The mirror ratio of 36 lets the two tails' 1 uA drive up to about 30 uA into
pd at ss_cold, where the gate reaches the bottom of its range at 1.08 V. MC
is kept small (4.5 um by 0.5 um), because its off current at the gate's
resting point sets the leakage into pd in the dark at ff_hot. MG is 0.15 um
by 0.6 um to give the ratio at the minimum width.

In the low range MS connects MD3, which raises the ratio to 2.0. There pd
moves further for the same output swing, because the core's output
resistance and not RF sets the input impedance, and with the high range's
ratio the clamp began to conduct at 6.75 uA at ss_hot.

The clamp's loop closes through pd. Under overload the core's output sits
at its upper limit, so the loop is the clamp's transconductance against the
photodiode's 5 pF and RF, and it crosses at 3.2 to 4.6 MHz. The crossover
is above the 2 MHz that the architecture's plan of the modes gave, because a
clamp slow enough for that lets pd sag during the first ones of every run
and stretches the pulses past 0.15 UI.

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
sweep of the photocurrent on the receiver with a sense source in series with
MC and with the clamp's vdda pin, at commit 8996b1b with the core extracted
and every other block from its schematic. The sweep is a design run and no
bench of the project. The onset is the photocurrent at which MC passes
0.1 uA. The figures at 1 uA and 8 uA are MC's current at the lit points of
the high and the low range's small-signal rows.

=================================  =======  =======  =======  =======  =======
Figure                             tt       ss_cold  ss_hot   ff_cold  ff_hot
=================================  =======  =======  =======  =======  =======
onset, high range (uA)             2.97     2.09     2.35     3.73     3.42
out above dark at onset (mV)       448      453      378      500      334
pd - inr at onset (mV)             -18.0    -17.0    -19.0    -16.2    -18.5
onset, low range (uA)              19.1     13.8     15.9     22.7     22.4
MC current in the dark (nA)        0.12     0.00     0.66     0.01     7.0
MC current at 1 uA, high (nA)      0.21     0.00     1.3      0.01     9.8
MC current at 8 uA, low (nA)       0.09     0.00     0.52     0.01     5.1
MC current at 12 uA, high (uA)     7.9      9.7      9.0      6.3      4.9
MC current at 60 uA, low (uA)      27.2     30.6     33.3     18.6     12.3
clamp supply in the dark (uA)      0.99     0.94     1.00     0.97     1.03
=================================  =======  =======  =======  =======  =======

The gate rests about 67 mV below vdda in the dark, where MD2 leaves
saturation while it carries the inr side's current. That drop does not
depend on the tail current. At ff_hot the figures in the dark, at 1 uA and
at 8 uA are MC's off current at that drop, and they scale with MC's W/L.

4 Loop
======

The clamp_loop bench opens the loop at the gate of MA and measures it by
Tian's method at 10 uA DC in the high range and 50 uA DC in the low range,
at commit 8996b1b with the core extracted.

=================================  =======  =======  =======  =======  =======
Figure                             tt       ss_cold  ss_hot   ff_cold  ff_hot
=================================  =======  =======  =======  =======  =======
high range, low-frequency gain     17.7     39.1     23.4     12.0     2.42
high range, crossover (MHz)        4.02     4.57     3.90     3.78     3.16
high range, phase margin (deg)     50.6     48.5     47.7     57.1     82.7
low range, low-frequency gain      3.76     0.18     3.21     2.40     0.57
low range, highest gain            4.43     0.18     3.74     2.51     0.59
low range, crossover (MHz)         2.47     none     1.82     2.78     none
low range, phase margin (deg)      74.2     180      81.9     87.6     180
=================================  =======  =======  =======  =======  =======

A loop whose gain stays below 1 at every frequency cannot ring, so the
bench gives it a margin of 180 deg and prints its highest gain. That is the
case in the low range at ff_hot, where 50 uA keeps the core linear, and at
ss_cold, where the clamp is at its largest
current and pd lies 240 mV below inr, so the loop has no gain left.

At the slow corners the saturated core gives the open loop a resonance near
50 kHz, across which the phase climbs by half a turn. The bench reads the
margin modulo a turn.

The bench's two states are the largest peaks of each range held as DC.
In the high range the margin is lower below 10 uA, just past the onset,
where the bench does not look. The table
gives the high range's margin over DC photocurrent at the slow corners,
from runs of the clamp_loop bench with its states set to these currents
at commit d41b421, with the core extracted. tt and the fast corners were
not swept.

=================  =====  =====  =====  =====  =====  =====  =====  =====
DC (uA)            2.25   2.5    2.75   3      4      5      7      10
=================  =====  =====  =====  =====  =====  =====  =====  =====
ss_cold (deg)      26.5   19.5   18.8   19.8   27.3   33.8   42.0   48.5
ss_hot (deg)       none   98.6   57.9   44.5   35.4   37.4   42.6   47.8
=================  =====  =====  =====  =====  =====  =====  =====  =====

"none" marks a loop gain below 1 at every frequency (0.47 at most). From
2.25 to 7 uA at ss_cold and from 3 to 7 uA at ss_hot the margin is below
45 deg, and at ss_cold from 2.25 to 4 uA it is below 30 deg, the failing
case of the plan's review (gigrx Design Review Findings, item M6). pd
rings after a step there: a 0.2 uA step at 3 uA DC at ss_cold rings with
a period of about 210 ns, and 0.37 of the first swing is left one period
later (a transient of the receiver at commit d41b421 with the core
extracted, which is no committed bench). No row of the specification
binds the clamp's own loop.

5 Supply and noise in the dark
==============================

The clamp draws 0.94 to 1.03 uA from vdda in the dark, most of it the two
tails (section 3). The idle bench reads 66.5 uA of analog supply at tt at
commit 8996b1b, against 67.8 uA at commit 058531e with the former clamp of
2.26 uA. With the clamp in place the input noise at ff_hot is 1.34 nA and at
tt 0.98 nA (tia_noise, commit 8996b1b).

6 Span
======

The span bench decodes 64 bits of PRBS7 from power-up in the dark at commit
8996b1b, with the core extracted. The pulse-width errors are listed below.
Every case decodes without error.

=================================  =======  =======  =======  =======  =======
Peak                               tt       ss_cold  ss_hot   ff_cold  ff_hot
=================================  =======  =======  =======  =======  =======
0.65 uA, high range (UI)           0.097    0.078    0.129    0.066    0.142
10 uA, high range (UI)             0.092    0.089    0.099    0.088    0.085
6 uA, low range (UI)               0.036    0.023    0.047    0.024    0.062
50 uA, low range (UI)              0.060    0.112    0.069    0.052    0.047
=================================  =======  =======  =======  =======  =======

The weakest peak at ff_hot is the closest case. The 7 nA that MC leaks into
pd there lowers out by about 0.7 mV against thr, which the replica does not
see. The figure was 0.132 UI before the clamp and 0.179 UI with the former
clamp, which leaked 28 nA. At 50 uA in the low range at ss_cold the clamp
runs at its largest current, and pd falls 240 mV below inr during the ones.

7 Other rows with the clamp in place
====================================

The rows below were run at commit 8996b1b at every corner, with the core
extracted and no mismatch samples. Each is met. The range_change bench was
run at ss_cold and the idle bench at tt only.

=================================  =======  =======  =======  =======  =======
Figure                             tt       ss_cold  ss_hot   ff_cold  ff_hot
=================================  =======  =======  =======  =======  =======
transimpedance, dark (kohm)        155.0    228.9    167.6    136.7    99.1
bandwidth, dark (MHz)              5.57     5.37     4.30     7.87     5.83
peaking, high range (dB)           0.17     0.76     0.01     0.64     0.00
peaking, low range (dB)            0.74     0.22     0.35     1.49     1.07
TIA loop margin, high range (deg)  61.7     56.0     65.1     57.0     68.3
TIA loop margin, low range (deg)   54.3     55.7     58.2     48.8     55.5
headroom (mV)                      66.6     52.8     72.8     57.6     75.3
input noise, high range (nA)       0.98     0.73     1.12     0.85     1.34
prbs at 1 uA, errors               0        0        0        0        0
prbs at 1 uA, duty error (UI)      0.001    0.007    0.003    0.003    0.008
=================================  =======  =======  =======  =======  =======

At ss_cold no bit is in error from 20 us after the range steps up during
8 uA data or down during 1 uA data. The idle bench at tt gives 66.5 uA.

8 Not covered
=============

The clamp was run at the five sign-off corners only and not at the
crossings. Mismatch was run once, on the prbs bench at ff_hot with 10
samples at commit 8996b1b: no error, and at most 0.020 UI of pulse-width
error. The span and clamp_loop benches were not run under mismatch. Its operating points are not in the level
plan. With amb at 1 the clamp was not run beside the ambient servo, which
is not wired into the receiver.

9 Design failures
=================

The failures met while the clamp was built are listed below with their
cause and fix. Figures are from the span and clamp_loop benches on the
schematic of the clamp with the core extracted.

9.1 Clamp of the ambient cell too weak
--------------------------------------

The clamp that sat inside gigrx_ambient (a PMOS pair sensing pd against
inr, a dead zone of 0.75 uA and a 24 times mirror) gave 0.151 UI at 10 uA
peaks at tt, with out at its upper limit and pd 100 mV below its dark level
during a run of ones. It could not exceed 6 uA. The mirror was doubled to 48
times, which gave 0.134 UI at tt, and 96 times oscillated (7 UI).

9.2 Gate pole at the crossover
------------------------------

With 48 times and l = 1 um the clamp's loop margin was 33 deg at tt and
32 deg at ff_cold, because the gate diode's transconductance over the large
clamp device's gate capacitance put a pole near the 2.5 MHz crossover. The
clamp device and its diode were given l = 0.5 um and a mirror ratio of 18,
and MC has since shrunk to 4.5 um (section 9.9).

9.3 PMOS pair starved at ss_cold
--------------------------------

With the sense pair on PMOS devices the pair's sources sat within 0.1 V of
vdda at ss_cold, so the tail current fell and the clamp began only 60 mV
below inr, well after the core had left its linear range (0.22 UI at tt and
0.40 UI at ss_cold at 10 uA peaks). The pair is now NMOS, with its sources
near 0.2 V.

9.4 Dead zone against a fixed current
-------------------------------------

A dead zone made from a bias current against the pair's tail shifted with
the tail's headroom and left the clamp live in the dark at ff_hot, where its
mirror multiplied the pair's noise (1.54 nA at ff_hot against 1.33 nA). The
dead zone is now the ratio of MD2 to MD1, which does not depend on the tail
current and holds the gate near vdda in the dark (1.37 nA at ff_hot).

9.5 Onset moving with temperature
---------------------------------

With RD in rhigh the onset moved from about 30 mV below inr at ss_cold to
15 mV at ff_hot, because rhigh falls by a quarter at the fast, hot corner.
RD is now rppd, and the onset lies 15 to 19 mV below inr at every corner.

9.6 Clamp conducting at 8 uA in the low range
---------------------------------------------

In the low range pd moves further for the same output swing, so the clamp
began at 6.75 uA at ss_hot and carried 406 nA at the 8 uA point of the
low-range rows, which peaked by 2.73 dB at ss_cold and 3.55 dB at ss_hot.
MD3 raises the ratio to 2.0 in the low range, and the clamp now begins at
14 to 23 uA there. It is switched on its drain side, so that the gate sees
only a small junction in the high range.

9.7 Phase margin one turn high
------------------------------

At ss_cold and ss_hot the bench first printed 419 and 424 deg, because the
open loop's phase climbs across a resonance near 50 kHz and the unwrapped
phase reaches the crossover one turn high. The bench reads the margin modulo
a turn.

9.8 Keeper on the slicer output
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

9.9 Leakage into pd at ff_hot
-----------------------------

With MC at 18 um by 0.5 um and MG at 1 um, MC leaked 28 nA into pd in the
dark at ff_hot and 0.65 uA peaks gave 0.179 UI there. The gate's resting
drop below vdda is set by MD2's ratio and its level of inversion. A ratio of
1.56 cut the leakage of a smaller MC from 7.3 to 5.6 nA, but it moved the
onset and lengthened the ones of 10 uA peaks at ss_cold from 54 to 68 ns.
MC's leakage is its off current, which scales with W/L and does not fall
with a longer channel at the same W/L. MC is now 4.5 um by 0.5 um and MG
sets the mirror's ratio, so the clamp's largest current is kept.

9.10 Short mirror at the slow corner
------------------------------------

MD1 and MD2 at l = 0.5 um in weak inversion raised the loop's margin by
moving the pole of their common gate, but with a ratio of 1.7 the ones of
10 uA peaks at ss_cold came out 89 ns long (0.179 UI), and with the ratio of
1.4 82 ns long, against 52 ns with l = 4 um. At ff_hot the onset moved to
about 35 mV below inr, which is consistent with MD2's output conductance
raising its ratio once the gate falls. MD1 and MD2 stay at l = 4 um with
the ratio of 1.4.

9.11 Loop gain with a small RD
------------------------------

In a variant with a ratio of 2.0 and 1 uA tails, RD at 5 kohm made the
loop cross at 9.4 MHz with 33 deg at tt, and RD at 195 kohm gave 56 deg
but 10 uA peaks at 0.211 UI at ff_hot. With the tails halved, RD was
doubled to 130 kohm to hold the pair's linear range.

9.12 Clamp current with halved tails
------------------------------------

With 0.4 uA tails and a mirror ratio of 34, the clamp reached only 28 uA at
ss_cold, and 50 uA peaks in the low range gave 0.113 UI there against 0.068
UI before. The tails are 0.5 uA and the ratio 36.
