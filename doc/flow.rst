=====================
gigrx Sequencer Flow
=====================

1 Design
========

The sequencer gigrx_seq (rtl/gigrx_seq.sv) is taken from its SystemVerilog
source to a routed and extracted block by the stock OpenROAD flow scripts
(ORFS) of the ihp-sg13g2 platform, with no change to the platform. Yosys
reads the RTL as it is through its built-in slang front end. One script,
flow/run.sh, runs the flow up to its final report and extraction and then
times the routed block with OpenSTA at the slow and at the fast corner, each
corner alone. The block runs from the 16 MHz sequencer clock (62.5 ns).

The script takes the flow's work folder as its argument, or $SIGNOFF_DIR
under sign-off, and build/flow otherwise. ``make flow`` runs it into
build/flow. The seq_flow command bench of signoff/gigrx.toml runs it once,
because the script sets its own corners, and prints the figures that the
logic rows of the specification judge.

2 Flow settings
===============

The settings of flow/config.mk that differ from the platform's defaults are
listed below.

======================  =============================  ==========================================
Setting                 Value                          Purpose
======================  =============================  ==========================================
SYNTH_HDL_FRONTEND      slang                          reads the SystemVerilog source unchanged
CORNERS                 slow fast                      repairs timing at both corners at once
HOLD_SLACK_MARGIN       0.1 ns                         hold repair margin above the derate
DIE_AREA                140 um by 140 um
CORE_AREA               100 um by 100 um               room for the platform's power ring
PLACE_DENSITY           0.50
FILL_CELLS              sg13g2_fill_1, sg13g2_fill_2   no decap cells, which break Metal1 spacing
CTS_CLUSTER_SIZE        8                              the library's fanout limit of 8
CTS_BUF_DISTANCE        100 um
NUM_CORES               2                              set by run.sh unless given
======================  =============================  ==========================================

Metal fill (USE_FILL) is left off, and the GDS is not streamed, because no
row needs them. The slow corner is sg13g2_stdcell_slow_1p08V_125C and the
fast corner sg13g2_stdcell_fast_1p32V_m40C.

3 Constraints
=============

flow/gigrx_seq.sdc holds the constraints below, which the flow and the
timing step both read.

=====================  ==========================================================
Item                   Constraint
=====================  ==========================================================
clk                    62.5 ns
test, rx, rst_n        input delay 12.5 ns (20 % of the period), buffer sg13g2_buf_2
inj, pass, done, err   output delay 12.5 ns, load 10 fF
derate                 0.95 early, 1.05 late on every delay
=====================  ==========================================================

test, rx and rst_n are asynchronous, so their input delay only bounds the
wire to the first register. test and rx enter through two-flop
synchronisers. rst_n may be released with test high, as in the seq_channel
bench. Every register but the synchronisers then keeps its reset value until
test has passed its synchroniser, so a late release can only delay the run
by one clock. The recovery and removal of rst_n are timed all the same.

4 Timing step
=============

flow/sta.tcl runs in OpenROAD once for each corner, with only that corner's
Liberty loaded. It reads the final database (6_final.odb), the constraints
above and the parasitics that the flow's final step extracts with OpenRCX
(6_final.spef), propagates the clock and sets the derate again. The five
worst setup and the five worst hold paths of each path group (clk and
asynchronous) are written to sta_slow.rpt and sta_fast.rpt, after the
parasitic annotation.

The reader (``python3 -m gigrx.flow``) takes the worst slack of each path
type from these reports, so the setup figures include the recovery checks of
rst_n and the hold figures its removal checks. A report in which any driver
lacks parasitics is refused, except for the dummy loads that the clock tree
builder leaves unconnected (clkload0 to clkload3 in this run).
route_violations is the larger of the detailed router's last violation count
and the number of markers in its DRC report, plus the nets that the antenna
check after routing finds. A missing, truncated or unreadable report stops
the bench with no figure.

5 Results
=========

The figures below come from ``signoff sim signoff/gigrx.toml seq_flow -j 2
--out build/sim/seq_flow``, run on 2026-12-23 with NUM_CORES = 2. They are
taken from the routed layout with its extracted parasitics.

=====================  =========  ==============
Figure                 Value      Limit
=====================  =========  ==============
route_violations       0          at most 0
setup_slack_slow_ns    48.69 ns   at least 0
hold_slack_slow_ns     0.29 ns    at least 0
setup_slack_fast_ns    49.45 ns   at least 0
hold_slack_fast_ns     0.12 ns    at least 0
=====================  =========  ==============

The worst setup figure at both corners is the recovery check from rst_n,
and the worst register setup path ends at an output port (48.98 ns at the
slow corner), because the 12.5 ns port delays bind. The worst hold paths
run from register to register, in the synchronisers, from the test
synchroniser to the state register and in the delayed copy of the sent
bits. The removal checks keep more than 12.5 ns. The same run gives the
block below.

==============================  =========
Item                            Value
==============================  =========
cells without fill              226
flip-flops                      44
cell area                       3,885 um2
utilisation of the core         41 %
die                             140 um by 140 um
clock buffers and dummy loads   9 and 4
repair buffers                  23
==============================  =========

The bench took 116 s of wall-clock time on two cores, with the machine's
load average near 5, of which the flow's own steps logged 83 s (global
routing 26 s, detailed routing 52 s). An earlier run of the bench with the
same constraints (105 s) and two runs of the script, one into build/flow
(106 s) and one with an empty HOME (118 s), gave the same figures, and the
routed database (5_2_route.odb) of all four runs had the same checksum.

6 Checks outside the flow
=========================

The kit's KLayout DRC (run_drc.py with --no_density, on two parts) was run
once on a GDS streamed from the build/flow run with the flow's ``gds``
target. It found no violation, and its antenna deck (--antenna_only) found
none either. The density rules were left out, because the block carries no
metal fill. This check is not part of the bench or of CI. No LVS and no
gate-level simulation of the routed netlist were run.
