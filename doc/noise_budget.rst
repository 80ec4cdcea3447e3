==================
gigrx Noise Budget
==================

1 Decision point
================

The slicer compares the amplifier output out with the threshold thr, and
thr comes from the replica, which takes the half-peak current. Every noise
source of the replica and of the half-peak source therefore reaches the
decision, while the noise of the reference and of the shared bias partly
cancels between out and thr. The specification's noise row is judged at
v(out) - v(thr), and the amplifier alone is kept as a project figure.

The tia_noise bench runs .noise twice from the photodiode source, with the
receiver dark and the test inputs low. ngspice integrates only up to the
last point of a sweep, so the sweep runs at 50 points a decade from 957.3 Hz,
which puts its last point at 2.0001 MHz and the whole band of 1 kHz to
2 MHz inside it. The bench prints the figures below, and its post script
(``python3 -m gigrx.noise bench``) adds the budget.

=================  =========================================================
Figure             Meaning
=================  =========================================================
in_rms_a           input-referred noise at v(xrx.out, xrx.thr), ngspice's
                   own integral (the specification's row)
in_out_rms_a       the same at v(xrx.out), the amplifier alone
rf_ohm             RF from a 100 nA step of the photodiode source
rf_noise_ratio     RF's input-referred density at the lowest frequency over
                   sqrt(4kT/RF)
budget_GROUP_a     each group of section 2 at the decision point, 1 kHz to
                   2 MHz
budget_total_a     the sum of all groups
=================  =========================================================

2 Budget
========

The budget takes every device's output spectrum from the noise plot that
ngspice keeps when .noise is given a summary count of 1. A device's total is
the vector with its own name, and the vectors of its separate sources (the
same name with a suffix such as _flicker) are skipped. The tool refuses a
plot whose device totals do not add up to the output spectrum within 1% at
every frequency, so each source is counted exactly once. Each total is
referred to the input with the gain inoise_spectrum / onoise_spectrum,
integrated by the trapezoid rule over 1 kHz to 2 MHz, and summed in power
by group.

The groups are set by instance path in the table RULES of gigrx/noise.py,
where the first matching rule wins. The receiver simulates the extracted
core, whose devices are renumbered and whose resistors come in segments, so
the post script first names each of the core's devices by its schematic
role, found from its model and nets in the run's own netlist (core_roles in
gigrx/netlist.py), and puts that role in above the extracted instance. RF's
four segments thus count together as xrx.xcore.xrf. The groups are listed
below.

================  ============================================================
Group             Instances
================  ============================================================
rf                xrx.xcore.xrf
pair              xrx.xcore.xm1, xm2 and the pair's end dummies
mirror            xrx.xcore.xm3, xm4, xr1
delay             xrx.xcore.xm5, xre, xrc, xcd
reference         all of xrx.xref (gigrx_reference)
half_peak         xrx.xbias.xmn4 to xmn7
bias              xrx.xcore.xmt, xmb1, xrb, xcb and the rest of xrx.xbias
replica           all of xrx.xrep (gigrx_tia_replica)
slicer            all of xrx.xslc
other             everything else (Rpd, injector, digital buffers)
================  ============================================================

3 Results
=========

3.1 Totals
----------

The totals below come from ``signoff sim signoff/gigrx.toml tia_noise``
at each corner on the extracted core (capacitance only) with the other
blocks from their schematics (2026-12-23, C_D 8.5 um). No figure comes from
the model. The specification allows 1.5 nA at every corner (stretch
1.0 nA), and the design aims at 1.35 nA.

=======  ==============  =================  =========
Corner   in_rms_a (nA)   in_out_rms_a (nA)  rf_ohm
=======  ==============  =================  =========
tt       0.978           0.950              163 249
ss_cold  0.721           0.702              237 244
ss_hot   1.117           1.096              178 141
ff_cold  0.843           0.803              142 644
ff_hot   1.331           1.288              107 108
=======  ==============  =================  =========

The noise row is met at every corner, and the stretch at tt, ss_cold and
ff_cold. The decision point reads 2 to 4% above the amplifier alone,
because the threshold low-pass in the replica leaves thr with only its DC
level and its own kT/C noise.

3.2 Grouped contributions
-------------------------

The grouped budget below was printed by ``make noise-budget`` on the same
netlists. Each column is one corner at the decision point or at out, in nA
rms over 1 kHz to 2 MHz.

==========================================  ===========  ======  ===============  ==========  ===============  ==========
contribution (nA rms)                       tt decision  tt out  ss_hot decision  ss_hot out  ff_hot decision  ff_hot out
==========================================  ===========  ======  ===============  ==========  ===============  ==========
RF                                          0.457        0.457   0.480            0.480       0.621            0.621
input pair (M1, M2)                         0.481        0.481   0.576            0.576       0.574            0.574
mirror (M3, M4) and R1                      0.510        0.510   0.634            0.634       0.637            0.637
delay stage (M5, RE, RC, C_D)               0.209        0.209   0.273            0.273       0.261            0.261
reference (gigrx_reference)                 0.185        0.222   0.176            0.215       0.261            0.339
bias lines (tail, gigrx_bias)               0.281        0.322   0.287            0.331       0.483            0.587
half-peak source                            0.159        0.015   0.146            0.016       0.207            0.027
replica (gigrx_tia_replica)                 0.265        0.009   0.260            0.010       0.481            0.011
slicer                                      0.001        0.000   0.001            0.000       0.002            0.001
other (Rpd, injector, buffers)              0.066        0.066   0.072            0.072       0.072            0.072
total                                       0.978        0.949   1.116            1.095       1.330            1.287
==========================================  ===========  ======  ===============  ==========  ===============  ==========

