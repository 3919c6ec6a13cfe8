* a star of unequal branches from VSS to three plates
.subckt core VSS A B C
Rw0 VSS VSS__c 500m
Rw1 VSS__c VSS__p1 3
Rw2 VSS__c VSS__p2 5
Rw3 VSS__c VSS__p3 3
X1 A VSS__p1 cap_cmim w=10u l=10u
X2 B VSS__p2 cap_cmim w=10u l=10u
X3 C VSS__p3 cap_cmim w=10u l=10u
Cw0 VSS__c A 1f
.ends core
