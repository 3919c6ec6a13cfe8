M1 sizing
=========

M1 is 100 separate instances of one unit, ``sg13_lv_nmos w=2u l=0.3u ng=1``, and
its replica M1r is 10 instances of the same unit. The length is the shortest one
at which the 2 um unit meets both the replica's mismatch budget (σ of M1r's current
against M1's at most 2.4%) and the input network's need for at least 0.45 pF of
gate capacitance. It is longer than the 0.2 um of the first plan, so the mirror
diode MB in the bias DAC must use the same 0.3 um unit.

The table
---------

The table below is the output of ``tools/gmid.py`` (``make gmid``), run with
ngspice 45 on the PDK's typical models at 27 C. It biases one unit at 15 uA
(1.5 mA over 100 units) with VDS = 0.3 V, which is M1's drain-source voltage with
V(S2) near 0.35 V. The script also writes the gm/ID tables of both device types
under ``build/gmid/``. It takes about 10 s on one core.

.. list-table:: M1 at 1.5 mA, 100 units of w = 2 um (tt, 27 C)
   :header-rows: 1

   * - L (um)
     - VGS (V)
     - gm/ID (1/V)
     - fT (GHz)
     - Cgg of M1 (pF)
     - Cgd of M1 (pF)
     - NFmin (dB)
     - NFmin, fT estimate (dB)
     - σ(M1r/M1) (%)
     - 2.56σ (%)
     - both budgets
   * - 0.13
     - 0.533
     - 14.0
     - 10.7
     - 0.313
     - 0.124
     - 0.32
     - 1.83
     - 3.73
     - 9.56
     - no
   * - 0.15
     - 0.510
     - 14.0
     - 9.9
     - 0.338
     - 0.123
     - 0.37
     - 1.95
     - 3.46
     - 8.87
     - no
   * - 0.18
     - 0.483
     - 13.8
     - 8.7
     - 0.376
     - 0.123
     - 0.45
     - 2.15
     - 3.06
     - 7.82
     - no
   * - 0.20
     - 0.470
     - 13.6
     - 8.1
     - 0.403
     - 0.123
     - 0.52
     - 2.30
     - 2.84
     - 7.26
     - no
   * - 0.22
     - 0.461
     - 13.4
     - 7.4
     - 0.431
     - 0.123
     - 0.59
     - 2.44
     - 2.65
     - 6.79
     - no
   * - 0.25
     - 0.451
     - 13.1
     - 6.6
     - 0.473
     - 0.123
     - 0.70
     - 2.66
     - 2.42
     - 6.21
     - no
   * - 0.30
     - 0.441
     - 12.6
     - 5.6
     - 0.543
     - 0.123
     - 0.91
     - 3.03
     - 2.13
     - 5.44
     - yes
   * - 0.35
     - 0.436
     - 12.2
     - 4.7
     - 0.616
     - 0.123
     - 1.14
     - 3.40
     - 1.90
     - 4.85
     - yes

How the columns are made
------------------------

Cgg is PSP's intrinsic ``cgg`` plus both overlap capacitances (``cgsol`` and
``cgdol``), because PSP leaves the overlaps out of ``cgg``. The overlaps are about
half of the total here, and the gate-drain overlap alone is 0.12 pF for 200 um of
width. fT is gm/(2π·Cgg) with that total.

NFmin comes from an ngspice ``.sp`` analysis with noise of the lone unit between
two 50 ohm ports, with ``rfmode=1`` so that the gate resistance and the substrate
network are included. NFmin does not change when identical units are put in
parallel, so the unit's figure is M1's. The classic estimate
NFmin = 1 + 2.3·f/fT, with short-channel noise factors, is printed beside it for
comparison. It is pessimistic against the model by 1.5 to 2 dB.

σ of M1r's current against M1's uses the kit's per-instance draws for
sg13_lv_nmos: ``delvto`` with σ = 3.9 mV·um/sqrt(W·L), multiplied by gm/ID, the
length draw (σ = 2 nm) through the simulated slope of the drain current with L,
the width draw (σ = 4 nm) and ``factuo`` (0.5%/sqrt(W·L)). For one unit these add
in quadrature, and M1r (10 units) against M1 (100 units) scales that by
sqrt(1/10 + 1/100). The worst of 10 samples is taken at 2.56σ.

Choosing the length
-------------------

At 0.25 um the 2 um unit misses the 2.4% budget by a small margin, and widening
the unit to meet it (4 um at 0.25 um, 7 um at 0.2 um) doubles or triples Cgd.
With a current-reused stack and no cascode, M1's Cgd is multiplied by the first
stage's gain, and the Miller capacitance then lowers the real part that Ls gives
at the gate. The 0.3 um unit has the least Cgd of the lengths that meet both
budgets, the highest fT among them and 0.54 pF of gate capacitance. Its NFmin of
0.91 dB is 0.2 dB above that of 0.25 um, which the noise budget absorbs.

``tools/gmid.py`` also prints a second table with, for each length, the narrowest
unit on a 0.5 um grid that meets both budgets. It is kept for reference and gives
the same choice at 0.3 um.
