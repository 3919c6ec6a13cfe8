Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand
calculation against the kit's model files. No simulation was run for it. The
table keeps each fault that was shown, the fix that is now built, and the test
or run that covers it. A second reading of the plan added the cases R9 and R10.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - DAC units set by (VDD - VSG)/R on rhigh. At ss_cold the unit falls to
       0.5 to 0.6 of typical and code 63 leaves the core current 15 to 30%
       low. At ff the current is 30 to 50% high with the code at 0.
     - high
     - The DAC's base and binary units are PMOS copies of IREF (through MNb),
       so the untrimmed error is the mirror chain's ratio error only.
     - ``startup`` at every corner prints ``code``. A final code of 0 or 63 is
       a failure, recorded in ``doc/failures.rst``. The schematic run gave 37
       (tt), 53 (ss_cold), 39 (ss_hot) and 32 (ff_cold). Rows ``bias_error``
       and ``bias_error_precal``. ``dac_ramp`` prints the span at each corner
       (-19.4% to +18.2% of the core current at tt).
   * - R2
     - A plain SAR truncates, so the error lies between -1 LSB and 0. At
       ff_cold with the code near 5 that alone took 2% of the 8% budget.
     - medium
     - Rrep is half an LSB smaller than Rref, so the search rounds.
     - ``sar_tb`` sweeps the target across one LSB from both sides and fails
       on an error beyond 0.5 LSB (row ``logic_bench``). Rows ``bias_error``
       and ``bias_error_mismatch`` cover the circuit.
   * - R3
     - M1 sized for noise alone (L = 0.13 um) gives sigma of M1r against M1
       of 4.6 to 6.1%, plus 1.5% from the per-instance length draw. The worst
       of 10 samples is then 10 to 14% against 8%.
     - high
     - M1 (100), M1r (10) and MB (5) are separate instances of one unit,
       w = 2 um, l = 0.3 um. The table in ``doc/m1_sizing.rst`` shows that
       the 2 um unit meets 2.4% sigma only from 0.3 um on (2.13%).
     - ``tools/gmid.py`` writes the table. Row ``bias_error_mismatch``
       (``startup``, 10 fixed-seed samples at tt) gave -1.1% to +4.8%. The
       ss_cold mismatch run (``make mismatch-ss-cold``, outside CI) gave
       -0.4% to +6.1%, with final codes from 44 to 59.
   * - R4
     - A short Ls with a small M1 raises the input Q to 8.7, and Lg's loss
       alone adds 0.87 to F. RB1 of 20 kohm against a 1.9 kohm gate node adds
       0.1 more, and NF passes 4.5 dB at ss_hot.
     - high
     - M1's gate capacitance is at least 0.45 pF, so the input Q stays low.
       C1 and C2 trim the match, and RB1 is at least 20 times the gate node's
       parallel resistance.
     - ``noise`` prints every contributor, Lg and RB1 apart. At ss_hot Lg
       adds 0.10 and RB1 0.002 to F, and NF is 3.24 dB. Rows ``nf`` and
       ``nf_stretch``.
   * - R5
     - With VB2 a fixed fraction of VDD, V(S2) rises by 0.1 V from -20 to
       85 C, and M2r keeps only 0.09 to 0.13 V at ss_hot. S2r sits 20 to
       40 mV below S2, so the core reads 1.5 to 4% high.
     - medium
     - VB2 is the VGS of a diode at M2's current density plus an IREF copy
       across rppd, so V(S2) holds near 0.35 V. M2 and M2r use a longer
       length than M1.
     - ``startup`` prints ``vs2_minus_vs2r_mv`` and ``m2r_vds_mv`` (node
       voltages, so it reads the extracted core too) at every corner. At
       ss_hot S2r sits 21 mV below S2 and M2r has 281 mV of VDS, the least
       of the five corners; the schematic's operating point gave 64 mV
       above VDSsat there. Row ``bias_error`` at ss_hot (+0.17%).
   * - R6
     - PMOS DAC switches driven through a buffer turn a unit off for code bit
       1, so the search walks to code 63 at the base current (-35%).
     - high
     - Each unit steers its current with two PMOS switches. The one towards
       MB is driven by the inverted bit (sg13g2_inv_2), the dump switch by
       the buffered bit (sg13g2_buf_2).
     - ``dac_ramp`` sweeps the code from 0 to 63 and prints
       ``dac_monotonic`` (project row ``dac_monotonic``). The ``startup``
       rows.
   * - R7
     - A start-up transient whose step is limited only at edges takes about
       20 minutes a run, and the corners and faults pass the 30-minute aim.
     - medium
     - ``startup`` gives ``.tran`` a maximum step near 1 ns and saves only
       the nodes it measures. The planted circuit fault reruns ``sp``, not
       ``startup``.
     - The run time of ``startup`` at tt is in the README (about 2.7
       CPU-minutes), and the CI log shows the whole run time.
   * - R8
     - The noise bench counted the 50 ohm load's own noise, 0.1 to 0.3 dB at
       15 dB of gain.
     - low
     - The load in ``noise`` is noiseless.
     - ``tests/test_rfmeas.py`` runs the noise method on a 3 dB pad.
   * - R9
     - The source resistor of ``.noise`` follows the corner temperature. At
       ss_hot it is at 358 K, F - 1 reads 1.235 times too low, and a true
       5.1 dB passes as 4.5 dB.
     - high
     - The source and load in ``noise`` are noiseless, and the bench adds
       the source's noise at 290 K (4kT0·Rs through the gain) at every
       corner. A ``temp`` of 16.85 C on the resistor does not serve, because
       ngspice 45 adds TNOM to it in ``.noise``.
     - ``tests/test_rfmeas.py`` runs the bench's own noise lines on a 3 dB
       pad at 85 C and expects 3.48 dB.
   * - R10
     - RST_N released before IREF is present. The search then runs with REP
       and REF both at VDD, the comparator's offset decides every bit, and
       the code ends near 0 or 63 with DONE high. When IREF arrives, the core
       current is about 18% off until the next reset.
     - high
     - The port table of the README allows RST_N to rise only after both
       the supply and IREF have settled. The logic cannot
       see IREF, so the condition is the host's.
     - ``make iref-late`` runs ``startup_iref_late`` (IREF arrives after
       DONE) outside CI. At tt the search ended at code 63 and the core
       current at -41.7%, which confirms the case. The ``startup`` bench
       keeps to the condition.

