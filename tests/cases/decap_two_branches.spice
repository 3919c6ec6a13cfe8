* stand-in core: 20 pF alone beside 20 pF in series with 1 ohm on VDDRF

.subckt lna_core RFIN PADG G1 S1 D1 S2 D2 RFOUT VB1 VB2 REP REF VDDRF VDD VSS
cplate VDDRF VSS 20p
rdec VDDRF mid 1
cdec mid VSS 20p
.ends lna_core
