* stand-in host reference, an ideal 150 uA

.subckt host_iref VDD OUT VSS
iout VDD OUT 150u
.ends host_iref
