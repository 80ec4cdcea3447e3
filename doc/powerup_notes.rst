=====================
gigrx Power-up Timing
=====================

1 Design
========

The power-up cell (gigrx_powerup) holds the slicer blanked until the
threshold has settled, and it restarts the blanking whenever the supply or
the bias is lost. Its state is set by one signal, good, which is high when
two senses agree:

- The supply sense compares a PMOS with its gate at vss (1.2u/15u), whose
  current grows with vdda, with a 1 uA sink mirrored from nbias. It reads
  a good supply above 0.83 V (ff_cold) to 1.00 V (ss_hot) with 2 uA of
  ibias.
- The bias sense compares a 1 uA sink mirrored from nbias with a weak PMOS
  pull-up (0.3u/16u, gate at vss). Without ibias the sink is off and the
  node rises, so a lost bias reads as bad. nbias collapses within about
  100 ns of a loss, faster than pgate, which carries the 5 pF of the bias
  mirrors.

While good is low, the timer capacitor (1.7 pF MIM) is cleared, lift holds
thr at vdda through MS1 in the slicer, and release holds the slicer output
low through MS2. When good rises, lift lets thr go at once, so it settles
from vdda through the replica's RT and CT, and the timer starts to charge
from a 25 nA source mirrored from pgate. The timer ends where the long
NMOS MN7 (0.3u/20u) carries the 100 nA load mirrored from pgate. That trip
sits at 0.31 V at ff_hot and 0.44 V at ss_cold, so the delay grows at the
slow corners where thr settles slowest. The end of the timer raises
release and, through the vddd buffer, ready.

The level shifters (gigrx_level) sense vddd in the vdda domain. When vddd
is absent, a weak PMOS raises absent and an NMOS clears the latch node hi,
so out falls and out_b rises whatever the pin. An NMOS with its gate at
vddd in series with the input pull-down keeps a pin left high from setting
the latch while vddd is gone.

2 Timing after a 5 us ramp
==========================

The table below gives, for each corner, the time at which good rises
(lift released), the time at which thr is last more than 1 mV from its
level at 49.9 us, and the time at which ready rises. The first two columns
come from a dark power-up transient of the whole receiver, written by hand
outside the benches, with the netlists of commit d144b71. ready is from
the prbs bench at the same commit. Every figure here is from the
schematics with the core extracted.

=========  ============  ===============  ==========
Corner     good (us)     thr within       ready (us)
                         1 mV (us)
=========  ============  ===============  ==========
tt         3.50          23.8             28.1
ss_cold    4.29          30.7             35.5
ss_hot     4.55          27.0             35.3
ff_cold    2.71          19.7             21.8
ff_hot     2.74          17.7             25.6
=========  ============  ===============  ==========

The smallest margin from a settled thr to ready is 2.1 us at ff_cold. The
latest ready, 35.5 us at ss_cold, leaves the benches' data start at 40 us
and the ready_after_ramp window of 12 to 38 us unchanged.

3 Rows
======

The rows of this change were run with signoff sim, one bench and one
corner at a time, on the schematics with the core extracted, at commit
d144b71 (the netlists are unchanged at the later commits, which only edit
comments, rows and the fault). The table gives their figures at each
corner.

==========================  ========  ========  ========  ========  ========  ===========
Row (figure)                tt        ss_cold   ss_hot    ff_cold   ff_hot    limit
==========================  ========  ========  ========  ========  ========  ===========
data_from_ready_errors      0         0         0         0         0         0
data_from_ready_duty (UI)   0.096     0.078     0.128     0.066     0.132     at most 0.15
bias_dropout_dark (s)       0         0         0         0         0         0
bias_dropout_ready (ns)     107       132       234       30        86        at most 500
ready_after_dropout (us)    34.8      41.6      41.3      29.0      32.9      at least 22
supply_dip (s)              0         0         0         0         0         0
supply_dip_ready (ns)       205       162       125       259       238       at most 500
step_down_margin (mV)       32.8      48.9      34.8      30.9      19.0      at least 10
vddd_absent_level           8e-8      5e-9      1.1e-7    8e-8      4.1e-6    at most 0.1
vddd_absent_pins_on         1.000     1.000     1.000     1.000     1.000     at least 0.9
vddd_absent_current (nA)    0.4       2.2       -1.6      0.3       -4.9      within 1000
==========================  ========  ========  ========  ========  ========  ===========

