Drift with the code held
========================

The search sets the trim code once, at start-up, with the replica and the
reference copy sensed. When DONE rises with TRACK low, the logic raises HOLD,
the sense supply goes off and the code stays where the search left it. This
is the state in which packets are received. From then on the core current
follows the bias chain from IREF to VB1 alone, so the chain is built to give
the same current for a given code at any supply and temperature. This page
shows how well it does that, and when you should run the search again.

How the bias holds
------------------

Every current in ``bias_dac`` is a copy of IREF taken from the gate of MN0,
and none depends on a node that it drives, so the block has no self-biased
loop and no zero-current state. The base and the steered units feed node X
through the output cascode MPX, and X feeds MB through MCB. The table lists
the branches that set the held current.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Branch
     - Current
     - What keeps it fixed
   * - MNB, MCN
     - IREF/12
     - MCN is one finger of MC0 with its gate on VB2, so MNB's drain sits at
       N0 like MN0's and not at PG, which moves with VDD.
   * - MNV, MPV, XPV
     - IREF/12, 2 x IREF/12
     - VB2's own feed. It takes nothing from the DAC's PMOS diode, because
       VB2 gates the DAC feed's cascode.
   * - MPR, MPRC, MPX
     - 12.5 uA, 62 to 92 uA
     - Low-voltage cascode. MPRC holds MPR's drain and MPX holds the drains
       of the base and the steered units at the same VSD, one drop of RC
       (about 0.19 V) below VDD, at any VDD.
   * - MNP, RC, MPC
     - IREF/12
     - VCP, one VSG of an MPRC and one drop of RC below VDD.
   * - MNS, RLS, CLS
     - about 3 uA
     - X sits about 0.2 V above VB1, so MCB runs saturated.
   * - MB, MCB
     - 60 to 90 uA
     - MCB runs at M2's density with its gate on VB2, so MB's drain follows
       V(S2) like M1's drain does.

The supply drift that remains, about +1% from 1.08 to 1.32 V, comes mostly
from the core: M2's drain rises with VDDRF, its VGS falls by 7 mV, and
V(S2) and M1's VDS rise with it. The bias cannot see VDDRF, so it cannot
follow.

The held state
--------------

With the sense on, the core carries 0.9% less current than held, because
the replica's 150 uA flows in Ls. Rrep has 0.95% more resistance than Rref,
which puts the search's crossing at 1.4921 mA at tt (``sp``), half an LSB
above 1.5 mA in held terms. The search truncates, so it leaves the held
current within half an LSB of 1.5 mA. At tt it ends at code 32, where the
core carries 1.4842 mA with the sense on and 1.4972 mA held.

Drift at every corner
---------------------

The ``drift`` bench searches at each end of temperature and supply with the
sense on, the rule of the calibration logic. It then raises HOLD and runs
each of the four codes at all four ends. Each corner sets the process and
the resistor and capacitor corners, and the bench sets supply and
temperature itself, so ss_cold and ss_hot give the same figures, as do
ff_cold and ff_hot. Errors are against 1.5 mA, so they include the
quantization of the search. The temperature error moves the temperature to
the other end at the same supply, the supply error moves the supply at the
same temperature, and the joint error moves both. Each is the signed value of
largest magnitude over the four codes.

.. list-table:: Drift with the code held (``drift``, extracted core, capacitance only)
   :header-rows: 1

   * - Process
     - Codes (-20 C 1.08 V, -20 C 1.32 V, 85 C 1.08 V, 85 C 1.32 V)
     - Held at its own end
     - Temperature
     - Supply
     - Joint
   * - tt
     - 33, 32, 33, 32
     - +0.44%
     - +0.44%
     - +1.07%
     - +1.07%
   * - ss (ss_cold, ss_hot)
     - 32, 31, 33, 31
     - +0.22%
     - -0.58%
     - +1.22%
     - +1.51%
   * - ff (ff_cold, ff_hot)
     - 34, 33, 33, 32
     - +0.70%
     - +1.33%
     - +1.33%
     - +1.96%

The row ``drift_joint`` holds the joint error within 3% at every corner.
``drift_temperature`` and ``drift_supply`` are the 2% aims and gate nothing.

At tt the held current in mA, with the code found at the end in the first
column and run at the end in the header:

.. list-table:: Held core current at tt (``drift``)
   :header-rows: 1

   * - Code found at
     - -20 C, 1.08 V
     - -20 C, 1.32 V
     - 85 C, 1.08 V
     - 85 C, 1.32 V
   * - -20 C, 1.08 V (code 33)
     - 1.5004
     - 1.5146
     - 1.4992
     - 1.5161
   * - -20 C, 1.32 V (code 32)
     - 1.4909
     - 1.5050
     - 1.4897
     - 1.5065
   * - 85 C, 1.08 V (code 33)
     - 1.5004
     - 1.5146
     - 1.4992
     - 1.5161
   * - 85 C, 1.32 V (code 32)
     - 1.4909
     - 1.5050
     - 1.4897
     - 1.5065

