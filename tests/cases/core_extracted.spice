* Written for the tests: a core netlist in the form of the layout extraction,
* with renumbered devices, RF and RC drawn as segments in series and
* parasitic capacitors on the segment joints.
.subckt gigrx_tia_core in vref out bias vdda vss
X0 net_4_1 vss vss rhigh l=22.67u w=1u b=0
X1 tail biasf vss vss sg13_lv_nmos w=2u l=2u
X2 out x se vdda sg13_lv_pmos w=3u l=0.5u
X3 net_2_7 out vss rhigh l=27.5u w=1u b=0
X4 net_2_7 net_2_9 vss rhigh l=27.5u w=1u b=0
X5 out net_4_1 vss rhigh l=22.67u w=1u b=0
X6 in net_2_9 vss rhigh l=27.5u w=1u b=0
X7 x out cap_cmim l=8.2u w=8.2u
X8 biasf vss cap_cmim l=60u w=60u
X9 vdda se vss rhigh l=3u w=1u b=0
X10 d x vss rppd l=77u w=0.5u b=0
C0 net_2_7 vss 1.2f
C1 x out 0.4f
C2 net_2_9 vss 1.1f
.ends
