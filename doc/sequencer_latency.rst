========================
gigrx Sequencer Latency
========================

1 Compare point
===============

The sequencer launches a bit on inj at a rising clock edge and samples rx at
the clock edge LATENCY clocks later. The comparison itself is made two clocks
after that sample, because rx passes a two-flop synchroniser, and a delayed
copy of the sent bits lines up with it. With the 62.5 ns clock the sample
therefore falls LATENCY x 62.5 ns after the launching edge. The inj pin of
the receiver follows that edge by 3.4 ns through the co-simulation
bridges, which was read once at tt from a hand run of the
seq_channel deck with v(clk) also written.

A sample is safe when it lies after the latest rx edge of its own bit and
before the earliest rx edge of the next bit, 500 ns later. LATENCY is chosen
to put it in the middle of the window that all five corners share.

2 Channel latency
=================

The seq_channel bench writes v(inj) and v(rx), and its post script
(``python3 -m gigrx.latency seq_edges.txt``) pairs each inj edge of the
pattern with the rx edge that it causes. It prints the mean delay of rising
and of falling data and the shortest and longest delay of all 18 edges. The
bench also prints the compare count (bits) from the sequencer's own counter,
which a bench-side wrapper (rtl/gigrx_seq_probe.sv) brings out through
d_cosim.

The latencies below come from ``signoff sim signoff/gigrx.toml seq_channel
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on the schematic netlists
(2026-12-23), in ns from the inj edge to the rx edge.

=======  =====  =====  ========  ========  ====  ======  ====
Corner   Rise   Fall   Shortest  Longest   pass  errors  bits
=======  =====  =====  ========  ========  ====  ======  ====
tt       137.2  143.5  136.8     144.0     1     0       32
ss_cold  214.1  305.6  208.6     375.9     1     0       32
ss_hot   212.4  233.9  210.8     238.4     1     0       32
ff_cold  109.3  113.8  109.3     114.0     1     0       32
ff_hot   150.6  135.6  135.5     150.7     1     0       32
=======  =====  =====  ========  ========  ====  ======  ====

The pass, errors and bits columns are from the same runs with LATENCY = 8.

3 Choice
========

The common window runs from 375.9 ns (a falling edge at ss_cold) to
609.3 ns (500 ns after the earliest edge, at ff_cold), so its middle lies
492.6 ns after the inj edge, or 7.9 clocks after the launching edge.
LATENCY = 8 samples 496.6 ns after the inj edge, with 120.7 ns to the
latest edge and 112.7 ns to the earliest edge of the next bit. The former
value of 9 left 50 ns on the fast side.

The longest delay is set by the delay stage starving at the pulse tops at
ss_cold, which also costs that corner its pulse-width row. Once that is
mended the latest edge would fall towards the 238 ns seen at ss_hot and
the middle towards 7 clocks, while 8 still keeps more than 110 ns on either
side. The figures
should be read again from seq_channel after any change to the channel.
