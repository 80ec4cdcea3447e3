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
entries of the sign-off configuration, at commit 1cf84ae. The amplifier
core gigrx_tia_core was simulated from its extracted layout (capacitance
only) and the other blocks from their schematic netlists. The benches were
tia_ac, headroom, tia_loop, replica_loop, tia_noise, prbs, idle, bw_gain and
seq_channel. Two cases with the mixed process corners were added to the
ten above, slow NMOS with fast PMOS (sf_wcs_cold_lv: sf, 1.08 V, -40 C,
wcs) and fast NMOS with slow PMOS (fs_bcs_hot_lv: fs, 1.08 V, 85 C, bcs).

3 Results
=========

Every case decodes its 64 bits without error, keeps rx low in the dark
after power-up, passes the sequencer's run on the transistor channel and
meets every row that the specification sets on these benches. The limits
are a transimpedance of at least 85 kohm, a bandwidth of at least 1.5 MHz,
peaking below 2 dB, a phase margin of at least 45 deg, noise of at most
1.5 nA rms, 0 errors, a pulse-width error of at most 0.15 UI and a headroom
of at least 50 mV. The supply current and the bandwidth gain are specified
at typical only and are given for reference.

The figures of each case are listed below. The AC figures and the phase
margins are the worse of dark and 1 uA, and the headroom is the least over
the dark, 1 uA and 1.5 uA.

==============  ======  =====  =======  ========  =====  =======  =====  ======  ======  ======  =====
Case            ZT      BW     Peaking  Headroom  PM     PM rep.  Noise  Errors  PW err  Supply  BW
                (kohm)  (MHz)  (dB)     (mV)      (deg)  (deg)    (nA)           (UI)    (uA)    gain
==============  ======  =====  =======  ========  =====  =======  =====  ======  ======  ======  =====
ss_cold         228.9   5.53   0.55     53        57.6   64.0     0.72   0       0.006   57.6    1.361
ff_hot_lv       99.0    5.39   0.00     69        71.1   76.2     1.34   0       0.004   67.8    1.363
ss_bcs_cold_lv  136.1   7.25   0.04     54        63.2   65.2     0.88   0       0.004   61.6    1.415
ss_bcs_cold_hv  136.6   7.86   0.29     59        59.9   62.6     0.87   0       0.003   62.2    1.401
ss_bcs_hot_lv   98.9    5.31   0.00     71        72.2   75.7     1.38   0       0.007   68.6    1.360
ss_bcs_hot_hv   99.3    5.82   0.00     79        70.0   74.0     1.37   0       0.008   69.2    1.392
ff_wcs_cold_lv  229.2   5.71   0.94     52        54.6   64.2     0.70   0       0.004   58.1    1.359
ff_wcs_cold_hv  229.7   6.07   1.44     57        51.2   62.0     0.69   0       0.003   58.7    1.323
ff_wcs_hot_lv   167.7   4.38   0.00     69        64.6   74.4     1.09   0       0.006   63.6    1.412
ff_wcs_hot_hv   168.2   4.70   0.12     76        62.3   72.9     1.08   0       0.007   64.2    1.424
sf_wcs_cold_lv  229.1   5.66   0.72     56        56.2   63.6     0.71   0       0.005   57.9    1.354
fs_bcs_hot_lv   98.8    5.26   0.00     69        71.8   76.4     1.36   0       0.003   67.8    1.355
==============  ======  =====  =======  ========  =====  =======  =====  ======  ======  ======  =====

4 Range and start-up
====================

The table below gives the figures at a 1.5 uA DC peak, the channel
latency of the sequencer's run (inj edge to rx edge) and the time rx spent
high in the dark after the supply ramp.

==============  =======  =====  ========  ===========  =========
Case            Peaking  PM     Headroom  Latency      rx high
                at 1.5   at     at 1.5    (ns)         after
                uA (dB)  1.5    uA (mV)                power-up
                         uA                            (s)
==============  =======  =====  ========  ===========  =========
ss_cold         0.23     60.7   53        82.0-84.0    0
ff_hot_lv       0.00     70.0   69        80.9-85.3    0
ss_bcs_cold_lv  0.04     63.1   54        73.1-73.9    0
ss_bcs_cold_hv  0.37     59.2   59        71.9-73.3    0
ss_bcs_hot_lv   0.00     71.6   71        86.7-91.5    0
ss_bcs_hot_hv   0.00     69.1   79        85.6-91.7    0
ff_wcs_cold_lv  0.89     55.0   52        77.5-79.3    0
ff_wcs_cold_hv  1.61     50.1   57        75.3-80.5    0
ff_wcs_hot_lv   0.04     63.6   69        87.9-93.2    0
ff_wcs_hot_hv   0.26     60.6   76        86.6-94.0    0
sf_wcs_cold_lv  0.48     58.2   56        79.7-80.7    0
fs_bcs_hot_lv   0.00     71.0   69        85.8-89.4    0
==============  =======  =====  ========  ===========  =========

5 Reading
=========

No case fails a row that the specification sets at every corner, and every
block works at every crossing. The closest figures are the ones below.

* The noise is 1.38 nA at ss_bcs_hot_lv, 8% under its limit, because RF is
  smallest there while the slow devices run hot.
* The core's phase margin falls to 51.2 deg at ff_wcs_cold_hv and to
  50.1 deg at 1.5 uA, where the loop gain is highest. The peaking there is
  1.44 dB at 1 uA and 1.61 dB at 1.5 uA, under the 2 dB limit.
* The headroom is 52 mV at ff_wcs_cold_lv.
* The bandwidth gain, which the specification sets at typical on the
  schematic, is under 1.4 in eight of the twelve cases (1.32 at
  ff_wcs_cold_hv to 1.42 at ff_wcs_hot_hv). The delay stage is mostly a lag
  (design review, item R18), so its gain over the loop without C_D moves
  with the loop gain and the MIM corner. This is recorded, not mended,
  since no row holds the gain off typical.
* The channel latency spans 71.9 to 94.0 ns, inside the 67.5 to 96.8 ns of
  the five corners on which the sequencer's LATENCY was chosen.

The following were not run at the crossings: the design script, model_fit,
the mismatch samples and ss_cold at 1.32 V.