The data from ready row starts 64 bits of PRBS7 at 0.65 uA peaks one bit
after ready. Its bench finds ready in a first dark run and moves the
supply ramp of a second run so that ready rises 500 ns before the pattern.
The bias dropout sets ibias to 0 from 50.02 us to 60 us, and ready_fall is
counted from the end of its 20 ns fall. The dip takes vdda to 0.8 V in
200 ns from 50 us, holds it for 2 us and returns in 200 ns, and
ready_fall is counted from the start of the dip. The downward step takes
vdda from 1.32 V to 1.08 V in 100 ns at 95 us in the supply step bench.
The vddd-absent bench holds range, test, inj and amb high from 45 us and
removes vddd over 1 us from 50 us, and it compares the vdda current at 60
to 65 us with the idle current at 40 to 45 us, with the pins low and vddd
up.

The rows that held before this change were rerun in the same way. Their
figures are given in the next table.

=============================  ========  ========  ========  ========  ========
Figure                         tt        ss_cold   ss_hot    ff_cold   ff_hot
=============================  ========  ========  ========  ========  ========
prbs errors, 1 uA              0         0         0         0         0
prbs duty error (UI)           0.0009    0.0066    0.0032    0.0032    0.0050
prbs dark_high (s)             0         0         0         0         0
ready after a 5 us ramp (us)   28.1      35.5      35.3      21.8      25.6
ready, 1 ms ramp (ms)          0.717     0.874     0.933     0.550     0.580
vdda at ready, 1 ms ramp (V)   0.86      0.94      1.01      0.73      0.77
dark_slow_ramp (s)             0         0         0         0         0
ready, ibias at 105 us (us)    132.8     139.3     138.8     128.3     131.3
dark_late_bias (s)             0         0         0         0         0
dark_supply_step (s)           0         0         0         0         0
threshold_supply_step (mV)     0.81      0.72      0.80      0.81      0.94
split_supply_level             1.000     1.000     1.000     1.000     1.000
split_supply_switch            0.0042    0.0231    0.0143    0.0024    0.0034
supply_order_waiting           < 1e-5    < 1e-5    < 1e-5    < 1e-5    < 1e-5
supply_order_settled           < 1e-5    < 1e-5    < 1e-5    < 1e-5    < 1e-5
=============================  ========  ========  ========  ========  ========

At the same commit, tia_ac, tia_loop and headroom were run at tt, ss_cold
and ss_hot, tia_noise at tt, ss_cold, ss_hot and ff_hot, seq_channel at tt,
ss_cold, ss_hot and ff_hot, seq_late at tt, ss_cold, ss_hot and ff_hot,
idle at tt, span at ss_cold and range_change at ss_cold. Every row under
them held except the rows that were already missed or pending
(noise_stretch at ss_hot and ff_hot, power_stretch at tt, and span_errors,
span_duty and low_range_overload_duty at 10 uA and 50 uA). The supply
current at tt is 65.5 uA against 62.9 uA before this change, because the
supply and bias senses draw about 2.6 uA. headroom is 66.6 mV at tt,
52.8 mV at ss_cold and 72.8 mV at ss_hot.

The prbs bench with 10 mismatch samples at ss_hot gave no error, a worst
pulse-width error of 0.0101 UI, no time high in the dark, and ready at
34.9 to 35.5 us.

Not run: the remaining corners of those benches, the mismatch samples at
tt and ff_hot, and the ambient benches.

4 Open points
=============

The supply sense's threshold moves with ibias, because its sink is
mirrored from nbias. On the 1 ms ramp, where ibias ramps with the supplies,
ready rises at vdda 0.73 V at ff_cold and 0.77 V at ff_hot, below the
operating range. rx stays low and data after ready still decode, but ready
does not mean that vdda is in range on a slow ramp.

