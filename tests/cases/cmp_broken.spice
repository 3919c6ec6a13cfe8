* stand-in comparator that names a missing subcircuit, so the deck cannot run

.subckt sa_comparator INP INN CLK EN OUT VDD VSS
xmissing OUT VSS no_such_cell
.ends sa_comparator
