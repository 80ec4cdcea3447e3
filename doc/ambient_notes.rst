====================
Ambient-Light Servo
====================

1 Design
========

gigrx_ambient sources into pd the DC photocurrent that is not data, so that
the TIA keeps its dark operating point under ambient light. It follows the
dark level and not the mean of the data. A string of rhigh resistors with a
0.25 uA sink gives two taps below out: the servo tap (Delta, 16 mV at tt and
10 mV at ff_hot) and the lock tap (about 45 mV at tt). PMOS followers with
5 nA pull-ups and capacitors to vdda hold the bottom of each tap, and a
matching follower on inr gives the reference. A comparator compares the
held servo tap with the reference, and its two sides are mirrored into a
10 pF hold capacitor. The hold drives an NMOS degenerated
by 250 kohm of rhigh, whose current a 1:20 PMOS mirror sources into pd. A
0.24 uA keeper on the mirror's diode takes what the NMOS passes near the
bottom of the hold (20 to 30 nA at ff_hot), so the source stays off in the
dark.

The hold moves in two modes.

- Slow mode, 2 mV/us at full error, only once slc has been low for the
  zero delay (about 0.8 us at tt), so the servo corrects during zeros
  whose run of ones has decayed and holds otherwise.
- Fast mode, 20 mV/us, while blank, forced or below is high. blank comes
  from the power-up cell, forced from a timer that runs while slc is high
  and clears only once slc has been low for the zero delay (twelve bits or
  more at every corner), and below from a comparator that
  fires when out sits 60 to 90 mV under the target, as after a fall of the
  ambient light.

The zero delay is a 50 nA current charging 82 fF while slc is low, and
cleared while slc is high. A single zero of PRBS7 (0.5 us) is shorter than
the delay, and a run of two zeros is longer. Because a single zero no longer
clears the timer, it counts the ones between runs of two or more zeros, at
most 13 bits (6.5 us) in PRBS7, which stays under the 8 us of the fastest
timer.

acquired is latched. It is set when the lock tap's bottom lies under the
reference and below is low, and cleared by below or while lift is low at
power-up. The bottom holds of the servo and lock taps are held at vdda
until lift, because out sits below ground while the bias comes up under
ambient light, and a hold taken there would read as acquired.

The amb pin (vddd domain, shifted by Xlamb) enables the servo. With amb low
a transmission gate (MI0, MI1) disconnects the string from out and MI2
holds it at vss, so about 6 fF is left on out in place of 41 fF, and the
cell passes no bias (nbias and pgate reach it through transmission
gates, and its own bias lines are clamped to their rails), its source is
cut at the foot of the degeneration resistor and its gate held at vdda,
the timer is cleared, below is held low and lock high, so acquired stays
high and the power-up cell behaves as without the servo. Every row of the
specification is judged with amb low.

The pins of the cell are listed in the following table.

==========  =========  ====================================================
Pin         Direction  Function
==========  =========  ====================================================
pd          inout      photodiode node; the source's drain
out, inr    in         TIA output and replica input (the target's reference)
slc         in         slicer output, selects the slow mode's zeros
blank       in         power-up blanking, selects the fast mode
lift        in         power-up timer past its first level; releases the
                       bottom holds and the acquired latch
acquired    out        to the power-up cell; high while amb is low
pgate       in         bias line of the PMOS sources
nbias       in         bias line of the NMOS sinks
amb_en      in         enable, shifted from amb; amb_en_b is its inverse
vdda, vss   supply
==========  =========  ====================================================

2 Results
=========

Every figure below is from signoff sim on the schematic of gigrx_ambient
with the extracted TIA core and the clamp in the receiver, one corner at a
time, with the circuit of commit 2fe190d. A figure given as "nr" was not
run on that circuit. The figures of the earlier circuit (commit c8f56cc,
without the clamp) no longer stand and are not repeated. The rows are
project rows of the receiver's configuration.

2.1 Acquisition under 20 uA of ambient light
--------------------------------------------

The light is present from power-up. In the high range 64 bits of 1 uA
PRBS7 are decoded from 86 us (ambient_start bench). In the low range 64
bits of 8 uA PRBS7 are decoded from 149.5 us (ambient bench), because the
lock comes only at 93 us at ff_hot. The results are given in the following
table.

===========================  =======  =======  =======  =======  =======
Figure                       tt       ss_cold  ss_hot   ff_cold  ff_hot
===========================  =======  =======  =======  =======  =======
high range: ready (us)       28.1     nr       nr       nr       28.5
high range: errors           0        nr       nr       nr       0
high range: duty (UI)        0.083    nr       nr       nr       0.123
low range: ready (us)        28.1     35.5     35.3     21.8     92.8
low range: errors            0        0        0        0        0
low range: duty (UI)         0.011    0.080    0.057    0.009    0.026
===========================  =======  =======  =======  =======  =======

2.2 Steps of the ambient light
------------------------------

The ambient light rises from 0 to 10 uA, or falls from 10 uA to 0, in 1 us
at 49.5 us during 1 uA data, and the 64 bits from 149.5 us are decoded
(ambient bench). The results are given in the following table.

==========================  =======  =======  =======  =======  =======
Figure                      tt       ss_cold  ss_hot   ff_cold  ff_hot
==========================  =======  =======  =======  =======  =======
rise: errors                0        0        0        stops    0
rise: duty (UI)             0.036    0.056    0.047    --       0.050
fall: errors                0        0        0        0        0
fall: duty (UI)             0.043    0.006    0.005    0.003    0.015
==========================  =======  =======  =======  =======  =======

The rise at ff_cold stays open: in the clean-clone run of commit 282006c
it ends with 26 errors (gigrx Design Failures, section 6.4), and in the
run of this table the transient stopped at 92.9 us with a time step too
small at ibias. On the circuit before the keeper was widened (the
zero delay alone) the run completed with 27 errors. There, the forced
acquisition raises the source until out dips 60 mV or more under the
target on the zeros that follow a run of ones, so below fires on a short
dip and the fast mode alternates between raising under forced and
lowering under below. The bottom hold of below has no capacitor of its own
and follows such a dip within a bit. The loop settles for a while (105 to
145 us) and starts again before 149.5 us.

2.3 Data with the servo enabled in the dark
-------------------------------------------

The prbs bench (1 uA PRBS7, the threshold ramp) and the span bench at
0.65 uA peaks were run with amb high. The results are given in the
following table.

===============================  =======  =======  =======  =======  =======
Figure                           tt       ss_cold  ss_hot   ff_cold  ff_hot
===============================  =======  =======  =======  =======  =======
1 uA PRBS7: errors               nr       nr       nr       0        0
1 uA PRBS7: duty (UI)            nr       nr       nr       0.003    0.010
1 uA PRBS7: ready (us)           nr       nr       nr       21.8     25.7
threshold offset (uA)            nr       nr       nr       -0.010   0.023
0.65 uA PRBS7: errors            0        0        0        0        0
0.65 uA PRBS7: duty (UI)         0.098    0.080    0.131    0.066    0.148
===============================  =======  =======  =======  =======  =======

With amb low, where the servo is cut, the 0.65 uA span gives 0.141 UI at
ff_hot (span bench, on the zero delay before the keeper was widened), so
the servo adds 0.007 UI there. With the slicer's faster decision (gigrx
Design Failures, section 6.4) the clean-clone run of commit 282006c gives
0.129 UI at ff_hot with amb high and with amb low.
With amb low the prbs bench gives 0 errors, 0.008 UI and a threshold
offset of 0.015 uA at ff_hot (commit 2fe190d).

