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

The runs used the design at commit ``0274f1dac1e4``, with no uncommitted
change under spice/, benches/, rtl/, signoff/, tools/. Every figure comes from
the schematic netlist as signoff names it, where lna_core is its extracted
layout and the other blocks are schematics.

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
     - 17.88 (met)
     - 2.10 (met)
     - -15.17 (met)
     - 1.560 (met)
     - -0.08 (met)
     - 34 (met)
     - 1 (met)
     - 0 (met)
   * - ss_hot_1v32
     - 15.85 (met)
     - 3.07 (met)
     - -18.39 (met)
     - 1.893 (met)
     - +0.28 (met)
     - 33 (met)
     - 1 (met)
     - 0 (met)
   * - ff_cold_1v08
     - 17.45 (met)
     - 2.13 (met)
     - -13.28 (met)
     - 1.728 (met)
     - +0.07 (met)
     - 36 (met)
     - 1 (met)
     - 0 (met)
   * - tt_1v08
     - 16.73 (met)
     - 2.53 (met)
     - -16.19 (met)
     - 1.787 (met)
     - -0.26 (met)
     - 37 (met)
     - 1 (met)
     - 0 (met)
   * - tt_1v32
     - 17.03 (met)
     - 2.53 (met)
     - -16.12 (met)
     - 1.744 (met)
     - +0.11 (met)
     - 32 (met)
     - 1 (met)
     - 0 (met)
   * - ss_cold_bcs
     - 17.51 (met)
     - 2.16 (met)
     - -14.59 (met)
     - 1.777 (met)
     - -0.10 (met)
     - 41 (met)
     - 1 (met)
     - 0 (met)
   * - ss_hot_bcs
     - 15.22 (met)
     - 3.16 (met)
     - -13.92 (met)
     - 2.162 (met)
     - +0.06 (met)
     - 38 (met)
     - 1 (met)
     - 0 (met)
   * - ff_cold_wcs
     - 17.81 (met)
     - 2.08 (met)
     - -14.04 (met)
     - 1.523 (met)
     - +0.43 (met)
     - 28 (met)
     - 1 (met)
     - 0 (met)
   * - ff_hot_wcs
     - 15.52 (met)
     - 3.02 (met)
     - -18.56 (met)
     - 1.886 (met)
     - +0.23 (met)
     - 29 (met)
     - 1 (met)
     - 0 (met)

Start-up
--------

The crossing with the largest core error is ff_cold_wcs, and the one with the
highest S11 of the rest is ff_cold_1v08. The whole circuit starts up there with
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
     - +0.61 (met)
     - 28 (met)
     - 17.08 (met)
   * - ff_cold_1v08
     - 23.5 (met)
     - +0.12 (met)
     - 36 (met)
     - 16.89 (met)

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