3.3 Design budget
-----------------

The design's own budget (gigrx Architecture, section 4 Budgets, Noise) is
restated below in the same groups. Its voltage densities are white noise at
the amplifier input, which reaches the input current through 2 pi f C_IN.
With C_IN = 5.3 pF, 1 nV/rtHz gives 0.054 nA over the band, and that
conversion is made here, not in the architecture.

=================  ====================  ============  ==============
Group              Design density        Design tt     Design ff_hot
=================  ====================  ============  ==============
rf                 not given             0.45 nA       0.68 nA
pair and mirror    16 nV/rtHz            0.87 nA       not given
R1                 2 nV/rtHz             0.11 nA       not given
delay              4 nV/rtHz (after A1)  0.22 nA       not given
reference filter   not given             0.25 nA       not given
total              not given             1.04 nA       1.2 nA
=================  ====================  ============  ==============

The tt total is the root-sum-square of the rows above. The architecture
states 0.95 nA for the same rows, which their root-sum-square does not
give.

3.4 Largest terms
-----------------

RF, the pair and the mirror with R1 set the noise at every corner, each
between 0.46 and 0.64 nA, and they agree with the design's budget (RF
0.46 nA at tt and 0.62 nA at ff_hot against 0.45 and 0.68 nA; pair,
mirror and R1 together 0.70 nA at tt against 0.88 nA). The mirror output M4
is the largest single device at ss_hot (four fingers of 0.24 nA each). At
ff_hot the bias lines follow with 0.48 nA at the decision point, led by the
bias cell's PMOS diode and mirror (xrx.xbias.xmp0 and xmp1, 0.34 and
0.32 nA at out), and the replica with 0.48 nA. The delay stage gives 0.21 to
0.27 nA, close to its budget of 0.22 nA. The reference gives 0.18 to 0.26 nA
at the decision point.

The first transistor version read 3.6 nA at tt and 5.0 nA at ff_hot at the
decision point, where the replica's unfiltered noise reached thr. The
threshold low-pass (RT, CT in the replica), the 32 uA tail, the removal of
the delay-stage current source and the core's 5.4 pF bias filter brought it
to the figures above.

3.5 Threshold settling
----------------------

The threshold low-pass settles with about 5.5 us at ss_cold and the
reference filter with 3.8 us, so the receiver needs 35 us of dark after the
supply ramp. The slicer's power-up blanking lifts thr to vdda while the
supply ramps, so thr settles onto its level from above. In a 40 us dark
transient from the 5 us ramp at ss_cold (the prbs bench's supplies, the
core extracted and the other blocks from their schematics), thr - out is
1.8 mV above its final 111.5 mV at 39 us, where it was 1.7 mV short of it
before the blanking. The prbs and seq_channel benches and the sequencer's
INJ hold leave 35 us of dark.

4 Resistor noise
================

Poly resistors were checked to make noise in .noise. The post script takes
RF's input-referred density at the lowest point of the sweep and divides it
by sqrt(4kT/RF), with RF from the bench's 100 nA step, and the bench fails
outside 0.8 to 1.25. RF's noise current also enters the output node, where
the delay stage's output resistance adds to it, so the ratio sits a few
percent above one. The ratios of the runs in section 3 are listed below.

=======  ==============
Corner   rf_noise_ratio
=======  ==============
tt       1.015
ss_cold  1.010
ss_hot   1.017
ff_cold  1.012
ff_hot   1.022
=======  ==============

R1 (rppd) and the MIM capacitors' series resistors are listed too, so every
kind of passive on the die is seen to make noise.

5 Refreshing the budget
=======================

``make noise-budget`` builds the netlists, runs tia_noise at tt, ss_hot and
ff_hot into build/noise/ and prints the table of section 3.2 in the form
above, followed by the five largest devices of each run. The table can be
pasted over section 3.2 as it stands. The target prints the table also when
a noise row is missed and then ends with the simulator's non-zero status.

6 Limits of these figures
=========================

The core is the extracted layout with capacitance only, and the other
blocks are schematics with estimated wire loads. No figure comes from
mismatch samples or a lit operating point, because .noise was run in the
dark only. ngspice's own inoise_total, which the row judges, read between
0.01% and 1.3% above the trapezoid integral of its own input spectrum over
the same band on the first transistor version. On a resistor with a
capacitor, whose input density is flat, it read 0.66% above the exact
value, so the row's figure errs high and is kept as it is.
