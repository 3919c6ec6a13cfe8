* stand-in comparator with no clock and its inputs swapped

.subckt sa_comparator INP INN CLK EN OUT VDD VSS
bout OUT VSS v = (v(INN) > v(INP)) ? v(VDD) : 0
.ends sa_comparator