Review of the first circuit
---------------------------

The first whole circuit was read as netlists, decks and waveforms and
measured at the corners, at crossings of the ranges and with a second
mismatch draw, every figure on the schematic. The fifth corner ``ff_hot`` was
added to the corners from it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R11
     - C1 and C2 did nothing: removing them left S21 and S11 as they were
       and lowered NF from 2.64 to 2.51 dB at tt, 0.58 dB above NFmin.
     - high
     - The input network was redesigned and reviewed before it was built
       (R21 to R25). The design note is ``doc/input_network.rst``.
     - ``make input-network`` (recorded in the note). Rows ``nf``, ``s11``
       and ``s21`` on the extracted core.
   * - R12
     - The worst point of the ranges was not a corner: ff, 85 C, 1.08 V gave
       S21 15.03 dB, S11 -10.73 dB and NF 3.28 dB.
     - high
     - Corner ``ff_hot`` in the lock.
     - Every row at ff_hot.
   * - R13
     - Tanks below the band. S21 peaked at 2.29 to 2.39 GHz and S22 in band
       was above -10 dB at half the conditions.
     - medium
     - The output tap (C5 and C6 1.1 pF each, Ld 4.55 nH) is centred. The
       interstage stays below the band, because with no cascode M1's
       gate-drain capacitance carries the interstage into the input match
       (``doc/failures.rst``).
     - ``sp`` prints ``s22_max_db`` at every corner on the extracted core.
   * - R14
     - Calibrated error +0.6 to +2.1% at the corners, from S2r sitting 11 to
       20 mV below S2 and from the replica's source resistor spreading with
       the poly corner while Ls's resistance does not.
     - medium
     - RDR is 20 ohm so M1r's drain meets D1, M1r's sources share S1, the
       reference cascodes are longer, and Rrep's rounding offset takes up
       the 0.2% that remains.
     - Row ``bias_error`` at every corner (-0.19% to +0.17% on the
       extracted core). ``make mismatch-ss-cold`` (-3.29% to +3.31%) and
       ``make mismatch-ff-hot`` (-2.83% to +2.70%), recorded in the README.
   * - R15
     - Trim range off centre: final code 53 at ss_cold and 59 over mismatch.
     - medium
     - MB cascoded to M1's drain voltage (its untrimmed spread fell from
       -9.4..+5.2% to -4.1..+4.1%) and the DAC reference re-scaled.
     - Rows ``final_code`` and ``final_code_mismatch`` (1 to 62), the
       crossings page and the two mismatch runs.
   * - R16
     - ``dac_monotonic`` started from a vector that already held the ramp,
       so a failed sweep printed 1.
     - high
     - The result vectors start flat.
     - ``tests/test_bias_benches.py`` runs a front end whose code reaches
       nothing and one with no operating point, and expects 0.
   * - R17
     - The comparator row fired at +/-5 mV, about 2 LSB, where rounding
       needs correct decisions near +/-1.2 mV.
     - medium
     - Decisions at +/-1 mV in both orders. The input pair grew to 256 um2 a
       side, because 3 of 10 samples failed at 1 mV with 64 um2.
     - Rows ``comparator_errors`` and ``comparator_errors_mismatch`` (10
       samples), and ``dac_monotonic_mismatch``.
   * - R18
     - Tests that could not catch what they guard: the NF case retyped the
       bench's formula, S21 was tested only on symmetric two-ports, and two
       test files skipped when ngspice was missing.
     - medium
     - The NF test runs the bench's own lines, an asymmetric two-port
       checks S21 against S12, and a missing ngspice fails.
     - ``tests/test_rfmeas.py``, ``tests/test_bias_benches.py``,
       ``tests/test_comparator_bench.py``.
   * - R19
     - DEC drove nothing but the bridge, IREF came from an ideal source whose
       pin once rose to 7 V, and VDDRF carried the tank's RF current.
     - medium
     - A kit buffer with its wire load receives DEC. The benches feed IREF
       from a cascoded PMOS mirror on the host's supply
       (``benches/host_iref.spice``). A 40 pF MIM decouples VDDRF on the
       core, and the RF benches feed both supplies through 1 nH and 0.5 ohm.
     - ``startup`` prints ``iref_pin_peak_v`` and ``iref_pin_v``. Rows
       ``s21``, ``s11`` and ``rollett_k`` with the bond wires.
   * - R20
     - The host's IREF error passes one for one to the core current (-8.8%
       and +11.5% at 135 and 165 uA).
     - low
     - A host condition: the datasheet states the IREF accuracy that the 8%
       row needs.
     - ``make iref-accuracy`` (IREF at -3.5%, 0 and +3.5% at tt) and the
       IREF accuracy section of ``doc/datasheet.md``.