The timer follows the transistors and thr follows the passives. At a
crossing of ff transistors with wcs passives, 1.08 V and -40 C (run by
hand outside the benches), ready rises at 26.2 us while thr is within
1 mV of its level only from 31.5 us. 0.65 uA data from ready still decode
there without error (0.074 UI, and 0.120 UI at 85 C). A switch across RT
in the replica, closed from good until shortly before release, would let
thr settle at the switch's time constant instead of RT times CT (3 to
4.7 us), so that ready could follow thr at every crossing and rise well
before 20 us.

The range_change bench steps the range at 20 us, which now falls inside
the blanking at every corner (ready at 21.8 to 35.5 us). The decoded bits
from 40 us still show that out and thr recovered, since the blanking holds
only the slicer's output.

5 Design failures
=================

Each failure met while the power-up cell and the level shifters were
reworked is given below with its cause and its fix. Figures are from the
schematic with the core extracted.

5.1 Bias sense on pgate too slow
--------------------------------

A first bias sense pulled a node up with a 1 uA mirror from pgate against
an NMOS with its gate at vdda and 1.4 Mohm of rhigh in its source. ready
fell 640 ns after the loss of ibias at tt and 740 ns at ss_cold. pgate
carries about 5 pF of mirror gates, so the mirrored current fell to a
third only after some hundreds of nanoseconds. The sense now sits on the
nbias side (a 1 uA sink from nbias against a weak pull-up), and nbias
collapses within about 100 ns, so ready falls 30 to 234 ns after the loss.

5.2 Timer trip that rose with vdda
----------------------------------

The release trip was a ratioed inverter (a long NMOS against a PMOS at
vdda) on the timer capacitor. With the capacitor enlarged to reach thr's
settling at ss_cold, ff_hot had not tripped 47 us after good, although thr
settles fastest there, because the inverter's trip rises with vdda and the
timer's source loses current to the clear device at 85 C. The trip is now
where MN7 carries a 100 nA load mirrored from pgate, which sits lowest at
ff_hot and highest at ss_cold.

5.3 Trip in deep weak inversion
-------------------------------

The first mirrored-load trip used a 1u/1u NMOS against 50 nA. Its trip
spanned 0.075 V (ff_hot) to 0.295 V (ss_cold), four to one, and ready rose
at 7.9 us at ff_hot, before thr had settled. A 0.3u/20u device at 100 nA
works nearer its threshold and spans 0.31 to 0.44 V.

5.4 rx pulse on a supply dip at ss_hot
--------------------------------------

With a dip of vdda to 0.8 V in 200 ns, out rose 170 mV above its dark level
while thr was held by its 6 pF, and rx was high for 118 ns at ss_hot. The
supply sense, a 0.25 uA sink against a 0.3u/20u pull-up read by 2 um long
gates, reached the reset only as vdda reached 0.8 V. The same sense also
never tripped at ff_cold, whose threshold was 0.80 V. The sink is now
1 uA, the pull-up 1.2u/15u and the gates 0.5 um long, so the reset comes
125 to 259 ns after the dip starts, and the threshold moved to 0.83 V at
ff_cold and 1.00 V at ss_hot.

5.5 Idle reference taken before ready
-------------------------------------

The vddd-absent bench first took its idle current at 20 to 25 us, and the
state with vddd removed read 1.37 uA below it at ff_cold, because ready
rose inside that window. The reference is now taken at 40 to 45 us, after
ready at every corner, and the two states agree within 2 nA.

5.6 A control-section measure with a parameter
----------------------------------------------

The data from ready bench first wrote its ready level as {vddd / 2} in a
meas statement, which ngspice's control section does not evaluate, and the
measure failed. The level is now read from v(vddd) in the run.

5.7 Sequencer benches cut short
-------------------------------

The sequencer starts its 70-bit hold when ready rises, so ready at 35.5 us
at the slow corners moved DONE to about 87 us, past the 80 us end of
seq_channel, and to about 191 us in seq_late, past its 190 us. The runs
now end at 92 us and 202 us.
