v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* gigrx_reference.sch    filtered diode reference for the TIA inputs
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 -280 20 -300 {lab=bias}
N 20 -220 20 -200 {lab=diode1}
N -20 -250 -40 -250 {lab=bias}
N 20 -130 20 -150 {lab=diode1}
N 20 -70 20 -50 {lab=vss}
N -20 -100 -40 -100 {lab=diode1}
N 600 -280 600 -300 {lab=bias}
N 600 -220 600 -200 {lab=vref}
N 600 -30 600 -50 {lab=vref}
N 600 30 600 50 {lab=vss}
N 850 -30 850 -50 {lab=vref}
N 850 30 850 50 {lab=vss}
N 1100 -30 1100 -50 {lab=vref}
N 1100 30 1100 50 {lab=vss}
N 1350 -30 1350 -50 {lab=vref}
N 1350 30 1350 50 {lab=vss}
N 0 120 0 100 {lab=bias}
N 0 180 0 200 {lab=vss}
N 300 120 300 100 {lab=vref}
N 300 180 300 200 {lab=vss}
T {Ports} -700 -420 0 0 0.4 0.4 {}
T {Diode stack} 0 -420 0 0 0.4 0.4 {}
T {Low-pass filter} 600 -420 0 0 0.4 0.4 {}
T {upper diode, 4u/4u at 2 uA, moderate inversion} 150 -270 0 0 0.2 0.2 {layer=4}
T {lower diode, same size.
Two diodes in series give 0.63 V with twice the
threshold shift of one, so VREF follows the input
pair over corners (0.76 V ss cold, 0.51 V ff hot).
A single long diode at 0.63 V sits near its zero-TC point
and does not track.} 150 -120 0 0 0.2 0.2 {layer=4}
T {R_f 46 kohm rhigh, 1u x 32u.
The diode stack adds 57 to 81 kohm in series,
so R_f is sized for tau below 2 us at ss cold.} 750 -270 0 0 0.2 0.2 {layer=4}
T {C_f 4 x 3 pF, 12 pF in all} 750 -20 0 0 0.2 0.2 {layer=4}
T {diode node} 40 140 0 0 0.2 0.2 {layer=4}
T {VREF line to the core
and the replica} 340 140 0 0 0.2 0.2 {layer=4}
T {R_f = 46 kohm, C_f = 12 pF.
tau = (R_f + 1/gm of the stack) C_f is 1.44 us at tt, 1.70 us at ss cold,
1.83 us at ss hot and 1.25 us at ff hot. The stack impedance falls when cold
while rhigh rises, so tau at tt may exceed 1.25 us.
The input-referred noise of the filter falls as 1/tau, so tau is kept near
the 2 us limit. The bias current noise across the stack dominates it, not R_f.
VREF drives only MOS gates, so no DC current flows in R_f.} 600 150 0 0 0.22 0.22 {}
T {Junction areas and perimeters are left at zero, so the PDK MOS subcircuit
computes them from w and ng.
CW1 and CW2 are estimated wire loads until layout.} -700 350 0 0 0.25 0.25 {}
C {devices/opin.sym} -700 -300 0 0 {name=p1 lab=vref}
C {devices/ipin.sym} -700 -260 0 0 {name=p2 lab=bias}
C {devices/iopin.sym} -700 -220 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -700 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN0
l=4u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l1 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l2 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l3 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1
l=4u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l5 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l7 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 -250 0 0 {name=R0
w=1u
l=32u
model=rhigh
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 600 -300 2 0 {name=l9 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 600 -200 2 0 {name=l10 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C0
model=cap_cmim
w=44.7u
l=44.7u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 -50 2 0 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 600 50 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 0 0 0 {name=C1
model=cap_cmim
w=44.7u
l=44.7u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 850 -50 2 0 {name=l13 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 850 50 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C2
model=cap_cmim
w=44.7u
l=44.7u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1100 -50 2 0 {name=l15 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1100 50 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=C3
model=cap_cmim
w=44.7u
l=44.7u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1350 -50 2 0 {name=l17 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1350 50 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 150 0 0 {name=CW1
value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 0 100 2 0 {name=l19 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 0 200 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 150 0 0 {name=CW2
value=5f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 100 2 0 {name=l21 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 200 2 0 {name=l22 sig_type=std_logic lab=vss}
