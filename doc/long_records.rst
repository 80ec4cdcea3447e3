==================
gigrx Long Records
==================

1 Model of the TIA
==================

The long records run through a Verilog-A model of the core's forward
amplifier (model/gigrx_tia.va), which sits between in, vref and out. The
testbench adds RF, the 5 pF photodiode with its 100 ohm and the slicer's
load as ordinary elements. With P(x) = (1 - x/2) / (1 + x/2), the model
gives::

    v(out) = v(vref) - G P(s tau_i) P(s tau_a) / (1 + s tau_s) (v(in) - v(vref) - v_os)

where G is the loop gain at DC, tau_i the intrinsic delay, tau_a the
all-pass delay of the delay stage, tau_s = 1/p_s its lag and v_os the input
offset that puts out at its dark level. Every section is written with ddt,
because OpenVAF compiles continuous-time Verilog-A only.

The delay device's current rises with the output level, so the loop is
faster when lit. G, the input capacitance (and so p1), tau_i, tau_a and
tau_s are therefore fitted twice, in the dark and at a 1 uA DC
photocurrent, and follow the output level between the two points as
P(x) = P_dark (P_lit / P_dark)^x, with x = 0 at the dark level of
v(out) - v(vref) and x = 1 at the lit level. The level is v(out) - v(vref)
through a first-order lag of 200 ns, so that the gain's slope with the
level acts only below about 0.8 MHz and each fitted point keeps its own
small-signal response. x is bounded softly at +-4.08 by a tanh, so that an
overload cannot drive the parameters to extremes.

The open-loop pole p1 is not a pole of the model. In the testbench it forms
from RF and the input capacitance, so the model adds c_in from in to ground
with RF (C_PD + c_in) = 1/p1. c_in comes out near 2.9 pF at every corner,
well above the core's own input, because the model's output is ideal and
c_in also carries the delay stage's output resistance, which sits in series
with RF in the core.

