* lorikeet-rx off-core inductors

* Lumped models with Q = 10 at 2.44 GHz. The kit has no inductor model, so
* each coil is an ideal L with its loss as a series resistor, which is also
* its DC resistance.
* Lg and Ls count their bond wires (RFIN's and VSSLS's). A bench that draws a
* wire itself passes it in lg_wire or ls_wire, and the coil is shortened by as
* much. ls_scale moves Ls for its tolerance. These are instance parameters, not
* .param lines, because a .param inside the subcircuit would shadow them.
.subckt inductors PADG G1 S1 D1 S2 D2 VDDRF VSS lg_wire=0 ls_wire=0 ls_scale=1
.param f0=2.44e9 q=10 twopi=6.283185307179586
.param lg=4.05n ls=3.0n l1=7.1n ld=4.55n
.param lg_coil={lg - lg_wire} ls_coil={ls * ls_scale - ls_wire}

* gate coil, resonates Cgs with Ls
* 4.05 nH gives the least NF for the match. On the redrawn core the worst S11
* is -11.6 dB (ff_cold), and 3.9 nH would take it to -12.0 dB for 0.025 dB more NF.
llg PADG lgm {lg_coil}
rlg lgm G1 {twopi*f0*lg_coil/q}

* source degeneration, sets the real part of the input
lls S1 lsm {ls_coil}
rls lsm VSS {twopi*f0*ls_coil/q}

* interstage tank from the RF ground at S2
* L1 keeps the D1 tank below the band on purpose. Above its resonance D1 is
* capacitive, and M1's Cgd, raised by the first stage's gain, adds real part
* at G1 that the match relies on. The redrawn core's wiring pulls the tank
* lower still, but every step of L1 that raises S21 lowers K: 6.2 nH gives
* 1.15 dB more S21 at tt with K at 1.52 and S11 at -11.4 dB (doc/failures.rst).
ll1 S2 l1m {l1}
rl1 l1m D1 {twopi*f0*l1/q}

* output tank
* A shorter Ld raises K but lowers S21 and moves S22's minimum up in frequency.
* 0.15 nH more than the tank alone needs, to take up the -j1.8 ohm that the
* VDDRF decoupling leaves at the top of Ld against the bond wire
lld VDDRF ldm {ld}
rld ldm D2 {twopi*f0*ld/q}
.ends inductors