Review of the input network
---------------------------

The redesign of the input network was reviewed as a proposal, before it was
built, by a reader with no part in it, with runs of the proposal at every
corner on the schematic and with estimated extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R21
     - The proposal was centred on the schematic and failed S11 after
       extraction: -9.97 dB at ss_cold with the estimate, -9.37 dB at
       ff_cold with 20% more gate capacitance.
     - high
     - C1, C2, Lg and L1 were chosen on the extracted core: C1 40 fF, C2
       75 fF, Lg 4.05 nH, L1 7.1 nH, Ls 3.0 nH. Worst S11 is -13.44 dB
       (ff_cold).
     - Row ``s11`` on the extracted core at every corner; the passive
       crossings in ``doc/crossings.rst``.
   * - R22
     - S21 margin thin after extraction (11.56 dB at ss_hot in the 20%
       estimate).
     - medium
     - L1 moved to 7.1 nH. S21 is at least 15.24 dB (ff_hot).
     - Rows ``s21`` and ``core_s21``.
   * - R23
     - The proposal left out C2, which the specification places at M1's gate.
     - medium
     - C1 and C2 are both drawn, as small trims on either side of Lg.
     - LVS of ``lna_core``.
   * - R24
     - The note's device numbers were wrong (Cgs 0.38 pF, not 0.15 pF;
       gm·Ls/Cgs about 150 ohm, not 370 ohm; fT about 5.6 GHz), and Lg's
       loss was named the main limit where Ls, L1 and M2 weigh as much.
     - low
     - Corrected in ``doc/input_network.rst``.
     - The note.
   * - R25
     - The technique cannot do its job in this stage: a lossless network
       only chooses Zs at G1, and without a cascode the gap between Zopt and
       the power match is set at G1. A shorter Ls raised NF at every S11.
     - high (accepted)
     - Ls stays at 3.0 nH. The built network is within 0.03 dB of the
       conventional one and NF is 0.36 dB above NFmin at tt, against the
       aim of 0.3 dB (``doc/failures.rst``).
     - ``make input-network``, recorded in the note.

