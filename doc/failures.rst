=====================
gigrx Design Failures
=====================

1 Notes
=======

Each failure met while the first transistor version of the receiver was
built is listed below with its cause and its fix. Figures are from the
schematic at tt unless another corner is named.

1.1 First-stage level gap
-------------------------

The first core had the delay gate at 0.79 V and the mirror's diode node at
0.65 V. The 0.14 V gap drove 1.7 uA through R1 and split the pair 10 to
6.4 uA, which cut the first-stage gain. The delay device was made smaller
(1u/2u, VGS 0.51 V) and RE cut to 25 kohm, so both nodes sit within 20 mV
at tt. The gap still moves with supply and process (see the operating-point
table).

1.2 Loop gain read from the closed loop
---------------------------------------

The ratio v(out)/v(in) in the closed loop read 8.5 and was first taken as
the loop gain. It is not, because the delay stage's output resistance
(about 200 kohm) and RF share the photocurrent. Tian's probe at the RF node
gives 20, which with Zt = (RF T - Ro)/(1 + T) agrees with the measured
transimpedance. The design script uses the probe.

1.3 Delay-stage source noise
----------------------------

The delay stage's PMOS source (6u/2u at 3 uA) fed its channel noise straight
into the output node, where it is referred to the input almost one to one
near the top of the band. The input noise read 1.81 nA. The source was made
long (12 um) with low gm, and the mirror made long (4 um), which gave
1.36 nA with an ideal bias.

1.4 Bias noise through the mirrors
----------------------------------

With the real bias cell the noise rose to 2.11 nA, because the noise of the
mirrored bias current reached the tail and, through the PMOS source, the
output node. Two 296 kohm rhigh and 1.4 pF MIM filters on the core's bias
and PMOS gate lines brought it to 1.41 nA.

1.5 PMOS source out of saturation
---------------------------------

With a 1 uA peak at tt the output rose to 0.77 V and the 3u/12u source kept
only -14 mV above its saturation voltage. It is now 6u/12u with its diode at
4u/12u (+83 mV). The earlier 1u/12u diode had put its gate 0.08 V above
ground at ss_cold.

1.6 Delay stage starving at ss_cold
-----------------------------------

At ss_cold with a 1 uA peak the output rises to 0.96 V on a 1.08 V supply,
so the PMOS source and RC both lose their headroom and the delay device
falls from 3.8 to 0.95 uA. The loop gain falls below one, and the pulse
width error reaches 0.30 UI. It was fixed by the level plan (section 2.1
below): the delay device is now a PMOS whose current rises with light.

1.7 Bias feed current
---------------------

The first bias cell fed its PMOS diode 13% high, because the lv NMOS in weak
inversion changes its current by about 27% per volt of VDS even at 8 um
length. A stacked diode input with a matched cascode on the feed device
brought the error under 1.5%.

1.8 Reference filter time constant
----------------------------------

The reference's diode stack puts 57 to 81 kohm of 1/gm in series with the
filter resistor, so the time constant came out 1.7 times R_f C_f. R_f was
cut to 46 kohm and the time constant measured directly (1.44 us at tt,
1.70 us at ss_cold).

1.9 Reference noise
-------------------

The reference adds 0.52 nA at the input at tt against 0.25 nA in the plan,
because the bias current noise flows through the diode stack's 68 kohm.
It was fixed with the level plan: one diode behind a 150 kohm rhigh and
12 pF gives 0.18 nA at tt (noise budget, decision point).

1.10 Injector leakage
---------------------

The pd switch first followed data alone, so the off sink's leakage (about
100 pA) flowed from pd with en low and data high. The pd switch is now gated
with en and data, and the dump switch stays on while en is low.

1.11 Slicer hysteresis
----------------------

A 7:6 cross-coupled to diode ratio gave only +-1.9 mV, because the latch
flips when its loop gain reaches one, before the ratio alone predicts.
The ratio was set to 4:3 from simulation (+5.1/-4.6 mV).

