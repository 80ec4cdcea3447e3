v {xschem version=3.4.6 file_version=1.2
* ============================================================================
* gigrx_reference.sch    filtered diode reference for the TIA inputs
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as, ad, ps and pd are left at zero, so the PDK's MOS subcircuit computes them from w and ng.} 0 -480 0 0 0.25 0.25 {}
C {opin.sym} -200 0 0 0 {name=p1 lab=vref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=bias}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdda}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0
w=1u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=bias}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 0 2 1 {name=l3 lab=bias}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {one diode: VGS at 2 uA is the pair VGS plus about 0.2 V of tail headroom at every corner} 240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 620 0 0 0 {name=R0
w=1e-6
l=110e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=vref}
T {filter 150 kohm; carries no DC current} 660 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C0
w=44.7e-6
l=44.7e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 lab=vref}
C {lab_pin.sym} 1040 30 0 0 {name=l8 lab=vss}
T {4 x 3 pF} 1080 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=C1
w=44.7e-6
l=44.7e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 1460 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=C2
w=44.7e-6
l=44.7e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 200 290 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 260 0 0 {name=C3
w=44.7e-6
l=44.7e-6
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 620 290 0 0 {name=l14 lab=vss}
C {capa.sym} 1040 260 0 0 {name=CW1
value=3f
m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 1040 290 0 0 {name=l16 lab=vss}
T {wire load} 1080 300 0 0 0.18 0.18 {}
C {capa.sym} 1460 260 0 0 {name=CW2
value=5f
m=1}
C {lab_pin.sym} 1460 230 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 1460 290 0 0 {name=l18 lab=vss}
T {wire load} 1500 300 0 0 0.18 0.18 {}