Review of the replica change
----------------------------

M1r's sources were moved onto S1 and its source resistor dropped, after the
first calibrated figures showed the resistor's poly spread in the core
current. The change was reviewed once more by a reader with no part in it,
on the extracted core at every corner, on the schematic and with 10 mismatch
samples at tt of a DC trim.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R26
     - M1r on S1 loads S1 and adds its channel noise there. At ss_hot NF
       rose from 3.355 to 3.479 dB and S11 from -14.45 to -13.69 dB; at
       ff_hot NF from 3.382 to 3.497 dB. Every row still holds.
     - low
     - Kept as a trade. The replica's error from the poly corner (about
       +/-0.9% of core current) is gone, for about 0.12 dB of NF.
     - Rows ``nf``, ``s11``, ``rollett_k`` on the extracted core at every
       corner.
   * - R27
     - RF reaching the comparator inputs during calibration: REP carries
       0.28 mV at -40 dBm in band, half an LSB only at about -26 dBm.
     - info
     - None. Calibration runs at power-up and the comparator stops after
       DONE.
     - An AC run at 2.44 GHz outside CI (not kept in the project).
   * - R28
     - MCB is no cascode at tt and the fast corners: at ff_hot its VDS is
       97 mV against 246 mV of VDSsat, and MB's drain sits 50 to 70 mV
       below M1's.
     - low
     - The comment in ``spice/bias_dac.spice`` now says that MCB is a triode
       drop there. The untrimmed spread it leaves (-5.6% to +1.2% over the
       corners) is well inside the DAC's range.
     - Rows ``bias_error_precal`` (printed) and ``final_code``.
   * - R29
     - RDR: the resized resistor (20 ohm) carried a stale comment of
       118 ohm for one revision.
     - low
     - The comment gives 20 ohm and the reason: M1r's drain meets D1 within
       0.8 to 2.9 mV over the corners.
     - Row ``bias_error`` at every corner; ``bias_error_mismatch``.
   * - R30
     - The nominal code at tt is 35, not the plan's 32.
     - low
     - None needed: codes run 30 to 41 over the corners, far from the ends.
     - Rows ``final_code`` and ``final_code_mismatch``.

Review of the signed-off macro
------------------------------

