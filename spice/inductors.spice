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
* L1 resonates D1 near 2.3 GHz on purpose. Above that, D1 is capacitive and
* M1's Cgd, raised by the first stage's gain, feeds back a conductance that
* lifts the real part at G1 (36 ohm at tt, 21 ohm with L1 at 6.6 nH). Tuning
* it to 2.44 GHz (6.6 nH) takes S11 at tt to -6 dB with the present input
* network. Extraction, estimated at 30 fF more on D1 and G2 and 10% more gate
* capacitance, lowers this tank by about 0.1 GHz, which L1 near 7.1 nH mostly
* takes back once the drawn core is simulated (doc/input_network.rst).
ll1 S2 l1m {l1}
rl1 l1m D1 {twopi*f0*l1/q}

* output tank
* 0.15 nH more than the tank alone needs, to take up the -j1.8 ohm that the
* VDDRF decoupling leaves at the top of Ld against the bond wire
lld VDDRF ldm {ld}
rld ldm D2 {twopi*f0*ld/q}
.ends inductors
