========================================
gigrx Core and Replica Operating Points
========================================

1 Conditions
============

The tables below come from the op_points bench, run at the five corners
with ``signoff sim signoff/gigrx.toml op_points`` on the schematic netlists
before the core was drawn (2026-12-23, C_D 8.2 um; ``--schematic`` gives the
same netlists now, and the later C_D of 8.5 um and then 8.1 um leaves the DC levels
as they are). Each point is the end of a transient from the
supply ramp, at 29.9 us in the dark, at 49.9 us after a 1 uA DC
photocurrent steps on at 30 us and at 69.9 us after it rises to 1.5 uA at
50 us. The replica takes only its half-peak current, so it has one state.
The node levels of the same runs are in the level plan of the TIA.

The columns give VREF in volts, the tail, pair and delay-device (M5)
currents in microamperes, the first-stage level gap v(x) - v(d) in
millivolts, and each saturated device's margin ``|VDS| - |VDSAT|`` in
millivolts. A negative margin would mean that the device has left
saturation.

2 gigrx_tia_core
================

The core's points are listed below.

=======  ======  =====  =====  =====  =====  =====  ===  ==  ===  ===  ===  ===
Corner   Light   VREF   Tail   M1     M2     M5     Gap  MT  M1   M2   M4   M5
=======  ======  =====  =====  =====  =====  =====  ===  ==  ===  ===  ===  ===
tt       dark    0.435  30.81  17.68  13.13  6.91   88   72  335  427  254  587
tt       1 uA    0.435  30.73  16.51  14.22  10.28  44   68  340  386  298  406
tt       1.5 uA  0.435  30.69  15.96  14.73  11.98  24   67  343  368  318  316
ss_cold  dark    0.482  28.03  15.62  12.41  5.20   68   64  227  297  357  451
ss_cold  1 uA    0.483  27.96  14.31  13.65  8.61   14   60  232  247  411  188
ss_cold  1.5 uA  0.483  27.92  13.66  14.25  10.32  -13  58  235  222  437  56
ss_hot   dark    0.474  31.22  18.04  13.19  6.96   105  82  125  234  244  398
ss_hot   1 uA    0.475  31.13  16.84  14.29  10.32  55   77  131  189  294  202
ss_hot   1.5 uA  0.475  31.08  16.27  14.81  12.00  32   75  134  168  317  104
ff_cold  dark    0.398  30.17  17.01  13.16  7.17   67   62  559  628  266  775
ff_cold  1 uA    0.398  30.11  15.91  14.20  10.56  30   59  563  593  303  616
ff_cold  1.5 uA  0.398  30.08  15.39  14.68  12.26  12   58  565  577  321  536
ff_hot   dark    0.389  33.16  19.33  13.83  9.56   97   81  461  562  159  724
ff_hot   1 uA    0.389  33.09  18.30  14.79  12.88  62   77  466  531  193  605
ff_hot   1.5 uA  0.389  33.05  17.82  15.23  14.55  46   75  468  516  210  546
=======  ======  =====  =====  =====  =====  =====  ===  ==  ===  ===  ===  ===

3 gigrx_tia_replica
===================

The replica's points are listed below.

=======  =====  =====  ====  ====  ====  ====  ===  ==  ===  ===  ===  ===
Corner   Light  VREF   Tail  M1    M2    M5    Gap  MT  M1   M2   M4   M5
=======  =====  =====  ====  ====  ====  ====  ===  ==  ===  ===  ===  ===
tt       dark   0.435  8.24  4.60  3.64  2.15  75   67  331  409  271  498
ss_cold  dark   0.482  8.35  4.52  3.83  1.73  58   54  216  276  373  324
ss_hot   dark   0.474  8.62  4.85  3.77  2.17  93   73  118  215  261  300
ff_cold  dark   0.398  7.71  4.22  3.48  2.21  51   59  559  612  282  698
ff_hot   dark   0.389  8.26  4.70  3.56  2.82  80   79  464  547  176  665
=======  =====  =====  ====  ====  ====  ====  ===  ==  ===  ===  ===  ===

4 Reading
=========

The delay device carries 5.2 to 9.6 uA in the dark and rises with light,
because its current is the output level over RC plus the photocurrent. The
tail carries 28 to 33 uA and the first-stage gap stays within -13 to
+105 mV, so the lighter side of the pair keeps at least 40% of the tail.
Every margin is at least 56 mV in the core and 54 mV in the replica.
