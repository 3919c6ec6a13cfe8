* stand-in front end whose replica and reference nodes are named otherwise

.subckt lorikeet_rx_afe VDD VDDRF VSS VSSLS RFIN RFOUT IREF CLK EN DEC
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD
bcore VDDRF VSS i = 1.2m + 12u*((v(CODE0) > 0.5) + 2*(v(CODE1) > 0.5) + 4*(v(CODE2) > 0.5)
+ + 8*(v(CODE3) > 0.5) + 16*(v(CODE4) > 0.5) + 32*(v(CODE5) > 0.5))
rsenseA SENSEA VDD 1k
rsenseB SENSEB VDD 1k
isenseA SENSEA VSS 150u
isenseB SENSEB VSS 150u
riref IREF VSS 1k
.ends lorikeet_rx_afe
