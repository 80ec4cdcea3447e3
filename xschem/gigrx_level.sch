v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* gigrx_level.sch    vddd to vdda level shifter
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N -20 -200 -60 -200 {lab=in}
N -60 -200 -60 -100 {lab=in}
N -60 -100 -60 0 {lab=in}
N -60 0 -20 0 {lab=in}
N -60 -100 -150 -100 {lab=in}
N 20 -170 20 -100 {lab=in_b}
N 20 -100 20 -30 {lab=in_b}
N -60 0 -60 100 {lab=in}
N -60 100 280 100 {lab=in}
N 20 -100 150 -100 {lab=in_b}
N 150 -100 150 170 {lab=in_b}
N 150 170 540 170 {lab=in_b}
N 540 170 540 100 {lab=in_b}
N 540 100 580 100 {lab=in_b}
N 320 -170 320 -120 {lab=hb}
N 320 -120 320 20 {lab=hb}
N 320 20 320 70 {lab=hb}
N 620 -170 620 -80 {lab=hi}
N 620 -80 620 70 {lab=hi}
N 580 -200 540 -200 {lab=hb}
N 540 -200 540 -120 {lab=hb}
N 540 -120 320 -120 {lab=hb}
N 280 -200 240 -200 {lab=hi}
N 240 -200 240 -280 {lab=hi}
N 240 -280 700 -280 {lab=hi}
N 700 -280 700 -80 {lab=hi}
N 700 -80 620 -80 {lab=hi}
N 700 -80 800 -80 {lab=hi}
N 800 -80 850 -80 {lab=hi}
N 880 -200 850 -200 {lab=hi}
N 850 -200 850 -80 {lab=hi}
N 850 -80 850 100 {lab=hi}
N 850 100 880 100 {lab=hi}
N 920 -170 920 -50 {lab=out_b}
N 920 -50 920 70 {lab=out_b}
N 920 -50 1000 -50 {lab=out_b}
N 320 20 450 20 {lab=hb}
N 450 20 450 230 {lab=hb}
N 450 230 760 230 {lab=hb}
N 760 230 1150 230 {lab=hb}
N 1150 230 1150 100 {lab=hb}
N 1150 100 1180 100 {lab=hb}
N 800 70 800 -80 {lab=hi}
N 760 100 760 230 {lab=hb}
N 1150 100 1150 -200 {lab=hb}
N 1150 -200 1180 -200 {lab=hb}
N 1220 -170 1220 -50 {lab=out}
N 1220 -50 1220 70 {lab=out}
N 1220 -50 1300 -50 {lab=out}
N 320 130 320 300 {lab=foot}
N -400 -170 -400 -100 {lab=absent}
N -400 -100 -400 -30 {lab=absent}
N -440 -200 -480 -200 {lab=vddd}
N -480 -200 -480 0 {lab=vddd}
N -480 0 -440 0 {lab=vddd}
N -400 -100 -300 -100 {lab=absent}
N -300 -100 -300 400 {lab=absent}
N -300 400 740 400 {lab=absent}
N 780 370 780 330 {lab=hi}
C {devices/ipin.sym} -900 -380 0 0 {name=p1 lab=in}
C {devices/opin.sym} -900 -340 0 0 {name=p2 lab=out}
C {devices/opin.sym} -900 -300 0 0 {name=p3 lab=out_b}
C {devices/iopin.sym} -900 -260 0 0 {name=p4 lab=vddd}
C {devices/iopin.sym} -900 -220 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -900 -180 0 0 {name=p6 lab=vss}
T {Ports} -900 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP0
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN1
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN2
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP1
l=0.5u
w=0.6u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP2
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP3
l=0.13u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN3
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP4
l=0.13u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN4
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -150 -100 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l2 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l3 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -230 2 0 {name=l6 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 -200 2 0 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -230 2 0 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 -230 2 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 -200 2 0 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 -230 2 0 {name=l12 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 -200 2 0 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 100 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 130 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 130 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -120 2 0 {name=l22 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 150 -100 2 0 {name=l23 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 620 -80 2 0 {name=l24 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1000 -50 2 0 {name=l25 sig_type=std_logic lab=out_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=MN5
l=1u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 800 130 2 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 100 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -50 2 0 {name=l28 sig_type=std_logic lab=out}
T {Input inverter at vddd} -100 -420 0 0 0.4 0.4 {}
T {Cross-coupled latch at vdda} 280 -420 0 0 0.4 0.4 {}
T {Output inverters at vdda} 880 -420 0 0 0.4 0.4 {}
T {stdcell sizes} 40 -260 0 0 0.2 0.2 {layer=4}
T {half the PMOS width} 40 40 0 0 0.2 0.2 {layer=4}
T {pull-downs 1u/0.13u, driven from vddd;
they overpower the pull-ups and the keeper
with vddd at 1.08 V and vdda at 1.32 V} 340 130 0 0 0.2 0.2 {layer=4}
T {pull-ups 0.6u/0.5u on hb and 0.3u/0.5u on hi.
With vddd absent both pull-downs are off, so the
stronger pull-up and MN5 settle hb high and out
low; without them both nodes sat near vdda - Vtp
and the output stages conducted} 640 -250 0 0 0.2 0.2 {layer=4}
T {keeper 0.3u/1u, off whenever hb is low} 740 260 0 0 0.2 0.2 {layer=4}
T {output stages drive the range switch
gates (about 30 fF); both outputs load
the latch alike} 940 130 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 330 0 0 {name=MN6
l=0.13u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 280 330 0 0 {name=l29 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 320 330 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 360 2 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -200 0 0 {name=MPA
l=1u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -400 -230 2 0 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -400 -200 2 0 {name=l33 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 0 {name=MNA
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -400 0 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 30 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l36 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 0 {name=MN7
l=0.13u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 780 400 2 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 430 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 330 0 0 {name=l39 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} -300 200 2 0 {name=l40 sig_type=std_logic lab=absent}
T {vddd sense at vdda} -520 -420 0 0 0.4 0.4 {}
T {weak pull-up 0.3u/1u: absent rises to vdda
only when vddd is gone. With vddd at 1.08 V
under vdda at 1.32 V, MPA sees 0.24 V and MNA
holds absent low} -700 -330 0 0 0.2 0.2 {layer=4}
T {in series with MN1, gate at vddd: a pin left
high with vddd gone cannot set the latch.
2u/0.13u keeps the stack stronger than MP1} 340 380 0 0 0.2 0.2 {layer=4}
T {clears hi whenever vddd is absent, so hb
rises, out falls and out_b rises} 800 440 0 0 0.2 0.2 {layer=4}