1.12 Co-simulation path case
----------------------------

ngspice lowers the case of d_cosim's sim_args, so a path with capitals
names a missing file and Icarus stops. Under signoff the compiled sequencer
is reached through a link in the run folder, so only hand runs of the
channel bench need a lower-case path.

2 Notes from closing the corners
================================

The failures below were met while the receiver was closed over corners on
the schematic. Figures are from ``signoff sim`` runs on 2026-12-23.

2.1 Delay stage starving or leaving saturation
----------------------------------------------

With the NMOS delay device and light drawing current out of pd, the output
rose to 0.96 V at ss_cold and the stage starved. With the photocurrent
reversed the NMOS device did not starve, but a 1.5 uA peak pulled the
output to 0.25 V at ff_hot, and the device went into triode at every
corner (margins -0.04 to -0.19 V with a 1u/2u to 8u/1u device). The window
needs VGS5 - VDSAT5 of about 0.25 V at ff_hot, which no sg13_lv size gives
together with a low VDSAT at ss_cold. The delay device was made a PMOS with
RE to vdda and RC to vss, the light again draws current out of pd, and
every saturated device keeps at least 56 mV from the dark to 1.5 uA.

2.2 Loop too fast for its intrinsic delay
-----------------------------------------

The first PMOS stage (24u/1u, RE 5.4 kohm, R1 79 kohm) had a loop gain of
51 and 14 ns of intrinsic delay, more than the 13.9 ns that the flatness
condition allowed, so the design script stopped with phi above 1. R1 was
halved to 40 kohm and the device cut to 12u/0.5u, which gave a loop gain of
23 and 5.6 ns.

2.3 Noise of the first stage
----------------------------

With a 16 uA tail the input noise was 1.84 nA at ff_hot, led by the mirror,
R1 and the pair at x and by the delay-stage sink. The tail was doubled to
32 uA, the sink removed (RC alone sets the stage current) and the core's
bias filter capacitor quadrupled. The noise is now 1.33 nA at ff_hot and
1.00 nA at tt, at 62.6 uA of supply current.

2.4 Replica RC scaled twice
---------------------------

The replica's RC was drawn 16 times the core's instead of 4 times, because
the scale factor was applied to an already scaled length. Its delay device
ran at 0.65 uA with a 164 mV level gap, and the threshold sat at 0.75 of
the 1 uA swing at ff_hot. With RC at four times the core's, the threshold
sits at 0.49 to 0.50 of the swing at every corner.

2.5 Replica loop probed after its low-pass
------------------------------------------

Once the replica carried its output low-pass, replica_loop opened the loop
at the filtered output, so the loop included the low-pass and read 13 to
30 deg of margin. The probe must open the loop at RF's own end inside the
replica, which then reads 51 to 70 deg in the dark.

2.6 Design script at ff_cold
----------------------------

One run of the design bench at ff_cold started its tone transient from an
operating point with VREF at -2.9e13 V, filled 400 MB of model warnings and
stopped at the bench's 10 minute limit. It did not come back after the tail
was doubled, and it was not reproduced, so nothing was changed for it.

2.7 Bandwidth gain against delta at ss_cold
-------------------------------------------

The loop gain runs from 18 at ff_hot to 38 at ss_cold, so one C_D cannot
hold delta/delta* within 0.6 to 1.0 and keep the bandwidth gain above 1.4
with margin. On the schematic, C_D 9.0 um gave 1.43 with 1.08 at ss_cold
before RE was cut, and after it 8.2 um gave 1.42 with 0.68 to 1.13. A
mirror of 18u/2u cut the intrinsic delay to 5.0 ns but lowered the
bandwidth gain to 1.35, so it was not kept. On the extracted core (section
2.8), C_D 8.5 um gives 1.42 with 0.72 to 1.19, and the peaking at ss_cold is
0.55 dB. The design target of 1.0 is not met at ss_cold (1.19) or ff_cold
(1.07), while the plan's bound of 1.3 holds and is a project row.

