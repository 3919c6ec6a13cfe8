* two sense resistors of two segments each from VDD, joined on unlabelled nets
.subckt core VDD REF REP VSS
Rv0 VDD VDD__a 1
Rv1 VDD VDD__b 2
X1 VDD__a net_1_2__a VSS rppd w=1u l=5u
X2 net_1_2__b REF__a VSS rppd w=1u l=5u
Rj0 net_1_2__a net_1_2__c 2
Rj1 net_1_2__c net_1_2__b 3
X3 VDD__b net_3_4__a VSS rppd w=1u l=4.995u
X4 net_3_4__b REP__a VSS rppd w=1u l=4.995u
Rk0 net_3_4__a net_3_4__b 7
Rr0 REF REF__a 0.5
Rr1 REP REP__a 0.25
.ends core
