===========================
gigrx Level Plan of the TIA
===========================

1 Design
========

The photocurrent is drawn out of pd, so the TIA output rises with light.
The first stage is the NMOS pair M1/M2 on a 32 uA tail with the PMOS mirror
M3/M4 and R1 across it. The delay stage is a PMOS common-source device M5
with RE from vdda to its source, its gate on the first-stage output x and
its drain on out, with C_D from x to out. RC runs from out to vss and RF
from out to in. The delay-stage current is set by RC and the photocurrent,
I5 = v(out)/RC + Iph, so it rises with light and never starves.

The levels follow from four choices.

* VREF is one diode-connected sg13_lv NMOS (1u/4u at the 2 uA reference
  current). Its VGS in strong inversion sits about 0.2 V above the pair's
  weak-inversion VGS at every corner, so the tail keeps a margin of 58 to
  82 mV over its saturation voltage at every corner.
* The output sits at VREF in the dark and rises by Iph RF with light. RF
  is rhigh at 0.66 to 1.45 times its typical 150 kohm, so at a 1.5 uA peak
  the output swings by 0.15 V at ff_hot and 0.33 V at ss_cold.
* The delay device is a PMOS whose source hangs from vdda through RE, like
  the mirror's diode node. Its gate level x = vdda - VSG5 - I5 RE therefore
  follows d = vdda - VSG3 with supply, process and temperature, and the gap
  x - d stays within -13 to +105 mV from dark to 1.5 uA at every corner.
* RE is small (3 um of rhigh, about 4 kohm), so M5 keeps its headroom when
  the output rises to 0.84 V at ss_cold on a 1.08 V supply.

2 Headroom conditions
=====================

The conditions below set the window for VREF at each corner. VGS1 is the
pair's gate-source voltage, ΔV = Iph RF the output swing and se the source
of M5.

.. list-table::
   :header-rows: 1

   * - Device
     - Condition
     - Binding corner
   * - MT (tail)
     - VREF - VGS1 >= VDSAT,T + 50 mV
     - ff_cold, ss_cold (dark)
   * - M1
     - d - (VREF - VGS1) >= VDSAT1 + 50 mV
     - ss_hot
   * - M2
     - x - (VREF - VGS1) >= VDSAT2 + 50 mV
     - ss_hot at the peak
   * - M5
     - v(se) - (VREF + ΔV) >= VDSAT5 + 50 mV
     - ss_cold at the peak
   * - M4
     - vdda - x >= VDSAT4 + 50 mV
     - ff_hot

With an NMOS delay device and the light pushing current into pd, the same
conditions ask for VGS5 - VDSAT5 of at least ΔV + VDSAT2 + 0.1 V - VGS1,
about 0.25 V at ff_hot, where sg13_lv gives 0.07 to 0.23 V for the sizes
that keep VDSAT5 low enough at ss_cold. That direction was therefore
dropped, and the delay device became a PMOS.

3 Levels over corners
=====================

The tables below come from the op_points bench (``signoff sim
signoff/gigrx.toml op_points`` on the schematic netlists at commit 6d10e90,
before the core was drawn; ``--schematic`` gives the same netlists now. C_D
and the core's bias filter capacitor have grown since, which leaves the DC
levels as they are). Each
point is the end of a transient from the supply ramp, at 29.9 us in the
dark, at 49.9 us after a 1 uA DC photocurrent and at 69.9 us after 1.5 uA.
Voltages are in volts, I5 in microamperes, and the last five columns give
each saturated device's margin ``|VDS| - |VDSAT|`` in millivolts. The replica
takes only its half-peak current, so its three rows at each corner are one
state. RF spread is included, because the corners carry the rhigh corner
and its temperature coefficient.

The core's levels are listed below.

