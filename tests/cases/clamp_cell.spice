.subckt gigrx_clamp pd inr range_b nbias vdda vss
*.iopin pd
*.ipin inr
*.ipin range_b
*.ipin nbias
*.iopin vdda
*.iopin vss
XMA da pd sa vss sg13_lv_nmos w=20u l=1u ng=4
XMB gate inr sb vss sg13_lv_nmos w=20u l=1u ng=4
XMT1 sa nbias vss vss sg13_lv_nmos w=4u l=8u ng=1
XMT2 sb nbias vss vss sg13_lv_nmos w=4u l=8u ng=1
XRD sa sb vss rppd w=0.5e-6 l=125e-6 m=1 b=0
XMD1 da da vdda vdda sg13_lv_pmos w=10u l=4u ng=2
XMD2 gate da vdda vdda sg13_lv_pmos w=14u l=4u ng=2
XMD3 sw da vdda vdda sg13_lv_pmos w=6u l=4u ng=1
XMS gate range_b sw vdda sg13_lv_pmos w=2u l=0.5u ng=1
XMG gate gate vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1
XMC pd gate vdda vdda sg13_lv_pmos w=18u l=0.5u ng=9
CW1 gate vss 3f
CW2 da vss 3f
.ends
