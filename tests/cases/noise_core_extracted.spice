* Written for the tests: the same core in the form of the layout extraction,
* renumbered, RF and R1 in segments, M1 with drain and source swapped and an
* end dummy.
.subckt gigrx_tia_core in vref out bias vdda vss
X0 bias bias vss vss sg13_lv_nmos w=2u l=2u
X1 net_1_1 bias vss rhigh l=100u w=1u b=0
X2 net_1_1 biasf vss rhigh l=100u w=1u b=0
X3 out net_3_3 vss rhigh l=55u w=1u b=0
X4 in net_3_3 vss rhigh l=55u w=1u b=0
X5 biasf vss cap_cmim l=60u w=60u
X6 tail biasf vss vss sg13_lv_nmos w=2u l=2u
X7 tail in d vss sg13_lv_nmos w=8u l=2u
X8 x vref tail vss sg13_lv_nmos w=8u l=2u
X9 d d vdda vdda sg13_lv_pmos w=9u l=4u
X10 x d vdda vdda sg13_lv_pmos w=9u l=4u
X11 d net_11_2 vss rppd l=38.5u w=0.5u b=0
X12 net_11_2 x vss rppd l=38.5u w=0.5u b=0
X13 se x out vdda sg13_lv_pmos w=3u l=0.5u
X14 vdda se vss rhigh l=3u w=1u b=0
X15 out vss vss rhigh l=44u w=1u b=0
X16 x out cap_cmim l=8.2u w=8.2u
X17 vss vss vss vss sg13_lv_nmos w=8u l=2u
C0 net_3_3 vss 1.1f
.ends
