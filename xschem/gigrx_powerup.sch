v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* gigrx_powerup.sch    power-up blanking released by the bias
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 120 -280 120 -400 {}
N 120 -220 120 -100 {}
N 120 -100 120 20 {}
N 120 80 120 400 {}
N 80 50 60 50 {}
N 60 50 60 115 {}
N 20 115 60 115 {}
N 320 -280 320 -400 {}
N 280 -250 260 -250 {}
N 260 -250 260 -100 {}
N 260 -100 260 50 {}
N 260 50 280 50 {}
N 320 -220 320 -100 {}
N 320 -100 320 20 {}
N 120 -100 260 -100 {}
N 520 -330 520 -400 {}
N 520 -270 520 -230 {}
N 480 -300 460 -300 {}
N 460 -300 460 -250 {}
N 460 -250 460 -200 {}
N 460 -200 480 -200 {}
N 420 -250 460 -250 {}
N 520 -170 520 -100 {}
N 520 -100 520 60 {}
N 520 60 520 170 {}
N 520 230 520 400 {}
N 420 120 420 60 {}
N 420 60 520 60 {}
N 320 -100 360 -100 {}
N 360 -100 360 150 {}
N 360 150 380 150 {}
N 420 180 420 400 {}
N 320 80 320 120 {}
N 320 180 320 400 {}
N 980 -280 980 -400 {}
N 980 80 980 400 {}
N 940 -250 920 -250 {}
N 920 -250 920 -100 {}
N 920 -100 920 50 {}
N 920 50 940 50 {}
N 980 -220 980 -100 {}
N 980 -100 980 20 {}
N 980 -100 1080 -100 {}
N 880 -100 920 -100 {}
N 1200 -100 1220 -100 {}
N 1280 -280 1280 -400 {}
N 1280 80 1280 400 {}
N 1220 -100 1220 50 {}
N 1220 50 1240 50 {}
N 1280 -220 1280 -100 {}
N 1280 -100 1280 20 {}
N 1480 -280 1480 -400 {}
N 1480 80 1480 400 {}
N 1440 -250 1420 -250 {}
N 1420 -250 1420 -100 {}
N 1420 -100 1420 50 {}
N 1420 50 1440 50 {}
N 1480 -220 1480 -100 {}
N 1480 -100 1480 20 {}
N 1280 -100 1420 -100 {}
N 1680 -280 1680 -400 {}
N 1800 -280 1800 -400 {}
N 1680 210 1680 400 {}
N 1640 -250 1620 -250 {}
N 1620 -250 1620 -100 {}
N 1620 -100 1620 50 {}
N 1620 50 1640 50 {}
N 1480 -100 1620 -100 {}
N 1680 -220 1680 -160 {}
N 1680 -160 1680 -100 {}
N 1680 -100 1680 20 {}
N 1800 -220 1800 -160 {}
N 1800 -160 1680 -160 {}
N 1680 80 1680 150 {}
N 1600 180 1640 180 {}
N 1680 -100 1860 -100 {}
N 1860 -100 1940 -100 {}
N 1860 -100 1860 -140 {}
N 2000 -280 2000 -400 {}
N 2000 80 2000 400 {}
N 1960 -250 1940 -250 {}
N 1940 -250 1940 -100 {}
N 1940 -100 1940 50 {}
N 1940 50 1960 50 {}
N 2000 -220 2000 -100 {}
N 2000 -100 2000 20 {}
N 2000 -100 2100 -100 {}
N -100 -400 120 -400 {}
N 120 -400 320 -400 {}
N 320 -400 520 -400 {}
N 520 -400 980 -400 {}
N 980 -400 1280 -400 {}
N 1280 -400 1480 -400 {}
N 1480 -400 1680 -400 {}
N 1680 -400 1800 -400 {}
N 1800 -400 2000 -400 {}
N -100 400 120 400 {}
N 120 400 320 400 {}
N 320 400 420 400 {}
N 420 400 520 400 {}
N 520 400 980 400 {}
N 980 400 1280 400 {}
N 1280 400 1480 400 {}
N 1480 400 1680 400 {}
N 1680 400 2000 400 {}
T {gate at vss, so its current grows with vdda.
sense rises above the sink once vdda passes
0.83 V (ff cold) to 1.00 V (ss hot). W = 1.2u
avoids the narrow-width spread of W = 0.3u} 140 -330 0 0 0.2 0.2 {layer=4}
T {1 uA sink from nbias, 1/2 of ibias. The
sense node slews fast enough to reset before
out crosses thr on a dip to 0.8 V in 200 ns} 140 110 0 0 0.2 0.2 {layer=4}
T {1u/16u against 20u/4u:
25 nA at 2 uA of ibias} 560 -330 0 0 0.2 0.2 {layer=4}
T {clears CT while vdda is low or the bias is lost;
L = 1u keeps its leakage far
below 25 nA at ff hot} 300 250 0 0 0.2 0.2 {layer=4}
T {acquired comes from the ambient servo} 1700 230 0 0 0.2 0.2 {layer=4}
T {drives MS2 in the slicer and the
ready buffer, and follows vdda
on a supply step} 2020 -330 0 0 0.2 0.2 {layer=4}
T {CW1 to CW4 are estimated wire loads until layout.} -100 750 0 0 0.25 0.25 {}
T {Supply sense and reset} 40 -560 0 0 0.4 0.4 {}
T {Timer} 440 -560 0 0 0.4 0.4 {}
T {Lift while not good} 860 -560 0 0 0.4 0.4 {}
T {Trip to release} 1220 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 420 -250 0 0 {name=p1 lab=pgate}
C {devices/ipin.sym} 20 115 0 0 {name=p2 lab=nbias}
C {devices/ipin.sym} 1600 180 0 0 {name=p3 lab=acquired}
C {devices/opin.sym} 1860 -140 0 0 {name=p4 lab=blank}
C {devices/opin.sym} 1080 -100 0 0 {name=p5 lab=lift}
C {devices/opin.sym} 2100 -100 0 0 {name=p6 lab=release}
C {devices/iopin.sym} -100 -400 2 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -100 400 2 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MP1
l=15u
w=1.2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 120 -250 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MN1
l=8u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 120 50 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MP2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 320 -250 2 0 {name=l5 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MN3
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 320 50 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP3
l=8u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 520 -300 2 0 {name=l7 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP4
l=8u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 520 -200 2 0 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CT
w=34e-6
l=34e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN4
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 150 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -250 0 0 {name=MP6
l=0.5u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 980 -250 2 0 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 50 0 0 {name=MN6
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 980 50 2 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l14 sig_type=std_logic lab=timer}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -250 0 0 {name=MP7
l=4u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1280 -250 2 0 {name=l15 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 50 0 0 {name=MN7
l=20u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1280 50 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -250 0 0 {name=MP8
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1480 -250 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 50 0 0 {name=MN8
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1480 50 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -250 0 0 {name=MP9
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1680 -250 2 0 {name=l19 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -250 0 0 {name=MP10
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1800 -250 2 0 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 50 0 0 {name=MN9
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1680 50 2 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 180 0 0 {name=MN10
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1680 180 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -250 0 0 {name=l23 sig_type=std_logic lab=acquired}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -250 0 0 {name=MP11
l=0.5u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2000 -250 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 50 0 0 {name=MN11
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2000 50 2 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 650 0 0 {name=CW1
value=2f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 620 2 0 {name=l26 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 300 680 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 650 0 0 {name=CW2
value=5f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 600 620 2 0 {name=l28 sig_type=std_logic lab=blank}
C {devices/lab_pin.sym} 600 680 2 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l30 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 360 0 0 0 {name=l32 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l33 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l34 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l36 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l37 sig_type=std_logic lab=expired}
C {devices/lab_pin.sym} 1680 115 0 0 {name=l38 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN3b
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 280 150 0 0 {name=l101 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 320 150 2 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -330 0 0 {name=MP2b
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l103 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 440 -330 2 0 {name=l104 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -360 2 0 {name=l105 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -300 2 0 {name=l106 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l107 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l108 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -330 0 0 {name=MP14
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1340 -330 0 0 {name=l109 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1380 -330 2 0 {name=l110 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 -360 2 0 {name=l111 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 -300 2 0 {name=l112 sig_type=std_logic lab=running}
N -380 -280 -380 -400 {}
N -380 -220 -380 -100 {}
N -380 -100 -380 20 {}
N -380 80 -380 400 {}
N -380 -100 -240 -100 {}
N -240 -250 -240 -100 {}
N -240 -100 -240 50 {}
N -240 -250 -220 -250 {}
N -240 50 -220 50 {}
N -180 -280 -180 -400 {}
N -180 80 -180 400 {}
N -180 -220 -180 -100 {}
N -180 -100 -180 20 {}
N -180 -100 -100 -100 {}
N -380 -400 -100 -400 {}
N -380 400 -100 400 {}
N -480 50 -420 50 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -250 0 0 {name=MP12
l=16u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -420 -250 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -250 2 0 {name=l114 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 50 0 0 {name=MN12
l=8u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -380 50 2 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 50 0 0 {name=l116 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MP13
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -180 -250 2 0 {name=l117 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 50 0 0 {name=MN13
l=0.5u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -180 50 2 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -100 2 0 {name=l119 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} -380 -160 0 0 {name=l120 sig_type=std_logic lab=lost}
C {devices/capa.sym} 900 650 0 0 {name=CW3
value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 900 620 2 0 {name=l121 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 900 680 2 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 650 0 0 {name=CW4
value=2f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1200 620 2 0 {name=l123 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1200 680 2 0 {name=l124 sig_type=std_logic lab=vss}
T {Bias sense} -480 -560 0 0 0.4 0.4 {}
T {1 uA sink from nbias against a weak pull-up
with its gate at vss. nbias collapses within
about 100 ns of a loss of ibias, faster than
pgate, so lost rises within 250 ns at every
corner; the pull-up is 0.1 to 0.4 of the sink} -700 110 0 0 0.2 0.2 {layer=4}
T {low trip, so held falls early} -160 110 0 0 0.2 0.2 {layer=4}
T {reset = not (sense and held): the timer
clears and thr is lifted on a low supply
or a lost bias} 140 210 0 0 0.2 0.2 {layer=4}
T {1.7 pF: 19 to 31 us from good
to release, past thr settling
at every corner} 560 230 0 0 0.2 0.2 {layer=4}
T {lift follows good, so thr starts
to settle as soon as the bias and
supply are up} 1000 110 0 0 0.2 0.2 {layer=4}
T {100 nA from pgate against a long NMOS:
trips where MN7 carries 100 nA (0.31 V at
ff hot to 0.44 V at ss cold), so the delay
follows the slow corners of thr} 1300 110 0 0 0.2 0.2 {layer=4}
T {holds running high while reset,
when the mirror load is off} 1400 -420 0 0 0.2 0.2 {layer=4}
