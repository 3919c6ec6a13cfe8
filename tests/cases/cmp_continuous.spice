* stand-in comparator with no clock, OUT follows the sign of INP - INN

.subckt sa_comparator INP INN CLK EN OUT VDD VSS
bout OUT VSS v = (v(INP) > v(INN)) ? v(VDD) : 0
.ends sa_comparator
