Verilog-A model
===============

``model/lorikeet_rx.va`` is a small-signal model of the amplifier as a
two-port between RFIN, RFOUT and ground. It is written as the circuit reads:
the input network drives M1 through a noise pair, M1 drives the L1 tank and C4,
M2 drives the Ld tank, and the C5/C6 tap feeds RFOUT. Every value comes from
block runs at the corner in question, so the model follows process, supply and
temperature through its parameters. It is continuous-time with no events, and
OpenVAF compiles it to OSDI for ngspice.

Equations
---------

Each transistor is all of its units together, with its gate-source voltage
``vgs`` (M1's gate node ``gx`` sits behind the noise pair):

.. code-block:: text

   i(gate, source) = ggs·vgs + Cgs·dvgs/dt
   i(gate, drain)  = Cgd·d(vg - vd)/dt,      i(gate, ground) = Cgb·dvg/dt
   i(drain, source) = gm·vgs + gm3·vgs³ - gmb·vs + gds·vds
                      + Cds·dvds/dt + Cm·dvgs/dt
   i(drain, ground)  = Cdb·dvd/dt
   i(source, ground) = Csb·dvs/dt + gsb·vs + gsd·vd + Csd·dvd/dt + Csg·dvg/dt

Cm is the drain's transcapacitance (the lag of gm), and the source's own terms
(gsb, gsd, Csd, Csg) are where the source row of a unit's admittance departs
from the drain row.
The passives are the drawn ones: C0 in series, C1 and the PADG wiring at the pad
side of Lg, C2 and the G1 wiring at the gate, Ls with its series resistance
from S1, L1 from S2 to D1, C3 from S2, C4 from D1 to G2, RB2 from G2, Ld from
VDDRF to D2, and C5 and C6 from D2 to RFOUT. VDDRF has its 40 pF of
decoupling and the bench's bond wire (1 nH, 0.5 ohm) to an ideal supply. M1r's
ten units load S1 with their source admittance (``gsr``, ``csr``), because they
share S1 with M1 while their gate and drain sit at RF ground. Every net of the
core that the model does not keep is RF ground.

The first stage's noise is a pair at M1's gate, with vn in series and in across
M1's input:

.. code-block:: text

   vn² = 4kT0·Rn,   in = in_u + Ycor·vn,   in_u² = 4kT0·Gu
   Ycor = Gcor + j·Bcor,   Bcor taken as a capacitance Bcor/(2π·2.44 GHz)
   F = 1 + (Gu + Rn·|Ys + Ycor|²) / Gs

The pair holds M1, M1r, RB1 and Ls's resistance, so those are noiseless in the
model. Lg, L1 and Ld's resistors, RB2 and M2's channel noise are separate
sources at the circuit's temperature.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameters
     - Meaning
     - Source
   * - ``c0`` to ``c6``, ``cdec``
     - MIMs of the RF path, each role summed over its plates
     - the extracted core's ``cap_cmim`` sizes, each measured at 2.44 GHz in an
       AC run of the kit's model at the corner
   * - ``cp_<net>``, ``cx_<net>_<net>``
     - extracted wiring to ground and between the kept nets
     - the extracted core's capacitors, summed by net pair (less than 0.5 fF
       may be left out, and 0.21 fF is)
   * - ``lg``, ``ls``, ``l1``, ``ld``, ``rlg``, ``rls``, ``rl1``, ``rld``
     - coils and their series resistance
     - ``spice/inductors.spice``, evaluated as written
   * - ``gm1`` ... ``csg1``, ``gm2`` ... ``csg2``
     - M1 and M2 elements (list above)
     - each distinct unit of the extracted core at the whole circuit's node
       voltages after the trim search, driven on gate, drain and source in turn,
       3 x 3 admittance at 2.44 GHz, times the number of units
   * - ``gm3_1``, ``gm3_2``
     - cubic terms (A/V³)
     - a ±60 mV DC sweep of one unit's gate, fitted with a fifth-order
       polynomial, times the number of units
   * - ``gsr``, ``csr``
     - M1r seen from S1
     - the source entry of M1r's unit admittance, times ten
   * - ``rb1``, ``rb2``
     - gate bias resistors
     - the kit's ``rhigh`` at its bias, 10 mV across it
   * - ``sid2``
     - M2's drain current noise (A²/Hz)
     - ``sid`` of M2's units at the operating point
   * - ``rn``, ``gu``, ``gcor``, ``bcor``
     - first stage noise pair, referred to 290 K
     - noisy ``.sp`` of the first stage alone (M1 and M1r units, RB1, Ls and
       the wiring between G1, S1 and D1) with ports at G1 and D1, NFmin, Rn
       and Sopt corrected from the circuit temperature to 290 K
   * - ``lbond``, ``rbond``
     - VDDRF bond wire
     - the ``sp`` bench's supply

