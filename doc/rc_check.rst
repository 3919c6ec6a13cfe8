Wire resistance check of the core
=================================

The configurations that CI runs extract the drawn core with capacitance
only (``parasitics = "c"``), so they do not see the resistance of its wires
and vias. At 2.44 GHz a few ohms in the source of M1, in the gate line or in
the ground return cost gain and noise figure, so the core is also judged on
an extraction with resistance. The check runs outside CI because it takes
about 15 CPU-minutes.

The check has four parts:

- ``signoff run signoff/offline/lna_core_rc.toml`` runs DRC and LVS on the
  core, extracts it with resistance and capacitance (Magic,
  ``parasitics = "rc"``), and runs the ``sp`` and ``noise`` benches on that
  netlist at the five corners. It judges the core's locked row and the
  specification's other RF rows (table below).
- ``signoff sim signoff/lorikeet_rx.toml sp noise`` runs the same two
  benches at the same corners on the capacitance-only extraction.
- ``tools/net_resistance.py`` prints the effective resistance of each RF
  path of the core from the rc netlist.
- ``tools/rc_compare.py`` tabulates both runs side by side and checks the
  difference of S21 and NF against its aims.

Rows judged on the rc extraction
--------------------------------

signoff judges these rows at every corner. Their limits and figures are
those of ``signoff/lorikeet_rx.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``core_s21`` (locked, ``signoff/lna_core.limits.toml``)
     - ``sp.s21_db``, S21 at 2.44 GHz
     - at least 11 dB
   * - ``nf``
     - ``noise.nf_db``, NF at 2.44 GHz, 50 ohm source
     - at most 4.5 dB
   * - ``s11``
     - ``sp.s11_max_db``, worst S11 from 2.40 to 2.4835 GHz
     - at most -10 dB
   * - ``rollett_k``
     - ``sp.k_min``, least Rollett K from 0.1 to 10 GHz
     - at least 1

The comparison judges no row. It holds only the difference between the two
extractions (rc minus c) at tt and ff_hot to these aims, and exits non-zero
when one is missed or when either run's output is missing or unreadable:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corners
     - Aim for rc minus c
   * - S21 at 2.44 GHz
     - tt, ff_hot
     - within 0.5 dB
   * - NF at 2.44 GHz
     - tt, ff_hot
     - within 0.3 dB

Running it
----------

You run the whole check with:

.. code-block:: text

   make rc-check

It draws the core (``make layout``) and then runs the four parts in the
order above with two cores (``RC_JOBS=2``; set it to the cores you have).
The trim code and the core current come from the DC trim search of the
``sp`` bench, which ``benches/sp_post.py`` reads from the deck's log and
prints as ``trim_code`` and ``core_current_ma``. The check stops at the
first part that fails. ``signoff run`` ends with SIGNOFF OPEN while the rc
rows that the core misses are listed in ``signoff/pending``.

Note that ``make signoff`` runs only the configurations in ``signoff/``, so
``signoff/offline/lna_core_rc.toml`` is never run in CI.

Run time
--------

Two runs of ``make rc-check`` on the first drawn core, whose rc netlist holds
2119 wire resistors, took 12.3 and 13.2 CPU-minutes (6.7 and 7.1 minutes on
two cores). Run apart on the same core, the parts took:

.. list-table::
   :header-rows: 1

   * - Part
     - CPU-minutes
     - Wall-clock minutes
   * - ``signoff run`` (DRC, LVS, rc extraction, 10 bench runs)
     - 9.4
     - 5.0
   * - ``signoff sim``, capacitance only (10 bench runs)
     - 5.0
     - 2.6
   * - net resistance and comparison
     - under 0.1
     - under 0.1

The machine was shared with other runs, so CPU times vary by about 20%
between runs. An rc run of ``sp`` or ``noise`` at one corner takes about
1 CPU-minute, against 0.5 for the capacitance-only run.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``build/signoff/lna_core_rc/report.json``
     - verdict and rows of the rc run (``spec/table.md`` and ``spec/values.csv`` beside it)
   * - ``build/signoff/lna_core_rc/netlists/lna_core.spice``
     - the rc netlist of the core
   * - ``build/rc-check/c/spec``
     - the capacitance-only runs, one folder a bench and corner
   * - ``build/rc-check/compare.md``
     - the comparison table and the rc-minus-c table, in Markdown
   * - ``build/rc-check/net_resistance.txt``, ``net_resistance.rst``
     - the effective resistance of each RF path, as figures and as a table

