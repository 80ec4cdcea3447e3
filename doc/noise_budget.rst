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
where the first matching rule wins. They are listed below.

================  ============================================================
Group             Instances
================  ============================================================
rf                xrx.xcore.xrf
pair              xrx.xcore.xm1, xm2
mirror            xrx.xcore.xm3, xm4, xr1
delay             xrx.xcore.xm5, xre, xrc, xcd, xm6 and the M6 bias line (xmb2,
                  xmpb, xrp, xcp)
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
at each corner on the schematic netlists (2026-12-23). No figure comes from
an extracted layout or from the model. The specification allows 1.5 nA at
every corner (stretch 1.0 nA).

=======  ==============  =================  =========
Corner   in_rms_a (nA)   in_out_rms_a (nA)  rf_ohm
=======  ==============  =================  =========
tt       3.588           1.413              167 204
ss_cold  3.306           1.641              243 136
ss_hot   4.784           2.077              182 565
ff_cold  3.136           1.382              145 956
ff_hot   4.959           2.207              109 595
=======  ==============  =================  =========

The noise row is missed at every corner at the decision point. At the
amplifier output alone it is met at tt and ff_cold only.

3.2 Grouped contributions
-------------------------

The grouped budget below was printed by ``make noise-budget`` on the same
schematic netlists (2026-12-23). Each column is one corner at the decision
point or at out, in nA rms over 1 kHz to 2 MHz.

==========================================  ===========  ======  ===============  ==========  ===============  ==========
contribution (nA rms)                       tt decision  tt out  ss_hot decision  ss_hot out  ff_hot decision  ff_hot out
==========================================  ===========  ======  ===============  ==========  ===============  ==========
RF                                          0.477        0.480   0.538            0.543       0.670            0.673
input pair (M1, M2)                         0.625        0.631   0.950            0.957       0.786            0.794
mirror (M3, M4) and R1                      0.642        0.650   1.059            1.068       0.856            0.869
delay stage (M5, RE, RC, C_D, M6, M6 bias)  0.478        0.489   0.809            0.822       0.617            0.633
reference (gigrx_reference)                 0.125        0.252   0.152            0.299       0.113            0.355
bias lines (tail, gigrx_bias)               0.681        0.791   0.904            1.045       1.364            1.565
half-peak source                            0.916        0.038   0.822            0.050       1.016            0.078
replica (gigrx_tia_replica)                 3.194        0.011   4.222            0.018       4.383            0.014
slicer                                      0.014        0.001   0.023            0.002       0.014            0.002
other (Rpd, injector, buffers)              0.066        0.066   0.072            0.072       0.072            0.072
total                                       3.576        1.409   4.724            2.054       4.930            2.197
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
total              not given             0.95 nA       1.2 nA
=================  ====================  ============  ==============

3.4 Largest terms
-----------------

At the decision point the replica dominates at every corner that was run
(3.19 nA at tt, 4.22 nA at ss_hot and 4.38 nA at ff_hot). Its mirror output
M4, its input pair, its M6 source and its RF are each above 1 nA. The
half-peak source follows with 0.82 to 1.02 nA. Both reach thr with the
replica's full transimpedance and are not part of the design's budget,
which assumes that thr carries only its DC level.

At out, RF and the pair with the mirror agree with the design's budget,
while the delay stage and the bias lines do not. RF (0.48 nA at tt and
0.67 nA at ff_hot) agrees with 0.45 and 0.68 nA. The pair, mirror and R1
together give 0.91 nA at tt against 0.88 nA. The delay stage gives 0.49 nA at
tt and 0.82 nA at ss_hot against 0.22 nA. The bias lines, which the design
does not budget, give 0.79 nA at tt and 1.57 nA at ff_hot and are the
largest term at ff_hot, where the bias cell's PMOS diode (xrx.xbias.xmp0,
0.86 nA) and the core's bias filter resistor (xrx.xcore.xrb, 0.69 nA) lead
the list. At ss_hot the core's mirror output M4 (0.93 nA) is the largest
single device. The reference gives 0.25 to 0.36 nA at out, in line with its
0.25 nA, and about half of that at the decision point.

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
tt       1.057
ss_cold  1.055
ss_hot   1.087
ff_cold  1.045
ff_hot   1.091
=======  ==============

R1 (rppd) shows 0.27 nA at out at tt, and the MIM capacitors' series
resistors are listed too, so every kind of passive on the die is seen to
make noise.

5 Refreshing the budget
=======================

``make noise-budget`` builds the netlists, runs tia_noise at tt, ss_hot and
ff_hot into build/noise/ and prints the table of section 3.2 in the form
above, followed by the five largest devices of each run. The table can be
pasted over section 3.2 as it stands. The target prints the table also when
a noise row is missed and then ends with the simulator's non-zero status.

6 Limits of these figures
=========================

Every figure here is from the schematic netlists with estimated wire loads.
None comes from an extracted layout, mismatch samples or a lit operating
point, because .noise was run in the dark only. ngspice's own inoise_total,
which the row judges, reads between 0.01% and 1.3% above the trapezoid
integral of its own input spectrum over the same band (1.25% at ss_hot). On
a resistor with a capacitor, whose input density is flat, it read 0.66%
above the exact value, so the row's figure errs high and is kept as it is.
