v {xschem version=3.4.6 file_version=1.2
* ============================================================================
* gigrx_tia_core.sch    delayed-feedback TIA core
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as, ad, ps and pd are left at zero, so the PDK's MOS subcircuit computes them from w and ng.} 0 -480 0 0 0.25 0.25 {}
T {The core is drawn by layout/gigrx_tia_core.py, so its wire loads come from the extraction and none is drawn here.} 0 -455 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vref}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {ipin.sym} -200 120 0 0 {name=p4 lab=bias}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB1
w=4u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=bias}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 0 2 1 {name=l3 lab=bias}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {bias diode, 2 uA from the bias cell; 2 um fingers as MT} 240 40 0 0 0.18 0.18 {}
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
T {bias filter 296 kohm: the bias noise would reach the pair through MT} 660 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CB
w=60e-6
l=60e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 lab=biasf}
C {lab_pin.sym} 1040 30 0 0 {name=l8 lab=vss}
T {filter pole near 100 kHz, below the band where the tail noise counts} 1080 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MT
w=64u
l=2u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1480 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1440 0 2 1 {name=l11 lab=biasf}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=vss}
T {tail 16x: 32 uA; wide for a low VDSAT at 0.2 V} 1500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M1
w=64u
l=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=d}
C {lab_pin.sym} 220 290 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 180 260 2 1 {name=l15 lab=in}
C {lab_pin.sym} 220 260 0 0 {name=l16 lab=vss}
T {pair near weak inversion; its gm sets the input noise} 240 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M2
w=64u
l=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l17 lab=x}
C {lab_pin.sym} 640 290 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 600 260 2 1 {name=l19 lab=vref}
C {lab_pin.sym} 640 260 0 0 {name=l20 lab=vss}
T {matched to M1} 660 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=M3
w=36u
l=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l21 lab=d}
C {lab_pin.sym} 1060 230 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 1020 260 2 1 {name=l23 lab=d}
C {lab_pin.sym} 1060 260 0 0 {name=l24 lab=vdda}
T {mirror diode, moderate inversion and long for flicker} 1080 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=M4
w=36u
l=4u
ng=4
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
l=77e-6
m=1
model=rppd
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 200 490 0 0 {name=l29 lab=d}
C {lab_pin.sym} 200 550 0 0 {name=l30 lab=x}
T {R1 40 kohm across the mirror: A1 = gm1 R1/2, and a level gap of 0.1 V costs 5 uA of balance} 240 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=M5
w=12u
l=0.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 640 550 0 0 {name=l31 lab=out}
C {lab_pin.sym} 640 490 0 0 {name=l32 lab=se}
C {lab_pin.sym} 600 520 2 1 {name=l33 lab=x}
C {lab_pin.sym} 640 520 0 0 {name=l34 lab=vdda}
T {PMOS delay device: VSG5 + I5 RE tracks VSG3, so x sits at d over corners} 660 560 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 520 0 0 {name=RE
w=1e-6
l=3.0e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 1040 490 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1040 550 0 0 {name=l36 lab=se}
T {RE about 1/gm5; small, so out can rise to 0.85 V at ss_cold} 1080 560 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1460 520 0 0 {name=RC
w=1e-6
l=44.0e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 1460 490 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1460 550 0 0 {name=l38 lab=vss}
T {RC to vss sets the delay-stage current, vref/RC, which tracks vref and not the supply} 1500 560 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=CD
w=8.5e-6
l=8.5e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l39 lab=x}
C {lab_pin.sym} 200 810 0 0 {name=l40 lab=out}
T {C_D 8.5 um square from the design script} 240 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 620 780 0 0 {name=RF
w=1e-6
l=110e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 620 750 0 0 {name=l41 lab=out}
C {lab_pin.sym} 620 810 0 0 {name=l42 lab=in}
T {RF 150 kohm: 95 kohm at ff_hot with RF at 0.66x} 660 820 0 0 0.18 0.18 {}
