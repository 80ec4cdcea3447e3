v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* gigrx_bias.sch    bias current mirror for the receiver leaves
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=vdda}
N 20 -270 20 -250 {lab=pgate}
N -20 -300 -40 -300 {lab=pgate}
N 670 -330 670 -350 {lab=vdda}
N 670 -270 670 -250 {lab=iref}
N 630 -300 610 -300 {lab=pgate}
N 1320 -330 1320 -350 {lab=vdda}
N 1320 -270 1320 -250 {lab=icore}
N 1280 -300 1260 -300 {lab=pgate}
N 1970 -330 1970 -350 {lab=vdda}
N 1970 -270 1970 -250 {lab=irep}
N 1930 -300 1910 -300 {lab=pgate}
N 2620 -330 2620 -350 {lab=vdda}
N 2620 -270 2620 -250 {lab=islc}
N 2580 -300 2560 -300 {lab=pgate}
N 3270 -330 3270 -350 {lab=vdda}
N 3270 -270 3270 -250 {lab=iinj}
N 3230 -300 3210 -300 {lab=pgate}
N 20 220 20 200 {lab=ibias}
N 20 280 20 300 {lab=nbias}
N -20 250 -40 250 {lab=ibias}
N 20 340 20 320 {lab=nbias}
N 20 400 20 420 {lab=vss}
N -20 370 -40 370 {lab=nbias}
N 670 220 670 200 {lab=pgate}
N 670 280 670 300 {lab=fold}
N 630 250 610 250 {lab=ibias}
N 670 340 670 320 {lab=fold}
N 670 400 670 420 {lab=vss}
N 630 370 610 370 {lab=nbias}
N 1320 220 1320 200 {lab=ihalf}
N 1320 280 1320 300 {lab=stack1}
N 1280 250 1260 250 {lab=nbias}
N 1320 340 1320 320 {lab=stack1}
N 1320 400 1320 420 {lab=stack2}
N 1280 370 1260 370 {lab=nbias}
N 1320 460 1320 440 {lab=stack2}
N 1320 520 1320 540 {lab=stack3}
N 1280 490 1260 490 {lab=nbias}
N 1320 580 1320 560 {lab=stack3}
N 1320 640 1320 660 {lab=vss}
N 1280 610 1260 610 {lab=nbias}
N 1950 220 1950 200 {lab=pgate}
N 1950 280 1950 300 {lab=vss}
N 2250 220 2250 200 {lab=nbias}
N 2250 280 2250 300 {lab=vss}
T {Ports} -700 -520 0 0 0.4 0.4 {}
T {PMOS outputs} 0 -520 0 0 0.4 0.4 {}
T {IBIAS diode and NMOS mirrors} 0 120 0 0 0.4 0.4 {}
T {diode, 4 units of 5u/4u at 0.5 uA.
Near weak inversion VSD,sat is about 0.1 V, so the
outputs hold within 2 % up to 0.8 V at 1.08 V} 150 -320 0 0 0.2 0.2 {layer=4}
T {iref 2.0 uA, 4 units} 800 -320 0 0 0.2 0.2 {layer=4}
T {icore 2.0 uA, 4 units} 1450 -320 0 0 0.2 0.2 {layer=4}
T {irep 0.5 uA, 1 unit} 2100 -320 0 0 0.2 0.2 {layer=4}
T {islc 1.0 uA, 2 units} 2750 -320 0 0 0.2 0.2 {layer=4}
T {iinj 1.0 uA, 2 units} 3400 -320 0 0 0.2 0.2 {layer=4}
T {upper IBIAS diode, sets the cascode gate
one diode above nbias} 150 230 0 0 0.2 0.2 {layer=4}
T {lower IBIAS diode, 4 units of 2u/8u
long L for matching to the ihalf stack} 150 350 0 0 0.2 0.2 {layer=4}
T {cascode, matches MN0 so that fold sits at nbias.
A plain MN3 runs 13 % high at tt, because even
at L = 8u its current rises 27 %/V with VDS} 800 230 0 0 0.2 0.2 {layer=4}
T {feeds the PMOS diode, matches MN1} 800 350 0 0 0.2 0.2 {layer=4}
T {ihalf = IBIAS/16, one unit wide, 4 high.
The long stack needs no cascode at 0.6 V} 1450 230 0 0 0.2 0.2 {layer=4}
T {ihalf stack, one unit} 1450 350 0 0 0.2 0.2 {layer=4}
T {ihalf stack, one unit} 1450 470 0 0 0.2 0.2 {layer=4}
T {ihalf stack, one unit} 1450 590 0 0 0.2 0.2 {layer=4}
T {PMOS gate line} 1990 240 0 0 0.2 0.2 {layer=4}
T {NMOS gate line} 2290 240 0 0 0.2 0.2 {layer=4}
T {Junction areas and perimeters are left at zero, so the PDK MOS subcircuit
computes them from w and ng.
CW1 and CW2 are estimated wire loads until layout.} -700 750 0 0 0.25 0.25 {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -700 -360 0 0 {name=p2 lab=iref}
C {devices/opin.sym} -700 -320 0 0 {name=p3 lab=icore}
C {devices/opin.sym} -700 -280 0 0 {name=p4 lab=irep}
C {devices/opin.sym} -700 -240 0 0 {name=p5 lab=ihalf}
C {devices/opin.sym} -700 -200 0 0 {name=p6 lab=islc}
C {devices/opin.sym} -700 -160 0 0 {name=p7 lab=iinj}
C {devices/opin.sym} -700 -120 0 0 {name=p10 lab=pgate}
C {devices/opin.sym} -700 -80 0 0 {name=p11 lab=nbias}
C {devices/iopin.sym} -700 -40 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -700 0 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP0
l=4u
w=20u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 -350 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -300 0 0 {name=MP1
l=4u
w=20u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 670 -350 2 0 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 670 -250 2 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 610 -300 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 670 -300 2 0 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MP2
l=4u
w=20u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1320 -350 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 -250 2 0 {name=l10 sig_type=std_logic lab=icore}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1320 -300 2 0 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -300 0 0 {name=MP3
l=4u
w=5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1970 -350 2 0 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1970 -250 2 0 {name=l14 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 1910 -300 0 0 {name=l15 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1970 -300 2 0 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MP4
l=4u
w=10u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2620 -350 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2620 -250 2 0 {name=l18 sig_type=std_logic lab=islc}
C {devices/lab_pin.sym} 2560 -300 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2620 -300 2 0 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -300 0 0 {name=MP5
l=4u
w=10u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 3270 -350 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3270 -250 2 0 {name=l22 sig_type=std_logic lab=iinj}
C {devices/lab_pin.sym} 3210 -300 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3270 -300 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN0
l=8u
w=8u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 200 2 0 {name=l25 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 300 2 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -40 250 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 250 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MN1
l=8u
w=8u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 320 2 0 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 420 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 370 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 370 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 250 0 0 {name=MN2
l=8u
w=8u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 670 200 2 0 {name=l33 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 670 300 2 0 {name=l34 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 610 250 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 670 250 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 370 0 0 {name=MN3
l=8u
w=8u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 670 320 2 0 {name=l37 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 670 420 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 370 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 670 370 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=MN4
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l41 sig_type=std_logic lab=ihalf}
C {devices/lab_pin.sym} 1320 300 2 0 {name=l42 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 250 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 370 0 0 {name=MN5
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1320 320 2 0 {name=l45 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 1320 420 2 0 {name=l46 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 370 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 490 0 0 {name=MN6
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1320 440 2 0 {name=l49 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1320 540 2 0 {name=l50 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 1260 490 0 0 {name=l51 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 490 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 610 0 0 {name=MN7
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1320 560 2 0 {name=l53 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 1320 660 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 610 0 0 {name=l55 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 610 2 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1950 250 0 0 {name=CW1
value=5f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1950 200 2 0 {name=l57 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1950 300 2 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2250 250 0 0 {name=CW2
value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 2250 200 2 0 {name=l59 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2250 300 2 0 {name=l60 sig_type=std_logic lab=vss}