========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ====  ====  ====  ====  ====
Corner    Light    VREF    in      out     x       d       tail    se      I5      MT    M1    M2    M4    M5  
========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ====  ====  ====  ====  ====
tt        dark     0.435   0.450   0.450   0.746   0.657   0.203   1.168   6.91    72    335   427   254   587 
tt        1 uA     0.435   0.443   0.605   0.702   0.658   0.199   1.153   10.28   68    340   386   298   406 
tt        1.5 uA   0.435   0.439   0.683   0.682   0.658   0.197   1.145   11.98   67    343   368   318   316 
ss_cold   dark     0.482   0.492   0.492   0.558   0.490   0.168   1.046   5.20    64    227   297   357   451 
ss_cold   1 uA     0.483   0.485   0.721   0.504   0.490   0.164   1.023   8.61    60    232   247   411   188 
ss_cold   1.5 uA   0.483   0.481   0.836   0.478   0.490   0.162   1.012   10.32   58    235   222   437   56  
ss_hot    dark     0.474   0.495   0.495   0.608   0.503   0.235   1.045   6.96    82    125   234   244   398 
ss_hot    1 uA     0.475   0.486   0.663   0.558   0.503   0.230   1.029   10.32   77    131   189   294   202 
ss_hot    1.5 uA   0.475   0.481   0.748   0.535   0.504   0.228   1.020   12.00   75    134   168   317   104 
ff_cold   dark     0.398   0.408   0.408   0.886   0.819   0.166   1.291   7.17    62    559   628   266   775 
ff_cold   1 uA     0.398   0.402   0.545   0.849   0.820   0.163   1.277   10.56   59    563   593   303   616 
ff_cold   1.5 uA   0.398   0.400   0.613   0.832   0.820   0.162   1.270   12.26   58    565   577   321   536 
ff_hot    dark     0.389   0.409   0.409   0.934   0.837   0.235   1.291   9.56    81    461   562   159   724 
ff_hot    1 uA     0.389   0.401   0.508   0.899   0.837   0.231   1.281   12.88   77    466   531   193   605 
ff_hot    1.5 uA   0.389   0.398   0.558   0.883   0.837   0.229   1.276   14.55   75    468   516   210   546 
========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ====  ====  ====  ====  ====

The replica's levels are listed below.

========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ====  ====  ====  ====  ====
Corner    Light    VREF    in      out     x       d       tail    se      I5      MT    M1    M2    M4    M5  
========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ====  ====  ====  ====  ====
tt        dark     0.435   0.447   0.528   0.724   0.650   0.198   1.162   2.15    67    331   409   271   498 
tt        1 uA     0.435   0.447   0.528   0.724   0.650   0.198   1.162   2.15    67    331   409   271   498 
tt        1.5 uA   0.435   0.447   0.528   0.724   0.650   0.198   1.162   2.15    67    331   409   271   498 
ss_cold   dark     0.482   0.490   0.604   0.532   0.473   0.161   1.035   1.73    54    216   276   373   324 
ss_cold   1 uA     0.483   0.491   0.604   0.532   0.473   0.161   1.035   1.72    54    216   277   372   324 
ss_cold   1.5 uA   0.483   0.491   0.604   0.532   0.473   0.161   1.035   1.72    54    216   277   372   324 
ss_hot    dark     0.474   0.492   0.580   0.583   0.490   0.228   1.038   2.17    73    118   215   261   300 
ss_hot    1 uA     0.475   0.492   0.580   0.583   0.490   0.229   1.038   2.17    73    118   215   261   300 
ss_hot    1.5 uA   0.475   0.492   0.580   0.583   0.490   0.229   1.038   2.17    73    118   215   261   300 
ff_cold   dark     0.398   0.406   0.475   0.869   0.817   0.164   1.285   2.21    59    559   612   282   698 
ff_cold   1 uA     0.398   0.406   0.475   0.869   0.817   0.164   1.285   2.21    59    559   612   282   698 
ff_cold   1.5 uA   0.398   0.406   0.475   0.869   0.817   0.164   1.285   2.21    59    559   612   282   698 
ff_hot    dark     0.389   0.405   0.459   0.917   0.837   0.233   1.287   2.82    79    464   547   176   665 
ff_hot    1 uA     0.389   0.405   0.459   0.917   0.837   0.233   1.287   2.82    79    464   547   176   665 
ff_hot    1.5 uA   0.389   0.405   0.459   0.917   0.837   0.233   1.287   2.82    79    464   547   176   665 
========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ====  ====  ====  ====  ====

4 Reading
=========

Every saturated device keeps at least 56 mV above its saturation voltage
from the dark to a 1.5 uA peak at every corner. The smallest margins are M5
at ss_cold with 1.5 uA (56 mV), the tail at ss_cold with 1.5 uA (58 mV) and
the replica's tail at ss_cold (54 mV). The first-stage gap stays within
+105 mV, which unbalances the 32 uA tail by at most 5 uA through the
40 kohm R1. The replica takes the same gap at the same density, so its
offset follows the core's, and the threshold sits at 0.49 to 0.50 of the
1 uA swing at every corner.

The slicer's input device on out is the tightest of the receiver: at
1.5 uA at ss_cold, where out rises to 0.84 V and pulls the slicer's tail
up with it, it keeps 51.9 mV above saturation under its shortened PMOS
loads (headroom row, clean-clone run of commit 282006c; gigrx Design
Failures, section 6.4).

5 Levels of the modes
=====================