The macro with its first drawn core was measured outside CI with wire
resistance extracted, with the kit's antenna and density decks, with a
package in VSS and against its current limits. The core was then redrawn as
an RF layout (``doc/layout.rst``). Figures after the fix are from
``make rc-check`` on the redrawn core (extracted core, resistance and
capacitance, against capacitance only) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R35
     - With wire resistance the first drawn core gave S21 of 6.0 to 8.9 dB
       and NF of 4.2 to 5.9 dB over the corners. G1 had 11.7 ohm from its
       pin to M1's gates and g2 34 ohm from C4 to M2's gates, on 1 um
       Metal4 tracks and via stacks of 4 to 6 cuts.
     - high
     - The core is redrawn along the signal path with wide top-metal
       routes, distributed via arrays and gate bars fed from both ends. G1
       is 1.08 ohm, g2 1.25 ohm and every other RF path at most 0.74 ohm.
       S21 is 13.48 to 15.86 dB and NF 2.26 to 3.30 dB with resistance, and
       rc lies 0.35 dB below c in S21 and 0.15 to 0.16 dB above it in NF at
       tt and ff_hot.
     - ``make rc-check`` (rows ``core_s21``, ``nf``, ``s11`` and
       ``rollett_k`` of ``signoff/offline/lna_core_rc.toml`` at five
       corners); ``tools/net_resistance.py`` with its tests.
   * - R36
     - Ground shared by the input return and the load: 2 nH and 1 ohm in
       VSS with the load on the board's ground gave K of -0.49 at ff_cold.
     - high
     - Ls returns on its own pin, VSSLS (``doc/ground.rst``), and the
       datasheet limits VSS to 0.3 nH with the load on the board's ground.
     - Rows ``rollett_k_package``, ``s21_package``, ``s11_package`` and the
       two Ls tolerance rows on ``sp_package`` at every corner;
       ``make ground-sweep``.
   * - R37
     - 32 Ant.b markers of the kit's antenna deck on M1r's and M2r's gates,
       which carry CB1's and CB2's plates, at ratios of 257 to 343 against
       200.
     - medium
     - An off NMOS unit on each bias net gives the gates a junction. The
       kit's dantenna diode does the same but stops Magic's rc extraction
       (``doc/failures.rst``). The deck finds no marker on the redrawn core.
     - Bench ``layout_antenna``, row ``layout_antenna`` at 0, with its
       planted-layout tests.
   * - R38
     - Metal5 at 67.6% against its 60% maximum.
     - medium
     - The redrawn core keeps Metal5 under the plates, in the ground sheet
       between them and in short tabs, and carries half of the VDDRF
       decoupling in two thin-oxide NMOS devices under two plates. Metal5 is
       at 59.19%, TopMetal1 at 56.25%.
     - The kit's density deck, recorded in ``doc/layout.rst``.
   * - R39
     - S1's four Via3 cuts carried 0.41 mA each, 103% of the limit at
       105 C.
     - medium
     - Every DC path of the redrawn core carries half of its limit or less.
       The most loaded arrays are the 40 Via2 cuts on D1 and S1 at 38 uA a
       cut against 200 uA.
     - The current-density table of ``doc/layout.rst``, from the GDS.
   * - R40
     - REP's sense path had 3.5 ohm more than REF's, metal covered the
       Rref bodies and one Rrep body unequally, and M2r had no dummies.
     - low
     - REP and REF are sensed at the heads, with 7.007 ohm from each pin to
       its resistor. Only the heads carry metal. M2's row ends in a dummy
       on each side, with M2r beside the last M2 unit. With resistance the
       calibrated core current first read 1.510 to 1.520 mA against 1.497
       to 1.507 mA without (codes 3 to 4 higher). The cause was the sense
       and replica wiring, mended under R44.
     - Rows ``bias_error`` and ``bias_error_mismatch``; ``make rc-check``
       prints the trim code and the core current with both extractions.
   * - R48
     - The calibration held only where it was made. With the code held,
       -20 C and 1.08 V to 85 C and 1.32 V moved the core current by up to
       +6.3%, about 16% per volt through MNB and the PMOS mirrors. The
       ``drift`` bench measured 5.8 to 7.8% jointly, 5.0 to 5.3% for the
       supply and 2.2 to 4.2% for temperature.
     - medium
     - VB2 is fed from its own IREF branch, MNB is cascoded to N0, the PMOS
       mirror is cascoded at a low voltage (VCP one VSG of MPRC and a
       15 kohm drop below VDD), and a 0.2 V level shift lets MCB run
       saturated at M2's density, so MB's drain follows V(S2). Rrep is
       lengthened so the held current centres on 1.5 mA. TRACK lets the
       code follow drift on request (``doc/tracking.rst``).
     - ``drift`` at five corners: joint 1.07 to 1.96%, temperature -0.58 to
       +1.33%, supply +1.07 to +1.33%. Row ``drift_joint`` at 3%, stretch
       rows ``drift_temperature`` and ``drift_supply`` at 2%;
       ``tests/test_drift_bench.py``; ``make tracking`` at tt and ss_cold.
   * - R49
     - A failed search was silent. With RST_N released before IREF the
       search ended at code 63 with DONE high (``startup_iref_late``, tt,
       -30.9%), and nothing told the host.
     - medium
     - CAL_FAIL, a register set with DONE, is high while the trim sits at
       code 0 or 63, after the search or during tracking, and reset clears
       it.
     - Row ``cal_fail_iref_late`` (at least 1, tt), rows
       ``cal_fail_startup`` and ``cal_fail_startup_mismatch`` (at most 0);
       ``sar_tb`` checks the flag at both ends and low elsewhere. The planted
       bug ``sar_bug_no_cal_fail.patch`` is caught by
       ``cal_fail_iref_late`` and by ``sar_tb``.

