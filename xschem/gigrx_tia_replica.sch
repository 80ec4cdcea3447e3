v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gigrx_tia_replica: quarter-scale threshold replica} 0 -560 0 0 0.5 0.5 {}
T {Junction areas: as, ad, ps and pd are left at zero, so the PDK's MOS subcircuit computes them from w and ng.} 0 -480 0 0 0.25 0.25 {}
T {CW capacitors are estimated wire loads, to be replaced by extracted parasitics once the core is drawn.} 0 -455 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vref}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {ipin.sym} -200 120 0 0 {name=p4 lab=bias}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB1
w=2u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=bias}
C {lab_pin.sym} 180 0 2 1 {name=l2 lab=bias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {bias diode, 0.5 uA from the bias cell} 240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 620 0 0 0 {name=RB
w=1e-6
l=200e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=biasf}
T {bias filter 296 kohm: the mirrored bias noise would reach out through M6} 660 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CB
w=30e-6
l=30e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 lab=biasf}
C {lab_pin.sym} 1040 30 0 0 {name=l8 lab=vss}
T {1.4 pF, filter pole near 350 kHz, below the band's noisy top} 1080 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MT
w=16u
l=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1440 0 2 1 {name=l10 lab=biasf}
C {lab_pin.sym} 1480 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=vss}
T {tail 8x diode: 4 uA} 1500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MB2
w=2u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 180 260 2 1 {name=l14 lab=biasf}
C {lab_pin.sym} 220 290 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l16 lab=vss}
T {1:1 copy feeds the delay-stage PMOS diode} 240 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MPB
w=4u
l=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 600 260 2 1 {name=l18 lab=pb}
C {lab_pin.sym} 640 230 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 640 260 0 0 {name=l20 lab=vdda}
T {long PMOS diode; pb about 0.2 V below vdda at ss_cold} 660 300 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 260 0 0 {name=RP
w=1e-6
l=200e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 1040 230 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1040 290 0 0 {name=l22 lab=pbf}
T {same filter on the PMOS gate line} 1080 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 260 0 0 {name=CP
w=30e-6
l=30e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l23 lab=pbf}
C {lab_pin.sym} 1460 290 0 0 {name=l24 lab=vdda}
T {to vdda, so supply steps reach the gate and source alike} 1500 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M6
w=6u
l=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l25 lab=out}
C {lab_pin.sym} 180 520 2 1 {name=l26 lab=pbf}
C {lab_pin.sym} 220 490 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 220 520 0 0 {name=l28 lab=vdda}
T {delay-stage source 0.75 uA, as the core's} 240 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=M1
w=10u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l29 lab=d}
C {lab_pin.sym} 600 520 2 1 {name=l30 lab=in}
C {lab_pin.sym} 640 550 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 640 520 0 0 {name=l32 lab=vss}
T {pair at the core's current density (W/4)} 660 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M2
w=10u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1020 520 2 1 {name=l34 lab=vref}
C {lab_pin.sym} 1060 550 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1060 520 0 0 {name=l36 lab=vss}
T {matched to M1} 1080 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=M3
w=4.5u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 550 0 0 {name=l37 lab=d}
C {lab_pin.sym} 1440 520 2 1 {name=l38 lab=d}
C {lab_pin.sym} 1480 490 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 1480 520 0 0 {name=l40 lab=vdda}
T {mirror diode at the core's density (W/4)} 1500 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=M4
w=4.5u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l41 lab=x}
C {lab_pin.sym} 180 780 2 1 {name=l42 lab=d}
C {lab_pin.sym} 220 750 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 220 780 0 0 {name=l44 lab=vdda}
T {matched to M3} 240 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 620 780 0 0 {name=R1
w=0.5e-6
l=620e-6
m=1
model=rppd
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 620 750 0 0 {name=l45 lab=d}
C {lab_pin.sym} 620 810 0 0 {name=l46 lab=x}
T {R1 x4: 316 kohm} 660 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=M5
w=1u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1020 780 2 1 {name=l48 lab=x}
C {lab_pin.sym} 1060 810 0 0 {name=l49 lab=se}
C {lab_pin.sym} 1060 780 0 0 {name=l50 lab=vss}
T {delay device at the core's density (L x4)} 1080 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1460 780 0 0 {name=RE
w=1e-6
l=68e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 1460 750 0 0 {name=l51 lab=se}
C {lab_pin.sym} 1460 810 0 0 {name=l52 lab=vss}
T {RE x4} 1500 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 200 1040 0 0 {name=RC
w=1e-6
l=544e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 200 1010 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 200 1070 0 0 {name=l54 lab=out}
T {RC x4} 240 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 620 1040 0 0 {name=CD
w=4.83e-6
l=4.83e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l55 lab=x}
C {lab_pin.sym} 620 1070 0 0 {name=l56 lab=out}
T {C_D/4: side of the core's C_D over 2} 660 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 1040 0 0 {name=RF
w=1e-6
l=452e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 1040 1010 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1040 1070 0 0 {name=l58 lab=in}
T {RF x4: 668 kohm} 1080 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1040 0 0 {name=CIN
w=32e-6
l=32e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 0 {name=l59 lab=in}
C {lab_pin.sym} 1460 1070 0 0 {name=l60 lab=vss}
T {C_IN,REP 1.55 pF: at least 1.5 pF keeps the replica's delta at or under the core's} 1500 1080 0 0 0.18 0.18 {}
C {capa.sym} 200 1300 0 0 {name=CW1
value=5f
m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l61 lab=x}
C {lab_pin.sym} 200 1330 0 0 {name=l62 lab=vss}
T {wire load} 240 1340 0 0 0.18 0.18 {}
C {capa.sym} 620 1300 0 0 {name=CW2
value=3f
m=1}
C {lab_pin.sym} 620 1270 0 0 {name=l63 lab=d}
C {lab_pin.sym} 620 1330 0 0 {name=l64 lab=vss}
T {wire load} 660 1340 0 0 0.18 0.18 {}
C {capa.sym} 1040 1300 0 0 {name=CW3
value=5f
m=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l65 lab=out}
C {lab_pin.sym} 1040 1330 0 0 {name=l66 lab=vss}
T {wire load} 1080 1340 0 0 0.18 0.18 {}
C {capa.sym} 1460 1300 0 0 {name=CW4
value=5f
m=1}
C {lab_pin.sym} 1460 1270 0 0 {name=l67 lab=in}
C {lab_pin.sym} 1460 1330 0 0 {name=l68 lab=vss}
T {wire load} 1500 1340 0 0 0.18 0.18 {}
C {capa.sym} 200 1560 0 0 {name=CW5
value=3f
m=1}
C {lab_pin.sym} 200 1530 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 200 1590 0 0 {name=l70 lab=vss}
T {wire load} 240 1600 0 0 0.18 0.18 {}
C {capa.sym} 620 1560 0 0 {name=CW6
value=2f
m=1}
C {lab_pin.sym} 620 1530 0 0 {name=l71 lab=se}
C {lab_pin.sym} 620 1590 0 0 {name=l72 lab=vss}
T {wire load} 660 1600 0 0 0.18 0.18 {}
C {capa.sym} 1040 1560 0 0 {name=CW7
value=2f
m=1}
C {lab_pin.sym} 1040 1530 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 1040 1590 0 0 {name=l74 lab=vss}
T {wire load} 1080 1600 0 0 0.18 0.18 {}
