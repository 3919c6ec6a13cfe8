Wire resistance check of the core
=================================

The configurations that CI runs extract the drawn core with capacitance
only (``parasitics = "c"``), so they do not see the resistance of its wires
and vias. At 2.44 GHz a few ohms in the source of M1, in the gate line or in
the ground return cost gain and noise figure, so the core is also judged on
an extraction with resistance. The check runs outside CI because it takes
about 30 CPU-minutes.

The check has four parts:

- ``signoff run signoff/offline/lna_core_rc.toml`` runs DRC and LVS on the
  core, extracts it with resistance and capacitance (Magic,
  ``parasitics = "rc"``), and runs the ``sp`` and ``noise`` benches on that
  netlist at the five corners. It judges the core's locked row and the
  specification's other RF rows (table below).
- ``signoff sim signoff/lorikeet_rx.toml sp noise`` runs the same two
  benches at the same corners on the capacitance-only extraction.
- ``tools/net_resistance.py`` prints the effective resistance of each RF,
  sense and replica path of the core from the rc netlist.
- ``tools/rc_compare.py`` tabulates both runs side by side and checks the
  difference of S21, NF and the crossing current against its aims.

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
when one is missed or when either run's output is missing or unreadable.
The crossing current's difference is taken in per cent of the
capacitance-only figure.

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
   * - Core current at the crossing of REP and REF
     - tt, ff_hot
     - within 0.2%

Running it
----------

You run the whole check with:

.. code-block:: text

   make rc-check

It draws the core (``make layout``) and then runs the four parts in the
order above with two cores (``RC_JOBS=2``; set it to the cores you have).
The trim code and the core current come from the DC trim search of the
``sp`` bench, which ``benches/sp_post.py`` reads from the deck's log and
prints as ``trim_code`` and ``core_current_ma``. One code moves the core
current by about 0.66%, so the quantized code hides most of what the wiring
does to the calibration. After the search the deck therefore also solves
the operating point at the code above the result (below it at code 63),
where REP - REF has the other sign, and ``sp_post.py`` interpolates the core
current linearly to REP = REF between the two codes. It prints that figure
as ``crossing_current_ma`` and the fractional code as ``crossing_code``, and
fails when the two codes are not adjacent or do not bracket the crossing.
The check stops at the first part that fails. ``signoff run`` ends with SIGNOFF OPEN while the rc
rows that the core misses are listed in ``signoff/pending``.

Note that ``make signoff`` runs only the configurations in ``signoff/``, so
``signoff/offline/lna_core_rc.toml`` is never run in CI.

Run time
--------

``make rc-check RC_JOBS=3`` on this design (``/usr/bin/time -v``) took
56.8 CPU-minutes and 22.0 minutes on three cores, on a machine shared with
other runs. An earlier run on two cores, before the decoupling was redrawn,
took 31.7 CPU-minutes. The rc netlist holds 7,935 wire resistors and the rc
noise table at tt 37,526 sources. At tt alone, ``sp`` and ``noise`` together
took 7.0 CPU-minutes on the rc netlist and 1.9 on the capacitance-only one.
The noise post script looks each source's name
up by its heads (the text before each ``_`` or space), so its work grows
linearly with the number of sources. It reads the rc table at tt in 1.1
CPU-seconds, where a search over every pair of names ran for minutes.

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
     - the effective resistance of each RF, sense and replica path, as figures and as a table

The comparison table (``compare.md``) is the one that the README and the
datasheet carry, beside the results of the CI run. It gives, at each corner,
the capacitance-only figure and then the rc figure of S21, NF, worst S11,
least K, trim code, core current and crossing current, and then the
crossing currents again with their difference in per cent.

Results
-------

On the current design, with the cascoded bias chain, the sense supply switch
and Rrep at 5.05 um, ``make rc-check RC_JOBS=4`` ended with SIGNOFF FAIL for
``signoff/offline/lna_core_rc.toml`` on one figure: NF at ss_cold gave no
value, because ngspice printed -nan for the integrated noise of one VSS wire
resistor with HOLD high (``doc/failures.rst``, ``signoff/pending``). Every
other RF row was met at the five corners, and the crossing currents of c and
rc agree within 0.02%. ``tools/rc_compare.py`` stops on the missing NF, so
its table was not written. The figures of that run are in the README. The
rest of this section is the run before that change.

``make rc-check RC_JOBS=3`` ended with SIGNOFF PASS for
``signoff/offline/lna_core_rc.toml``: DRC, LVS and the rc extraction pass,
and ``core_s21``, ``nf``, ``s11`` and ``rollett_k`` are met at the five
corners. The comparison met its six aims.