Review of the package bench
---------------------------

The package bench (1 nH and 0.5 ohm in VDD, VDDRF and VSS, RFOUT's load on
VSS) was reviewed on the extracted core after Ls moved to VSSLS.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R31
     - RFIN has no bond wire in the bench. With 1 nH and 0.5 ohm added and
       Lg's coil at 4.05 nH, S11 was -9.88 dB at ff_cold against -10 dB.
     - medium
     - RFIN's wire is counted in Lg, as VSSLS's is in Ls. ``sp_package``
       draws the wire and passes ``lg_wire`` to the top level, so Lg's coil
       is 3.05 nH there and unchanged in every other bench. S11 is -12.9 to
       -18.5 dB over the corners.
     - Rows ``s21_package`` and ``s11_package`` at every corner;
       ``sp_package`` at five corners.
   * - R32
     - Ls has no tolerance. With the package, K fell below 1 near 2.1 nH of
       Ls (coil and wire) at ff_cold, which the ``sp`` bench cannot see.
     - medium
     - Ls is 3.0 nH with a 1 nH VSSLS wire, and its allowed range is 2.55
       to 3.45 nH (``doc/ground.rst``, datasheet). With the wire and pads in
       the bench, K is at least 1.419 at 2.55 nH and 1.330 at 3.45 nH.
     - Rows ``rollett_k_package_ls_low`` and ``rollett_k_package_ls_high``
       (``ls_scale`` of 0.85 and 1.15) at every corner.
   * - R33
     - The pads of S1 and VSSLS are missing. 150 fF from S1 to VSS took K
       from 1.53 to 1.42 at ff_cold.
     - low
     - ``sp_package`` sets ``pad_c`` to 150 fF (an estimate) at RFIN, S1
       and VSSLS. RFIN's pad on VSS took K to 0.908, so it returns on VSSLS
       (``doc/failures.rst``).
     - ``sp_package`` at five corners, least K 1.373 to 1.733.
   * - R34
     - The advice of several parallel down-bonds falls short of 0.3 nH:
       three 1 nH wires give 0.333 nH uncoupled and 0.53 nH at a coupling of
       0.3. At the limit, in-band S22 was -7.7 dB at ff_hot.
     - low
     - The datasheet gives the coupled formula, asks for a bumped ground or
       three down-bonds of 0.5 nH or less, and gives the S22 at the limit.
       ``make ground-sweep`` runs five corners and records S22 beside K.
     - ``make ground-sweep`` (``doc/ground.rst``).

Review of the RF layout
-----------------------