The comparison table (``compare.md``) is the one that the README and the
datasheet carry, beside the results of the CI run. It gives, at each corner,
the capacitance-only figure and then the rc figure of S21, NF, worst S11,
least K, trim code and core current.

Results
-------

``make rc-check RC_JOBS=8`` on the redrawn core (``doc/layout.rst``) ended
with SIGNOFF PASS for ``signoff/offline/lna_core_rc.toml``: DRC, LVS and the
rc extraction pass, and ``core_s21``, ``nf``, ``s11`` and ``rollett_k`` are
met at the five corners. The comparison met its four aims. The run took
about 9 minutes on eight cores.

Each cell gives the capacitance-only figure, then the rc figure (extracted
core, the DAC, the comparator, the std cells and the coils as schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - NF (dB)
     - Worst S11 (dB)
     - Least K
     - Trim code
     - Core current (mA)
   * - tt
     - 15.29 / 14.94
     - 2.55 / 2.70
     - -13.4 / -14.0
     - 1.70 / 1.89
     - 35 / 38
     - 1.507 / 1.513
   * - ss_cold
     - 15.85 / 15.54
     - 2.13 / 2.26
     - -12.5 / -12.9
     - 1.55 / 1.72
     - 40 / 44
     - 1.497 / 1.511
   * - ss_hot
     - 13.93 / 13.59
     - 3.09 / 3.25
     - -16.0 / -16.4
     - 1.87 / 2.08
     - 38 / 41
     - 1.501 / 1.510
   * - ff_cold
     - 16.20 / 15.86
     - 2.16 / 2.29
     - -11.6 / -12.2
     - 1.64 / 1.82
     - 30 / 34
     - 1.502 / 1.517
   * - ff_hot
     - 13.84 / 13.48
     - 3.14 / 3.30
     - -14.6 / -15.4
     - 2.02 / 2.25
     - 31 / 35
     - 1.502 / 1.520

rc minus capacitance only:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - rc minus c
     - Aim
     - Status
   * - S21
     - tt
     - -0.35 dB
     - within 0.5 dB
     - met
   * - S21
     - ff_hot
     - -0.35 dB
     - within 0.5 dB
     - met
   * - NF
     - tt
     - +0.15 dB
     - within 0.3 dB
     - met
   * - NF
     - ff_hot
     - +0.16 dB
     - within 0.3 dB
     - met

With resistance the trim search ends 3 to 4 codes higher and the calibrated
core current reads 1.510 to 1.520 mA against 1.497 to 1.507 mA, about 1%
more. The cause has not been isolated. Both are inside the 8% of the
``bias_error`` rows, which CI judges on the capacitance-only extraction.

Effective resistance of each RF path from the rc netlist
(``tools/net_resistance.py --rst``, device terminals of each end tied; a
"worst device" is named where the path ends on each of several plates in
turn):

======================= ======== ============
Path                    Ohms     Worst device
======================= ======== ============
rfin_pin_to_c0             0.000 
padg_pin_to_c0             0.090 
padg_pin_to_c1             0.072 
g1_pin_to_m1_gates         1.082 
c2_to_m1_gates             1.281 
s1_pin_to_m1_sources       0.634 
d1_pin_to_m1_drains        0.600 
c4_to_m1_drains            0.742 
c4_to_m2_gates             1.250 
s2_pin_to_m2_sources       0.334 
c3_to_m2_sources           0.315 
d2_pin_to_m2_drains        0.392 
c5_to_m2_drains            0.485 
c5_to_c6                   0.162 
rfout_pin_to_c5_c6         0.040 
vddrf_pin_to_decoupling    0.027 X435
rep_pin_to_rrep            7.007 
ref_pin_to_rref            7.007 
vss_pin_to_padg_plates     0.182 
vss_pin_to_g1_plates       0.087 
vss_pin_to_s2_plates       0.038 X291
vss_pin_to_rfout_plates    0.044 
vss_pin_to_vddrf_plates    0.076 X664
vss_pin_to_vb1_plates      0.029 
vss_pin_to_vb2_plates      0.029 
vss_pin_to_rep_plates      0.024 
vss_pin_to_ref_plates      0.001 
vss_pin_to_m1_ties         0.180 
vss_pin_to_m2_ties         0.243 
======================= ======== ============
