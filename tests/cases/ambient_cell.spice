* clamp sense and ambient source of gigrx_ambient, cut down for the edits
.subckt gigrx_ambient pd out inr slc blank acquired pgate nbias vdda vss
XMC1 clamp_sense pd clamp_tail vdda sg13_lv_pmos w=1.5u l=2u ng=1
XMC2 vss inr clamp_tail vdda sg13_lv_pmos w=4u l=2u ng=1
XMC7 pd clamp_gate vdda vdda sg13_lv_pmos w=48u l=0.5u ng=24
XMT0 source_drain hold source_tail vss sg13_lv_nmos w=2u l=8u ng=1
XMT2 pd source_drain vdda vdda sg13_lv_pmos w=40u l=0.5u ng=20
.ends
