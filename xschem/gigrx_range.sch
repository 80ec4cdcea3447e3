v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* gigrx_range.sch    low-gain feedback path switched across RF
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -100 {lab=pd}
N 20 -100 320 -100 {lab=pd}
N 320 -100 320 -30 {lab=pd}
N 20 -100 -100 -100 {lab=pd}
N 20 30 20 100 {lab=tap}
N 20 100 320 100 {lab=tap}
N 320 100 320 30 {lab=tap}
N 320 100 450 100 {lab=tap}
N 450 100 600 100 {lab=tap}
N 600 100 600 130 {lab=tap}
N 600 100 800 100 {lab=tap}
N 800 100 800 130 {lab=tap}
N 450 100 450 130 {lab=tap}
N 600 190 600 250 {lab=out}
N 600 250 800 250 {lab=out}
N 800 250 800 190 {lab=out}
N 800 250 950 250 {lab=out}
N -20 0 -100 0 {lab=range}
N 280 0 200 0 {lab=range_b}
C {devices/iopin.sym} -900 -380 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -900 -340 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -900 -300 0 0 {name=p3 lab=range}
C {devices/ipin.sym} -900 -260 0 0 {name=p4 lab=range_b}
C {devices/iopin.sym} -900 -220 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -900 -180 0 0 {name=p6 lab=vss}
T {Ports} -900 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 2 1 {name=MN1
l=0.13u
w=20u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1
l=0.13u
w=4u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/rhigh.sym} 600 160 0 0 {name=RF2
w=1e-6
l=15.7e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=CF
w=14e-6
l=14e-6
m=1
model=cap_cmim
spiceprefix=X}
C {devices/capa.sym} 450 160 0 0 {name=CW1
value=5f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 800 100 2 0 {name=l2 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 450 190 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 250 2 0 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 20 0 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vdda}
T {Transmission gate} -100 -200 0 0 0.4 0.4 {}
T {n side 20u/0.13u: pd sits at 0.39 to 0.48 V,
so the NMOS carries the current (under 3 % of
RF2 at every corner). Its drain, the smaller
diffusion, faces tap, which CF ties to out} -120 40 0 0 0.2 0.2 {layer=4}
T {p side 4u/0.13u: adds nothing to the
on-resistance below 0.5 V, and kept narrow
because its junctions on tap load out
and cost the high range bandwidth gain} 200 40 0 0 0.2 0.2 {layer=4}
T {RF2 = RF/7, so RF falls by 8
(same rhigh width as RF, so
the ratio holds over corners)} 640 200 0 0 0.2 0.2 {layer=4}
T {CF 14 um square (0.31 pF), across RF2 so that
it is in circuit only with the switch on. Its zero
at RF_low CF takes the low range's excess delay
off the loop; gigrx.design asks for 12.5 to 15.1 um} 840 200 0 0 0.2 0.2 {layer=4}
T {wire load} 480 200 0 0 0.2 0.2 {layer=4}