The redrawn core was tried on a clean clone and measured outside CI: the
resistance extraction at tt and at four crossings, the package with the load
on the board's ground, the antenna and density decks by hand, the start-up
deck's CPU with and without the decoupling's fingers, the calibrated shift
with wire resistance, and six fresh mismatch draws at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R41
     - The sign-off was slower than its own time-outs. On an idle 8-core
       host every ``startup`` run passed its 10-minute time-out with eight
       at once, so CI ended in SIGNOFF FAIL, and the whole run was about
       300 CPU-minutes, beyond two hours on a 2-core host.
     - high
     - The decoupling is drawn as few devices (R42), the start-up transient
       steps at up to 5 ns with a 32 ns tone, ``dac_ramp`` is one DC sweep,
       and every bench's ``minutes`` is at least three times its wall time
       with eight runs at once (at least 20 for a whole-circuit transient).
     - ``.ci/run`` on a clean clone under ``/usr/bin/time``; the README's
       run-time table and its before-and-after table of every row at tt.
   * - R42
     - The VDDRF decoupling was 88 units of five fingers, 440 of the
       extraction's 640 devices, and cost about 40% of every transient.
     - medium
     - Two ``sg13_lv_nmos`` devices of 20 fingers (w = 36 um, l = 1.2 um,
       ``rfmode=1``) with their gates contacted at both ends. The
       extraction has 240 devices. The decoupling gives 42.1 pF at
       0.55 GHz and 0.35 ohm at 2.44 GHz (capacitance-only extraction).
     - ``make decap-ac`` with ``tests/test_decap_ac.py``; rows
       ``rollett_k``, ``rollett_k_package``, ``s21_package``,
       ``s11_package`` and both Ls tolerance rows at every corner.
   * - R43
     - A fresh mismatch draw stopped the start-up: ss_hot, seed 1304,
       "timestep too small" at 7.760 us, during the last firing.
     - medium
     - The cause is a runaway of the NQS states of M1r's model under the
       firing's kickback, with no fast event at its terminals. M1r and M2r
       leave out ``rfmode``, whose DC model is the same
       (``doc/failures.rst``). No tolerance was changed.
     - ``make draw-ss-hot-1304`` (runs through, -1.04%, code 40); more
       draws at ss_hot and ff_cold in the README.
   * - R44
     - Wire resistance moved the calibrated current: the crossing current
       read +0.69% at tt with resistance, from the S2R and S2RD wiring
       (+0.43%) and Rref's Metal2 joint against Rrep's Metal1 joint
       (+0.37%).
     - low
     - Rref and Rrep are joined alike and leave through identical pads
       (36.04 against 36.01 ohm in series), and S2R and S2RD are wide with
       large via arrays (3.0 and 3.1 ohm). The ``sp`` bench prints the
       crossing current, interpolated between the trim code and its
       neighbour.
     - ``make rc-check``: crossing currents of c and rc within 0.02% at
       every corner, held to 0.2% at tt and ff_hot by
       ``tools/rc_compare.py``; ``tests/test_sp_trim.py``.
   * - R45
     - The noise post-processing grew with the square of the number of
       sources, and did not finish on the rc table of 37,526 sources.
     - low
     - Each source's name is looked up by its heads in a dictionary.
     - ``tests/test_noise_scaling.py`` counts calls on generated tables;
       ``make rc-check`` took 56.8 CPU-minutes in all, 1.1 CPU-seconds for
       the rc post.
   * - R46
     - The datasheet's ground figures came from the earlier core (K below 1
       from 0.5 nH of VSS, S22 -7.5 dB at 0.3 nH).
     - low
     - ``make ground-sweep`` rerun on this design: K at least 1.059 up to
       0.5 nH at every corner, 0.3 nH kept as the limit with S22 -11.4 dB.
       The two-tone IIP3 record still comes from the core drawn before the
       RF layout, and is listed in ``signoff/pending``.
     - ``doc/ground.rst``, the datasheet's ground table.
   * - R47
     - The interstage tank sits below the band: S21 peaks near 2.27 GHz,
       1.2 dB above its value at 2.44 GHz.
     - low
     - None yet. A shorter L1 costs K and NF (``doc/failures.rst``), so the
       margin is kept for a study with the gain-step mode.
     - ``sp`` at tt.