2.4 Timer and supply
--------------------

The timer is measured from the rise of slc under a 2 uA light step to the
rise of forced (ambient_timer bench). The supply is the cell's own vdda
current in the dark from 25 to 30 us, through a sense source on its supply
pin (servo_supply bench). The results are given in the following table.

=============================  =======  =======  =======  =======  =======
Figure                         tt       ss_cold  ss_hot   ff_cold  ff_hot
=============================  =======  =======  =======  =======  =======
timer (us)                     nr       nr       nr       8.06     nr
supply, amb high (uA)          nr       nr       nr       nr       0.48
supply, amb low (nA)           nr       nr       nr       nr       104
=============================  =======  =======  =======  =======  =======

2.5 Noise
---------

The noise with amb high is not judged. The .noise operating point of the
receiver with the servo enabled has the source on and below asserted (out
at 0.30 V against a dark level of 0.45 V at tt, hold at 0.32 V), and .noise
reads 24.3 nA at tt and 61.8 nA at ff_hot from the servo's own devices
(commit c8f56cc). The dark transient does not reach that state. The row
servo_noise stays open until the noise bench starts from the transient's
state.

2.6 Planted fault
-----------------

With the gates of the servo's comparator pair exchanged
(servo_inputs_swapped), the ready row no longer catches the fault at tt
(ambient_start bench, commit 2fe190d with the patch). ready rises at
28.1 us as without the fault, and rx stays high throughout, so the decoder gives no figure for the
error and duty rows. The servo_supply row does not catch it either
(0.58 uA at tt). A row that catches it with a figure is still to be
chosen.

3 Not run
=========

On the circuit of commit 2fe190d the following were not run:
ambient_start at ss_cold, ss_hot and ff_cold,
the prbs bench with amb high at tt, ss_cold and ss_hot, the timer at every
corner but ff_cold, the supply at every corner but ff_hot, tia_ac and the
prbs bench with amb low at tt, the ambient tolerance from 0.1 to 20 uA,
mismatch samples and the corner crossings.

4 Design failures
=================

Slow mode on the tail of the ones
   With the clamp in the receiver, 0.65 uA data in the dark with amb high
   gave 6 errors and a pulse-width error beyond 1 UI at ff_hot (span bench,
   commit cc4d3d6). The slow mode raised the source during zeros that still
   carried the tail of a run of ones, which lies above the 10 mV target at
   ff_hot, so the zeros settled under the dark level. The slow mode now
   acts only once slc has been low for the zero delay, which brought the
   figure to 0.169 UI.

Source open in the dark at ff_hot
   The remaining 0.169 UI came from the source itself. In the dark the hold
   settles near 55 to 80 mV at ff_hot, because the slow mode's lowering
   side loses its drain voltage there, and XMT0 then passes 20 to 30 nA.
   The 30 nA keeper on the mirror's diode took most of it in triode, 20 to
   70 mV under vdda, so the 1:20 mirror still sourced a few nanoamperes into
   pd. The keeper was widened to 0.24 uA, which brought the figure to
   0.148 UI (0.141 UI with amb low).

Forced acquisition ended by one zero
   After a 10 uA rise at ff_cold the zeros hovered at the threshold, and
   each forced acquisition ended as soon as one zero dipped under it,
   because any zero cleared the timer. The timer now clears only after the
   zero delay. The rise at ff_cold is still not met (section 2.2), and the
   fall at ff_hot, which stalled with a few hundred nanoamperes of source
   at 149.5 us, now decodes without error.
