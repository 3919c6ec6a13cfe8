Input network
=============

The built input network is C0 = 5 pF in series from RFIN, Lg = 4.05 nH in
series to M1's gate (G1), C1 = 40 fF from the pad side of Lg (PADG) to VSS,
C2 = 75 fF from G1 to VSS, and Ls = 3.0 nH from M1's source (S1) to VSS. L1,
the interstage coil, is 7.1 nH. The
values were chosen on the extracted core, and every figure on this page is
from the extracted core with the lumped inductors, after the DC trim search,
unless it says otherwise.

Topology
--------

C0 is a DC block. Lg and Ls are off core with Q = 10. C1 and C2 are MIMs on
the core and serve as the on-core trims of the match, one on each side of Lg. M1 is 100 units of
w = 2 um, l = 0.3 um at 15 uA each. The first stage has no cascode, and its
drain (D1) sits on the L1 tank, which returns to the RF ground at S2.

The specification places C1 and C2 at M1's gate so that Ls can shrink for
lower NF and more gain while S11 holds (Liu et al., "An Ultra-Low-Voltage and
Ultra-Low-Power 2.4 GHz LNA Design", section 2.2). That does not work in this
stage, for the reasons below, so Ls stays at 3.0 nH. C1 and C2 stay as
small trims, and C1 is kept at 40 fF because every femtofarad of it costs NF
on the extracted core.

M1 at its gate
--------------

M1 at the calibrated current has gm = 19 mS, Cgs = 0.38 pF (2.57 fF of channel
and 1.25 fF of overlap for each unit), Cgd = 0.125 pF, and a whole gate
capacitance Cgg of 0.54 pF. So:

.. code-block:: text

   fT = gm / (2π·Cgg) = 5.6 GHz, 2.3 times f0
   Re(Zin) ≈ gm·Ls / Cgs = 150 ohm at Ls = 3 nH   (cascoded stage)
   Y_M = jω·Cgd·(1 + gm·Z_D1)                     (Miller term)

The textbook real part of 150 ohm does not describe this stage. With no
cascode, Cgd couples G1 to D1, where the first-stage gain gm·Z_D1 is about 6.5
in magnitude at 2.44 GHz, so the Miller term is about 0.8 pF, twice Cgs. Its
real part, -ω·Cgd·gm·Im(Z_D1), is positive while D1 is capacitive, that is
above the interstage resonance. The match therefore depends on where the L1
tank sits. Extraction adds 71 fF from G1 to VSS and VB1, 20 fF from G1 to D1
and up to 20% more gate capacitance.

With the port moved to G1 (C0, C2 and Lg taken out, the rest as built), the
extracted core at tt and 2.44 GHz shows Zin = 40 - j34 ohm and
Zopt = 55 + j90 ohm, with NFmin = 1.65 dB and Rn = 37 ohm at G1. At
fT/f0 = 2.3, Cgs, the induced gate noise and its correlation with the drain
noise, and the Miller-raised Cgd all set Zopt. Zopt is not near Zin*, and no
shunt capacitor to VSS changes that.

Noise against match
-------------------

The noise factor at G1 is:

.. code-block:: text

   F = Fmin + (Rn / Gs)·|Ys - Yopt|²

C0, C1, Lg and C2 form a reciprocal network that is lossless apart from Lg's
resistance. It maps 50 ohm to some Zs at G1, but it keeps the distance of Zs
from Zin* (which sets S11) and from Zopt (which sets F - Fmin) as they are at
the gate. For a given S11 the least NF is therefore set by the device at G1,
whatever the values of C1 and C2. A shorter Ls lowers NFmin at G1 but moves
Zin* further from Zopt, so NF at a given S11 rises (by 0.2 dB at Ls = 2 nH on
the schematic). The network can only choose where between Zin* and Zopt its Zs
lands. The built network puts Zs at 62 + j46 ohm at G1 (Lg's 6.2 ohm
included).

Lg's loss adds to F - 1 about R_Lg/R, where R is the real part that the source
shows at Lg. In the built design Lg's share of F - 1 is 0.131 at tt, against
0.096 for L1, 0.076 for Ls and 0.46 for the transistors and resistors of the
core (the ``noise`` bench's contributors). Lg is the largest of the coils, but
the core's own devices set most of the noise.

Chosen values
-------------

You can reproduce the search with the whole circuit and one network at a time,
but it is faster on a cascade: the extracted core is simulated once for each
L1 with its port at G1 (S-parameters and ngspice's noise parameters), and C0,
the PADG wiring, C1, Lg and C2 are cascaded onto it with their noise. The
cascade reproduces the whole circuit's S21, S11, S22, K and NF within 0.01 dB
at the built point. The values were chosen for the least NF at tt with S11 at
most -12.5 dB over 2.40 to 2.4835 GHz at the five corners, and then run on
the whole circuit.

- C1: 40 fF (w = l = 5.2 um). At the same worst S11, NF rises 0.02 dB for
  each 40 fF of C1 (2.482 dB with none, 2.505 dB with 39 fF, 2.542 dB with
  0.1 pF, L1 = 7.1 nH, cascade). PADG has 36 fF of its own wiring beside it.
  The whole circuit with 40 fF gave 2.526 dB at tt against 2.488 dB without
  C1, and its worst S11 improved from -12.98 to -13.44 dB.
- C2: 75 fF (w = l = 7 um). NF moves by less than 0.01 dB from 55 to 100 fF,
  so C2 costs nothing here and leaves room to trim the match either way.
- Lg: 4.05 nH. A longer Lg moves Zs towards Zopt and lowers NF by about
  0.005 dB for each 0.05 nH, but ff_cold's S11 passes -12.5 dB at 4.15 nH.
  4.05 nH keeps 1 dB of margin on the -12 dB aim.
- L1: 7.1 nH. This puts the D1 tank at 2.29 GHz at tt (2.32 GHz at ff_hot) and
  gains about 0.7 dB of S21 at the worst corner over 7.7 nH at the same NF
  (cascade). A centred tank
  (6.2 nH) holds S11 only with C1 at 0.38 pF and Lg at 5.45 nH, for 0.3 dB
  more NF and S22 of -9.1 dB (``doc/failures.rst``).
- Ls: 3.0 nH, unchanged. M1r's sources share S1, so the replica follows any
  change of Ls by itself.

RB1 (33 kohm) is about 800 times the parallel resistance of the gate node
(40 ohm), far above 20 times.

Extracted figures
-----------------

``signoff sim signoff/lorikeet_rx.toml sp noise --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`` on the extracted core:

.. list-table:: Built network, extracted core
   :header-rows: 1

   * - Corner
     - Code
     - Core (mA)
     - S21 (dB)
     - Worst S11 (dB)
     - Worst S22 (dB)
     - Least K
     - NF (dB)
   * - tt
     - 35
     - 1.506
     - 16.91
     - -16.25
     - -16.24
     - 1.76
     - 2.526
   * - ss_cold
     - 40
     - 1.497
     - 17.57
     - -14.89
     - -13.21
     - 1.603
     - 2.102
   * - ss_hot
     - 38
     - 1.501
     - 15.56
     - -19.39
     - -14.09
     - 1.946
     - 3.063
   * - ff_cold
     - 30
     - 1.499
     - 17.75
     - -13.44
     - -13.64
     - 1.693
     - 2.133
   * - ff_hot
     - 31
     - 1.5
     - 15.24
     - -13.74
     - -11.89
     - 2.094
     - 3.116

S21 keeps 4.24 dB over its 11 dB limit (ff_hot), S11 is at most -13.44 dB
(ff_cold), K is at least 1.60 and NF is at most 3.12 dB. At the previous
values (C1 0.1 pF, C2 75 fF, Lg 2.5 nH, L1 7.7 nH) the same run gave NF
2.855 dB at tt and 3.497 dB at ff_hot, S21 at least 14.75 dB and S11 at most
-12.80 dB.

The passive corners crossed with the transistor corners, run the same way on
a configuration that adds them (the corners of ``make crossings``), before C1
was drawn at 40 fF:

.. list-table:: Passives against transistors, extracted core
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - Worst S11 (dB)
     - Worst S22 (dB)
     - Least K
     - NF (dB)
   * - ss_cold_bcs
     - 17.48
     - -14.09
     - -14.30
     - 1.778
     - 2.128
   * - ss_hot_bcs
     - 15.21
     - -13.50
     - -11.47
     - 2.162
     - 3.115
   * - ff_cold_wcs
     - 17.79
     - -13.74
     - -13.30
     - 1.523
     - 2.043
   * - ff_hot_wcs
     - 15.53
     - -17.42
     - -14.47
     - 1.883
     - 2.977

Conventional against built
--------------------------

``make input-network`` runs the conventional network (no C1 or C2, Lg
re-resonated to 4.0 nH, Ls = 3.0 nH) against the built one at the same core current, on
copies of the extracted core, at every corner. It prints tt and the corner
with the highest NF:

.. code-block:: text

   Extracted core (a copy of build/extracted/lna_core.spice) with the schematic bias blocks,
   after the DC trim search. The conventional copy drops the MIMs of C1 and C2 but keeps
   their wiring.
   Built:        C1 w=5.2u l=5.2u, C2 w=7u l=7u, Lg 4.05 nH, Ls 3 nH, L1 7.1 nH
   Conventional: C1 none, C2 none, Lg 4 nH, Ls 3 nH, L1 7.1 nH
   network       corner    Ls nH  core mA  S21 dB  S11 dB  NF dB NFmin dB
   built         tt         3.00    1.506   16.91  -16.25  2.526    2.167
   conventional  tt         3.00    1.506   16.97  -15.44  2.505    2.080
   built         ff_hot     3.00    1.500   15.24  -13.74  3.116    2.721
   conventional  ff_hot     3.00    1.500   15.33  -14.81  3.087    2.630
   built: worst S11 over five corners -13.44 dB at ff_cold
   conventional: worst S11 over five corners -13.08 dB at ff_cold

The two networks give the same NF within 0.03 dB. The built one is the
conventional network with small trims on both sides of Lg. NF is 0.36 dB above
NFmin at tt (0.40 dB at ff_hot). NFmin at RFIN includes Lg's loss, so it is higher
than NFmin at G1.

Review of the proposal
----------------------

An independent review of the proposal (C1 0.16 pF, Lg 2.85 nH, no C2, chosen
on the schematic) found its conclusion sound and asked for these changes:

.. list-table::
   :header-rows: 1

   * - Finding
     - Answer
   * - Schematic-centred values fail S11 after extraction (estimate -9.97 dB at
       ss_cold, -9.37 dB at ff_cold).
     - C1, C2, Lg and L1 were chosen on the extracted core. Worst S11 is
       -13.44 dB (ff_cold).
   * - S21 margin after extraction is thin; retune L1 near 7.1 nH.
     - L1 is 7.1 nH. S21 is at least 15.24 dB, 4.24 dB above its limit. The
       centred tank was tried again and is recorded in ``doc/failures.rst``.
   * - Keep C2 as a small drawn trim at G1 (about 75 fF) or record its removal.
     - C2 is kept at 75 fF, where it costs no NF, and C1 at 40 fF, where it
       costs 0.04 dB.
   * - Device numbers were wrong (Cgs, Cgd, gm·Ls/Cgs, Miller factor, fT), the
       claim that Zopt's offset comes from Cgd was not shown, and Lg's loss is
       not the main limit.
     - Corrected under "M1 at its gate". Zopt is attributed to Cgs, the induced
       gate noise and Cgd together. The contributors are listed under "Noise
       against match".
   * - Record the passive crossings.
     - Listed under "Extracted figures", on the extracted core.