The delay stage is written as it behaves. It is driven from the first
stage's R1/2, so C_D, multiplied by the stage's gain, makes a pole at x far
below the stage's right-half-plane zero, and the stage acts mostly as a lag
(the mixed delays of the thesis "High Gain and Bandwidth Current-Mode
Amplifiers: Study and Implementation", section 3.3.3). The ratio R of the
loop gains with and without C_D is fitted as P(s tau_a) / (1 + s tau_s)
from 0.25 to 2 times the loop's crossover. The all-pass part has unit
magnitude, so tau_s follows from ``|R|`` alone, by a least-squares fit of
``|R|^-2 - 1 = (w tau_s)^2`` with each residual weighted by ``|R|^2``, which
follows the error in dB. tau_a is then fitted on the phase that the lag
leaves. In the model_fit run of section 1.1 the fit misses R by at most
0.04 dB and 0.4 deg rms at any corner (stage_fit_db, stage_fit_deg).

1.1 Parameters
--------------

The model_fit bench sets the model at each corner from the design script's
own runs on the extracted core (capacitance only), with the bias cell and
the reference from their schematics. G and p1 come from the loop gain by
Tian's probe with C_D removed, RF from the real part of the impedance into
RF in the same run, tau_i from the 2 MHz tone with C_D removed, tau_s and
tau_a from a second loop run with the drawn C_D, and v_os from the dark
level of out above vref in a DC sweep. The same runs are repeated with a
1 uA DC photocurrent for the lit point. No parameter is taken from a
closed-loop run. The tables below give the parameters of the model_fit
run that ``make long`` made at commit 32b00f2, first in the dark and then
at the lit point.

=========  =====  ========  ========  =======  =======  =======  =======  =======  =======
Corner     G      p1        RF        c_in     tau_i    tau_s    p_s      tau_a    v_os
                  (kHz)     (kohm)    (pF)     (ns)     (ns)     (MHz)    (ns)     (mV)
=========  =====  ========  ========  =======  =======  =======  =======  =======  =======
tt         26.4   123.6     162.8     2.91     5.90     15.6     10.2     0.94     16.1
ss_cold    38.6   85.1      236.6     2.90     6.75     22.4     7.11     0.39     10.1
ss_hot     22.5   113.9     177.7     2.87     6.47     18.2     8.76     1.12     21.7
ff_cold    32.6   140.1     142.3     2.98     5.26     13.2     12.1     0.69     10.3
ff_hot     18.3   187.4     106.9     2.95     5.26     10.4     15.3     1.30     21.2
=========  =====  ========  ========  =======  =======  =======  =======  =======  =======

=========  =====  ========  =======  =======  =======  ==========  ==========
Corner     G      p1        tau_i    tau_s    tau_a    Dark level  Lit level
                  (kHz)     (ns)     (ns)     (ns)     (mV)        (mV)
=========  =====  ========  =======  =======  =======  ==========  ==========
tt         30.0   124.0     5.89     16.7     0.70     15.5        171.1
ss_cold    41.3   86.5      6.66     22.9     0.19     9.9         239.3
ss_hot     25.2   114.8     6.43     19.1     0.89     20.8        189.1
ff_cold    36.7   140.4     5.27     14.1     0.47     10.0        147.1
ff_hot     20.7   187.5     5.23     11.2     1.11     20.1        120.0
=========  =====  ========  =======  =======  =======  ==========  ==========

The lit point raises G by 7 to 13 % and leaves p1 and tau_i within 2 %.
In that run the fit misses the ratio of the loop gains by at most 0.05 dB
and 0.51 deg rms at either point (stage_fit_db, stage_fit_deg and their
lit names).

The stage's magnitude change at the loop's crossover, which is 0 dB for an
all-pass, is -0.40 dB at tt, -0.74 dB at ss_cold, -0.35 dB at ss_hot,
-0.51 dB at ff_cold and -0.21 dB at ff_hot (stage_change_db, same run).

1.2 Agreement
-------------

model_fit runs the model's closed-loop AC with the photodiode, RF and the
slicer's load, and the transistors' closed-loop AC in the same bench, once
in the dark and once at 1 uA DC. It prints bw_error_pct for each state,
and the model_bandwidth row judges both. The table below compares the
-3 dB bandwidths of the run of section 1.1. The model reads 3.5 to 4.9 %
low in the dark and 3.0 to 4.3 % low when lit, within the specification's
10 %. Before the lit point was fitted, the model read 13 to 16 % low at
1 uA, because its parameters were the dark ones.

=========  ==========  ==========  ======  ==========  ==========  ======
Corner     Dark, core  Dark, model Error   Lit, core   Lit, model  Error
           (MHz)       (MHz)       (%)     (MHz)       (MHz)       (%)
=========  ==========  ==========  ======  ==========  ==========  ======
tt         5.676       5.425       4.41    6.504       6.295       3.22
ss_cold    5.574       5.378       3.53    5.988       5.809       2.98
ss_hot     4.353       4.173       4.13    4.995       4.844       3.01
ff_cold    8.125       7.775       4.31    9.006       8.721       3.17
ff_hot     5.831       5.547       4.88    6.901       6.606       4.28
=========  ==========  ==========  ======  ==========  ==========  ======

At 1 uA the core peaks by 0.41 dB at ff_cold and 0.52 dB at ss_cold, and
the model by 0.50 and 0.54 dB.

1.3 Fitted lag of C_D
---------------------

The project row stage_lag holds tau_s within 7 to 34 ns at every corner.
The bounds leave a third below the lowest corner (10.4 ns at ff_hot) and
half above the highest (22.4 ns at ss_cold). With C_D drawn from the mirror
diode d to out instead of from x to out (the planted fault
cd_on_mirror_diode), the stage no longer lags but leads. On a scratch copy
with the patch applied and rebuilt, model_fit gave the lags below, and the
row failed at every corner, while the same commit (f03d8f1) without the
patch passed at every corner. Under the patch the model is not fitted and bw_error_pct
is not printed, so the model_bandwidth row cannot pass either.

=========  ==================
Corner     tau_s with the
           fault (ns)
=========  ==================
tt         -10.0
ss_cold    -11.0
ss_hot     -11.0
ff_cold    -8.8
ff_hot     -8.7
=========  ==================

2 Records
=========

2.1 Set-up
----------

Each record is a transient of the receiver with the model in place of the
core. The replica, the slicer, the bias cell and the reference are
simulated at transistor level from their schematics, wired as in the top
level with its estimated wire loads, at the same corner as the model's
parameters. The supply and the bias current ramp up over 5 us, and the
pattern starts after 40 us. The photocurrent has 1 uA peaks and 20 ns
edges at 2 Mb/s. The decision is read at the slicer's output slc against
half the supply, and the output buffer is left out. A record takes about
2.5 minutes of one core, so the threshold path needs no stand-in. The two
patterns are listed below.

=========  ===========================================  ======
Pattern    Bits                                         Length
=========  ===========================================  ======
PRBS7      x^7 + x^6 + 1, seed all ones, 16 periods     2032
PRBS9      x^9 + x^5 + 1, seed all ones, 4 periods      2044
=========  ===========================================  ======

2.2 Noise
---------

ngspice's devices are silent in transient, so the noise is an estimate. A
Gaussian current from trrandom, held for 50 ns and seeded by the run's
seed (1), is added at the photodiode. Its standard deviation is sized so
that, through the model's closed-loop transimpedance and with the held
samples' sinc^2 spectrum, it gives the decision point the rms noise that
.noise finds there on the transistors over 1 kHz to 100 MHz
(out_wide_rms_v of the tia_noise bench, extracted core), which is the
whole band that the model passes. That figure is 0.92 to 0.97 mV at the
five corners, 5 to 8 times the 1 kHz to 2 MHz figure referred to the
decision point, because the amplifier's input noise rises with frequency
up to the loop's bandwidth. The noise measured on v(out) - v(thr) in the
last 10 us of dark before the pattern (about a cubic trend, which takes out
the threshold's settling) agrees with it within 1.6 % at every corner. The
noise margin is the eye height at the decision point over that rms noise.

The current is white at the input, while the amplifier's own noise is
shaped, so the records carry the right total noise at the decision point
but not its spectrum. The model is linear within each state and the
noise is over a hundred times smaller than the eye, so the records show
the eye's opening, the threshold's offset and the pulse-width error that
the fitted loop gives over long patterns, but not an error rate, which at
that margin is far below what any record could count.

3 Results
=========

The records were made by ``make long`` in the project's working tree at
commit 32b00f2, with the model's parameters and the noise from the
model_fit and tia_noise runs of the same target at each corner. Every
figure below comes from the model for the core and from the schematics
for the threshold path.

The table below gives the bit errors, the worst pulse-width error, the eye
height of v(out) - v(thr) at its best sampling phase, the rms noise at the
decision point of section 2.2, the noise margin and the noise measured in
the record's dark. Every record decodes without error.

=========  =======  ======  ========  ======  ========  ======  ========
Corner     Pattern  Errors  Pulse     Eye     Noise     Noise   Record
                            width     height  (mV)      margin  noise
                            (UI)      (mV)                      (mV)
=========  =======  ======  ========  ======  ========  ======  ========
tt         PRBS7    0       0.0076    152.3   0.960     159     0.972
tt         PRBS9    0       0.0072    152.3   0.960     159     0.972
ss_cold    PRBS7    0       0.0069    225.3   0.961     235     0.972
ss_cold    PRBS9    0       0.0063    225.4   0.961     235     0.972
ss_hot     PRBS7    0       0.0108    165.5   0.945     175     0.959
ss_hot     PRBS9    0       0.0105    165.8   0.945     175     0.959
ff_cold    PRBS7    0       0.0046    133.2   0.969     137     0.979
ff_cold    PRBS9    0       0.0043    133.1   0.969     137     0.979
ff_hot     PRBS7    0       0.0144    97.1    0.924     105     0.935
ff_hot     PRBS9    0       0.0140    97.1    0.924     105     0.935
=========  =======  ======  ========  ======  ========  ======  ========

Each of the 1023 pulses of a record is compared with the nearest whole
number of bits, and the table below counts the errors in bins of 0.005 UI.
With the noise of section 2.2 the pulse widths now spread over two to
three bins on either side of zero, and at ff_hot, where the eye is
smallest, over three.

=========  =======  ========  ========  ========  =====  ========  ========  ========
Corner     Pattern  -0.015    -0.010    -0.005    0      +0.005    +0.010    +0.015
=========  =======  ========  ========  ========  =====  ========  ========  ========
tt         PRBS7    0         0         343       336    343       1         0
tt         PRBS9    0         0         314       397    312       0         0
ss_cold    PRBS7    0         0         444       124    455       0         0
ss_cold    PRBS9    0         0         448       125    450       0         0
ss_hot     PRBS7    0         71        432       15     430       75        0
ss_hot     PRBS9    0         68        434       18     432       71        0
ff_cold    PRBS7    0         0         20        985    18        0         0
ff_cold    PRBS9    0         0         20        986    17        0         0
ff_hot     PRBS7    6         247       251       16     265       234       4
ff_hot     PRBS9    6         215       280       17     284       220       1
=========  =======  ========  ========  ========  =====  ========  ========  ========

The channel latency from the start of a bit to the slicer's output is 76 ns
(ff_cold) to 106 ns (ss_hot).

4 Limits
========

The model follows the output level only between its dark and lit points,
so the records show neither the clipping of out at overload nor the
core's nonlinearity beyond the 1 uA peak. The transistor core's
channel is held by the prbs bench (64 bits of PRBS7 at every corner and
under mismatch), and no long record was run with the core at transistor
level. The records use one noise seed, no mismatch, and the slicer's
output in place of the buffered rx pin.
