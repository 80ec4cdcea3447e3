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
N 500 -300 580 -300 {lab=vdda}
N 580 -300 780 -300 {lab=vdda}
N 780 -300 1020 -300 {lab=vdda}
N 1020 -300 1100 -300 {lab=vdda}
N 1100 -300 1160 -300 {lab=vdda}
N 140 640 320 640 {lab=vss}
N 320 640 680 640 {lab=vss}
N 680 640 1020 640 {lab=vss}
N 1020 640 1100 640 {lab=vss}
N 1100 640 1160 640 {lab=vss}
N -100 440 60 440 {lab=bias}
N 60 440 140 440 {lab=bias}
N 140 440 240 440 {lab=bias}
N 140 440 140 470 {lab=bias}
N 100 500 60 500 {lab=bias}
N 60 500 60 440 {lab=bias}
N 140 530 140 640 {lab=vss}
N 240 500 240 540 {lab=biasf}
N 240 540 320 540 {lab=biasf}
N 320 540 640 540 {lab=biasf}
N 320 600 320 640 {lab=vss}
N 680 570 680 640 {lab=vss}
N 680 510 680 450 {lab=tail}
N 680 450 680 400 {lab=tail}
N 580 330 580 400 {lab=tail}
N 580 400 680 400 {lab=tail}
N 680 400 780 400 {lab=tail}
N 780 400 780 330 {lab=tail}
N -100 300 400 300 {lab=in}
N 400 300 540 300 {lab=in}
N 740 300 720 300 {lab=vref}
N 580 -300 580 -230 {lab=vdda}
N 780 -300 780 -230 {lab=vdda}
N 580 -170 580 -120 {lab=d}
N 580 -120 580 -60 {lab=d}
N 580 -60 580 270 {lab=d}
N 540 -200 520 -200 {lab=d}
N 520 -200 520 -120 {lab=d}
N 520 -120 580 -120 {lab=d}
N 740 -200 720 -200 {lab=d}
N 720 -200 720 -120 {lab=d}
N 720 -120 580 -120 {lab=d}
N 580 -60 680 -60 {lab=d}
N 680 -60 680 70 {lab=d}
N 780 -170 780 -140 {lab=x}
N 780 -140 780 -20 {lab=x}
N 780 -20 780 160 {lab=x}
N 780 160 780 270 {lab=x}
N 680 130 680 160 {lab=x}
N 680 160 780 160 {lab=x}
N 780 -140 980 -140 {lab=x}
N 780 -20 900 -20 {lab=x}
N 1020 -300 1020 -270 {lab=vdda}
N 1020 -210 1020 -170 {lab=se}
N 1020 -110 1020 60 {lab=out}
N 1020 60 1020 100 {lab=out}
N 1020 100 1020 270 {lab=out}
N 900 40 900 60 {lab=out}
N 900 60 1020 60 {lab=out}
N 1020 330 1020 640 {lab=vss}
N 1020 100 1200 100 {lab=out}
N 1200 100 1200 -420 {lab=out}
N 1200 -420 400 -420 {lab=out}
N 400 -420 400 -390 {lab=out}
N 400 -330 400 300 {lab=in}
N 1200 100 1300 100 {lab=out}
N 140 500 160 500 {lab=vss}
N 680 540 700 540 {lab=vss}
N 580 300 600 300 {lab=vss}
N 780 300 800 300 {lab=vss}
N 580 -200 600 -200 {lab=vdda}
N 780 -200 800 -200 {lab=vdda}
N 1020 -140 1040 -140 {lab=vdda}
T {Ports} -120 160 0 0 0.4 0.4 {}
T {Bias and its filter} -120 700 0 0 0.4 0.4 {}
T {Input pair} 420 200 0 0 0.4 0.4 {}
T {Mirror and level gap R1} 420 -500 0 0 0.4 0.4 {}
T {Delay device} 940 -500 0 0 0.4 0.4 {}
T {Feedback RF} 280 -500 0 0 0.4 0.4 {}
T {Junction areas: as, ad, ps and pd are left at zero, so the PDK's MOS subcircuit computes them from w and ng.} -120 -640 0 0 0.25 0.25 {}
T {The core is drawn by layout/gigrx_tia_core.py, so its wire loads come from the extraction and none is drawn here.} -120 -610 0 0 0.25 0.25 {}
C {ipin.sym} -100 300 0 0 {name=p1 lab=in}
C {ipin.sym} -100 200 0 0 {name=p2 lab=vref}
C {opin.sym} 1300 100 0 0 {name=p3 lab=out}
C {ipin.sym} -100 440 0 0 {name=p4 lab=bias}
C {iopin.sym} 1160 -300 0 0 {name=p5 lab=vdda}
C {iopin.sym} 1160 640 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 500 0 0 {name=MB1
w=4u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {bias diode, 2 uA from the bias cell; 2 um fingers as MT} -260 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 240 470 0 0 {name=RB
w=1e-6
l=200e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
T {bias filter 296 kohm: the bias noise would reach the pair through MT} -260 600 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 320 570 0 0 {name=CB
w=60e-6
l=60e-6
m=1
model=cap_cmim
spiceprefix=X}
T {filter pole near 100 kHz, below the band where the tail noise counts} 340 700 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 540 0 0 {name=MT
w=64u
l=2u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {tail 16x: 32 uA; wide for a low VDSAT at 0.2 V} 700 580 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=M1
w=64u
l=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {pair near weak inversion; its gm sets the input noise} 420 360 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=M2
w=64u
l=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {matched to M1} 800 330 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=M3
w=36u
l=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {mirror diode, moderate inversion and long for flicker} 300 -150 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=M4
w=36u
l=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {matched to M3} 820 -260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rppd.sym} 680 100 0 0 {name=R1
w=0.5e-6
l=77e-6
m=1
model=rppd
spiceprefix=X
body=vss
b=0}
T {R1 40 kohm across the mirror: A1 = gm1 R1/2, and a level gap of 0.1 V costs 5 uA of balance} 560 180 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=M5
w=12u
l=0.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {PMOS delay device: VSG5 + I5 RE tracks VSG3, so x sits at d over corners} 1080 -110 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1020 -240 0 0 {name=RE
w=1e-6
l=3.0e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
T {RE about 1/gm5; small, so out can rise to 0.85 V at ss_cold} 1080 -250 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1020 300 0 0 {name=RC
w=1e-6
l=44.0e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
T {RC to vss sets the delay-stage current, vref/RC, which tracks vref and not the supply} 1060 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 900 10 0 0 {name=CD
w=8.1e-6
l=8.1e-6
m=1
model=cap_cmim
spiceprefix=X}
T {C_D 8.1 um square, the design script's flat point
on the loop of the receiver} 860 -50 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 400 -360 0 0 {name=RF
w=1e-6
l=110e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
T {RF 150 kohm: 95 kohm at ff_hot with RF at 0.66x} 440 -370 0 0 0.18 0.18 {layer=4}
C {lab_wire.sym} 320 540 0 0 {name=w1 sig_type=std_logic lab=biasf}
C {lab_wire.sym} 680 400 0 0 {name=w2 sig_type=std_logic lab=tail}
C {lab_wire.sym} 580 -60 0 0 {name=w3 sig_type=std_logic lab=d}
C {lab_wire.sym} 780 -20 0 0 {name=w4 sig_type=std_logic lab=x}
C {lab_wire.sym} 1020 -210 0 0 {name=w5 sig_type=std_logic lab=se}
C {lab_wire.sym} 1020 60 0 0 {name=w6 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 500 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 540 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -200 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 -200 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 -140 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 300 2 1 {name=l8 sig_type=std_logic lab=vref}
