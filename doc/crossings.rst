================================
gigrx Crossings of the Corners
================================

1 Cases
=======

The sign-off corners pair slow devices with worst-case passives at 1.08 V
and fast devices with best-case passives at 1.32 V. The specification's
ranges also allow the crossings below, where process, supply, temperature
and the passives' corner pull in different directions. Slow and cold at
1.08 V is the ss_cold corner itself. The passives' corner is applied to
rhigh, rppd and the MIM together, best case (bcs) being low resistance and
low capacitance. Where the worse supply was not known in advance, both ends
were run.

The cases are listed below.

==============  =======  ==========  ===========  ========
Case            Process  Supply (V)  Temp. (C)    Passives
==============  =======  ==========  ===========  ========
ss_cold         ss       1.08        -40          wcs
ff_hot_lv       ff       1.08        85           bcs
ss_bcs_cold_lv  ss       1.08        -40          bcs
ss_bcs_cold_hv  ss       1.32        -40          bcs
ss_bcs_hot_lv   ss       1.08        85           bcs
ss_bcs_hot_hv   ss       1.32        85           bcs
ff_wcs_cold_lv  ff       1.08        -40          wcs
ff_wcs_cold_hv  ff       1.32        -40          wcs
ff_wcs_hot_lv   ff       1.08        85           wcs
ff_wcs_hot_hv   ff       1.32        85           wcs
==============  =======  ==========  ===========  ========

2 Runs
======

Each case was run once with ``signoff sim`` on a configuration kept outside
the project, which holds the cases above as its corners and the bench
entries of the sign-off configuration. Every figure comes from the
schematic netlists of commit 3d47e25. No block is drawn, so nothing here
comes from an extracted layout. The benches were op_points, tia_ac,
tia_loop, replica_loop, tia_noise, prbs and idle. The replica_loop figures
were taken with the loop probed at the replica's out, ahead of its output
filter, and with the slicer's 30 fF on thr, because the committed bench
probes after the filter.

The figures of section 4 come from four short decks outside the project,
run the same way. They are a 150 us dark transient from the supply ramp, an
operating point of the slicer and replica at 0, 1 and 1.5 uA, the AC
response at 1 and 1.5 uA, and tia_loop with 1.5 uA in place of 1 uA.

3 Results
=========

Every case decodes its 64 bits without error and meets every row that the
specification sets on these benches. The limits are a transimpedance of at
least 85 kohm, a bandwidth of at least 1.5 MHz, peaking below 2 dB, a phase
margin of at least 45 deg, noise of at most 1.5 nA rms, 0 errors, a
pulse-width error of at most 0.15 UI and a headroom of at least 50 mV. The
supply current is specified at typical only and is given for reference.

The figures of each case are listed below. Headroom is the least margin of
the core's saturated devices, dark and at 1 uA, and the phase margins are
the worse of dark and lit.

==============  ======  =====  =======  ========  =====  =======  =====  ======  ======  ======
Case            ZT      BW     Peaking  Headroom  PM     PM rep.  Noise  Errors  PW err  Supply
                (kohm)  (MHz)  (dB)     (mV)      (deg)  (deg)    (nA)           (UI)    (uA)
==============  ======  =====  =======  ========  =====  =======  =====  ======  ======  ======
ss_cold         228.3   5.52   0.13     60        60.2   64.8     0.73   0       0.024   57.6
ff_hot_lv       98.5    5.22   0.00     71        73.2   74.5     1.40   0       0.004   67.9
ss_bcs_cold_lv  135.5   7.13   0.00     60        65.8   64.8     0.92   0       0.003   61.6
ss_bcs_cold_hv  136.0   7.79   0.00     66        62.7   61.4     0.91   0       0.002   62.3
ss_bcs_hot_lv   98.4    5.14   0.00     75        74.2   74.7     1.46   0       0.008   68.7
ss_bcs_hot_hv   98.9    5.63   0.00     83        72.2   72.6     1.44   0       0.009   69.2
ff_wcs_cold_lv  228.6   5.70   0.18     54        57.3   63.7     0.71   0       0.017   58.0
ff_wcs_cold_hv  229.1   6.09   0.39     59        54.0   60.0     0.70   0       0.015   58.5
ff_wcs_hot_lv   167.2   4.28   0.00     71        66.9   72.4     1.11   0       0.005   63.5
ff_wcs_hot_hv   167.8   4.61   0.00     78        64.7   70.4     1.09   0       0.006   64.0
==============  ======  =====  =======  ========  =====  =======  =====  ======  ======  ======

4 Range and start-up
====================

The table below extends the range to a 1.5 uA DC peak and gives the
threshold's settling when the pattern starts, 20 us after the supply ramp.
The core margin is the least over dark, 1 uA and 1.5 uA from op_points. The
slicer column is the margin of its input device on out at 1.5 uA. The
threshold error is the amount by which thr - out falls short of its final
value at 25 us, and the placement is the final threshold as a share of the
1 uA swing.

==============  ======  =======  ======  =======  =====  =========  =========
Case            Core    Replica  Slicer  Peaking  PM     Threshold  Placement
                margin  tail     input   to 1.5   at     error at
                (mV)    (mV)     (mV)    uA (dB)  1.5    25 us
                                                  uA     (mV)
==============  ======  =======  ======  =======  =====  =========  =========
ss_cold         56      54       54      0.30     62.5   20.3       0.488
ff_hot_lv       69      73       265     0.00     72.1   0.0        0.507
ss_bcs_cold_lv  58      54       179     0.00     65.6   0.4        0.497
ss_bcs_cold_hv  64      59       412     0.14     61.8   0.4        0.496
ss_bcs_hot_lv   74      71       175     0.00     73.6   0.1        0.521
ss_bcs_hot_hv   81      79       405     0.00     71.3   0.1        0.520
ff_wcs_cold_lv  52      55       141     0.62     57.6   15.4       0.489
ff_wcs_cold_hv  57      59       374     1.21     52.9   15.1       0.489
ff_wcs_hot_lv   69      74       170     0.00     65.8   4.8        0.506
ff_wcs_hot_hv   76      80       401     0.08     63.0   4.7        0.506
==============  ======  =======  ======  =======  =====  =========  =========

5 Reading
=========

No case fails a row, and every block works at every crossing. The closest
figures are the ones below.

* The noise is 1.46 nA at ss_bcs_hot_lv, 2.5% under its limit, because RF
  is smallest there (106.7 kohm) while the slow devices run hot. The
  1.08 V end is the worse one by 0.02 nA.
* The core's phase margin falls to 54.0 deg at ff_wcs_cold_hv and to
  52.9 deg at 1.5 uA, where the loop gain reaches 51. The peaking there is
  0.39 dB in the dark and 1.21 dB at 1.5 uA.
* The headroom is 54 mV at ff_wcs_cold_lv (tail at 1 uA), and the tail
  falls to 52 mV at 1.5 uA, which the headroom row does not reach.
* With worst-case passives in the cold, the threshold is still 15 to 20 mV
  short when the pattern starts, and the first long run carries most of
  the pulse-width error (0.024 UI at ss_cold, 0.017 UI at ff_wcs_cold_lv).
* Fast devices with worst-case passives in the heat widen the first-stage
  gap to 130 mV and the pair imbalance to 6.0 uA, beyond the 105 mV and
  5 uA of the level plan. The systematic offset stays at 23.6 mV, within
  its 30 mV.

The following were not run at the crossings: bw_gain (its row is set at
typical), seq_channel, the design script, mismatch samples, the sf and fs
process corners, and ss_cold at 1.32 V.
