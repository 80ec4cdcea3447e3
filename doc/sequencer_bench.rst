===========================
gigrx Sequencer Testbenches
===========================

1 Channel model
===============

The sequencer is checked in Icarus against a behavioural model of the
receiver channel from the inj pin to the rx pin (rtl/gigrx_channel.sv). The
model delays the injected light to rx by one latency for rising edges and
another for falling edges, so a one leaves the channel longer or shorter
than it was sent by their difference, as the pulse-width error does on the
transistors. With test low the injector is off and rx stays low. An extra
input, flip, inverts the injected bit ahead of the delay, so a testbench
can make an exact number of bit errors that reach rx with the channel's own
latency. The delays are inertial, so a pulse shorter than the latency does
not reach rx. The model also builds in Verilator with --timing.

The ports of the model are listed below.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
test   in         test mode of the receiver, enables the injector
inj    in         injector data from the sequencer, 1 = light
flip   in         inverts the injected bit; tied low outside testbenches
rx     out        slicer data, high for light
=====  =========  ==========================================================

Its parameters are given in the table below. Elaboration stops when a
latency lies outside the range measured on the transistors, or when the two
latencies differ by more than the worst pulse-width error measured there.
The range and the tt means are the seq_channel figures on the extracted core
in the sequencer latency note (gigrx Sequencer Latency, section 2). The
8 ns bound is 0.016 UI, the worst pulse-width error of the prbs bench over
10 mismatch samples at ff_hot on the extracted core.

=======  =======  ============  ============================================
Name     Default  Range         Meaning
=======  =======  ============  ============================================
RISE_NS  83.8     67.5 to 96.8  latency of a rising edge from inj to rx (ns)
FALL_NS  81.7     67.5 to 96.8  latency of a falling edge from inj to rx (ns)
=======  =======  ============  ============================================

2 Self-checking bench
=====================

The seq_rtl bench (rtl/tb/gigrx_seq_tb.sv) runs six sequencers side by side,
each on its own channel model, from one 16 MHz clock (8 clocks a bit), one
reset and one TEST and flip input. Each flip is set on the clock edge that
launches its bit. The command ``python3 -m gigrx.rtl seq_rtl`` compiles the
bench with ``iverilog -g2012`` in its run folder, runs it with vvp, reads
the simulation's own stdout and prints one line for each case and
``failures = N``. A transcript that does not end with its counts, a line
that it cannot read, a non-zero exit or any output of vvp on stderr stops
the command with an error.

The lanes are listed below. The first four run the sequencer with its
built-in LATENCY of 5 (a sample 312.5 ns after launch). ff_cold and ss_hot
take the rise and fall means of those corners, and short_wide and
long_narrow sit at the ends of the latency range with the 8 ns pulse-width
error in either sense. The late lanes sample after one bit (LATENCY 9,
562.5 ns), which still lies inside the bit at both ends of the range.

===========  =======  =======  =======
Lane         LATENCY  Rise/ns  Fall/ns
===========  =======  =======  =======
ff_cold      5        69.9     67.6
ss_hot       5        96.8     94.3
short_wide   5        67.5     75.5
long_narrow  5        96.8     88.8
late_short   9        67.5     67.5
late_long    9        96.8     96.8
===========  =======  =======  =======

Every run from a TEST rise is also checked for a hold of 560 to 563 clocks
(70 bits and the synchroniser) before the first bit, for the pattern
AF826CBA (hex, first bit first) on inj of every lane in the middle of each
bit, and for inj low through the 40 bits after the pattern with TEST still
high. The result is read at the end of those 40 bits. The cases are listed
below with what every lane must show.

