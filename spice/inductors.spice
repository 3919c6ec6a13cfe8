* lorikeet-rx off-core inductors

* Lumped models with Q = 10 at 2.44 GHz. The kit has no inductor model, so
* each coil is an ideal L with its loss as a series resistor, which is also
* its DC resistance.
.subckt inductors PADG G1 S1 D1 S2 D2 VDDRF VSS
.param f0=2.44e9 q=10 twopi=6.283185307179586
.param lg=2.5n ls=3.0n l1=7.7n ld=4.55n

* gate coil, resonates Cgs with Ls
llg PADG lgm {lg}
rlg lgm G1 {twopi*f0*lg/q}

* source degeneration, sets the real part of the input
lls S1 lsm {ls}
rls lsm VSS {twopi*f0*ls/q}

* interstage tank from the RF ground at S2
ll1 S2 l1m {l1}
rl1 l1m D1 {twopi*f0*l1/q}

* output tank
* 0.15 nH more than the tank alone needs, to take up the -j1.8 ohm that the
* VDDRF decoupling leaves at the top of Ld against the bond wire
lld VDDRF ldm {ld}
rld ldm D2 {twopi*f0*ld/q}
.ends inductors
