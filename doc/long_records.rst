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
level of out above vref in a DC sweep. No parameter is taken from a
closed-loop run. The table below gives the parameters of the model_fit run
that ``make long`` made at commit 1d1dc72.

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

The stage's magnitude change at the loop's crossover, which is 0 dB for an
all-pass, is -0.40 dB at tt, -0.74 dB at ss_cold, -0.35 dB at ss_hot,
-0.51 dB at ff_cold and -0.21 dB at ff_hot (stage_change_db, same run).

1.2 Agreement
-------------

model_fit runs the model's closed-loop AC with the photodiode, RF and the
slicer's load, and the transistors' closed-loop AC in the same bench. The
table below compares the two -3 dB bandwidths of the same run. The model
reads 3.5 to 5.1 % low at every corner, within the specification's 10 %.

=========  ===============  ===============  ========
Corner     Extracted core   Model            Error
           (MHz)            (MHz)            (%)
=========  ===============  ===============  ========
tt         5.676            5.419            4.53
ss_cold    5.575            5.377            3.55
ss_hot     4.353            4.164            4.33
ff_cold    8.125            7.772            4.35
ff_hot     5.831            5.534            5.09
=========  ===============  ===============  ========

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
seed (1), is added at the photodiode. Its standard deviation puts the
input-referred rms noise at the decision point from the tia_noise bench
(in_rms_a, 1 kHz to 2 MHz, extracted core) into the same band, with the
held samples' sinc^2 spectrum taken into account. The current is white,
while the amplifier's input noise rises with frequency. The held samples
also carry power above 2 MHz, which the model passes up to its bandwidth,
so the noise measured on v(out) - v(thr) in the last 10 us of dark before
the pattern (about a cubic trend, which takes out the threshold's
settling) is 1.5 to 1.9 times the in-band figure. The noise margin is the
eye height at the decision point over the in-band rms noise, in_rms_a
times the model's transimpedance.

3 Results
=========

The records were made by ``make long`` on a clean clone of commit
c187281, with the model's parameters and the noise from the model_fit and
tia_noise runs of the same target at each corner. The threshold path of
that commit carries the slicer's power-up blanking. The parameters of
section 1.1 come from the same target at commit 1d1dc72, and the rerun
gave the same model_fit figures, because the blanking lies outside the
cells that model_fit simulates. Every figure below comes from the model
for the core and from the schematics for the threshold path.

The table below gives the bit errors, the worst pulse-width error, the eye
height of v(out) - v(thr) at its best sampling phase, the in-band rms noise
referred to the decision point, the noise margin and the noise measured in
the record's dark. Every record decodes without error.

=========  =======  ======  ========  ======  ========  ======  ========
Corner     Pattern  Errors  Pulse     Eye     In-band   Noise   Record
                            width     height  noise     margin  noise
                            (UI)      (mV)    (mV)              (mV)
=========  =======  ======  ========  ======  ========  ======  ========
tt         PRBS7    0       0.0061    155.2   0.153     1011    0.249
tt         PRBS9    0       0.0061    155.1   0.153     1011    0.249
ss_cold    PRBS7    0       0.0105    228.0   0.166     1372    0.275
ss_cold    PRBS9    0       0.0103    228.0   0.166     1372    0.275
ss_hot     PRBS7    0       0.0043    168.2   0.190     885     0.280
ss_hot     PRBS9    0       0.0046    168.2   0.190     885     0.280
ff_cold    PRBS7    0       0.0067    136.6   0.116     1173    0.215
ff_cold    PRBS9    0       0.0066    136.5   0.116     1173    0.215
ff_hot     PRBS7    0       0.0023    99.9    0.135     740     0.220
ff_hot     PRBS9    0       0.0024    99.9    0.135     740     0.220
=========  =======  ======  ========  ======  ========  ======  ========

Each of the 1023 pulses of a record is compared with the nearest whole
number of bits, and the table below counts the errors in bins of 0.005 UI.
At tt, ss_cold and ff_cold the high pulses are longer and the low pulses
shorter by the same amount, which is a threshold offset rather than
jitter, and at ss_cold the offset reaches 0.01 UI.

=========  =======  ==========  ==========  =====  ==========  ==========
Corner     Pattern  -0.010 UI   -0.005 UI   0      +0.005 UI   +0.010 UI
=========  =======  ==========  ==========  =====  ==========  ==========
tt         PRBS7    0           511         0      512         0
tt         PRBS9    0           511         0      512         0
ss_cold    PRBS7    511         0           0      0           512
ss_cold    PRBS9    511         0           0      0           512
ss_hot     PRBS7    0           348         322    353         0
ss_hot     PRBS9    0           358         302    363         0
ff_cold    PRBS7    0           511         0      512         0
ff_cold    PRBS9    0           511         0      512         0
ff_hot     PRBS7    0           0           1023   0           0
ff_hot     PRBS9    0           0           1023   0           0
=========  =======  ==========  ==========  =====  ==========  ==========

The channel latency from the start of a bit to the slicer's output is 76 ns
(ff_cold) to 107 ns (ss_hot).

4 Limits
========

The model is linear, so the records show neither the clipping of out at
overload nor the core's own nonlinearity at 1 uA. The transistor core's
channel is held by the prbs bench (64 bits of PRBS7 at every corner and
under mismatch), and no long record was run with the core at transistor
level. The records use one noise seed, no mismatch, and the slicer's
output in place of the buffered rx pin.
