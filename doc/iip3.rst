Two-tone IIP3
=============

The input third-order intercept is measured on the extracted core at the
typical corner (tt, 1.2 V, 27 C) with a two-tone transient. The bench sets
the calibrated bias first, with the same DC trim search as the ``sp`` bench
(six ``op`` steps with the rule of the calibration logic, bond-wire
supplies and the host-like IREF source), and then drives two tones into
RFIN.

Running it
----------

You run the bench with:

.. code-block:: text

   make iip3

which calls
``signoff sim signoff/offline/iip3.toml iip3 --corner tt --samples 0 --out build/iip3``.
The drawn core must already be built (``make layout``). The figures are
printed at the end, and the records are in ``build/iip3/spec/iip3/tt``.
signoff refuses an out folder that holds files it did not write, so you
must start from an empty ``build/iip3``.

Setup
-----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Tones
     - 2.440 GHz and 2.441 GHz, equal EMF, in series behind 50 ohm
   * - Products
     - 2.439 GHz (2f1 - f2) and 2.442 GHz (2f2 - f1)
   * - Load
     - 50 ohm at RFOUT
   * - Levels
     - -45 dBm and -35 dBm available power per tone
   * - Window
     - 50 ns to 1.05 us, 1 us, so every tone and product has whole cycles
   * - Step
     - at most 12.8 ps, 32 steps a period at 2.44 GHz
   * - Integration
     - trapezoidal rule, KLU
   * - Saved nodes
     - ``rf_source`` (the EMF), ``rfin`` and ``rfout``

The tones are 1 MHz apart, so the shortest window that puts the tones and
both products on bins is 1 us. The output settles within 5 ns of the start,
and the first 50 ns are left out. Both levels run in one deck, one ``tran``
after the other, with ``alter`` on the two sources between them. The trim
search is then done once.

The deck overrides the project's Gear setting with the trapezoidal rule.
On a 40 MHz tone pair at -30 dBm over a 25 ns window, Gear at 32 steps a
period read IIP3 0.8 dB higher than Gear at 128 steps a period, because its
damping lowers the gain of the tanks ahead of M2. The trapezoidal rule at
32 steps a period came within 0.17 dB of Gear at 128 steps, at the same cost
a step. The remaining error reads IIP3 slightly high.

Measurement
-----------

``tools/iip3.py`` reads both records. It resamples the last 1 us of each
onto 32768 uniform points (cubic interpolation through the four nearest
rows) and takes the FFT, so every tone and product falls exactly on a bin.
Each figure is computed as follows:

- Input power per tone is the available power of the source,
  Pin = |EMF|² / (8 · 50 ohm), from the EMF's own bins. The two tones must agree within 0.5 dB.
- Output powers are |V|² / (2 · 50 ohm) at RFOUT. P_fund is the mean of the two tones
  in dBm, and P_IM3 is the stronger of the two products.
- IIP3 = Pin + (P_fund - P_IM3) / 2, at the lower level (``iip3_dbm``) and at
  the higher one (``iip3_high_dbm``).
- The IM3 slope is the rise of each product in dB for each dB of Pin between
  the levels. The one further from 3 is printed as ``im3_slope``. A slope
  outside 3 ± 0.3, levels less than 3 dB apart, a tone off its bin, a short
  record or a missing or unreadable file make the script exit non-zero
  without ``iip3_dbm``.

Results
-------

The figures below are from ``make iip3`` on the extracted core at tt, at
trim code 35 and a core current of 1.506 mA.

.. list-table::
   :header-rows: 1

   * - Pin per tone
     - P_fund at RFOUT
     - P_IM3 at RFOUT (2.439 / 2.442 GHz)
     - IIP3
     - CPU time of the transient
   * - -45.00 dBm
     - -28.21 dBm
     - -89.85 / -89.81 dBm
     - -14.20 dBm
     - 693 s
   * - -35.00 dBm
     - -18.36 dBm
     - -59.44 / -59.27 dBm
     - -14.54 dBm
     - 660 s

The IM3 slope is 3.05 (the upper product, 3.04 for the lower one), and the
two-tone gain is 16.79 dB. ``iip3_dbm`` is -14.20 dBm, which meets the
specification's stretch limit of at least -15 dBm by 0.8 dB. Allow for the
integration error above, which reads it up to about 0.2 dB high. The whole
run, search included, took 1370 s of CPU (22.8 minutes on one core). Each
transient is 82,100 time points.

A first run at -40 and -30 dBm gave -14.32 and -15.39 dBm with a slope of
3.16, and the tones lost 0.5 dB to compression at -30 dBm. The levels were
moved 5 dB down for that reason. On the 40 MHz tone pair, the same core read
-12.0 dBm at -30 dBm, 3.4 dB above the 1 MHz pair at that level. The
impedance at the difference frequency (the bias nodes, S2 and the supplies)
therefore takes part, and the intercept depends on the tone spacing.

Hand estimate
-------------

From a DC sweep of one unit at the operating point, M1 has gm = 19.0 mS
and gm3 = 64.6 mA/V³ (the cubic coefficient of the drain current, all 100
units), so its gate-source intercept is sqrt(4/3 · gm/gm3) = 0.63 V. With
the input network's gain |vgs/EMF| = 0.52 at 2.44 GHz (AC analysis), M1 alone
would give +5.5 dBm. M2 (gm = 15.0 mS, gm3 = 26.7 mA/V³, |vgs2/EMF| = 3.3)
gives -7.6 dBm, and the two adding in phase give -7.8 dBm. The intercept is
therefore set by the second stage. The 6.4 dB still missing at -14.2 dBm is
left to what the estimate omits: M2's drain swing of 8.1 times the EMF
against a VDS of 0.83 V, and the second-order products that mix back at
the difference frequency.

CI
--

The two transients take about 23 minutes of CPU, far more than a CI
run can spend on one stretch row. A test configuration with a row
limited to ``corners = ["tt"]`` showed that ``signoff run`` runs a bench only
at the corners its rows name, so in ``signoff/lorikeet_rx.toml`` the bench
would run once, at tt, and still cost those minutes. The bench is therefore
kept in its own configuration, ``signoff/offline/iip3.toml``. That file includes nothing
locked, holds no row and restates the tt corner. It lies outside
``signoff/*.toml``, so ``make signoff`` does not pick it up. CI does not run
it, and the stretch row ``iip3`` is not judged in CI. Its figure is the one
recorded above.
