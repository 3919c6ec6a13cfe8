* Inductors without the output coil's resistor
.subckt inductors PADG G1 S1 D1 S2 D2 VDDRF VSS
.param f0=2.44e9 q=10 twopi=6.283185307179586
.param lg=4.05n ls=3.0n l1=7.1n ld=4.55n
llg PADG lgm {lg}
rlg lgm G1 {twopi*f0*lg/q}
lls S1 lsm {ls}
rls lsm VSS {twopi*f0*ls/q}
ll1 S2 l1m {l1}
rl1 l1m D1 {twopi*f0*l1/q}
lld VDDRF D2 {ld}
.ends inductors
