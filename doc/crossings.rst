Crossings
=========

The sign-off corners hold process, supply and temperature together at five
points. The crossings below pair the other ends of the specification's
ranges: slow transistors at the high supply, fast transistors at the low
supply, the typical process at both supply ends, and each transistor corner
against the opposite corner of the resistors and capacitors. Every block's
shortest testbench runs once at each crossing, outside CI. The start-up
testbench then runs at the crossing with the largest core current error
after the DC search and at the one with the highest S11.

This page is written by ``tools/crossings.py``, from the command
``make crossings``. Edit the script, not the page.

The runs used the design at commit ``36898e728863``, with no uncommitted
change under spice/, benches/, rtl/, signoff/, tools/. Every figure comes from
the schematic netlist.

Conditions
----------

The crossings of locked corners are run on ``signoff/lorikeet_rx.toml`` with
``signoff sim ... --corner CORNER --at vdd=V --at temp=T``, and keep that
corner's resistors and capacitors. The passive crossings are corners of a
configuration that the script writes in its output folder, which includes
``signoff/lorikeet_rx.toml`` and adds them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors and capacitors
     - Supply
     - Temperature
     - Arguments
   * - ss_cold_1v32
     - ss
     - wcs
     - 1.32 V
     - -20 C
     - ``--corner ss_cold --at vdd=1.32 --at temp=-20``
   * - ss_hot_1v32
     - ss
     - wcs
     - 1.32 V
     - 85 C
     - ``--corner ss_hot --at vdd=1.32 --at temp=85``
   * - ff_cold_1v08
     - ff
     - bcs
     - 1.08 V
     - -20 C
     - ``--corner ff_cold --at vdd=1.08 --at temp=-20``
   * - tt_1v08
     - tt
     - typical
     - 1.08 V
     - 27 C
     - ``--corner tt --at vdd=1.08 --at temp=27``
   * - tt_1v32
     - tt
     - typical
     - 1.32 V
     - 27 C
     - ``--corner tt --at vdd=1.32 --at temp=27``
   * - ss_cold_bcs
     - ss
     - bcs
     - 1.08 V
     - -20 C
     - ``--corner ss_cold_bcs`` (added corner)
   * - ss_hot_bcs
     - ss
     - bcs
     - 1.08 V
     - 85 C
     - ``--corner ss_hot_bcs`` (added corner)
   * - ff_cold_wcs
     - ff
     - wcs
     - 1.32 V
     - -20 C
     - ``--corner ff_cold_wcs`` (added corner)
   * - ff_hot_wcs
     - ff
     - wcs
     - 1.08 V
     - 85 C
     - ``--corner ff_hot_wcs`` (added corner)

Block testbenches
-----------------

Each figure is marked against the specification's limit, listed at the end.
The core error and code come from the DC search in ``sp``, which applies
the calibration logic's rule to the comparator inputs at each trial code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - K
     - Core error (%)
     - Code
     - DAC monotonic
     - Comparator errors
   * - ss_cold_1v32
     - 17.56 (met)
     - 2.17 (met)
     - -18.91 (met)
     - 1.204 (met)
     - +1.73 (met)
     - 43 (met)
     - 1 (met)
     - 0 (met)
   * - ss_hot_1v32
     - 15.46 (met)
     - 3.25 (met)
     - -13.79 (met)
     - 1.414 (met)
     - +1.74 (met)
     - 33 (met)
     - 1 (met)
     - 0 (met)
   * - ff_cold_1v08
     - 17.24 (met)
     - 2.18 (met)
     - -13.02 (met)
     - 1.308 (met)
     - +0.55 (met)
     - 39 (met)
     - 1 (met)
     - 0 (met)
   * - tt_1v08
     - 16.41 (met)
     - 2.64 (met)
     - -14.46 (met)
     - 1.345 (met)
     - +0.97 (met)
     - 40 (met)
     - 1 (met)
     - 0 (met)
   * - tt_1v32
     - 16.70 (met)
     - 2.64 (met)
     - -13.52 (met)
     - 1.314 (met)
     - +1.39 (met)
     - 34 (met)
     - 1 (met)
     - 0 (met)
   * - ss_cold_bcs
     - 17.37 (met)
     - 2.22 (met)
     - -12.77 (met)
     - 1.331 (met)
     - +0.53 (met)
     - 54 (met)
     - 1 (met)
     - 0 (met)
   * - ss_hot_bcs
     - 15.08 (met)
     - 3.33 (met)
     - -10.09 (met)
     - 1.568 (met)
     - +0.57 (met)
     - 36 (met)
     - 1 (met)
     - 0 (met)
   * - ff_cold_wcs
     - 17.41 (met)
     - 2.13 (met)
     - -17.55 (met)
     - 1.187 (met)
     - +2.29 (met)
     - 30 (met)
     - 1 (met)
     - 0 (met)
   * - ff_hot_wcs
     - 15.08 (met)
     - 3.20 (met)
     - -16.12 (met)
     - 1.420 (met)
     - +1.91 (met)
     - 26 (met)
     - 1 (met)
     - 0 (met)

Start-up
--------

The crossing with the largest core error is ff_cold_wcs, and the one with the
highest S11 of the rest is ss_hot_bcs. The whole circuit starts up there with
the search co-simulated.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cycles
     - Core error (%)
     - Final code
     - Gain (dB)
   * - ff_cold_wcs
     - 23.5 (met)
     - +2.42 (met)
     - 30 (met)
     - 16.71 (met)
   * - ss_hot_bcs
     - 23.5 (met)
     - +0.59 (met)
     - 36 (met)
     - 14.44 (met)

Limits
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - Limit
   * - S21 (dB)
     - sp
     - at least 11 dB
   * - NF (dB)
     - noise
     - at most 4.5 dB
   * - S11 (dB)
     - sp
     - at most -10 dB
   * - K
     - sp
     - above 1
   * - Core error (%)
     - sp
     - within 8%
   * - Code
     - sp
     - 1 to 62
   * - DAC monotonic
     - dac_ramp
     - 1
   * - Comparator errors
     - comparator
     - 0
   * - Cycles, start-up
     - startup
     - at most 40
   * - Core error (%), start-up
     - startup
     - within 8%
   * - Final code, start-up
     - startup
     - 1 to 62
   * - Gain (dB), start-up
     - startup
     - at least 11 dB
