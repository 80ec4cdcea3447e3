========================================
gigrx Core and Replica Operating Points
========================================

1 Conditions
============

The table below comes from the op_points bench, run once at each corner
with ``signoff sim signoff/gigrx.toml op_points --corner CORNER`` on the
schematic netlists (2026-12-23). Each point is the end of a transient from
the supply ramp, at 29.9 us in the dark and at 49.9 us after a 1 uA DC
photocurrent steps on at 30 us. The replica takes its quarter-scale share
(0.25 uA) of the same peak on its input, beside its 0.125 uA half-peak
current. The operating point alone was not used.

The columns give VREF in volts, the tail and delay-device (M5) currents in
microamperes, the first-stage level gap v(x) - v(d) in millivolts, and each
saturated device's margin |VDS| - |VDSAT| in millivolts. A negative margin
means the device has left saturation.

2 gigrx_tia_core
================

The core's points are listed below.

=======  =====  =====  =====  ====  ====  ===  ===  ===  ===  ===  ====  ===
Corner   Light  VREF   Tail   M5    Gap   MT   M1   M2   M4   M5   M6    MB2
=======  =====  =====  =====  ====  ====  ===  ===  ===  ===  ===  ====  ===
tt       dark   0.634  16.65  5.96  22    234  149  171  325  241  233   314
tt       1 uA   0.634  16.59  4.19  -80   226  160  77   426  468  83    314
ss_cold  dark   0.764  16.39  3.77  175   313  -57  127  256  487  12    209
ss_cold  1 uA   0.764  16.14  0.95  -49   281  -17  -73  479  837  -177  209
ss_hot   dark   0.658  16.61  4.63  163   240  -63  109  189  302  29    130
ss_hot   1 uA   0.658  16.50  2.59  16    223  -42  -25  336  558  -121  130
ff_cold  dark   0.615  16.72  7.59  -142  234  366  220  479  207  431   512
ff_cold  1 uA   0.615  16.67  5.82  -222  228  373  144  559  403  298   512
ff_hot   dark   0.508  16.88  9.73  -96   160  366  266  352  -26  460   439
ff_hot   1 uA   0.508  16.83  8.03  -175  153  375  193  431  127  367   439
=======  =====  =====  =====  ====  ====  ===  ===  ===  ===  ===  ====  ===


3 gigrx_tia_replica
===================

The replica's points are listed below.

=======  =====  =====  ====  ====  ====  ===  ===  ====  ===  ===  ====  ===
Corner   Light  VREF   Tail  M5    Gap   MT   M1   M2    M4   M5   M6    MB2
=======  =====  =====  ====  ====  ====  ===  ===  ====  ===  ===  ====  ===
tt       dark   0.634  4.44  1.42  -21   255  151  130   368  330  279   528
tt       1 uA   0.634  4.41  0.98  -121  247  162  37    468  556  128   528
ss_cold  dark   0.764  4.31  0.83  109   329  -50  64    323  619  8     391
ss_cold  1 uA   0.764  4.04  0.13  -133  241  50   -124  562  905  -115  391
ss_hot   dark   0.658  4.46  1.08  111   262  -59  59    243  397  76    363
ss_hot   1 uA   0.658  4.41  0.59  -33   242  -33  -69   386  645  -70   363
ff_cold  dark   0.615  4.41  1.85  -177  253  368  186   513  286  477   705
ff_cold  1 uA   0.615  4.39  1.41  -254  247  375  112   591  481  343   705
ff_hot   dark   0.508  4.55  2.41  -126  185  366  235   384  33   544   681
ff_hot   1 uA   0.508  4.53  1.98  -200  179  375  166   458  184  450   681
=======  =====  =====  ====  ====  ====  ===  ===  ====  ===  ===  ====  ===

4 Reading
=========

The first-stage gap follows the supply, because the mirror's diode node
hangs from vdda while the delay gate is set by VGS5 and RE. It is within
25 mV at tt and reaches +175 mV at ss_cold and -222 mV at ff_cold with a
peak. The input pair leaves saturation at the slow corners (M1 -57 mV at
ss_cold) and the PMOS source M6 at ss_cold and ss_hot with a peak, where the
delay device keeps only a quarter of its dark current. The delay device
itself is at its edge at ff_hot in the dark (-26 mV). These points are the
starting data for closing the corners.