2.8 Wire loads of the first layout
----------------------------------

The first drawn core carried 28 fF on out and 43 fF on x, against 5 fF
each estimated on the schematic. On out, where the delay stage's output
resistance is about 43 kohm, every 40 fF adds about 1.8 ns of loop delay,
so the intrinsic delay rose from 5.2 to 7.4 ns and the bandwidth gain on
the extracted core fell to 1.37, under its 1.4 row, at any C_D. The vss
shield between the x and out tracks had to stay, because without it their
coupling (16.7 fF) counts as intrinsic delay too and gave 8.5 ns. The
delay stage and C_D were placed over M5 at the mirror's centre, with RC and
RF heads beside them and narrow wires on x and out, which brought out to
7.6 fF and x to 19.8 fF, the intrinsic delay to 5.9 ns and the bandwidth
gain to 1.42.

2.9 Benches on renumbered devices
---------------------------------

Once the receiver simulated the extracted core, every bench that named a
core device broke: the AC bench's headroom read @n.xrx.xcore.xmt, the loop
and bandwidth-gain benches looked for XRF and XCD, and the noise budget
grouped devices by name. The extraction renumbers devices and cuts RF into
four segments. The benches now find each device by its model and nets
(gigrx/netlist.py), the headroom row comes from its own command bench, and
the noise budget names the extracted devices by their schematic roles. C_D
is the one MIM with its bottom plate on out, so that a C_D drawn on the
wrong net is still judged rather than stopping the bench.

2.10 Layout runs deleting each other's PCell modules
-----------------------------------------------------

CI failed once with the build of the cd_on_mirror_diode fault stopping in
the layout step. The kit's PCell library (sg13g2_pycell_lib) preprocesses
some of its modules into files of fixed names in the temporary folder
(for example via_stack_code_pre.py) and deletes each after loading it, so
two layout runs at once, as when sign-off builds two fault copies side by
side, delete each other's files and one stops with FileNotFoundError. Four
runs of the layout script started together on this machine failed in 8 of
24 tries. The script now loads the library through a temporary folder of
its own and removes it afterwards; tests/test_layout.py starts four runs
at once. The drawn GDS is unchanged (KLayout's LayoutDiff on the layer
shapes).

2.11 rx high in the dark after power-up
---------------------------------------

With the supplies and the bias ramped over 5 us and no light, rx was high
from 4.0 to 11.7 us at tt, which a host reads as a burst of light. The
core's out follows VREF within a few microseconds, while thr comes up
through the replica and its RT and CT low-pass (3 us at tt, about 5 us at
ss_cold), so out passes thr until thr catches up. At ss_cold the output
also rose from 2.8 to 3.3 us, at about 0.6 V of supply, while both slicer
inputs were below threshold and the output stage floated. The slicer now
holds thr at vdda and its output low while a node kick lags the supply
through a 1 Mohm and 5.4 pF low-pass, so thr settles from above. The prbs
bench prints the time rx spends high before the pattern (dark_high_s),
which is zero at tt and ss_cold. The low-pass was later replaced by the
power-up cell (section 4.9).

3 Notes from the model, the sequencer benches and the flow
==========================================================

3.1 Model input capacitance tied to vref
----------------------------------------

The model's input capacitance c_in first ran from in to vref. The filtered
vref then moved with the input, and the model read 4.49 MHz against the
extracted core's 5.68 MHz at tt (-21 %). c_in now runs to ground.

3.2 Planted fault ending in a crash
-----------------------------------

Under the C_D fault the ratio of the loop gains rises with frequency, the
stage fit refused it and model_fit exited 1, and sign-off does not count a
crash as a catch. The lag is now fitted with its sign and always printed,
so the fault fails the stage_lag row by its value (-8.7 to -11.0 ns).

3.3 A refusal read as an error
------------------------------

A line on standard error that started with "error:" made sign-off drop
every figure of a model_fit run that had exited 0. Such a line now starts
with "note:".

3.4 Threshold settling in the record noise
------------------------------------------

