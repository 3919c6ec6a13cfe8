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

The figures of this section are taken from the run of ``make rc-check`` on
the core as released. The net resistance table goes here from
``build/rc-check/net_resistance.rst``, and the comparison from
``build/rc-check/compare.md``.
