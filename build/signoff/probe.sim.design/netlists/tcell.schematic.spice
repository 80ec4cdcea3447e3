* tcell
.subckt tcell d g vss
XM1 d g vss vss sg13_lv_nmos w=10u l=2u ng=2 m=1
XR1 d g vss rhigh w=1e-6 l=10e-6 m=1 b=0
C1 d vss 10f m=1
.ends tcell