This run was made on the design with the redrawn decoupling and replica
wiring, before M1r and M2r lost ``rfmode`` (``doc/failures.rst``). Their
DC model is the same without it, and ``sp`` at tt gave the same code and
current after that change, with S21 0.006 dB higher, so the run was not
repeated.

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
     - Crossing current (mA)
   * - tt
     - 15.15 / 14.77
     - 2.55 / 2.70
     - -13.4 / -14.0
     - 1.76 / 1.96
     - 35 / 37
     - 1.507 / 1.503
     - 1.5073 / 1.5072
   * - ss_cold
     - 15.72 / 15.39
     - 2.13 / 2.26
     - -12.4 / -12.8
     - 1.60 / 1.77
     - 40 / 43
     - 1.497 / 1.501
     - 1.5053 / 1.5052
   * - ss_hot
     - 13.80 / 13.44
     - 3.09 / 3.26
     - -15.9 / -16.4
     - 1.93 / 2.15
     - 38 / 40
     - 1.501 / 1.500
     - 1.5070 / 1.5070
   * - ff_cold
     - 16.04 / 15.67
     - 2.16 / 2.29
     - -11.6 / -12.2
     - 1.70 / 1.89
     - 30 / 33
     - 1.502 / 1.507
     - 1.5090 / 1.5087
   * - ff_hot
     - 13.67 / 13.29
     - 3.14 / 3.31
     - -14.7 / -15.4
     - 2.11 / 2.33
     - 31 / 34
     - 1.502 / 1.510
     - 1.5107 / 1.5106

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
     - -0.38 dB
     - within 0.5 dB
     - met
   * - S21
     - ff_hot
     - -0.38 dB
     - within 0.5 dB
     - met
   * - NF
     - tt
     - +0.15 dB
     - within 0.3 dB
     - met
   * - NF
     - ff_hot
     - +0.17 dB
     - within 0.3 dB
     - met
   * - Crossing current
     - tt
     - -0.01%
     - within 0.2%
     - met
   * - Crossing current
     - ff_hot
     - -0.01%
     - within 0.2%
     - met

At the other three corners the crossing currents differ by 0.00 to -0.02%.
With resistance the search still ends 2 or 3 codes higher, because the DAC
must give M1 a higher gate voltage for the same current, but the current
that the calibration sets is the same in both extractions.

Replica and sense wiring
~~~~~~~~~~~~~~~~~~~~~~~~

The calibration compares REP with REF, so any wiring in series with one
sense resistor and not the other, or in the replica's own stack, moves the
calibrated current. On the core drawn before (``doc/layout.rst``), the
crossing current at tt read +0.69% with resistance, from two causes:

- Rref's segments were joined on Metal2 with two Via1 cuts at each head
  (21.1 ohm) and Rrep's on Metal1 (10.9 ohm), so the REF side had 9.4 ohm
  more in series, +0.37%.
- S2R and S2RD had 9.8 and 30.2 ohm of wiring, which lowered M1r's drain by
  about 6 mV, +0.43%.

Both resistors are now joined alike and leave through the same pads, and
S2R and S2RD are wide with large via arrays (``doc/layout.rst``). At tt
M1r's drain, averaged over its ten units, reads 345.59 mV at code 35 on the
capacitance-only extraction and 344.68 mV at code 37 with resistance.
Interpolated to the crossing, as the current is, it reads 345.55 and
344.40 mV at tt and 319.99 and 318.78 mV at ff_hot. The S2R and S2RD wiring
accounts for 0.92 mV of that (6.1 ohm at 0.15 mA).

Effective resistance of each path from the rc netlist
(``tools/net_resistance.py --rst``, device terminals of each end tied; a
"worst device" is named where the path ends on each of several plates in
turn). The ``vdd_pin``, ``refm``, ``repm``, ``rep_pin`` and ``ref_pin`` rows
add up to each sense resistor's wiring in series (36.04 ohm for Rref and
36.01 ohm for Rrep), and the two ``s2r`` rows to the replica stack's:

======================= ======== ============
Path                    Ohms     Worst device
======================= ======== ============
rfin_pin_to_c0             0.000 
padg_pin_to_c0             0.090 
padg_pin_to_c1             0.072 
g1_pin_to_m1_gates         1.082 
c2_to_m1_gates             1.281 
s1_pin_to_m1_sources       0.635 
d1_pin_to_m1_drains        0.601 
c4_to_m1_drains            0.744 
c4_to_m2_gates             1.250 
s2_pin_to_m2_sources       0.334 
c3_to_m2_sources           0.315 
d2_pin_to_m2_drains        0.392 
c5_to_m2_drains            0.485 
c5_to_c6                   0.162 
rfout_pin_to_c5_c6         0.040 
vddrf_pin_to_decoupling    0.027 X176
rep_pin_to_rrep            7.007 
ref_pin_to_rref            7.007 
vdd_pin_to_rref            7.901 
vdd_pin_to_rrep            7.901 
refm_rref_to_rref         21.132 
repm_rrep_to_rrep         21.097 
s2r_rdr_to_m2r_sources     3.007 
s2rd_rdr_to_m1r_drains     3.085 
vss_pin_to_padg_plates     0.201 
vss_pin_to_g1_plates       0.107 
vss_pin_to_s2_plates       0.056 X110
vss_pin_to_rfout_plates    0.063 
vss_pin_to_vddrf_plates    0.100 X266
vss_pin_to_vb1_plates      0.047 
vss_pin_to_vb2_plates      0.047 
vss_pin_to_rep_plates      0.042 
vss_pin_to_ref_plates      0.003 
vss_pin_to_m1_ties         0.359 
vss_pin_to_m2_ties         0.263 
======================= ======== ============