No parameter is taken from the amplifier's own S21, which is the figure that
the model is compared on.

Using the model
---------------

Compile it and load the OSDI file in ngspice (``pre_osdi`` in the deck's
control section, or an ``osdi`` line in ``.spiceinit``):

.. code-block:: text

   openvaf model/lorikeet_rx.va -o build/lorikeet_rx.osdi

.. code-block:: text

   .include model_params.spice
   nlna rfin rfout 0 lna

``model_params.spice`` is a ``.model lna lorikeet_rx`` card. The ``model``
bench writes one for its corner in its run folder, and prints every parameter
in its log. The model has no DC operating point of its own, so every analysis
is about the calibrated bias (AC, ``.sp``, ``.noise`` and small-signal
transient).

The ``model`` bench
-------------------

``python3 model/bench.py`` is a command bench on ``lna_core``, ``bias_dac``
and ``sa_comparator``. At each corner it compiles the model, runs
``benches/sp.sp`` and ``benches/noise.sp`` on the whole circuit through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` (reading the node voltages after
the trim search), runs the block decks above, writes ``model_params.spice``,
and runs the model's ``.sp`` (0.1 to 10 GHz) and ``.noise``. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``s21_error_db``
     - model S21 minus transistor S21 at 2.44 GHz
     - ``model_s21``, ±0.5 dB
   * - ``model_s21_db``
     - model S21 at 2.44 GHz
     - ``model_gain``, at least the specification's 11 dB
   * - ``s21_db``, ``nf_db``, ``s11_max_db``
     - the transistors' figures
     - none
   * - ``model_nf_db``, ``model_s11_max_db``
     - the model's NF at 2.44 GHz and worst S11 from 2.40 to 2.4835 GHz
     - none

``s21_curves.csv`` in the run folder holds both S21 curves over the sweep for a
datasheet plot. Any failed simulation or unreadable output ends the bench with
an error.

Figures against the transistors
-------------------------------

``signoff sim signoff/lorikeet_rx.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`` on the extracted core:

.. list-table:: Model against transistors, extracted core
   :header-rows: 1

   * - Corner
     - S21 error (dB)
     - Model S21 (dB)
     - S21 (dB)
     - Model NF (dB)
     - NF (dB)
     - Model S11 (dB)
     - S11 (dB)
     - CPU (s)
   * - tt
     - -0.013
     - 16.898
     - 16.911
     - 2.590
     - 2.526
     - -15.84
     - -16.25
     - 47
   * - ss_cold
     - -0.045
     - 17.522
     - 17.567
     - 2.165
     - 2.102
     - -14.46
     - -14.89
     - 67
   * - ss_hot
     - -0.016
     - 15.541
     - 15.556
     - 3.125
     - 3.063
     - -19.80
     - -19.39
     - 69
   * - ff_cold
     - -0.009
     - 17.740
     - 17.748
     - 2.195
     - 2.133
     - -13.25
     - -13.44
     - 46
   * - ff_hot
     - +0.015
     - 15.255
     - 15.240
     - 3.176
     - 3.116
     - -14.25
     - -13.74
     - 44

The CPU time is the bench's own and its ngspice runs', at one core each. The
model's NF reads 0.06 dB high at every corner, a cause that has not been
isolated.

Planted fault
-------------

``tests/cases/fault_l1_unit.patch`` types L1 as 7.1 pH instead of 7.1 nH in
``spice/inductors.spice``. The model reads the coil from that file, so its S21
collapses with the transistors' and ``model_gain`` fails at every corner
(-35.4 to -32.2 dB in the patched copy). Without the patch the row holds at
every corner (15.26 dB at ff_hot, the least).

The whole run ``signoff run signoff/lorikeet_rx.toml`` (``make signoff``, on
8 cores) catches it with the other two faults of the configuration in 136 s.
Run alone with ``--only faults``, the check first remakes its clean run of the
whole specification on one core, and passed its 60-minute time-out, so use the
whole run.

Two-tone intercept (``make model-iip3``)
----------------------------------------

The target runs the ``model`` bench at tt for its parameters, then two tones
of equal available power at 2.440 and 2.441 GHz from 50 ohm into the model
with a 50 ohm load, in transient (10 ps steps, 100 ns to settle, then a 1 us
window that holds whole cycles of every tone). Each tone's amplitude is read
by a DFT at its own frequency, and the IM3 figure is the larger of the two
products at 2.439 and 2.442 GHz. Lines of slope 1 and 3 are fitted to the
three lowest powers. The record from ``make model-iip3``:

.. code-block:: text

    Pin dBm  Pout dBm   IM3 dBm
      -40.0    -23.10    -88.41
      -35.0    -18.07    -74.07
      -30.0    -12.98    -59.20
      -25.0     -7.72    -44.42
      -20.0     -2.00    -30.07
      -15.0      4.63    -16.95
      -10.0     12.07     -6.38
   fitted on the three lowest powers: fundamental slope 1.011, IM3 slope 2.921
   model_gain_db = 16.95
   model_im3_slope = 2.921
   model_iip3_dbm = -7.08
   model_oip3_dbm = 9.87

IIP3 is -7.1 dBm per tone on the model at tt, 7 dB above the -14.2 dBm that
``make iip3`` measures on the extracted core (``doc/iip3.rst``). The model
holds no second-order terms, and the transistors' intercept rises by 3.4 dB
when the tones are 40 MHz apart in place of 1 MHz, so products that mix
through the difference frequency are the likely cause. That has not been
isolated, so take linearity from the transistors. M1 and M2 sit near weak
inversion, where gm3 is positive, so the model's gain expands above -30 dBm
instead of compressing. A first sweep of ``model/two_tone.py`` on the same
parameters started at -45 dBm, put its lowest
IM3 point (-98.9 dBm) on the transient's numerical floor and fitted a slope of
2.49, so the sweep now starts at -40 dBm.

Calibrated current (``make model-calibration``)
-----------------------------------------------

The target runs the ``model`` bench at tt for its header and netlist, then
``model/calibration.py``:

- The whole circuit at tt: the trim search, then the codes either side of its
  result. REP meets REF at a code found by interpolation, which holds Rrep's
  rounding, and the step between codes gives the LSB.
- Mismatch op points at 40 seeds (the kit's ``mos_tt_mismatch`` and
  ``res_typ_mismatch``): M1's 100 units against M1r's 10 at the calibrated
  voltages, Rrep against Rref with equal voltage across each, and MNa
  against MN0 with 150 uA in.
- The comparator's offset at 8 seeds, from one transient each with the input
  difference stepped from -4 to +4 mV in 0.25 mV steps, one firing a step.
- 10,000 draws (seed 2440) of the crossing code moved by the four terms, the
  search keeping the code below the crossing, and the core current at that
  code.

The record from ``make model-calibration MODEL_JOBS=2`` (two comparator runs at
a time):

.. code-block:: text

   whole circuit at tt: the search and the codes beside its result
   code 35, core 1.5059 mA (+0.39%), REP meets REF at code 35.07, LSB 0.660% of the core current, REF 407.2 mV below VDD
   mismatch op points, seeds 1 to 40
   replica: mean +0.056%, sigma 2.530% over 40 seeds
   resistors: mean +0.139%, sigma 0.735% over 40 seeds
   mirror: mean +0.123%, sigma 0.305% over 40 seeds
   comparator offset, staircase of 0.25 mV steps, seeds 1 to 8
     seed 1: offset -0.375 mV
     seed 2: offset +0.375 mV
     seed 3: offset -0.875 mV
     seed 4: offset +0.625 mV
     seed 5: offset -0.125 mV
     seed 6: offset -0.125 mV
     seed 7: offset -0.125 mV
     seed 8: offset +0.375 mV
   comparator: rms offset 0.451 mV, 0.111% of the 407 mV across Rref
   10000 draws, seed 2440
   calibrated_mean_pct = 0.098
   calibrated_sigma_pct = 2.688
   calibrated_low_pct = -11.541
   calibrated_high_pct = 9.670
   codes_low = 17
   codes_high = 49
   outside_8pct = 30
   outside_8pct_share = 0.00300

The calibrated core current has a sigma of 2.69% at tt and a worst draw of
-11.5%, and 30 draws in 10,000 (0.30%) fall outside ±8%. The replica's term
(2.53% over 40 seeds) is above the 2.4% budget of ``doc/m1_sizing.rst``,
which estimates 2.13% for it, and the sense resistors' term (0.74%) is above
the 0.3% that the current's error budget holds for it. The
``bias_error_mismatch`` row draws 10 samples, so it can pass while this spread
holds. The four terms are drawn as independent normal terms about the nominal
crossing, and the systematic error is the nominal run's alone.

What the model leaves out
-------------------------

- Large signals. The cubic terms are the only nonlinearity, so the model
  neither compresses nor moves its bias, and its figures above about -25 dBm
  of input are not the amplifier's.
- The second-order terms (gm2) of M1 and M2, and their products with the
  networks, in the intercept.
- The frequency dependence of the transistors' elements, which are taken at
  2.44 GHz. S21 away from the band, and K from 0.1 to 10 GHz, are not held to
  the transistors.
- M2's induced gate noise, the noise of M2r and of the bias network, and the
  frequency dependence of the noise pair's correlation.
- The coupling through the replica's drain (25.6 fF from D1), VB1 and VB2,
  which are taken as RF ground.