At ss_cold the threshold still moves by about 7 mV in the last 10 us of
dark before a long record's pattern. A straight-line detrend read the
record's noise as 0.51 mV instead of 0.27 mV. The record noise is now
taken about a cubic trend.

3.5 PASS monitor one clock early
---------------------------------------

The sequencer testbench's PASS monitor sampled on the falling clock edge at
which the stimulus changed test, so it counted the first clock with test
low one clock early. It now counts on rising edges and samples a quarter
clock after the falling edge.

3.6 Separate rise and fall delays in Verilator
----------------------------------------------

Verilator keeps only the first delay of ``assign #(rise, fall)``. The
channel model now combines two delayed copies with OR or AND, whichever
latency is longer, so Icarus and Verilator give the same rx.

3.7 Unannotated drivers after extraction
----------------------------------------

The timing step's parasitic check reported four unannotated drivers
without names. They were the clock tree's dummy loads, whose outputs
float. The report now lists them by name, and the reader accepts only
those (clkload cells).

3.8 An empty report is no clean route
-------------------------------------

A clean route leaves the router's DRC and antenna reports empty, which
cannot be told apart from reports never written. The reader also takes the
router log's final violation count and its antenna line, and the larger
count stands.

3.9 rst_n as a false path
-------------------------

The first constraints put a false path on rst_n on the claim that it is
released while test is low, while the channel bench releases it with test
high. rst_n now has the input delay of the other asynchronous inputs, so
its recovery and removal are timed.

4 Notes from the modes
======================

4.1 Clamp sensing out through a slow pole
-----------------------------------------

The first clamp sensed a tap on out through a 1.4 us low-pass. At 10 uA
peaks it relaxed into an oscillation, with out swinging from 0.20 to
1.07 V and pd discharging (3 errors in 64 bits), because the slow sense
node kept the clamp fully on after the TIA came out of saturation.
Anti-parallel diodes across the level string did not help (27 errors). The
clamp now senses pd against inr through a dead zone, and the photodiode's
5 pF is its dominant pole.

4.2 Clamp cutting into the data
-------------------------------

With a dead zone of 20 % of the clamp's tail, the clamp conducted on 1 uA
data and gave 14 errors. The dead zone was raised to 0.75 uA of the 1 uA
tail and the string level moved.

4.3 Bottom holds creeping up
----------------------------

The bottom-hold capacitors first ran to vss, so they kept the power-up
minimum and then crept up at 2.5 mV/us. They are now tied to vdda with
0.5 pF, so they start high and follow out down.

4.4 Servo settling high
-----------------------

With too weak a slow path the zeros settled 25 mV above the dark level.
The slow mirror ratio was raised to 1/10.

4.5 Servo leakage into pd at ff_hot
-----------------------------------

In the dark at ff_hot the servo's source leaked 480 nA into pd. A 4u/1u
NMOS leaked nanoamperes at VGS = 0 with 1 V on its drain, the 1:20 mirror
multiplied it, and short output PMOS devices added more. XMT0 is now
2u/8u with a 30 nA keeper, and the output devices are 2 um long, which
leaves about 30 nA at ff_hot. Those longer devices cost the clamp's loop
phase margin (section 9 of the datasheet).

4.6 Switch resistance at ss_cold
--------------------------------

A 10u/20u transmission gate reached 5.7 % of RF2 at ss_cold, because pd
sits near the NMOS threshold there. Doubling both widths gives at most
2.8 %.

4.7 Level shifter floating with vddd down
-----------------------------------------

With vdda up and vddd down, both latch nodes of the level shifter sat near
vdda - Vtp, so the range line stood at 0.21 V at ss_cold and the output
stages drew current. A keeper and an asymmetric pull-up now settle every
output low before vddd arrives (supply_order bench).

4.8 RF check in the low range
-----------------------------

tia_noise's 4kT/R check on RF read 0.40 in the low range, because RF2 was
in parallel. The deck sets the range to 0 before its RF measurement.

