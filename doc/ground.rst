Ground and package
==================

The macro has two ground pins. VSS is the ground of the core, the
substrate, the DAC, the comparator and the logic, and RFOUT's load (the
mixer on the same chip) must return on it as well. VSSLS is the bottom of
Ls alone. It never touches the core or the substrate, and you bond it to the
board's ground beside the ground of the RF source. The bond wire of VSSLS is
part of Ls, so the 3.0 nH and the Q of 10 of ``spice/inductors.spice`` count
from S1 to the board's ground. If Ls is built as a coil and a wire, the coil
must be shortened by the wire's inductance.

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

Ls returned on VSS, as it was before, put the impedance of the VSS bond
wire into the input loop. The VDDRF decoupling and the bond wires of VDDRF
and VSS form a series resonance near 0.55 GHz (2 nH against 40 pF), and VSS
swings against the board there. With the package model below and the load on
VSS, K then fell to 1.13 at tt, 0.98 at ss_cold and 0.79 at ff_cold, with S11
just above 0 dB at 0.56 GHz at ff_cold. With Ls on VSSLS the same bench gives
1.64, 1.51 and 1.53. The earlier runs used the top level before VSSLS was
added, with the same deck and the same extracted core.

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
     - tied to the board's ground, its wire counted in Ls
   * - RFIN
     - 50 ohm port on the board's ground
   * - RFOUT
     - 50 ohm port returned on VSS (``load_on_board=1`` moves it to the board's ground)
   * - IREF
     - the host's source on the board
   * - CLK, EN and the code bits
     - held by logic levels on VSS

Its figures are read by ``benches/sp_post.py``, and the row
``rollett_k_package`` holds the least K from 0.1 to 10 GHz at or above 1 at
every corner. The figures below come from ``signoff sim
signoff/lorikeet_rx.toml sp_package --corner CORNER --samples 0 --out
build/pkg-CORNER``, on today's extracted core (capacitance only) with the
DAC, the comparator, the std cells and the coils as schematics. S11 and S22
are the worst from 2.40 to 2.4835 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least K
     - At
     - S21
     - S11
     - S22
   * - tt
     - 1.643
     - 0.53 GHz
     - 17.12 dB
     - -17.6 dB
     - -12.8 dB
   * - ss_cold
     - 1.512
     - 2.35 GHz
     - 17.82 dB
     - -16.4 dB
     - -11.8 dB
   * - ss_hot
     - 1.844
     - 0.50 GHz
     - 15.70 dB
     - -19.9 dB
     - -12.3 dB
   * - ff_cold
     - 1.533
     - 2.42 GHz
     - 18.06 dB
     - -14.4 dB
     - -11.0 dB
   * - ff_hot
     - 1.900
     - 0.56 GHz
     - 15.42 dB
     - -14.1 dB
     - -10.1 dB

With the load on VSS, more inductance in VSS can be tolerated. ``signoff sim
signoff/lorikeet_rx.toml sp_package --corner CORNER --samples 0 --at
vss_l=2n,3n`` gave 1.09 (ff_cold) and 1.04 (ss_cold) at 2 nH with 1 ohm, and
0.98 and 0.91 at 3 nH with 1.5 ohm.

A run takes 0.4 CPU-minutes at tt. S22 at tt reads 3.4 dB higher than in
the ``sp`` bench (-16.2 dB), which ties VSS to the simulator's ground.

Load on the board's ground
--------------------------

When RFOUT's load returns on the board's ground, as with a test chip that
drives an instrument, the load's current flows through the VSS connection,
and K then depends on its inductance. ``make ground-sweep`` runs the package
bench with ``load_on_board=1`` at ff_cold and ss_cold, with VSS from 0 to
3 nH and 0.5 ohm a nH:

.. code-block:: text

   signoff sim signoff/lorikeet_rx.toml sp_package --corner CORNER --samples 0 \
     --at load_on_board=1 --at vss_l=0,100p,200p,300p,350p,400p,500p,700p,1n,1.5n,2n,3n \
     -j 2 --out build/ground-sweep/CORNER

.. list-table::
   :header-rows: 1

   * - VSS
     - Least K, ff_cold
     - Least K, ss_cold
   * - 0
     - 1.693
     - 1.603
   * - 0.1 nH, 0.05 ohm
     - 1.532
     - 1.496
   * - 0.2 nH, 0.1 ohm
     - 1.378
     - 1.387
   * - 0.3 nH, 0.15 ohm
     - 1.148
     - 1.159
   * - 0.35 nH, 0.175 ohm
     - 0.974
     - 0.983
   * - 0.4 nH, 0.2 ohm
     - 0.847
     - 0.854
   * - 0.5 nH, 0.25 ohm
     - 0.671
     - 0.678
   * - 0.7 nH, 0.35 ohm
     - 0.473
     - 0.480
   * - 1 nH, 0.5 ohm
     - 0.324
     - 0.332
   * - 1.5 nH, 0.75 ohm
     - 0.206
     - 0.215
   * - 2 nH, 1 ohm
     - 0.145
     - 0.157
   * - 3 nH, 1.5 ohm
     - 0.081
     - 0.095

The least K then sits near 2 GHz. The largest inductance for which K stays
above 1 at both corners is 0.3 nH with 0.15 ohm, about a third of one bond
wire. The run is on today's extracted core (capacitance only), and takes
about 10 CPU-minutes.

VDDRF decoupling
----------------

K's dip near 0.55 GHz at tt, ss_hot and ff_hot comes from the resonance of
the VDDRF decoupling with the bond wires, so it depends on the 40 pF. The
package bench was run on copies of the extracted core with two, four and six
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
