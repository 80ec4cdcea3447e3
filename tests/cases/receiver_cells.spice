* ============================================================================
* receiver_cells.spice    leaf cells cut down for the loop fixtures
* ============================================================================
.subckt gigrx_bias ibias iref icore irep ihalf islc iinj pgate nbias vdda vss
XMN1 ibias ibias vss vss sg13_lv_nmos w=8u l=8u ng=4
XMP5 half1 pgate vdda vdda sg13_lv_pmos w=10u l=4u ng=2
.ends

.subckt gigrx_reference vref bias vdda vss
XR0 bias vref vss rhigh w=1u l=32u b=0
.ends

.subckt gigrx_tia_core in vref out bias vdda vss
XM1 d in tail vss sg13_lv_nmos w=40u l=2u ng=4 m=1
XCD x out cap_cmim w=9.65e-6 l=9.65e-6 m=1
XRF out in vss rhigh w=1e-6 l=113e-6 m=1 b=0
.ends

.subckt gigrx_tia_replica in vref out bias vdda vss
XM1 d in tail vss sg13_lv_nmos w=10u l=2u ng=1 m=1
XCD x out cap_cmim w=4.83e-6 l=4.83e-6 m=1
XRF out in vss rhigh w=1e-6 l=452e-6 m=1 b=0
XCIN in vss cap_cmim w=32e-6 l=32e-6 m=1
.ends

.subckt gigrx_slicer inp inn out bias lift release vdda vss
XMN2 nega inp tail vss sg13_lv_nmos w=10u l=1u ng=2
XMN3 negb inn tail vss sg13_lv_nmos w=10u l=1u ng=2
XMS1 inn lift vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends

.subckt gigrx_powerup pgate nbias acquired blank lift release vdda vss
XMP3 charge pgate vdda vdda sg13_lv_pmos w=1u l=8u ng=1
XMP6 lift early vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
.ends

.subckt gigrx_ambient pd out inr slc blank lift acquired pgate nbias amb_en amb_en_b vdda vss
XMT2 pd source_drain vdda vdda sg13_lv_pmos w=40u l=2u ng=20
XME7 source_drain amb_en vdda vdda sg13_lv_pmos w=0.5u l=2u ng=1
XML5 lock lock_stage vdda vdda sg13_lv_pmos w=1u l=1u ng=1
Xlockbuf acquired lock vdda vss sg13g2_buf_1
.ends

.subckt gigrx_level in out out_b vddd vdda vss
XMN1 out_b in vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMP1 out out_b vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1
.ends

.subckt gigrx_clamp pd inr range_b nbias vdda vss
XMA da pd sa vss sg13_lv_nmos w=20u l=1u ng=4
XMC pd gate vdda vdda sg13_lv_pmos w=18u l=0.5u ng=9
.ends
