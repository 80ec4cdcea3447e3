v {xschem version=3.4.6 file_version=1.2
* ============================================================================
* gigrx_tia_replica.sch    quarter-scale threshold replica with output low-pass
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as, ad, ps and pd are left at zero, so the PDK's MOS subcircuit computes them from w and ng.} 0 -480 0 0 0.25 0.25 {}
T {CW capacitors are estimated wire loads, to be replaced by extracted parasitics once the core is drawn.} 0 -455 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vref}
C {opin.sym} -200 80 0 0 {name=p3 lab=thr}
C {ipin.sym} -200 120 0 0 {name=p4 lab=bias}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB1
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=bias}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 0 2 1 {name=l3 lab=bias}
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
T {bias filter as the core} 660 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CB
w=30e-6
l=30e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 lab=biasf}
C {lab_pin.sym} 1040 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MT
w=16u
l=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1480 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1440 0 2 1 {name=l11 lab=biasf}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=vss}
T {tail 8 uA, the core at a quarter by fingers} 1500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M1
w=16u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=d}
C {lab_pin.sym} 220 290 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 180 260 2 1 {name=l15 lab=in}
C {lab_pin.sym} 220 260 0 0 {name=l16 lab=vss}
T {a quarter of the core pair by fingers} 240 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M2
w=16u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l17 lab=x}
C {lab_pin.sym} 640 290 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 600 260 2 1 {name=l19 lab=vref}
C {lab_pin.sym} 640 260 0 0 {name=l20 lab=vss}
T {matched to M1} 660 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=M3
w=9u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l21 lab=d}
C {lab_pin.sym} 1060 230 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 1020 260 2 1 {name=l23 lab=d}
C {lab_pin.sym} 1060 260 0 0 {name=l24 lab=vdda}
T {mirror at the core density} 1080 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=M4
w=9u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1480 230 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 1440 260 2 1 {name=l27 lab=d}
C {lab_pin.sym} 1480 260 0 0 {name=l28 lab=vdda}
T {matched to M3} 1500 300 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=R1
w=0.5e-6
l=308e-6
m=1
model=rppd
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 200 490 0 0 {name=l29 lab=d}
C {lab_pin.sym} 200 550 0 0 {name=l30 lab=x}
T {R1 x4} 240 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=M5
w=3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 550 0 0 {name=l31 lab=out}
C {lab_pin.sym} 640 490 0 0 {name=l32 lab=se}
C {lab_pin.sym} 600 520 2 1 {name=l33 lab=x}
C {lab_pin.sym} 640 520 0 0 {name=l34 lab=vdda}
T {a quarter of the core delay device} 660 560 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 520 0 0 {name=RE
w=1e-6
l=12.0e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 1040 490 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1040 550 0 0 {name=l36 lab=se}
T {RE x4} 1080 560 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1460 520 0 0 {name=RC
w=1e-6
l=176.0e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 1460 490 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1460 550 0 0 {name=l38 lab=vss}
T {RC x4} 1500 560 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=CD
w=4.25e-6
l=4.25e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l39 lab=x}
C {lab_pin.sym} 200 810 0 0 {name=l40 lab=out}
T {C_D/4: half the side of the core C_D} 240 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 620 780 0 0 {name=RF
w=1e-6
l=440e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 620 750 0 0 {name=l41 lab=out}
C {lab_pin.sym} 620 810 0 0 {name=l42 lab=in}
T {RF x4} 660 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=CIN
w=32e-6
l=32e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l43 lab=in}
C {lab_pin.sym} 1040 810 0 0 {name=l44 lab=vss}
T {C_IN,REP 1.55 pF: at least 1.5 pF keeps the replica delta at or under the core} 1080 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1460 780 0 0 {name=RT
w=1e-6
l=368e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 1460 750 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1460 810 0 0 {name=l46 lab=thr}
T {threshold low-pass 500 kohm: thr carries only DC, so the replica noise stays off the decision} 1500 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 1040 0 0 {name=CT
w=63.2e-6
l=63.2e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 200 1010 0 0 {name=l47 lab=thr}
C {lab_pin.sym} 200 1070 0 0 {name=l48 lab=vss}
T {about 6 pF; settles within the 20 us lead-in at ss_cold} 240 1080 0 0 0.18 0.18 {}
C {capa.sym} 620 1040 0 0 {name=CW1
value=5f
m=1}
C {lab_pin.sym} 620 1010 0 0 {name=l49 lab=x}
C {lab_pin.sym} 620 1070 0 0 {name=l50 lab=vss}
T {wire load} 660 1080 0 0 0.18 0.18 {}
C {capa.sym} 1040 1040 0 0 {name=CW2
value=3f
m=1}
C {lab_pin.sym} 1040 1010 0 0 {name=l51 lab=d}
C {lab_pin.sym} 1040 1070 0 0 {name=l52 lab=vss}
T {wire load} 1080 1080 0 0 0.18 0.18 {}
C {capa.sym} 1460 1040 0 0 {name=CW3
value=5f
m=1}
C {lab_pin.sym} 1460 1010 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1460 1070 0 0 {name=l54 lab=vss}
T {wire load} 1500 1080 0 0 0.18 0.18 {}
C {capa.sym} 200 1300 0 0 {name=CW4
value=5f
m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l55 lab=in}
C {lab_pin.sym} 200 1330 0 0 {name=l56 lab=vss}
T {wire load} 240 1340 0 0 0.18 0.18 {}
C {capa.sym} 620 1300 0 0 {name=CW5
value=3f
m=1}
C {lab_pin.sym} 620 1270 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 620 1330 0 0 {name=l58 lab=vss}
T {wire load} 660 1340 0 0 0.18 0.18 {}
C {capa.sym} 1040 1300 0 0 {name=CW6
value=2f
m=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l59 lab=se}
C {lab_pin.sym} 1040 1330 0 0 {name=l60 lab=vss}
T {wire load} 1080 1340 0 0 0.18 0.18 {}
