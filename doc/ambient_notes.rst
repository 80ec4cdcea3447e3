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
by 250 kohm of rhigh, whose current a 1:20 PMOS mirror sources into pd.

The hold moves in two modes.

- Slow mode, 2 mV/us at full error, only while slc is low, so the servo
  corrects during zeros and holds during ones.
- Fast mode, 20 mV/us, while blank, forced or below is high. blank comes
  from the power-up cell, forced from a timer that runs while slc stays high
  (twelve bits or more at every corner), and below from a comparator that
  fires when out sits 60 to 90 mV under the target, as after a fall of the
  ambient light.

acquired is latched. It is set when the lock tap's bottom lies under the
reference and below is low, and cleared by below or while lift is low at
power-up. The bottom holds of the servo and lock taps are held at vdda
until lift, because out sits below ground while the bias comes up under
ambient light, and a hold taken there would read as acquired.

The amb pin (vddd domain, shifted by Xlamb) enables the servo. With amb low
the cell passes no bias (nbias and pgate reach it through transmission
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
with the extracted TIA core, one corner at a time, with the circuit of
commit c8f56cc (the later commits change only benches, rows and documents).
The rows are project rows of the receiver's configuration.

2.1 Acquisition under 20 uA of ambient light
--------------------------------------------

The light is present from power-up. In the high range 64 bits of 1 uA
PRBS7 are decoded from 86 us (ambient_start bench). In the low range 64
bits of 8 uA PRBS7 are decoded from 149.5 us (ambient bench), because the
lock came only at 92 us at ff_hot.

===========================  =======  =======  =======  =======  =======
Figure                       tt       ss_cold  ss_hot   ff_cold  ff_hot
===========================  =======  =======  =======  =======  =======
high range: ready (us)       32.4     59.0     41.5     23.0     22.7
high range: errors           0        0        0        0        0
high range: duty (UI)        0.056    0.058    0.078    0.051    0.102
low range: ready (us)        36.3     58.5     55.4     26.6     92.3
low range: errors            0        0        0        0        0
low range: duty (UI)         0.008    0.025    0.018    0.003    0.007
===========================  =======  =======  =======  =======  =======

2.2 Steps of the ambient light
------------------------------

The ambient light rises from 0 to 10 uA, or falls from 10 uA to 0, in 1 us
at 49.5 us during 1 uA data, and the 64 bits from 149.5 us are decoded
(ambient bench). Two cases fail. After the fall at ff_hot the servo still
sources a few hundred nanoamperes at 149.5 us, so the ones are short and rx
rises 2 us late on the pattern's first run, because below releases 60 to
90 mV under the target and from there only the slow mode lowers the source.
After the rise at ff_cold the zeros hover at the threshold. Each burst of
forced acquisition ends as soon as one zero dips under it and clears the
timer, and the slow mode acts only on the few zeros that reach slc, so the
source stalls short of the rise and rx is high when the pattern starts.

==========================  =======  =======  =======  =======  =======
Figure                      tt       ss_cold  ss_hot   ff_cold  ff_hot
==========================  =======  =======  =======  =======  =======
rise: errors                0        0        0        fails    0
rise: duty (UI)             0.042    0.053    0.047    --       0.156
fall: errors                0        0        0        0        fails
fall: duty (UI)             0.085    0.006    0.083    0.068    --
==========================  =======  =======  =======  =======  =======

2.3 Data with the servo enabled in the dark
-------------------------------------------

The prbs bench (1 uA PRBS7, the threshold ramp) and the span bench at
0.65 uA peaks were run with amb high. At ff_hot the slow mode raises the
source during zeros that still carry the tail of a run of ones, because the
target lies only 10 mV above the dark level there. The zeros then settle
under the dark level, the threshold ramp reads 0.17 uA high and the
pulse-width error of 0.65 uA peaks reaches 0.439 UI.

===============================  =======  =======  =======  =======  =======
Figure                           tt       ss_cold  ss_hot   ff_cold  ff_hot
===============================  =======  =======  =======  =======  =======
1 uA PRBS7: errors               0        0        0        0        0
1 uA PRBS7: duty (UI)            0.001    0.006    0.005    0.003    0.031
1 uA PRBS7: ready (us)           18.4     18.3     20.3     16.4     22.7
threshold offset (uA)            0.001    -0.013   0.010    -0.010   0.169
0.65 uA PRBS7: errors            0        0        0        0        0
0.65 uA PRBS7: duty (UI)         0.097    0.084    0.131    0.066    0.439
===============================  =======  =======  =======  =======  =======

With amb low the same prbs bench gives 0 errors, 0.001 UI (tt) and
0.005 UI (ff_hot), and a threshold offset of -0.003 and 0.007 uA.

2.4 Timer, supply and noise
---------------------------

The timer is measured from the rise of slc under a 2 uA light step to the
rise of forced (ambient_timer bench). The supply is the cell's own vdda
current in the dark from 25 to 30 us, through a sense source on its supply
pin (servo_supply bench).

=============================  =======  =======  =======  =======  =======
Figure                         tt       ss_cold  ss_hot   ff_cold  ff_hot
=============================  =======  =======  =======  =======  =======
timer (us)                     9.67     10.27    10.52    8.07     9.61
supply, amb high (uA)          0.32     0.27     0.30     0.35     0.42
supply, amb low (nA)           5.8      2.6      6.2      10.0     77.8
=============================  =======  =======  =======  =======  =======

With amb low the receiver's rows of the specification hold at tt and ff_hot
as before: noise 0.983 nA (tt) and 1.340 nA (ff_hot), transimpedance
99.3 kohm and bandwidth 5.82 MHz at ff_hot, phase margin 60.2 deg (tt),
headroom 66.6 mV (tt) and 75.1 mV (ff_hot).

The noise with amb high is not judged. The .noise operating point of the
receiver with the servo enabled has the source on and below asserted (out
at 0.30 V against a dark level of 0.45 V at tt, hold at 0.32 V), and .noise
reads 24.3 nA at tt and 61.8 nA at ff_hot from the servo's own devices. The
dark transient does not reach that state: after 400 us at tt the servo
draws 0.31 uA, its hold sits at 31 mV and out at 0.450 V. The row
servo_noise stays open until the noise bench starts from the transient's
state.

3 Not run
=========

The following were not run at the time of writing: the ambient tolerance from 0.1 to 20 uA, mismatch samples and the corner
crossings. The clamp (gigrx_clamp) was not in the receiver for any of
these runs.
