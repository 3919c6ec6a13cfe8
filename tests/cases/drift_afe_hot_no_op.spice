* stand-in front end with no operating point above 50 C

.subckt lorikeet_rx_afe VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK EN DEC
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD
* NLOOP = s*(1 + NLOOP^2) has no real root for s above 0.5, which holds when hot
bloop NLOOP VSS v = (temper > 50)*(1 + v(NLOOP)*v(NLOOP))
bcore VDDRF VSS i = 1.2m + 12u*((v(CODE0) > 0.5) + 2*(v(CODE1) > 0.5) + 4*(v(CODE2) > 0.5)
+ + 8*(v(CODE3) > 0.5) + 16*(v(CODE4) > 0.5) + 32*(v(CODE5) > 0.5))
breplica REP VSS i = 0.1*(1.2m + 12u*((v(CODE0) > 0.5) + 2*(v(CODE1) > 0.5) + 4*(v(CODE2) > 0.5)
+ + 8*(v(CODE3) > 0.5) + 16*(v(CODE4) > 0.5) + 32*(v(CODE5) > 0.5)))
bcopy REF VSS i = 150u
rrep REP VDD 1k
rref REF VDD 1k
riref IREF VSS 1k
.ends lorikeet_rx_afe
