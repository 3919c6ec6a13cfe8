* stand-in comparator whose output never leaves VSS

.subckt sa_comparator INP INN CLK EN OUT VDD VSS
rout OUT VSS 1k
.ends sa_comparator
