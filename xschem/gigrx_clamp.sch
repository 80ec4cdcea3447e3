v {xschem version=3.4.6 file_version=1.2
* ============================================================================
* gigrx_clamp.sch    overload clamp from vdda into pd
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N -240 -300 20 -300 {lab=vdda}
N 20 -300 420 -300 {lab=vdda}
N 420 -300 520 -300 {lab=vdda}
N 520 -300 620 -300 {lab=vdda}
N 620 -300 820 -300 {lab=vdda}
N -240 320 20 320 {lab=vss}
N 20 320 420 320 {lab=vss}
N 20 70 20 90 {lab=sa}
N 20 90 20 170 {lab=sa}
N 20 90 220 90 {lab=sa}
N 420 70 420 150 {lab=sb}
N 420 150 420 170 {lab=sb}
N 220 150 420 150 {lab=sb}
N 20 230 20 320 {lab=vss}
N 420 230 420 320 {lab=vss}
N -240 200 -60 200 {lab=nbias}
N -60 200 -20 200 {lab=nbias}
N -60 200 -60 260 {lab=nbias}
N -60 260 340 260 {lab=nbias}
N 340 260 340 200 {lab=nbias}
N 340 200 380 200 {lab=nbias}
N -240 40 -120 40 {lab=pd}
N -120 40 -20 40 {lab=pd}
N -240 -20 340 -20 {lab=inr}
N 340 -20 340 40 {lab=inr}
N 340 40 380 40 {lab=inr}
N 20 -180 20 -300 {lab=vdda}
N 420 -180 420 -300 {lab=vdda}
N 20 10 20 -100 {lab=da}
N 20 -100 20 -120 {lab=da}
N -20 -150 -60 -150 {lab=da}
N -60 -150 -60 -100 {lab=da}
N -60 -100 20 -100 {lab=da}
N 20 -100 200 -100 {lab=da}
N 200 -100 360 -100 {lab=da}
N 360 -100 360 -150 {lab=da}
N 360 -150 380 -150 {lab=da}
N 360 -100 460 -100 {lab=da}
N 460 -100 460 -240 {lab=da}
N 460 -240 480 -240 {lab=da}
N 520 -270 520 -300 {lab=vdda}
N 520 -210 520 -180 {lab=sw}
N 520 -120 520 -40 {lab=gate}
N 440 -150 480 -150 {lab=range_b}
N 620 -180 620 -300 {lab=vdda}
N 820 -180 820 -300 {lab=vdda}
N 420 10 420 -40 {lab=gate}
N 420 -40 420 -120 {lab=gate}
N 420 -40 520 -40 {lab=gate}
N 520 -40 560 -40 {lab=gate}
N 560 -40 620 -40 {lab=gate}
N 620 -40 700 -40 {lab=gate}
N 700 -40 760 -40 {lab=gate}
N 620 -120 620 -40 {lab=gate}
N 580 -150 560 -150 {lab=gate}
N 560 -150 560 -40 {lab=gate}
N 780 -150 760 -150 {lab=gate}
N 760 -150 760 -40 {lab=gate}
N 820 -120 820 290 {lab=pd}
N 820 290 -120 290 {lab=pd}
N -120 290 -120 40 {lab=pd}
N 700 -40 700 -30 {lab=gate}
N 200 -100 200 -90 {lab=da}
C {devices/iopin.sym} -900 -380 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -900 -340 0 0 {name=p2 lab=inr}
C {devices/ipin.sym} -900 -300 0 0 {name=p3 lab=range_b}
C {devices/ipin.sym} -900 -260 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -900 -220 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -900 -180 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} -240 -300 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -240 320 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MA
l=1u
w=10u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 40 2 0 {name=lbMA sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MB
l=1u
w=10u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 40 2 0 {name=lbMB sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT1
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 200 2 0 {name=lbMT1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MT2
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 200 2 0 {name=lbMT2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 120 0 0 {name=RD
w=0.5e-6
l=250e-6
m=1
model=rppd
spiceprefix=X
body=vss
b=0}
C {devices/lab_pin.sym} -240 200 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -240 40 0 0 {name=l4 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -240 -20 0 0 {name=l5 sig_type=std_logic lab=inr}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MD1
l=4u
w=5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 -150 2 0 {name=lbMD1 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MD2
l=4u
w=7u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 -150 2 0 {name=lbMD2 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 0 {name=MD3
l=4u
w=3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 520 -240 2 0 {name=lbMD3 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MS
l=0.5u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 520 -150 2 0 {name=lbMS sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l12 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 520 -210 2 0 {name=l13 sig_type=std_logic lab=sw}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MG
l=0.6u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 620 -150 2 0 {name=lbMG sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MC
l=0.5u
w=4.5u
ng=3
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 820 -150 2 0 {name=lbMC sig_type=std_logic lab=vdda}
C {devices/capa.sym} 700 0 0 0 {name=CW1
value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 700 30 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 -60 0 0 {name=CW2
value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 200 -30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 90 2 0 {name=l8 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 420 150 2 0 {name=l9 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l10 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 760 -40 2 0 {name=l11 sig_type=std_logic lab=gate}
T {Ports} -900 -460 0 0 0.4 0.4 {}
T {Overload clamp} -240 -440 0 0 0.5 0.5 {}
T {Junction areas are left at zero, so the PDK MOS subcircuit computes them from w and ng.} -240 -400 0 0 0.2 0.2 {layer=4}
T {pd side; 10u/1u keeps the pair in weak\ninversion so the tails keep their\nheadroom at ss_cold (sources near 0.2 V)} 40 40 0 0 0.18 0.18 {layer=4}
T {inr side: inr carries the core's offset} 440 40 0 0 0.18 0.18 {layer=4}
T {tail 0.5 uA from nbias, one per side,\nso RD carries no DC current} 40 200 0 0 0.18 0.18 {layer=4}
T {tail 0.5 uA} 440 200 0 0 0.18 0.18 {layer=4}
T {RD 130 kohm rppd: widens the pair's linear range to\nabout 0.13 V, which holds the clamp loop's crossover\nnear 4 MHz; rppd keeps the onset flat over temperature} 240 110 0 0 0.18 0.18 {layer=4}
T {diode of the pd side} 40 -160 0 0 0.18 0.18 {layer=4}
T {MD2 is 1.4 x MD1: the clamp starts when the inr side carries 1.4 times the pd side,\npd about 20 mV below inr, past the 1 uA point (4 to 6 mV) and near where the TIA\nleaves its linear range. In the low range MD3 adds 0.6 x MD1, because pd moves\nfurther there for the same out, and the clamp must stay off at 8 uA} -240 -260 0 0 0.18 0.18 {layer=4}
T {gate diode at 1/36 of MC's W/L; the longer\nL keeps it above the minimum width} 640 -160 0 0 0.18 0.18 {layer=4}
T {on in the low range} 540 -160 0 0 0.18 0.18 {layer=4}
T {36 x MG, up to 30 uA into pd at ss_cold. Kept small,\nbecause its off current at the gate's rest 67 mV below\nvdda (7 nA at ff_hot) lowers out against thr} 840 -160 0 0 0.18 0.18 {layer=4}
T {wire load} 720 0 0 0 0.18 0.18 {layer=4}
T {wire load} 220 -60 0 0 0.18 0.18 {layer=4}
