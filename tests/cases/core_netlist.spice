* ============================================================================
* core_netlist.spice    core and replica cut down for netlist edits
* ============================================================================
* gigrx_tia_core
.subckt gigrx_tia_core in vref out bias vdda vss
XMB bias bias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM1 d in tail vss sg13_lv_nmos w=20u l=2u ng=4 m=1
XM2 x vref tail vss sg13_lv_nmos w=20u l=2u ng=4 m=1
XCD x out cap_cmim w=10.0e-6
+ l=10.0e-6 m=1
* feedback resistor
XRF out in vss rhigh w=1e-6 l = 118e-6
+ m=1 b=0
.ends

* gigrx_tia_replica
.subckt gigrx_tia_replica in vref out bias vdda vss
XM1 d in tail vss sg13_lv_nmos w=5u l=2u ng=1 m=1
XCD x out cap_cmim w=5e-6 l=5e-6 m=1
XRF out in vss rhigh w=1e-6 l=472e-6 m=1 b=0
XCIN in vss cap_cmim w=31.6e-6 l=31.6e-6 m=1
.ends gigrx_tia_replica
