=========================
gigrx_tia_core Layout
=========================

1 Floorplan
===========

The core is drawn by one KLayout script, layout/gigrx_tia_core.py, from the
PDK's SG13_dev PCells. The script reads every device size from the core's
netlist (build/xschem/gigrx_tia_core.spice), so a resized schematic is
redrawn without editing the script. Parts are placed left to right in six
rows from the bounding boxes of their PCells, and each row is centred on the
widest, except the passive row, which is shifted so that C_D lies
centred over M5. The rows are listed below from the bottom up, with the cut of each
device for the netlist of section 5.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Row
     - Parts
     - Notes
   * - filter
     - CB
     - 60 um square MIM
   * - tail
     - two quarters of MT, MB1
     - each quarter holds 8 of the 32 fingers
   * - tail
     - two quarters of MT
     - substrate taps between the quarters
   * - pair
     - dummy, M1, M2, M2, M1, dummy
     - common centroid, 4 fingers of 8 um in each slot
   * - mirror
     - dummy, M3, M4, M5, M4, M3, dummy
     - flipped, so its gates face the pair; 2 fingers of 9 um in each
       mirror slot and one NWell with a tap between every two devices
   * - passive
     - RB (8 segments), RE (turned), R1 (4 segments), C_D, RC (2
       segments), RF (4 segments, in a substrate ring)
     - every head faces the channel below, C_D centred over M5

The layout measures 85.5 um by 152.9 um (13076 um2, the figure
gigrx_tia_core.area_um2 of the sign-off run in section 5), of which CB
takes about 3800 um2. Figure doc/gigrx_tia_core_layout.png shows it. The
picture is written from the GDS by layout/plot_layout.py and is not drawn
by hand.

2 Matching
==========

M1 and M2 are each cut into two instances of half their fingers and placed
in the order M1 M2 M2 M1, so both devices share one centroid. An NMOS dummy
of one finger, with every terminal on vss, closes each end of the row. The
mirror is placed in the same way, M3 M4 M4 M3 with M5 in the middle, so
the mirror keeps its centroid. One-finger PMOS dummies tied to vdda close the
row. The taps between the mirror's devices keep every P+ region
within the 20 um latch-up distance and stand symmetrically about the
centre.

RF sits in its own substrate ring, tied to vss, which holds the substrate
under its whole length at one potential. The tracks of x and out are never
adjacent. A vss track runs between them in every channel where both
appear, and a vss riser between their risers where they have any, because
any coupling from x to out adds directly to C_D. The extracted coupling
from x to out is 1.4 fF, against about 100 fF for C_D.

3 Wiring
========

Each terminal climbs to Metal3 at one point and runs straight up or down as
a spur to its net's Metal4 track, in the channel beside its row. A net that
has tracks in more than one channel joins them with a Metal3 riser left of
the rows, unless a spur that runs through its row to both channels joins
them. Device bars stay inside each part. Gates are joined by a poly bar
with a Metal1 strap, sources by a Metal1 bar, and drains by a Metal2 bar.
The C_D and CB plates reach Metal3 through their own via stacks, the top
plate through a TopMetal1 tab onto a Metal5 island. The script refuses to
write a layout in which spurs or tracks of two nets come closer than the
metal space, and it fills the gap between close spurs of one net.

The delay stage is wired so that x and out stay short, because every 40 fF
on out adds about 1.8 ns of intrinsic loop delay and every 40 fF on x about
0.8 ns. M5 sits at the centre of the mirror row, between the drains of M4,
and C_D, R1, RC and RF have their x and out heads right above it. The gate
spur of M5 runs through the mirror row to both channels, so x needs no
riser, and the drain of M5 leaves upward, so out has a single track in the
channel above the mirror. Both nets are drawn in minimum-width metal
(0.2 um), and a narrow spur or track shorter than the minimum metal area is
lengthened.

The ports are labelled in the top cell, with a Metal4 pin shape (50/2) and
text on 50/2 and 50/25 at the left end of each port's lowest track. The
table below gives the channel of that track.

======  =========
Port    Track in
======  =========
in      channel 4
vref    channel 4
out     channel 5
bias    channel 2
vdda    channel 5
vss     channel 0
======  =========

Channel k lies below row k, counted from the filter row as row 0.

4 Rebuilding
============

The layout is never committed. It is rebuilt and checked with the commands
below, from the project's root.

