* stand-in front end that lacks the bias nodes the bench reads

.subckt lorikeet_rx_afe VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK EN DEC
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD
bcore VDDRF VSS i = 1.2m + 10u*(v(CODE0) + 2*v(CODE1) + 4*v(CODE2) + 8*v(CODE3) + 16*v(CODE4) + 32*v(CODE5))/v(VDD)
riref IREF VSS 1k
.ends lorikeet_rx_afe
