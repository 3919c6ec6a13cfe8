* a wire without its value
.subckt core G1 VSS
Rw0 G1 G1__a
X1 D__1 G1__a S__1 VSS sg13_lv_nmos w=2u l=0.3u
.ends core
