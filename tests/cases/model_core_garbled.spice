* Small core with a garbled capacitor
.subckt lna_core RFIN PADG G1 S1 D1 S2 D2 RFOUT VB1 VB2 REP REF VDDRF VDD VSS
X0 RFIN PADG cap_cmim l=57.7u w=57.7u
X1 PADG VSS cap_cmim l=5.2u w=5.2u
X2 G1 VSS cap_cmim l=7u w=7u
X3 S2 VSS cap_cmim l=57.7u w=57.7u
X4 S2 VSS cap_cmim l=57.7u w=57.7u
X5 D1 g2 cap_cmim l=30.5u w=30.5u
X6 D2 RFOUT cap_cmim l=27.03u w=27.03u
X7 RFOUT VSS cap_cmim l=27.03u w=27.03u
X8 VDDRF VSS cap_cmim l=57.7u w=57.7u
X9 D1 G1 S1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0 rfmode=1
X10 S1 G1 D1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0 rfmode=1
X11 D1 G1 S1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0 rfmode=1
X12 VB1 G1 VSS rhigh l=10u w=0.5u b=0
X13 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
Cw0 D1 G1 20f
Cw1 G1 D1 5f
Cw2 G1 VSS thirty
Cw3 G1 VB1 12f
Cw4 D1 s2rd 25f
Cw5 PADG net_1_2 1e-15
Cw6 VSS VB2 9f
Rfloat0 net_1_2 0 1e15
.ends lna_core
