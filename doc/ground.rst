Ground and package
==================

The macro has two ground pins. VSS is the ground of the core, the
substrate, the DAC, the comparator and the logic, and RFOUT's load (the
mixer on the same chip) must return on it as well. VSSLS is the bottom of
Ls alone. It never touches the core or the substrate, and you bond it to the
board's ground beside the ground of the RF source. The bond wire of VSSLS is
part of Ls, so the 3.0 nH and the Q of 10 of ``spice/inductors.spice`` count
from S1 to the board's ground. Ls was sized with a VSSLS wire of 1 nH and
0.5 ohm, so its coil is 2.0 nH. In the same way Lg's 4.05 nH counts RFIN's
bond wire (1 nH and 0.5 ohm) with a coil of 3.05 nH. If your wires differ,
the coils must be changed by the difference, and Ls (coil and wire) must stay
within 2.55 to 3.45 nH (see Tolerance of Ls).

With this split, the input loop (source, C0, Lg, M1's gate and source, Ls)
closes on the source's ground, and the output loop closes on the core:

.. list-table::
   :header-rows: 1

   * - Return
     - Goes to
     - Reason
   * - Ls, carrying M1's and M1r's sources
     - VSSLS, bonded to the board beside the source
     - keeps the bounce of VSS out of the input loop
   * - C1 and C2, the input shunts
     - VSS, on the core
     - 40 fF and 75 fF, so little current flows in them
   * - C3, the RF ground of S2
     - VSS
     - grounds S2 for L1 and M2. M1's current now reaches it through the
       board and the VSS wire, which the package bench includes.
   * - C6, the output tap
     - VSS
     - closes the output loop with the load
   * - VDDRF decoupling, 40 pF
     - VSS
     - returns Ld's tank current on the core
   * - CB1, CB2 and the replica filters
     - VSS
     - bias nodes, no RF current of their own
   * - Substrate, bulk of M1 and M2
     - VSS
     - the one ground that taps the substrate
   * - RFOUT's load
     - VSS
     - the mixer shares the macro's ground
   * - RFIN's pad and ESD clamp
     - VSSLS
     - keeps the bounce of VSS out of the input (see Pads)
   * - the pads of S1 and VSSLS
     - VSS
     - the substrate under them

Ls returned on VSS, as it was before, put the impedance of the VSS bond
wire into the input loop. The VDDRF decoupling and the bond wires of VDDRF
and VSS form a series resonance near 0.55 GHz (2 nH against 40 pF), and VSS
swings against the board there. With the package model below and the load on
VSS, K then fell to 1.13 at tt, 0.98 at ss_cold and 0.79 at ff_cold, with S11
just above 0 dB at 0.56 GHz at ff_cold. With Ls on VSSLS the same bench gives
1.64, 1.51 and 1.53. The earlier runs used the top level before VSSLS was
added, with the same deck and the same extracted core, and both sets came
before RFIN's wire and the pads were put in the bench.

Package model
-------------

The testbench ``benches/sp_package.sp`` is the ``sp`` bench (the same DC trim
search, then S-parameters from 0.1 to 10 GHz) with this package:

.. list-table::
   :header-rows: 1

   * - Connection
     - Model
   * - VDD, VDDRF
     - 1 nH and 0.5 ohm each, from ideal supplies on the board
   * - VSS
     - 1 nH and 0.5 ohm to the board's ground (deck parameter ``vss_l``, with 0.5 ohm a nH)
   * - VSSLS
     - 1 nH and 0.5 ohm to the board's ground, taken out of Ls's coil
   * - RFIN
     - 50 ohm port on the board's ground, through 1 nH and 0.5 ohm taken out of Lg's coil
   * - RFOUT
     - 50 ohm port returned on VSS (``load_on_board=1`` moves it to the board's ground)
   * - pads of RFIN, S1 and VSSLS
     - 150 fF each, an estimate of pad and ESD capacitance (deck parameter ``pad_c``)
   * - IREF
     - the host's source on the board
   * - CLK, EN and the code bits
     - held by logic levels on VSS

The bench passes the wires and the pads to the top level as instance
parameters (``lg_wire``, ``ls_wire``, ``ls_scale`` and ``pad_c`` of
``lorikeet_rx_afe``). Their defaults leave the coils whole and the pads out,
so every other bench simulates what it did before. The log of each run
prints the coils that ngspice built (``lg_coil_nh = 3.05``,
``ls_coil_nh = 2``) and the S1 pad (``pad_s1_ff = 150``). The pads of the
other coil connections (PADG, G1, D1, S2, D2) are not modelled.

Its figures are read by ``benches/sp_post.py``. The rows ``s21_package``,
``s11_package`` and ``rollett_k_package`` hold S21 at 2.44 GHz, the worst S11
from 2.40 to 2.4835 GHz and the least K from 0.1 to 10 GHz to the limits of
the ``sp`` rows at every corner. On the redrawn core (``doc/layout.rst``)
the run ``make signoff`` of ``signoff/lorikeet_rx.toml`` gave these
figures, every row met (extracted core, capacitance only):

.. list-table::
   :header-rows: 1

   * - Corner
     - Least K
     - S21
     - Worst S11
     - Least K, Ls 2.55 nH
     - Least K, Ls 3.45 nH
   * - tt
     - 1.500
     - 15.45 dB
     - -16.3 dB
     - 1.550
     - 1.445
   * - ss_cold
     - 1.373
     - 15.96 dB
     - -14.5 dB
     - 1.417
     - 1.327
   * - ss_hot
     - 1.677
     - 14.01 dB
     - -19.7 dB
     - 1.724
     - 1.620
   * - ff_cold
     - 1.409
     - 16.47 dB
     - -13.7 dB
     - 1.464
     - 1.359
   * - ff_hot
     - 1.764
     - 14.03 dB
     - -17.1 dB
     - 1.829
     - 1.694

The rest of this page was run on the extracted core drawn before the RF
layout and was not rerun on the redrawn core. The figures below come from ``signoff sim
signoff/lorikeet_rx.toml sp_package --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 3 --out build/pkg``, on the earlier extracted core (capacitance
only) with the DAC, the comparator, the std cells and the coils as
schematics. S22 is the worst from 2.40 to 2.4835 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least K
     - At
     - S21
     - S11
     - S22
   * - tt
     - 1.488
     - 2.39 GHz
     - 17.05 dB
     - -17.1 dB
     - -11.7 dB
   * - ss_cold
     - 1.376
     - 2.35 GHz
     - 17.67 dB
     - -18.5 dB
     - -10.2 dB
   * - ss_hot
     - 1.692
     - 2.38 GHz
     - 15.56 dB
     - -17.8 dB
     - -11.0 dB
   * - ff_cold
     - 1.373
     - 2.42 GHz
     - 18.04 dB
     - -14.6 dB
     - -10.5 dB
   * - ff_hot
     - 1.733
     - 2.43 GHz
     - 15.37 dB
     - -12.9 dB
     - -9.9 dB

With the load on VSS, more inductance in VSS can be tolerated. ``signoff sim
signoff/lorikeet_rx.toml sp_package --corner ff_cold,ss_cold --samples 0
--at ls_scale=1 --at vss_l=2n,3n`` gave a least K of 1.247 (ff_cold) and
1.191 (ss_cold) at 2 nH with 1 ohm, and 1.094 and 1.027 at 3 nH with
1.5 ohm, with S22 of -9.2 to -9.7 dB.

A run takes 0.4 CPU-minutes at one corner (5.8 CPU-minutes for the 15 runs
above and the rows below). S22 at tt reads 4.5 dB higher than in the ``sp``
bench (-16.2 dB), which ties VSS to the simulator's ground.

Bond wire of RFIN
^^^^^^^^^^^^^^^^^

With RFIN's wire added to the bench and Lg's coil left at 4.05 nH, the input
is tuned low, and S11 was -9.88 dB at ff_cold. Counting the wire inside Lg
(a 3.05 nH coil) restores the match shown above.

Pads
^^^^

Each pad adds 150 fF. At ff_cold, with the wires in place, the least K was
1.517 without pads, 1.398 with the S1 pad alone and 1.479 with the VSSLS pad
alone. A pad of RFIN on VSS took K to 0.908 at 0.54 GHz, because the VSS
bounce at the resonance of the VDDRF decoupling with the bond wires then
reaches the input. RFIN's pad and its ESD clamp must therefore return on
VSSLS, and with all three pads placed so K is 1.373
(``--at pad_rfin=0,1 --at pad_s1=0,1 --at pad_vssls=0,1`` on a copy of the
bench with a switch on each pad, not kept in the project).

Tolerance of Ls
^^^^^^^^^^^^^^^

The rows ``rollett_k_package_ls_low`` and ``rollett_k_package_ls_high`` run
the package bench with Ls, coil and VSSLS wire together, at 2.55 nH and
3.45 nH (``ls_scale`` of 0.85 and 1.15) at every corner:

.. list-table::
   :header-rows: 1

   * - Ls
     - Least K
     - Worst S11
     - S21
   * - 2.55 nH
     - 1.419 (ss_cold) to 1.799 (ff_hot)
     - -11.1 dB (ff_hot)
     - 15.63 dB (ff_hot)
   * - 3.0 nH
     - 1.373 (ff_cold) to 1.733 (ff_hot)
     - -12.9 dB (ff_hot)
     - 15.37 dB (ff_hot)
   * - 3.45 nH
     - 1.330 (ff_cold) to 1.669 (ff_hot)
     - -15.0 dB (ff_hot)
     - 15.08 dB (ff_hot)

The table was made before the VDDRF decoupling was redrawn. On this design
``make signoff`` gives a least K of 1.416 (ss_cold) to 1.834 (ff_hot) at
2.55 nH, 1.363 to 1.755 at 3.0 nH and 1.313 to 1.675 at 3.45 nH (extracted
core, capacitance only). Every row holds, so Ls (coil and VSSLS wire) may lie anywhere from 2.55 to
3.45 nH. The worst S11 moves toward the limit at the low end, and the least K
falls slowly toward the high end. Values outside this range were not run
with this bench.

Load on the board's ground
--------------------------

When RFOUT's load returns on the board's ground, as with a test chip that
drives an instrument, the load's current flows through the VSS connection,
and K then depends on its inductance. ``make ground-sweep`` runs the package
bench with ``load_on_board=1`` at the five corners, with VSS from 0 to 3 nH
and 0.5 ohm a nH, and writes K and S22 of every run to
``build/ground-sweep/k_s22.txt``:

.. code-block:: text

   signoff sim signoff/lorikeet_rx.toml sp_package --corner CORNER --samples 0 \
     --at load_on_board=1 --at ls_scale=1 \
     --at vss_l=0,100p,200p,300p,350p,400p,500p,700p,1n,1.5n,2n,3n \
     -j 3 --out build/ground-sweep/CORNER

``ls_scale=1`` keeps the two Ls tolerance rows out of the sweep. S22 is the
worst from 2.40 to 2.4835 GHz over the five corners.

.. list-table::
   :header-rows: 1

   * - VSS
     - K, tt
     - K, ss_cold
     - K, ss_hot
     - K, ff_cold
     - K, ff_hot
     - Worst S22
   * - 0
     - 1.731
     - 1.566
     - 1.915
     - 1.654
     - 2.065
     - -12.6 dB (ss_cold)
   * - 0.1 nH, 0.05 ohm
     - 1.481
     - 1.398
     - 1.444
     - 1.453
     - 1.633
     - -13.2 dB (ss_cold)
   * - 0.2 nH, 0.1 ohm
     - 1.219
     - 1.185
     - 1.209
     - 1.251
     - 1.282
     - -12.8 dB (ff_hot)
   * - 0.3 nH, 0.15 ohm
     - 1.160
     - 1.136
     - 1.157
     - 1.180
     - 1.203
     - -11.4 dB (ff_hot)
   * - 0.35 nH, 0.175 ohm
     - 1.145
     - 1.124
     - 1.145
     - 1.164
     - 1.185
     - -10.8 dB (ff_hot)
   * - 0.4 nH, 0.2 ohm
     - 1.135
     - 1.115
     - 1.136
     - 1.127
     - 1.172
     - -10.3 dB (ff_hot)
   * - 0.5 nH, 0.25 ohm
     - 1.122
     - 1.059
     - 1.125
     - 1.065
     - 1.155
     - -9.5 dB (ff_hot)
   * - 0.7 nH, 0.35 ohm
     - 0.912
     - 0.805
     - 1.085
     - 0.821
     - 1.139
     - -8.2 dB (ff_hot)
   * - 1 nH, 0.5 ohm
     - 0.701
     - 0.620
     - 0.835
     - 0.632
     - 0.901
     - -7.0 dB (ff_cold)
   * - 1.5 nH, 0.75 ohm
     - 0.542
     - 0.481
     - 0.645
     - 0.491
     - 0.701
     - -5.8 dB (ff_cold)
   * - 2 nH, 1 ohm
     - 0.467
     - 0.414
     - 0.555
     - 0.423
     - 0.603
     - -5.1 dB (ff_cold)
   * - 3 nH, 1.5 ohm
     - 0.390
     - 0.349
     - 0.463
     - 0.358
     - 0.510
     - -4.3 dB (ff_cold)

The largest inductance swept for which K stays above 1 at every corner is
0.5 nH with 0.25 ohm (least K 1.059 at ss_cold), and K falls below 1 at
0.7 nH at four corners. The datasheet keeps 0.3 nH with 0.15 ohm as the
limit, where the least K is 1.136 (ss_cold) and S22 has risen to -11.4 dB
(ff_hot). The run is on the redrawn core with its 40-finger decoupling
(extracted, capacitance only) and took 38.7 CPU-minutes (``make
ground-sweep GROUND_JOBS=3``, 13.6 minutes on eight shared cores), about
0.65 CPU-minutes a run, because each run now also solves the neighbouring
code for the crossing current.

Several bond wires in parallel do not reach 0.3 nH. With a mutual coupling
k between every pair, n wires of L each give L(1 + (n - 1)k)/n, which never
falls below kL. Three uncoupled 1 nH wires give 0.333 nH, and at k = 0.3 they
give 0.53 nH (K near 1.06 in the sweep, with S22 near -9.5 dB). The limit needs a bumped ground, or
down-bonds of 0.5 nH or less, of which three give 0.27 nH at k = 0.3. With a
bumped ground of 0.1 nH, K is at least 1.398 and S22 -13.2 dB.

VDDRF decoupling
----------------

K's dip near 0.55 GHz at tt, ss_hot and ff_hot comes from the resonance of
the VDDRF decoupling with the bond wires, so it depends on the 40 pF. These
runs came before RFIN's wire and the pads were put in the bench, and were not
repeated. The package bench was run on copies of the extracted core with two, four and six
of the eight 5 pF plates removed (their wiring kept), at tt, ss_cold and
ff_cold:

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Least K, tt
     - ss_cold
     - ff_cold
   * - 40 pF
     - 1.643
     - 1.512
     - 1.533
   * - 30 pF
     - 1.150
     - 1.062
     - 1.071
   * - 20 pF
     - 0.702
     - 0.627
     - 0.645
   * - 10 pF
     - 0.298
     - 0.234
     - 0.268

Less decoupling raises the resonance toward the gain, so the core must keep
at least 30 pF, and 40 pF leaves the margin. S21 rose by up to 1.3 dB over
these cases, and S22 rose to -3.4 dB at 10 pF (ff_cold).
