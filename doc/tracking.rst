Tracking, hold and the failure flag
===================================

After DONE the calibration logic (``rtl/sar_cal.sv``) can keep the bias on its
target while supply and temperature move. While you hold TRACK high, it
compares the replica with the reference once every 4 CLK cycles and moves the
code by one LSB at a time. While TRACK is low, the code is frozen, EN stays
low and HOLD is high, which turns off the sense supply, so the replica and the
reference copy draw nothing (a saving of about 0.34 mW at tt). You receive
packets with TRACK low and let the bias follow between them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - TRACK
     - input, asynchronous
     - high asks for tracking after DONE. It passes a two-stage synchroniser
       on the falling edge, so you can change it at any time
   * - HOLD
     - output, to the sense supply's header
     - low in reset and during the search. It rises with DONE while TRACK is
       low, falls when tracking starts and rises again when TRACK falls
   * - CAL_FAIL
     - output, to the host
     - high while DONE is high and the trim sits at code 0 or 63, where the
       trim range has run out (as when IREF arrives after RST_N). Reset
       clears it

Sequence
--------

Every register is clocked on the falling edge, and each comparison uses the
search's own sequence: EN rises on a falling edge, the comparator fires on the
next rising edge and DEC is read on the falling edge after that. The cycle
counts at 4 MHz are the following.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Time at 4 MHz
   * - TRACK rises to HOLD falling (third falling edge)
     - 2 to 3
     - 0.5 to 0.75 us
   * - HOLD falling to the first firing, for the replica to come back
     - 7.5
     - 1.875 us
   * - One comparison, and one step at most
     - 4
     - 1 us
   * - Decisions a step
     - 1
     -
   * - A trial of the code above a settled trim
     - every 5 comparisons
     - 5 us
   * - TRACK falls to a frozen code, EN low and HOLD high (third falling edge)
     - 2 to 3
     - 0.5 to 0.75 us

A comparison that is under way when the freeze takes effect is dropped.

Each edge of HOLD kicks VB2 and S2. When the sense supply goes off, REF falls
to ground and the channel charge of MCA, the reference copy's cascode, is
drawn from VB2, which dips by 61 mV at tt and 65 mV at ff_cold, and the core
current takes about 0.45 us to settle within 0.1% (bench ``hold_edge``, CI
run, extracted core). You must therefore leave 3 CLK cycles and then 0.6 us
after TRACK falls before a packet starts. Row ``hold_settling`` holds the
core current 0.6 us after HOLD rises within 0.1% of its held value at every
corner.

The code falls by one LSB at each comparison that finds it high, so a supply
step that raises the current is followed at 1 LSB/us. When the current falls,
the code above is tried within 5 comparisons, and each trial that holds is
followed at once by the next, so the code then rises at 1 LSB/us as well. A
shift of 8 LSB therefore takes at most about 8 us downward and 13 us upward.

Trim and trials
---------------

The comparator's offset is static (sigma 0.34 mV for the input pair against an
LSB of about 2.7 mV at REP at tt), so it moves the threshold by about 0.13 LSB
and a repeated decision gives the same answer. One decision a step is enough,
and a vote would only slow the loop.

A one-LSB bang-bang loop would spend half its time on the code above the
threshold, and a TRACK fall could freeze it there, up to 1.5 LSB above the
target. The logic instead keeps the tracked trim in a register of its own, the
highest code that the comparator keeps, and drives the code from it. The code
is the trim, or the trim plus one during a trial. A trial that is found high
is dropped at the next decision, a trial that holds becomes the trim, and a
settled trim is tried again only after four decisions that keep it. A freeze
always returns the code to the trim, so the frozen code rounds to the nearest
code exactly as the search does, and the code sits on a trial for 1 us in
every 5 us while tracking.

The trim register is also where a later gain-step mode can offset the code or
stop tracking.

CAL_FAIL follows the trim after DONE, so tracking that reaches code 0 or 63
raises it too, and it falls again when tracking brings the trim back inside
the range. It changes only with the trim, so it stays still while TRACK is
low.

Tracking on the transistors
---------------------------

``make tracking`` runs the whole circuit outside CI (extracted core, search
co-simulated): it calibrates at 1.08 V, raises TRACK at 9 us, steps VDD,
VDDRF and the host's supply to 1.32 V in 1 us at 13 us, drops TRACK at 26 us
and reads the held current after that. ``tracking_frozen`` does the same with
TRACK low. The figures are in the datasheet. At tt and ss_cold the held
current ended at +0.29% and +0.25% of 1.5 mA after tracking, against +0.91%
and +0.87% with the code frozen, and the trim did not move when the sense came
back on at 1.08 V (``restore_shift_lsb`` 0). The runs cover an upward supply
step at tt and ss_cold only. A downward step, a temperature ramp and the fast
corners are not run.

Verification
------------

The ``sar_tb`` bench (``tests/sar_tb.sv``, run by ``tests/sar_tb.py``) checks
the logic in Icarus around a model of the replica and the comparator. It
sweeps every target in eighths of an LSB with TRACK low and again with TRACK
high, moves the target while tracking (up and down, across a rounding edge and
to both ends), moves it while TRACK is low, drops TRACK at every quarter cycle
of the first 48 cycles after it rises, and resets the logic while it tracks.
Throughout, it checks the following.

- After DONE the code moves by exactly one LSB at a time and reaches the
  rounded target within 4 cycles for each LSB plus 24 cycles.
- While tracking, the code is the rounded target or a trial one above it, for
  at most a quarter of the time.
- From the third falling edge after TRACK falls, the code and CAL_FAIL hold
  still, EN stays low, HOLD is high and the comparator never fires. The
  frozen code is the rounded target.
- From the third falling edge after TRACK rises, HOLD is low. The comparator
  never fires while HOLD is high, nor within 1 us after it falls.
- Before DONE, HOLD and CAL_FAIL are low, and the search fires the comparator
  exactly six times whatever TRACK does.
- At DONE and whenever the code is frozen, CAL_FAIL is high exactly at codes
  0 and 63.
- No output is unknown after reset, and reset returns code 32 with EN, DONE,
  HOLD and CAL_FAIL low.

``tests/test_sar_tb.py`` runs the bench on the design and on five planted bugs
in ``tests/cases/``, each of which it must catch.

.. list-table::
   :header-rows: 1

   * - Planted bug
     - Slip
   * - ``sar_bug_inverted_dec.patch``
     - the search keeps the inverse of DEC
   * - ``sar_bug_firing_edge.patch``
     - the search reads DEC on the edge that fires the comparator
   * - ``sar_bug_no_cal_fail.patch``
     - CAL_FAIL is tied low
   * - ``sar_bug_frozen_trial.patch``
     - a fall of TRACK keeps a trial code
   * - ``sar_bug_no_wake.patch``
     - tracking fires the comparator 3.5 cycles after HOLD falls

The bench cannot see a missing synchroniser, which only matters for
metastability. The routed logic is recorded in ``doc/sar_flow.rst``.
