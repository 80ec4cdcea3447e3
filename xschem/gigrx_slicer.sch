v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* gigrx_slicer.sch    continuous-time slicer with hysteresis
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N -280 320 -280 300 {lab=bias}
N -280 380 -280 400 {lab=vss}
N -320 350 -340 350 {lab=bias}
N 320 320 320 300 {lab=tail}
N 320 380 320 400 {lab=vss}
N 280 350 260 350 {lab=bias}
N -80 70 -80 50 {lab=nega}
N -80 130 -80 150 {lab=tail}
N -120 100 -140 100 {lab=inp}
N 620 70 620 50 {lab=negb}
N 620 130 620 150 {lab=tail}
N 580 100 560 100 {lab=inn}
N -280 -330 -280 -350 {lab=vdda}
N -280 -270 -280 -250 {lab=nega}
N -320 -300 -340 -300 {lab=nega}
N 320 -330 320 -350 {lab=vdda}
N 320 -270 320 -250 {lab=nega}
N 280 -300 260 -300 {lab=negb}
N 920 -330 920 -350 {lab=vdda}
N 920 -270 920 -250 {lab=negb}
N 880 -300 860 -300 {lab=nega}
N 1520 -330 1520 -350 {lab=vdda}
N 1520 -270 1520 -250 {lab=negb}
N 1480 -300 1460 -300 {lab=negb}
N 2120 -330 2120 -350 {lab=vdda}
N 2120 -270 2120 -250 {lab=fold}
N 2080 -300 2060 -300 {lab=negb}
N 2720 -330 2720 -350 {lab=vdda}
N 2720 -270 2720 -250 {lab=slice}
N 2680 -300 2660 -300 {lab=nega}
N 2120 70 2120 50 {lab=fold}
N 2120 130 2120 150 {lab=vss}
N 2080 100 2060 100 {lab=fold}
N 2720 70 2720 50 {lab=slice}
N 2720 130 2720 150 {lab=vss}
N 2680 100 2660 100 {lab=fold}
N 3420 -330 3420 -350 {lab=vdda}
N 3420 -270 3420 -250 {lab=slice_b}
N 3380 -300 3360 -300 {lab=slice}
N 3420 70 3420 50 {lab=slice_b}
N 3420 130 3420 150 {lab=vss}
N 3380 100 3360 100 {lab=slice}
N 4020 -330 4020 -350 {lab=vdda}
N 4020 -270 4020 -250 {lab=out}
N 3980 -300 3960 -300 {lab=slice_b}
N 4020 70 4020 50 {lab=out}
N 4020 130 4020 150 {lab=vss}
N 3980 100 3960 100 {lab=slice_b}
N -300 620 -300 600 {lab=nega}
N -300 680 -300 700 {lab=vss}
N 0 620 0 600 {lab=negb}
N 0 680 0 700 {lab=vss}
N 300 620 300 600 {lab=tail}
N 300 680 300 700 {lab=vss}
N 600 620 600 600 {lab=slice}
N 600 680 600 700 {lab=vss}
N 900 620 900 600 {lab=out}
N 900 680 900 700 {lab=vss}
T {Ports} -900 -420 0 0 0.4 0.4 {}
T {Input pair and hysteresis load} -300 -560 0 0 0.4 0.4 {}
T {Second stage} 2100 -560 0 0 0.4 0.4 {}
T {Output inverters} 3400 -560 0 0 0.4 0.4 {}
T {islc diode, 1 uA, unit for the tail} -150 330 0 0 0.2 0.2 {layer=4}
T {tail 2 uA, two units of MN0.
VDS,sat is 0.10 V at ss cold, where the tail
sits at 0.30 V with the inputs at 0.64 V} 450 330 0 0 0.2 0.2 {layer=4}
T {NMOS pair, W/L 10 in weak inversion for a low VGS.
A PMOS pair would need 1.08 - 0.75 - VSG above the
tail saturation voltage at ss cold, which leaves no room.
WL = 10 um2 each gives about 1.6 mV rms offset
at 25 fF input capacitance} 50 80 0 0 0.2 0.2 {layer=4}
T {matches MN2} 750 80 0 0 0.2 0.2 {layer=4}
T {diode loads, 6 x 1u/0.25u, short for a small gate
area on nega and negb and a fast decision} -150 -320 0 0 0.2 0.2 {layer=4}
T {cross-coupled, 8 x 1u/0.25u.
The 4:3 ratio to the diode sets the hysteresis
to +-5.2 mV at tt (+-4.2 mV ss cold, +-5.2 mV ff hot)} 450 -320 0 0 0.2 0.2 {layer=4}
T {matches MP1} 1050 -320 0 0 0.2 0.2 {layer=4}
T {matches MP0} 1650 -320 0 0 0.2 0.2 {layer=4}
T {1:1 copies of the loads, 2 uA
in the side that conducts} 2250 -320 0 0 0.2 0.2 {layer=4}
T {matches MP4} 2850 -320 0 0 0.2 0.2 {layer=4}
T {mirror to single ended, small for speed} 2250 80 0 0 0.2 0.2 {layer=4}
T {matches MN4} 2850 80 0 0 0.2 0.2 {layer=4}
T {L = 0.5u limits the crossover current
while slice slews} 3550 -320 0 0 0.2 0.2 {layer=4}
T {half the PMOS width} 3550 80 0 0 0.2 0.2 {layer=4}
T {minimum length, sharp edge into
the sg13g2_buf_1 that follows} 4150 -320 0 0 0.2 0.2 {layer=4}
T {half the PMOS width} 4150 80 0 0 0.2 0.2 {layer=4}
T {Junction areas and perimeters are left at zero, so the PDK MOS subcircuit
computes them from w and ng.
CW1 to CW5 are estimated wire loads until layout.} -900 850 0 0 0.25 0.25 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -900 -220 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -900 -180 0 0 {name=p4 lab=bias}
C {devices/ipin.sym} -900 -140 0 0 {name=p7 lab=lift}
C {devices/ipin.sym} -900 -120 0 0 {name=p8 lab=release}
C {devices/iopin.sym} -900 -100 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -900 -60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 350 0 0 {name=MN0
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -280 300 2 0 {name=l1 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -280 400 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 350 0 0 {name=l3 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -280 350 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MN1
l=2u
w=4u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 320 300 2 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 400 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 350 0 0 {name=l7 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 350 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MN2
l=1u
w=10u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -80 50 2 0 {name=l9 sig_type=std_logic lab=nega}
C {devices/lab_pin.sym} -80 150 2 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -140 100 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -80 100 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3
l=1u
w=10u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 620 50 2 0 {name=l13 sig_type=std_logic lab=negb}
C {devices/lab_pin.sym} 620 150 2 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 560 100 0 0 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 100 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MP0
l=0.25u
w=6u
ng=6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -280 -350 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -280 -250 2 0 {name=l18 sig_type=std_logic lab=nega}
C {devices/lab_pin.sym} -340 -300 0 0 {name=l19 sig_type=std_logic lab=nega}
C {devices/lab_pin.sym} -280 -300 2 0 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP1
l=0.25u
w=8u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 320 -350 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 -250 2 0 {name=l22 sig_type=std_logic lab=nega}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l23 sig_type=std_logic lab=negb}
C {devices/lab_pin.sym} 320 -300 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP2
l=0.25u
w=8u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 920 -350 2 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l26 sig_type=std_logic lab=negb}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l27 sig_type=std_logic lab=nega}
C {devices/lab_pin.sym} 920 -300 2 0 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP3
l=0.25u
w=6u
ng=6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1520 -350 2 0 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 -250 2 0 {name=l30 sig_type=std_logic lab=negb}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l31 sig_type=std_logic lab=negb}
C {devices/lab_pin.sym} 1520 -300 2 0 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MP4
l=0.25u
w=6u
ng=6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2120 -350 2 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2120 -250 2 0 {name=l34 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2060 -300 0 0 {name=l35 sig_type=std_logic lab=negb}
C {devices/lab_pin.sym} 2120 -300 2 0 {name=l36 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MP5
l=0.25u
w=6u
ng=6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2720 -350 2 0 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2720 -250 2 0 {name=l38 sig_type=std_logic lab=slice}
C {devices/lab_pin.sym} 2660 -300 0 0 {name=l39 sig_type=std_logic lab=nega}
C {devices/lab_pin.sym} 2720 -300 2 0 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MN4
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2120 50 2 0 {name=l41 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2120 150 2 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l43 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2120 100 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MN5
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2720 50 2 0 {name=l45 sig_type=std_logic lab=slice}
C {devices/lab_pin.sym} 2720 150 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 100 0 0 {name=l47 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2720 100 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -300 0 0 {name=MP6
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 3420 -350 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3420 -250 2 0 {name=l50 sig_type=std_logic lab=slice_b}
C {devices/lab_pin.sym} 3360 -300 0 0 {name=l51 sig_type=std_logic lab=slice}
C {devices/lab_pin.sym} 3420 -300 2 0 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MN6
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 3420 50 2 0 {name=l53 sig_type=std_logic lab=slice_b}
C {devices/lab_pin.sym} 3420 150 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3360 100 0 0 {name=l55 sig_type=std_logic lab=slice}
C {devices/lab_pin.sym} 3420 100 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=MP7
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 4020 -350 2 0 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4020 -250 2 0 {name=l58 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3960 -300 0 0 {name=l59 sig_type=std_logic lab=slice_b}
C {devices/lab_pin.sym} 4020 -300 2 0 {name=l60 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 100 0 0 {name=MN7
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 4020 50 2 0 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4020 150 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3960 100 0 0 {name=l63 sig_type=std_logic lab=slice_b}
C {devices/lab_pin.sym} 4020 100 2 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} -300 650 0 0 {name=CW1
value=2f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} -300 600 2 0 {name=l65 sig_type=std_logic lab=nega}
C {devices/lab_pin.sym} -300 700 2 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 650 0 0 {name=CW2
value=2f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 0 600 2 0 {name=l67 sig_type=std_logic lab=negb}
C {devices/lab_pin.sym} 0 700 2 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 650 0 0 {name=CW3
value=2f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 600 2 0 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 700 2 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 650 0 0 {name=CW4
value=2f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 600 600 2 0 {name=l71 sig_type=std_logic lab=slice}
C {devices/lab_pin.sym} 600 700 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 650 0 0 {name=CW5
value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 900 600 2 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 700 2 0 {name=l74 sig_type=std_logic lab=vss}
T {power-up blanking from gigrx_powerup: lift lets thr go first, so it settles from above while release still holds the output low} 4400 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 100 0 0 {name=MS1
w=2u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4420 130 0 0 {name=l79 lab=inn}
C {lab_pin.sym} 4420 70 0 0 {name=l80 lab=vdda}
C {lab_pin.sym} 4380 100 2 1 {name=l81 lab=lift}
C {lab_pin.sym} 4420 100 0 0 {name=l82 lab=vdda}
T {pulls thr to vdda, so it settles from above} 4440 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 100 0 0 {name=MS2
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4820 130 0 0 {name=l83 lab=slice_b}
C {lab_pin.sym} 4820 70 0 0 {name=l84 lab=vdda}
C {lab_pin.sym} 4780 100 2 1 {name=l85 lab=release}
C {lab_pin.sym} 4820 100 0 0 {name=l86 lab=vdda}
T {outruns MN6 while the pair is below threshold} 4840 140 0 0 0.18 0.18 {}