When to recalibrate
-------------------

The held current rises by about 0.5% for every 0.12 V of supply at every
corner, and moves by less than 0.8% over the whole temperature range: up
with temperature at ff, down at ss, and by 0.1% at tt. At the five corners a
code found anywhere in the range stays within 2% of 1.5 mA everywhere else
in it, so a host that can accept that never has to recalibrate.

To keep the current within 1% of the value that the search found, run the
search again whenever the supply has moved by more than 0.1 V or the
temperature by more than 50 C since the last calibration. To recalibrate,
take RST_N low for at least one clock period and release it. The code
returns to 32 at once, which moves the current by up to 2% at the corners
(``bias_error_precal``), and DONE rises again about 24 clock cycles later.
Receive nothing in that time.

If TRACK is high when DONE rises, HOLD stays low and the sense stays on. The
current then sits about 0.9% below the held value, because the replica's
150 uA still flows in Ls.

What the bench does not cover
-----------------------------

The bench is DC only, so it sees no edge of HOLD (``hold_edge`` does). It
visits the four ends of the range and no point between them, moves VDD and
VDDRF together, draws no mismatch sample and decides REP against REF
ideally. IREF is held at 150 uA at every temperature, and any drift of the
host's reference passes one for one to the held current.

The centring of the held current relies on the DC resistance of Ls, 4.6 ohm
in the coil's model, because the 0.9% step when HOLD rises is the replica's
150 uA leaving Ls. With a coil of 0.5 ohm the step would be about 0.1%, and
the held current would sit about 0.8% below the figures above.

Running the bench
-----------------

Run one corner with::

    signoff sim signoff/lorikeet_rx.toml drift --corner tt --samples 0 --out build/drift

The bench sweeps temperature and supply together in one DC analysis for each
search step and each held code, ten analyses in all, each point starting
from the last one's solution. ``option temp`` before an ``op`` and a DC sweep
of ``temp`` both reach the kit's OSDI models in ngspice 45 and give the same
operating point as a deck whose ``.temp`` line names that temperature, to
eight digits. The bench prints ``thermometer_cold_mv`` and
``thermometer_hot_mv``, the VGS of a weak-inversion NMOS at 1 uA, and stops
unless it falls by at least 50 mV from -20 to 85 C (by 89 mV at every
corner). A point that fails to solve stops the bench with an error, never
with an earlier point's values, because the transient fallback of the
operating point is off and every analysis starts from an empty plot.

A run takes 31 CPU-seconds at tt, 32 at ff and 76 at ss on one thread.

Headroom at 1.08 V
------------------

VDD - VB2 and VDD - VB1 are smallest at ss and 1.08 V. The table gives each
mirror output's VSD and PSP's VSDsat in mV at code 32, the search's result,
and at code 63, from operating points at ss, 1.08 V (a run outside sign-off,
schematic DAC, extracted core).

.. list-table:: VSD against VSDsat at ss and 1.08 V, in mV
   :header-rows: 1

   * - Device
     - -20 C, code 32
     - -20 C, code 63
     - 85 C, code 32
     - 85 C, code 63
   * - XU5, the largest unit, steered
     - 192 / 124
     - 185 / 124
     - 199 / 162
     - 191 / 162
   * - XPB, a base device
     - 196 / 124
     - 189 / 124
     - 203 / 162
     - 195 / 162
   * - MPX, the output cascode
     - 125 / 103
     - 115 / 105
     - 150 / 138
     - 137 / 140
   * - XPV, VB2's feed
     - 149 / 109
     - 149 / 109
     - 161 / 146
     - 161 / 146
   * - MPRC, the diode's cascode
     - 300 / 102
     - 300 / 102
     - 246 / 138
     - 246 / 138
   * - MCB
     - 413 / 164
     - 444 / 173
     - 367 / 212
     - 404 / 223
   * - MCN
     - 167 / 160
     - 167 / 160
     - 203 / 213
     - 203 / 213

The reference copy's cascode MCA, which the table leaves out, runs 13 mV
below VDSsat at ss, 85 C and 1.08 V (35 mV with IREF at 154.5 uA), and MC0
9 mV below it at ff, -20 C and 1.32 V. The ratio of MNa to MN0 then moves by
0.37% over the corners, about 0.6 LSB of the calibration target. With IREF at
its maximum of 154.5 uA at ss, 85 C and 1.08 V, MPX is 3 mV below VSDsat at
code 32 and MCN 21 mV below, which moves their currents by less than 0.1%.
These figures are from operating points outside sign-off.

Every output is saturated at the code the search finds with IREF at
150 uA. At 85 C MPX leaves
saturation by 3 mV at code 63, which the search does not reach at ss, and
MCN, a cascode, runs 10 mV below VSDsat, which moves MNB's drain by a few
millivolts and its current by less than 0.2%.