The range switch sits on the pd side of RF2, where pd stays within a few
millivolts of its dark level (0.39 V at ff_hot to 0.48 V at ss_cold) in
both ranges, because the loop holds the input. Its NMOS (20u/0.13u) has
0.6 to 0.9 V of gate drive and carries the current, and the PMOS
(4u/0.13u) adds almost nothing below 0.5 V. The range_dc bench gives an
on-resistance of 0.24 % (ff_cold) to 2.77 % (ss_cold) of RF2 at 4 and
8 uA DC, against the 5 % budget (signoff sim of range_dc at the five
corners, core extracted, on the circuit of this section). The off
switch's junctions on tap reach out through CF, so the PMOS is kept
narrow and the NMOS has its drain on tap.

The power-up cell's timer mirror runs from pgate at 25 nA, and its supply
and bias senses each sink 1 uA mirrored from nbias, so all three follow
ibias. The supply sense trips at 0.83 V (ff_cold) to 1.00 V (ss_hot) of
vdda, below the 1.08 V floor of the operating range and above the 0.66 to
0.90 V at which the receiver's blocks start to work, and the bias sense
reads a lost bias within 30 to 234 ns (gigrx Power-up Timing). Its outputs
lift and release come from inverters on vdda, so MS1 and MS2 see VSG = 0 in
operation at every supply.

The operating points of the clamp, the range switch and the servo in the
states of the modes come from the op_modes bench of ``make characterise``
(benches/op_modes.sp, ``signoff sim benches/datasheet.toml op_modes``) at
commit 14e17fe, with the core extracted and the other blocks from their
schematics. The light is present from the supply ramp, and every figure is
read at 69.9 us. The states are the dark, 1 uA and 10 uA DC in the high
range, 50 uA DC in the low range, and 20 uA of DC ambient light with amb
high. The first table gives the levels of out and pd against inr, which
sets the clamp's onset.

=============================  ========  ========  ========  ========  ========
Figure                         tt        ss_cold   ss_hot    ff_cold   ff_hot
=============================  ========  ========  ========  ========  ========
out, dark (V)                  0.450     0.493     0.495     0.408     0.407
out, 1 uA (V)                  0.606     0.722     0.663     0.545     0.507
out, 10 uA (V)                 1.063     0.979     0.961     1.167     1.078
out, 50 uA, low range (V)      0.937     0.853     0.840     1.008     0.884
out, 20 uA ambient (V)         0.475     0.981     0.963     0.432     0.447
inr - pd, 1 uA (mV)            4.9       5.8       6.5       3.2       3.7
inr - pd, 10 uA (mV)           45.1      44.0      52.9      40.0      41.0
inr - pd, 50 uA, low (mV)      127.8     238.9     174.9     88.1      86.4
=============================  ========  ========  ========  ========  ========

The second table gives the currents of the clamp device MC, the range
switch's NMOS and the servo's source MT2 into pd, and the clamp's gate drive.

=============================  ========  ========  ========  ========  ========
Figure                         tt        ss_cold   ss_hot    ff_cold   ff_hot
=============================  ========  ========  ========  ========  ========
clamp VSG, dark (mV)           65        61        80        53        67
clamp current, dark (nA)       0.12      0.0002    0.66      0.009     7.0
clamp current, 1 uA (nA)       0.21      0.0006    1.3       0.015     9.8
clamp current, 10 uA (uA)      5.95      7.75      7.07      4.38      3.33
clamp current, 50 uA (uA)      19.9      29.8      26.7      11.4      8.0
clamp current, ambient (uA)    0.00      17.6      8.6       0.00      0.00
switch current, 50 uA (uA)     26.4      17.7      20.4      33.7      36.6
switch drop, 50 uA (mV)        1.6       1.6       2.4       1.3       1.7
servo current, dark (nA)       0.045     0.00005   0.25      0.003     3.4
servo current, ambient (uA)    19.8      0.00      8.4       19.8      19.6
=============================  ========  ========  ========  ========  ========

The clamp is off in the dark and at the 1 uA point of the lit rows at every
corner, where pd sits 3 to 7 mV below inr against an onset near 18 mV, and
its largest leakage is 7.0 nA at ff_hot, with the disabled servo's source
adding 3.4 nA. At 10 uA the clamp takes 3.3 to 7.8 uA, and out rises to
0.96 to 1.17 V, past the delay device's linear range. The loop is kept
closed through the clamp rather than through out, and the span still
decodes there (section 13.4 of the datasheet). Every device named keeps
at least 0.45 V above its saturation voltage in each state. At 50 uA in the
low range the switch carries 18 to 37 uA with at most 2.4 mV across it.

With 20 uA of ambient light and amb high, the servo sources the light at
tt and the fast corners by 69.9 us, and out sits 25 to 40 mV above its dark
level. At ss_cold and ss_hot the servo is still acquiring at that time
(the ambient rows' ready rises at up to 59 us there with data present),
and the clamp carries what the servo does not yet source. The table holds
that state as read and was not rerun later.
