v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* gigrx_injector.sch    switched test current sink for the input node
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N -280 -330 -280 -350 {lab=pd}
N -280 -270 -280 -250 {lab=sink}
N -320 -300 -340 -300 {lab=select}
N 420 -330 420 -350 {lab=dump}
N 420 -270 420 -250 {lab=sink}
N 380 -300 360 -300 {lab=select_b}
N -280 320 -280 300 {lab=bias}
N -280 380 -280 400 {lab=vss}
N -320 350 -340 350 {lab=bias}
N 420 320 420 300 {lab=sink}
N 420 380 420 400 {lab=vss}
N 380 350 360 350 {lab=gate}
N -280 670 -280 650 {lab=gate}
N -280 730 -280 750 {lab=bias}
N -320 700 -340 700 {lab=en}
N 420 670 420 650 {lab=gate}
N 420 730 420 750 {lab=vss}
N 380 700 360 700 {lab=en_b}
N 1520 -330 1520 -350 {lab=vdda}
N 1520 -270 1520 -250 {lab=select_b}
N 1480 -300 1460 -300 {lab=en}
N 2020 -330 2020 -350 {lab=vdda}
N 2020 -270 2020 -250 {lab=select_b}
N 1980 -300 1960 -300 {lab=data}
N 1520 20 1520 0 {lab=select_b}
N 1520 80 1520 100 {lab=stack}
N 1480 50 1460 50 {lab=en}
N 1520 220 1520 200 {lab=stack}
N 1520 280 1520 300 {lab=vss}
N 1480 250 1460 250 {lab=data}
N 2620 -330 2620 -350 {lab=vdda}
N 2620 -270 2620 -250 {lab=select}
N 2580 -300 2560 -300 {lab=select_b}
N 2620 20 2620 0 {lab=select}
N 2620 80 2620 100 {lab=vss}
N 2580 50 2560 50 {lab=select_b}
N 3220 -330 3220 -350 {lab=vdda}
N 3220 -270 3220 -250 {lab=en_b}
N 3180 -300 3160 -300 {lab=en}
N 3220 20 3220 0 {lab=en_b}
N 3220 80 3220 100 {lab=vss}
N 3180 50 3160 50 {lab=en}
N 1100 670 1100 650 {lab=sink}
N 1100 730 1100 750 {lab=vss}
N 1400 670 1400 650 {lab=gate}
N 1400 730 1400 750 {lab=vss}
N 1700 670 1700 650 {lab=pd}
N 1700 730 1700 750 {lab=vss}
T {Ports} -900 -420 0 0 0.4 0.4 {}
T {Steering switches} -300 -560 0 0 0.4 0.4 {}
T {Sink and its enable} -300 40 0 0 0.4 0.4 {}
T {Select logic} 1500 -560 0 0 0.4 0.4 {}
T {pd switch, 1u/0.5u. At ss cold it passes 1 uA
from pd at 0.76 V and leaves 0.6 V on the sink.
Its channel and overlap charge stay below 6 fC,
so no dummy is fitted} -150 -320 0 0 0.2 0.2 {layer=4}
T {dump switch, same size as MN0 so that
the sink node moves little between states.
It stays on while en is low, which holds the sink node
above pd and keeps MN0 off with VGS = -0.6 V.
If MN0 followed data alone, the off sink would
leak 100 pA (tt) into pd through it} 550 -320 0 0 0.2 0.2 {layer=4}
T {iinj diode, 1 uA. Long L in moderate inversion
keeps the sink within 3 % from 0.5 to 0.8 V} -150 330 0 0 0.2 0.2 {layer=4}
T {1 uA sink, matches MN2} 550 330 0 0 0.2 0.2 {layer=4}
T {connects the sink gate while en is high} -150 680 0 0 0.2 0.2 {layer=4}
T {holds the sink off while en is low} 550 680 0 0 0.2 0.2 {layer=4}
T {NAND of en and data, stdcell sizes} 1650 -320 0 0 0.2 0.2 {layer=4}
T {NAND, stdcell sizes} 2150 -320 0 0 0.2 0.2 {layer=4}
T {NAND stack, stdcell sizes} 1650 30 0 0 0.2 0.2 {layer=4}
T {NAND stack} 1650 230 0 0 0.2 0.2 {layer=4}
T {select inverter} 2750 -320 0 0 0.2 0.2 {layer=4}
T {half the PMOS width} 2750 30 0 0 0.2 0.2 {layer=4}
T {en inverter} 3350 -320 0 0 0.2 0.2 {layer=4}
T {half the PMOS width} 3350 30 0 0 0.2 0.2 {layer=4}
T {Junction areas and perimeters are left at zero, so the PDK MOS subcircuit
computes them from w and ng.
CW1 to CW3 are estimated wire loads until layout.} -900 1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -300 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -900 -260 0 0 {name=p2 lab=dump}
C {devices/ipin.sym} -900 -220 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -900 -180 0 0 {name=p4 lab=data}
C {devices/ipin.sym} -900 -140 0 0 {name=p5 lab=range}
C {devices/ipin.sym} -900 -100 0 0 {name=p6 lab=range_b}
C {devices/ipin.sym} -900 -60 0 0 {name=p7 lab=bias}
C {devices/iopin.sym} -900 -20 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -900 20 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MN0
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -280 -350 2 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -280 -250 2 0 {name=l2 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} -340 -300 0 0 {name=l3 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} -280 -300 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN1
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 -350 2 0 {name=l5 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 420 -250 2 0 {name=l6 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l7 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 350 0 0 {name=MN2
l=8u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -280 300 2 0 {name=l9 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -280 400 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 350 0 0 {name=l11 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -280 350 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MN3
l=8u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 300 2 0 {name=l13 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 420 400 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 350 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 350 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MN4
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -280 650 2 0 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -280 750 2 0 {name=l18 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -340 700 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 700 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MN5
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 650 2 0 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 750 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 700 0 0 {name=l23 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 420 700 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP0
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1520 -350 2 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 -250 2 0 {name=l26 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 -300 2 0 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MP1
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2020 -350 2 0 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 -250 2 0 {name=l30 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l31 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 2020 -300 2 0 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 50 0 0 {name=MN6
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l33 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1520 100 2 0 {name=l34 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1460 50 0 0 {name=l35 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 50 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MN7
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l37 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1520 300 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l39 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1520 250 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MP2
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2620 -350 2 0 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2620 -250 2 0 {name=l42 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 2560 -300 0 0 {name=l43 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 2620 -300 2 0 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 50 0 0 {name=MN8
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2620 0 2 0 {name=l45 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 2620 100 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 50 0 0 {name=l47 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 2620 50 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MP3
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 3220 -350 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3220 -250 2 0 {name=l50 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3160 -300 0 0 {name=l51 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3220 -300 2 0 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 50 0 0 {name=MN9
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 3220 0 2 0 {name=l53 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3220 100 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3160 50 0 0 {name=l55 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3220 50 2 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 700 0 0 {name=CW1
value=2f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1100 650 2 0 {name=l57 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1100 750 2 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 700 0 0 {name=CW2
value=2f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1400 650 2 0 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1400 750 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 700 0 0 {name=CW3
value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1700 650 2 0 {name=l61 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1700 750 2 0 {name=l62 sig_type=std_logic lab=vss}
N -280 1030 -280 1100 {lab=gate_range}
N -280 1100 -280 1170 {lab=gate_range}
N -280 1100 380 1100 {lab=gate_range}
N 420 1070 420 1000 {lab=sink}
N 420 1000 500 1000 {lab=sink}
N -320 1000 -360 1000 {lab=range}
N -320 1200 -360 1200 {lab=range_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MN10
l=8u
w=7u
ng=7
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1000 0 0 {name=MN11
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1200 0 0 {name=MN12
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 500 1000 2 0 {name=l101 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 420 1130 2 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1100 2 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 970 2 0 {name=l104 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -280 1000 2 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 1000 0 0 {name=l106 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} -280 1230 2 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 1200 2 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 1200 0 0 {name=l109 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} -100 1100 2 0 {name=l110 sig_type=std_logic lab=gate_range}
T {Low-range sink} -300 880 0 0 0.4 0.4 {}
T {seven more MN3 fingers (1u/8u each), on while
range is high, so the sink takes 8 uA and tracks
the 8:1 fall of the feedback resistance} 550 1080 0 0 0.2 0.2 {layer=4}
T {passes the sink gate in the low range} -150 960 0 0 0.2 0.2 {layer=4}
T {holds the extra sink off in the high range} -150 1230 0 0 0.2 0.2 {layer=4}