::

    make layout                                         # build/layout/gigrx_tia_core.gds
    signoff extract signoff/gigrx_tia_core.toml gigrx_tia_core
    signoff run signoff/gigrx_tia_core.toml
    python3 layout/plot_layout.py build/layout/gigrx_tia_core.gds doc/gigrx_tia_core_layout.png

`make layout` runs the script with $PYTHON_EXE (or python3) and needs the
klayout Python module. The form of each device (instances, segments, ring)
is set in the table FORMS, the connections in CONNECTIONS and the floorplan
in ROWS, all at the top of the script.

5 Results
=========

The figures in this section come from `signoff run
signoff/gigrx_tia_core.toml`, which ended in SIGNOFF PASS. The
checks and their results are listed below.

=======  =================================================================
Check    Result
=======  =================================================================
drc      no violation in the PDK's KLayout deck (density and antenna
         rules not run)
lvs      14 devices and 6 ports match
pex      323.4 fF of wiring capacitance, capacitance only
faults   core_pair_drain caught by lvs
=======  =================================================================

The wiring capacitance of the signal nets, summed over every coupling in
build/extracted/gigrx_tia_core.spice, is given below.

======  ========
Net     Wiring
======  ========
in      38.8 fF
d       61.1 fF
x       19.8 fF
out      7.6 fF
tail    46.6 fF
se       5.2 fF
======  ========

The core_ac bench drives the core alone: the 5 pF photodiode with 100 ohm in
series on in, 2 uA into bias with 100 Mohm and 50 fF beside it, VREF from a
1 um by 4 um NMOS diode at 2 uA behind 200 kohm and 12 pF, and 30 fF on out
for the slicer's input and its wire. The extracted figures come from the
same sign-off run. The schematic figures come from `signoff sim
signoff/gigrx_tia_core.toml core_ac --corner CORNER --schematic` and have no
wire loads, because the estimated wire capacitors were removed from the
schematic once the core was drawn. Both are listed below.

=======  ==============  ==============  ===========  ===========
Corner   Zt extracted    Zt schematic    BW extr.     BW schem.
=======  ==============  ==============  ===========  ===========
tt       154.9 kohm      154.4 kohm      5.61 MHz     5.52 MHz
ss_cold  228.9 kohm      228.3 kohm      5.57 MHz     5.52 MHz
ss_hot   167.6 kohm      167.1 kohm      4.29 MHz     4.23 MHz
ff_cold  136.7 kohm      136.0 kohm      8.07 MHz     7.97 MHz
ff_hot   99.3 kohm       98.8 kohm       5.71 MHz     5.58 MHz
=======  ==============  ==============  ===========  ===========

The extracted core meets the specification's 1.5 MHz at every corner, with
its lowest bandwidth at ss_hot. Its peaking is 0.19 dB at ss_cold and under
0.01 dB elsewhere. The extracted bandwidth is 0.8 to 2.4% above the
schematic's. The cause was not isolated. The extraction replaces
the PDK's default junction areas with the drawn ones and adds the wiring
capacitance listed above.

The receiver's configuration simulates this extraction in place of the
core's schematic. The delay-stage figures at tt below come from `signoff sim
signoff/gigrx.toml design --corner tt` and `signoff sim signoff/gigrx.toml
bw_gain --corner tt`, each run once on the extraction and once with
--schematic.

=========================  ==========  ===========
Figure                     Extracted   Schematic
=========================  ==========  ===========
intrinsic delay tau_i_s    5.90 ns     5.22 ns
sized C_D side cd_side_um  8.47 um     8.62 um
bandwidth gain ratio       1.415       1.428
=========================  ==========  ===========

These runs were made at tt only, with the drawn C_D of 8.2 um and the
core alone on the photodiode. C_D was then redrawn at 8.5 um from the
sized value, and later at 8.1 um, where the design script puts the flat
point of the receiver's own loop (8.06 um on the extraction, 8.23 um on
the schematic). In the receiver the bandwidth gain is 1.35 dark and 1.33
at 1 uA on the extraction (bw_gain, signoff sim at tt), and the whole
receiver configuration was run on that extraction at every corner
(README, Results). Mismatch was not
simulated on the core alone, and the wires were extracted without
resistance.

6 Planted fault
===============

tests/faults/core_pair_drain.patch wires the drain of M2 to d in the
connection table, as if its line had been copied from M1. The layout stays
clean in DRC and LVS reports the nets d and x unmatched, so the fault is
caught by lvs.
