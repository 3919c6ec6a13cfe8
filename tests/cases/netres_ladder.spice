* two gates at the end of a ladder on G1
.subckt core G1 VSS
Rw0 G1 G1__a 1
Rw1 G1__a G1__b 1
Rw2 G1__a G1__b 2
Rw3 G1__b G1__g1 0.25
Rw4 G1__b G1__g2 0.25
X1 D__1 G1__g1 S__1 VSS sg13_lv_nmos w=2u l=0.3u
X2 D__2 G1__g2 S__2 VSS sg13_lv_nmos w=2u l=0.3u
.ends core