4.9 Blanking released too late or too early
-------------------------------------------

A single release of the power-up blanking left thr, held at vdda,
settling until 39.3 us at ss_cold, past the 40 us start of data. The
power-up cell now releases MS1 (lift) at an early trip of its timer and
MS2 (release) at a late trip, so thr is let go 6 to 16 us before rx.

4.10 Power-up benches judging rx against a moving reference
-----------------------------------------------------------

The 1 ms ramp first read rx as high for 113 us, because rx was compared
with half of the instantaneous vddd, which the buffer's output crossed
while vddd was below 0.3 V. rx is now compared with half of the corner's
vddd, as in the prbs bench.

4.11 Receiver fixtures without the power-up cell
------------------------------------------------

The headroom and loop fixtures left lift and release floating once the
slicer took them as inputs, and headroom at ss_cold fell to 18.9 mV. The
fixtures now take the power-up cell and the servo from the top level.


5 Clamp, servo and power-up in the receiver
===========================================

The failures below were met while the clamp became a cell of its own, the
servo got its enable and both were wired in, and the power-up cell was
repaired. The longer accounts are in the cells' own notes (gigrx Overload
Clamp, section 9; gigrx Power-up Timing, section 5; Ambient-Light Servo).

5.1 Clamp of the ambient cell too weak
--------------------------------------

The clamp taken from the ambient cell gave 0.151 UI at 10 uA at tt with
out at its rail and pd sagging 100 mV, and a 96 times mirror oscillated.
The clamp was redrawn as gigrx_clamp with an NMOS pair, a ratio mirror
and a short clamp device.

5.2 Clamp loop margin and onset
-------------------------------

A 48 times mirror at l = 1 um put the gate pole at the crossover (33 deg),
a PMOS sense pair starved at ss_cold (0.40 UI at 10 uA), a dead zone set
by a fixed current left the clamp live in the dark at ff_hot (1.54 nA of
noise), and an rhigh degeneration moved the onset with temperature. The
clamp now has l = 0.5 um gate devices, an NMOS pair whose sides compare
through a ratio of 1.4, and rppd degeneration.

5.3 Clamp conducting at 8 uA in the low range
---------------------------------------------

With the high range's ratio the clamp conducted at the low range's lit
point, and peaking rose to 3.55 dB at ss_hot. A leg switched with the range
raises the ratio to 2.0 there.

5.4 Clamp leakage into pd at ff_hot
-----------------------------------

The clamp device leaked 28 nA into pd in the dark at ff_hot, with its gate
resting 67 mV below vdda, because a ratio mirror in weak inversion holds
its output a fixed number of thermal voltages from the rail. 0.65 uA peaks
gave 0.179 UI. The clamp device was narrowed to 4.5u/0.5u with the gate
diode at 0.15u/0.6u, which keeps the mirror's largest current, and the
leakage fell to 7 nA. A keeper on slc that had been tried instead gave the
DC operating point at ss_cold a second solution with the receiver blanked.

5.5 Margin read one turn high
-----------------------------

At the slow corners the clamp loop's phase climbs by half a turn across a
resonance near 50 kHz, and the bench read margins of 419 deg. The margin is
read modulo a turn, and a loop whose gain never reaches 1 is given 180 deg
with its highest gain printed.

5.6 Power-up bias sense and timer
---------------------------------

A bias sense on pgate let ready fall 640 to 740 ns after a loss, because
pgate carries the bias mirrors' 5 pF, so the sense moved to nbias (30 to
234 ns). A timer whose trip rose with vdda had not tripped 47 us after good
at ff_hot, and a trip in deep weak inversion spread 4 to 1 over corners.
The trip is now a 0.3u/20u NMOS against a 100 nA load mirrored from pgate.

5.7 rx pulse on a supply dip
----------------------------

A dip of vdda to 0.8 V gave a 118 ns rx pulse at ss_hot, because the
supply sense lagged while out rose 170 mV, and ff_cold never tripped. The
sense now has a 1 uA sink, a 1.2u/15u pull-up and 0.5 um gates.

