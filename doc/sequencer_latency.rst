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

The latencies below come from ``signoff run signoff/gigrx.toml``
(2026-12-23) at the five corners, with the core simulated from its
extracted layout and the other blocks from their schematics, in ns from the
inj edge to the rx edge.

=======  =====  =====  ========  ========  ====  ======  ====
Corner   Rise   Fall   Shortest  Longest   pass  errors  bits
=======  =====  =====  ========  ========  ====  ======  ====
tt       83.8   81.7   81.5      83.8      1     0       32
ss_cold  81.7   83.9   81.6      84.1      1     0       32
ss_hot   96.8   94.3   94.2      96.8      1     0       32
ff_cold  69.9   67.6   67.5      69.9      1     0       32
ff_hot   85.9   80.2   80.1      86.0      1     0       32
=======  =====  =====  ========  ========  ====  ======  ====

The pass, errors and bits columns are from the same runs with LATENCY = 5.

3 Choice
========

The common window runs from 96.8 ns (ss_hot) to 567.5 ns (500 ns after the
earliest edge, at ff_cold), so its middle lies 332.2 ns after the inj edge,
or 5.4 clocks after the launching edge. LATENCY = 5 samples 309.1 ns after
the inj edge, with 212.3 ns to the latest edge and 258.4 ns to the earliest
edge of the next bit. LATENCY = 6 would leave 274.8 and 195.9 ns. The
figures were first read on the schematic core, where they lay within 1 ns
of these. On the
first transistor channel, whose delay stage starved at the pulse tops, the
latency reached 376 ns at ss_cold and LATENCY was 8. The figures should be
read again from seq_channel after any change to the channel.