Review of the bias and tracking change
--------------------------------------

The cascoded bias chain, the sense supply switch with HOLD, the tracking
logic and CAL_FAIL were reviewed by a reader with no part in them, on the
extracted core with hand decks (HOLD edges, code steps, operating points at
the ends of the code and of IREF), the ``tracking`` and ``drift`` benches,
the logic bench and an 8 MHz start-up at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R50
     - Each edge of HOLD kicks VB2 by 55 to 83 mV and S2 by 41 to 56 mV,
       mostly through the channel charge of MCA when REF falls to ground,
       and the core current settles within 0.1% only after 0.41 to 0.46 us.
       The packet rule of 3 cycles after TRACK fell let a packet start on
       the kick.
     - medium
     - The packet rule is 3 cycles and then 0.6 us after TRACK falls
       (``doc/tracking.rst``, datasheet). The kick itself is not reduced,
       because a smaller MCA or a clamp on REF would cut into the reference
       copy's headroom (R53).
     - Bench ``hold_edge`` at every corner, row ``hold_settling``: the core
       current 0.6 us after HOLD rises within 0.1% of its held value
       (0.014 to 0.067%). It prints the VB2 and S2 kicks (-55 to -65 mV,
       -37 to -49 mV). ``tests/test_hold_edge_bench.py`` runs the deck on a
       stand-in front end with known settling.
   * - R51
     - The tracking benches were neither gated nor recorded, and cover an
       upward supply step at tt and ss_cold only.
     - medium
     - ``make tracking`` is recorded in ``doc/tracking.rst`` and the
       datasheet. A downward step, a temperature ramp and the fast corners
       are not run, and the pages say so.
     - ``make tracking``, outside CI, about 3.5 CPU-minutes a run.
   * - R52
     - ``restore_shift_lsb`` counted the first trial code after the wake as
       a shift, so a healthy wake read 1 like a dropped trim.
     - low
     - The figure now takes the code held longest between the wake and the
       supply step as the trim.
     - ``tests/test_tracking_post.py`` (a trial reads 0, a dropped trim 2);
       ``make tracking`` reads 0 at tt and ss_cold.
   * - R53
     - MCA runs 13 mV below VDSsat at ss, 85 C and 1.08 V (35 mV at
       154.5 uA) and MC0 9 mV below at ff, -20 C and 1.32 V, so the ratio of
       the reference copy moves by 0.37% over the corners.
     - low
     - Recorded in ``doc/drift.rst``. The spread is inside the calibration's
       budget, and MCA keeps its size.
     - Rows ``bias_error`` and ``bias_error_mismatch`` at every corner.
   * - R54
     - With IREF at 154.5 uA the IREF pin reaches 0.684 V at ss_hot, above
       the datasheet's compliance of VDD - 0.4 V, and MPX and MCN sit 3 and
       21 mV below VSDsat.
     - low
     - The datasheet asks for VDD - 0.39 V of compliance, and
       ``doc/drift.rst`` gives the headroom at 154.5 uA.
     - Operating points outside sign-off, recorded in ``doc/drift.rst``.
   * - R55
     - The held current is centred through Ls's modelled DC resistance of
       4.6 ohm. With 0.5 ohm it would sit about 0.8% lower.
     - low
     - Stated in ``doc/drift.rst`` as a condition of the centring.
     - None beyond ``drift`` with the modelled coil.
   * - R56
     - The drift bench is DC only, visits the four ends only, moves VDD and
       VDDRF together, and holds IREF constant.
     - info
     - Stated in ``doc/drift.rst``.
     - ``drift``; ``hold_edge`` for the edges.
   * - R57
     - The 8 MHz record predates the new bias chain, and
       ``bias_error_precal`` depends on the clock.
     - info
     - The datasheet gives the 8 MHz start-up at ss_hot on this design
       (code 33, +0.23%) and the dependence.
     - ``startup`` at ss_hot with ``clock_period=125n``, outside CI.
