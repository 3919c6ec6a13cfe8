* stand-in front end with no operating point from code 32 up

.subckt lorikeet_rx_afe VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK EN DEC
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD
* NLOOP = s*(1 + NLOOP^2) has no real root for s above 0.5, so codes 32 to 63 never solve
bloop NLOOP VSS v = (v(CODE5)/1.2)*(1 + v(NLOOP)*v(NLOOP))
bcore VDDRF VSS i = 1.2m + 10u*(v(CODE0) + 2*v(CODE1) + 4*v(CODE2) + 8*v(CODE3) + 16*v(CODE4) + 32*v(CODE5))/v(VDD)
breplica REP VSS i = 0.1*(1.2m + 10u*(v(CODE0) + 2*v(CODE1) + 4*v(CODE2) + 8*v(CODE3) + 16*v(CODE4) + 32*v(CODE5))/v(VDD))
rvb1 VB1 VSS 1k
ivb1 VSS VB1 0.5m
rvb2 VB2 VSS 1k
ivb2 VSS VB2 0.9m
rs2 S2 VSS 1k
is2 VSS S2 0.35m
rref REF VDD 1k
rrep REP VDD 1k
riref IREF VSS 1k
.ends lorikeet_rx_afe
