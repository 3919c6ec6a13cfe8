* stand-in core: nothing on VDDRF

.subckt lna_core RFIN PADG G1 S1 D1 S2 D2 RFOUT VB1 VB2 REP REF VDDRF VDD VSS
cload VDD VSS 10p
.ends lna_core
