* stand-in core: 40 pF in series with 0.1 ohm on VDDRF

.subckt lna_core RFIN PADG G1 S1 D1 S2 D2 RFOUT VB1 VB2 REP REF VDDRF VDD VSS
rdec VDDRF mid 0.1
cdec mid VSS 40p
.ends lna_core
