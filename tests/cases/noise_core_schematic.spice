* Written for the tests: the core's devices with their schematic names.
.subckt gigrx_tia_core in vref out bias vdda vss
XMB1 bias bias vss vss sg13_lv_nmos w=4u l=2u ng=2
XRB bias biasf vss rhigh w=1e-6 l=200e-6 b=0
XCB biasf vss cap_cmim w=60e-6 l=60e-6
XMT tail biasf vss vss sg13_lv_nmos w=64u l=2u ng=32
XM1 d in tail vss sg13_lv_nmos w=64u l=2u ng=8
XM2 x vref tail vss sg13_lv_nmos w=64u l=2u ng=8
XM3 d d vdda vdda sg13_lv_pmos w=36u l=4u ng=4
XM4 x d vdda vdda sg13_lv_pmos w=36u l=4u ng=4
XR1 d x vss rppd w=0.5e-6 l=77e-6 b=0
XM5 out x se vdda sg13_lv_pmos w=12u l=0.5u ng=4
XRE vdda se vss rhigh w=1e-6 l=3e-6 b=0
XRC out vss vss rhigh w=1e-6 l=44e-6 b=0
XCD x out cap_cmim w=8.2e-6 l=8.2e-6
XRF out in vss rhigh w=1e-6 l=110e-6 b=0
.ends