======================  =========================================  ===========================================
Case                    Stimulus                                   Expected
======================  =========================================  ===========================================
clean_run               no flip                                    PASS 1, err 0, 32 bits compared
channel_latency         the clean run                              18 rx edges, each within 1 ps of its latency
channel_dark            flip high for 2 bits with TEST low         rx and inj low
flip_1_first            bit 0 flipped                              err 1, PASS 0, 32 bits
flip_1_last             bit 31 flipped                             err 1, PASS 0, 32 bits
flip_2_adjacent         bits 5 and 6 flipped                       err 2, PASS 0
flip_7                  bits 1, 4, 9, 13, 20, 26, 30 flipped       err 7, PASS 0
flip_31                 every bit but 16 flipped                   err 31, PASS 0
flip_32                 every bit flipped                          err 32, PASS 0
flip_32_and_40_after    every bit and the 40 bit times after it    err 32, PASS 0
flip_in_hold            light through the whole hold               PASS 1, err 0
test_falls_in_hold      TEST low for 20 clocks in the hold         outputs low 3 clocks after the fall, then PASS 1
test_falls_mid_run      bits 2, 3, 8 flipped, TEST low at bit 16   err 3 at bit 16, outputs low, new hold, PASS 1
reset_mid_run           bits 1, 2 flipped, rst_n low at bit 12     outputs low 1 ns after reset, new hold, PASS 1
reset_after_clean_run   rst_n low after a clean run                outputs low
======================  =========================================  ===========================================

The error count saturates at 63, but a run compares exactly 32 bits and
then stops, and the count is cleared whenever TEST falls, so 32 is the most
that the sequencer can count and the saturation cannot be reached. The case
flip_32_and_40_after inverts the channel for 40 bit times past the pattern
and shows that the count stays at 32.

PASS is watched in every lane once a clock over the whole bench, and each
of its states is reported as a case of its own. It must be low in reset,
during a run (from the TEST rise until DONE), after a run with an error
and from the third clock after TEST falls. It must be high after a clean
run while TEST stays high. A state that the bench never reaches fails its
case.

3 Reset test
============

The seq_reset test (rtl/tb/gigrx_seq_reset_tb.sv) drives nothing, the clock
included, until reset is asserted at 100 ns, so every register of the
sequencer starts unknown. The clock starts 50 ns later, reset is released
after 8 clocks, TEST rises 20 clocks later and falls about 20 bits into the
pattern, then rises again until DONE and falls. From the reset assertion
on, inj, PASS, DONE and err are checked 1 ns after every clock edge and at
every change between edges, and each output found unknown (X or Z) is
counted in ``unknown_outputs``. A test that sees no run reach DONE stops
with an error.

4 Results
=========

The figures below come from ``signoff sim signoff/gigrx.toml seq_rtl -j 1``
and ``signoff sim signoff/gigrx.toml seq_reset -j 1`` (2026-12-23), on the
RTL with the behavioural channel model, so no transistor takes part. The
sign-off rows logic_bench (failures at most 0) and logic_reset (unknown
outputs at most 0) read them.

==========  ==================  ===================================
Bench       Figure              Result
==========  ==================  ===================================
seq_rtl     cases, failures     20, 0 (every case passes)
seq_reset   edges_checked       3232
seq_reset   runs_completed      1
seq_reset   unknown_outputs     0
==========  ==================  ===================================

The same seq_rtl bench was also built once by hand with Verilator 5.046
(``--binary --timing``) and gave the same 20 passing cases. This run is not
part of CI.

5 Mutants and planted fault
===========================

Before the bench was committed, it was run once by hand on the mutants of
the sequencer below, each in a scratch copy. The table gives the cases
that failed. None of these runs is part of CI.

=====================================================  ==============================================
Mutant                                                 Failing cases
=====================================================  ==============================================
PASS from the count before the last comparison         flip_1_last, pass_low_after_failed_run
DONE after 31 comparisons                              14, every run with 31 bits compared
PASS kept when TEST falls                              7, among them pass_low_after_test_falls
PASS updated at every comparison                       pass_low_during_run
hold of 8 bits instead of 70                           13, on the hold check
comparison with the undelayed bit (inj)                14, in the late lanes only
comparison with the first synchroniser stage           14, in the late lanes only
error count that wraps instead of saturating           none, because the count never passes 32
=====================================================  ==============================================

With LATENCY 5 the comparison falls 7 clocks after launch, while inj still
holds the same bit, so a comparison with the undelayed bit is harmless
there and only the late lanes find it. The reset test was run the same way
with the error count left out of the reset, and counted 18 unknown outputs.
Two mutants of the channel model were tried in the same way. Taking each
edge from the wrong delayed copy failed channel_latency in the four lanes
whose latencies differ, and dropping test from the light failed
channel_dark.

The first mutant is planted as the fault pass_before_last_compare, a patch
to the sequencer that sign-off applies to a copy and that must fail the row
logic_bench. Applied by hand to a scratch copy, it gave ``failures = 2``
against ``failures = 0`` on the clean tree.