5.8 Servo holds taken at power-up
---------------------------------

Under 20 uA of ambient light out sits below ground while the bias comes
up, and the servo's bottom holds captured that level, so acquired rose
with out saturated. Both holds are now kept at vdda until lift.

5.9 Servo lock lost on runs of ones
-----------------------------------

The lock hold drooped 35 mV over seven ones against a window of 10 to
15 mV at ff_hot, so acquired fell and the blanking returned (14 errors).
The lock capacitor is 1.5 pF and acquired is latched.

5.10 Servo hold leakage at ff_hot
---------------------------------

Each NMOS drain on the hold leaked about 1.3 nA at ff_hot, and the zeros
drifted above thr until rx stuck high. The disable switch moved to the foot
of the source's resistor, the hold's switches were lengthened and the slow
rate was doubled.

5.11 Servo supply read as a difference
--------------------------------------

The servo's supply, read as the difference of two receiver currents, came
out negative, because a disable pull-down drew 0.9 uA through the lock
mirror. lock itself is now pulled high when disabled, and the supply is
read through a sense source on the cell's own pin.

5.12 Noise bench with the servo enabled
---------------------------------------

With amb high the noise bench's operating point had the servo's source on,
a state that a dark power-up never reaches, and its RF check lost its step
to the servo. The deck steers the servo's hold low and checks RF with amb
low. At ff_hot the operating point still has the source on
(signoff/pending).

5.13 Two vddd sources in the receiver fixtures
----------------------------------------------

Once the receiver fixture carried the amb shifter with its own vddd
source, the range fixture's vddd source made a second one in the clamp and
headroom decks. Those decks now take the range fixture without its supply.

6 Bandwidth gain in the receiver
================================

The figures below are from `signoff sim signoff/gigrx.toml bw_gain --corner
tt` on the whole receiver in its default state, dark and at 1 uA DC, with
the core extracted unless the schematic is named. Each pair is dark, then
1 uA.

6.1 Bandwidth gain judged on the core alone
-------------------------------------------

The bw_gain bench and the design script ran the core with only the bias
cell, the reference and 20 fF on out, so both read 1.42 while the receiver
as wired at the top level gave 1.29 and 1.25 on the schematic (1.27 and
1.21 extracted). The range cell held RF2 and CF behind its off switch on
out, and the disabled servo held its resistor string and follower gates on
out, together about 80 fF, and every 20 fF on out costs about 0.04 of
bandwidth gain. Both now run in the receiver as the top level wires it,
the bench through the top cell itself, as tia_ac does.

6.2 Loads of the range switch and of the disabled servo
-------------------------------------------------------

The range switch's PMOS was 40u/0.13u, and its well junctions sat on tap,
which CF ties to out. It added almost nothing to the on-resistance (2.74 %
of RF2 at ss_cold with 40 um, 2.77 % with 4 um), so it is now 4 um, and the NMOS has
its drain, the smaller diffusion, on tap. The servo's string now reaches
out through a transmission gate that is open while amb is low, with the
string held at vss, so about 6 fF is left on out in place of 41 fF. The
held string also ended the failed and meaningless operating points of the
range_dc, split_supply, tia_ac and tia_loop benches in the low range at
ss_cold and ff_cold. The bandwidth gain rose to 1.35 and 1.33 (1.37 and
1.36 on the schematic).

6.3 Bandwidth gain still under 1.4
----------------------------------

The delay stage is a lag (datasheet section 5). Its pole, C_D times the
stage's gain driven from R1/2, lies about 18 times below its right-half-
plane zero, because the stage's gain A2 is near 5. A first-order loop of
the same G, p1 and intrinsic delay with a maximally flat lag gains at most
1.39 in bandwidth over the loop without it, against 1.9 for a Pade section
and about 1.5 when the pole lies five times below the zero. Three attempts
were made at tt, each with C_D swept for the best of the worse state.

