* stand-in front end, core current settling after HOLD

.subckt lorikeet_rx_afe VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK EN DEC
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD
* HOLD through an RC of hold_tau, so the held step settles exponentially
rsettle HOLD SETTLE 1k
csettle SETTLE VSS {hold_tau / 1k}
* 1.2 mA at code 0 and 12 uA a step, times 1 + hold_step once settled
bcore VDDRF VSS i = (1.2m + 12u*((v(CODE0) > 0.5) + 2*(v(CODE1) > 0.5) + 4*(v(CODE2) > 0.5)
+ + 8*(v(CODE3) > 0.5) + 16*(v(CODE4) > 0.5) + 32*(v(CODE5) > 0.5)))
+ * (1 + hold_step*v(SETTLE)/v(VDD))
* VB2 and S2 dip by hold_kick at the edge and recover with the same RC
bvb2 VB2 VSS v = 0.85 - hold_kick*(v(HOLD) - v(SETTLE))/v(VDD)
bs2 S2 VSS v = 0.35 - 0.7*hold_kick*(v(HOLD) - v(SETTLE))/v(VDD)
* replica at a tenth of the core and the IREF copy, both off with HOLD high
breplica REP VSS i = (v(HOLD) < 0.5) * 0.1*(1.2m + 12u*((v(CODE0) > 0.5) + 2*(v(CODE1) > 0.5)
+ + 4*(v(CODE2) > 0.5) + 8*(v(CODE3) > 0.5) + 16*(v(CODE4) > 0.5) + 32*(v(CODE5) > 0.5)))
bcopy REF VSS i = (v(HOLD) < 0.5) * 150u
rrep REP VDD 1k
rref REF VDD 1k
riref IREF VSS 1k
.ends lorikeet_rx_afe
