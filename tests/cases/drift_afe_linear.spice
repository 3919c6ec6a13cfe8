* stand-in front end, core current linear in the code, temperature and supply

.subckt lorikeet_rx_afe VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK EN DEC
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD
* 1.2 mA at code 0 and 12 uA a step at 27 C and 1.2 V, scaled by the deck's
* parameters drift_t (per kelvin), drift_v (per volt of VDDRF) and hold_step
* (with HOLD high)
bcore VDDRF VSS i = (1.2m + 12u*((v(CODE0) > 0.5) + 2*(v(CODE1) > 0.5) + 4*(v(CODE2) > 0.5)
+ + 8*(v(CODE3) > 0.5) + 16*(v(CODE4) > 0.5) + 32*(v(CODE5) > 0.5)))
+ * (1 + drift_t*(temper - 27)) * (1 + drift_v*(v(VDDRF) - 1.2)) * (1 + hold_step*(v(HOLD) > 0.5))
* replica at a tenth of the core through Rrep and the IREF copy through Rref, both off with HOLD high
breplica REP VSS i = (v(HOLD) < 0.5) * 0.1*(1.2m + 12u*((v(CODE0) > 0.5) + 2*(v(CODE1) > 0.5)
+ + 4*(v(CODE2) > 0.5) + 8*(v(CODE3) > 0.5) + 16*(v(CODE4) > 0.5) + 32*(v(CODE5) > 0.5)))
+ * (1 + drift_t*(temper - 27)) * (1 + drift_v*(v(VDDRF) - 1.2))
bcopy REF VSS i = (v(HOLD) < 0.5) * 150u
rrep REP VDD 1k
rref REF VDD 1k
riref IREF VSS 1k
.ends lorikeet_rx_afe