* C_D sized by the design script on the receiver's loop after the loads
  were cut, 8.06 um on the extraction and 8.23 um on the schematic, drawn
  at 8.1 um. This is the circuit as built, 1.35 and 1.33 (1.37 and 1.36
  on the schematic).
* A narrower delay device (8u/0.5u) with RE of 4 um, which lowers G from
  26 to about 19: 1.41 on the schematic at C_D 10 um, with the bandwidth
  down from 5.5 to 4.5 MHz and the clamp starting at the 1 uA point at
  ss_hot (transimpedance 148 kohm against 165 kohm dark). Not kept.
* More degeneration (RE of 6 to 13 um), toward the all-pass condition: 1.46
  to 1.55 on the schematic at C_D 12 to 17 um, but G falls to 8 to 13 and
  the bandwidth to 2.4 to 3.5 MHz at tt. With the clamp in place the 1 uA
  point turns the clamp on at every corner (48 to 90 kohm lit), because pd
  moves further per microampere at the lower G. Not kept.

The third attempt shows where the row can be met: a delay stage of gain
about 2 with the clamp's threshold raised in proportion to 1/G and the
replica's stage scaled with the core's. That is a redesign of the core,
the replica and the clamp together, and the row stays open in
signoff/pending with 1.33 at tt.

6.4 Pulse width at the low end of the span
------------------------------------------

After the loads were cut and C_D was resized, the clean-clone run of the
receiver at commit ccc2218 gave 0.1535 UI for 0.65 uA data from ready and
for the span's 0.65 uA peaks at ff_hot, and 0.152 UI with amb high, against
the 0.15 UI limit (0.141 and 0.148 UI before). At 0.65 uA the threshold,
51.1 mV above the dark level at ff_hot, leaves 13 mV of overdrive on the
rising edge, 7 mV past the slicer's hysteresis, and the slicer took 82 ns
to decide there against 44 ns on the falling edge, which has 51 mV; out -
thr itself came out 39 ns short. Each of the three changes lowered the
early peak of out - thr on the rising edge by a few tenths of a millivolt
and made the rising decision a few nanoseconds slower (0.155, 0.160 and
0.156 UI on the schematic with C_D at 8.5 um, the old range cell or the old
servo cell put back alone, 0.162 UI as built).

The slicer's decision is set by the gate capacitance on nega and negb. Its
PMOS loads were first made half as wide at L = 0.5 um, which gave 0.132 UI,
but their higher VSG left the slicer's input device 22.8 mV above
saturation at 1.5 uA at ss_cold (headroom row, clean-clone run of commit
dc9a53d). The loads and the second stage's copies now keep their widths at
L = 0.25 um (diode loads 6 x 1u/0.25u, cross-coupled 8 x 1u/0.25u), half
the gate area at a lower VSG: 0.129 UI for data from ready at ff_hot and
51.9 mV of headroom at ss_cold (signoff sim of prbs_ready and headroom,
core extracted). The hysteresis falls from +-5.8 to +-5.2 mV at tt, +-4.6
to +-4.2 mV at ss_cold and +-6.2 to +-5.2 mV at ff_hot (a slow ngspice ramp
of the slicer alone, which is no committed bench).

With any of the faster slicers tried (half width, or L of 0.25, 0.30 or
0.35 um) 1 uA data after a 10 uA rise of the ambient light at ff_cold with
amb high end with 26 errors in 64 bits, where the slower slicer gave none
(signoff sim of ambient at ff_cold). A run of the same case that saved out,
thr and the servo's nodes shows the cause in the servo: with either slicer
rx stays high from the step at 49.5 us to about 134 us, broken only by the
forced acquisitions every 9 to 11 us, so the servo takes up the rise only
about 15 us before the decoded bits start at 149.5 us, and it is still
settling there. With the slower slicer rx then follows the data; with the
faster one it stays high through most of the window. The servo at ff_cold
already fails under 20 uA from power-up, and ambient_step_rise stays open
in signoff/pending with the servo's other ff_cold rows.
