* the second gate has no wire to the pin
.subckt core G1 VSS
Rw0 G1 G1__a 1
X1 D__1 G1__a S__1 VSS sg13_lv_nmos w=2u l=0.3u
X2 D__2 G1__b S__2 VSS sg13_lv_nmos w=2u l=0.3u
.ends core
