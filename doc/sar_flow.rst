Calibration logic through OpenROAD
==================================

The calibration logic (``rtl/sar_cal.sv``, the search and the tracking loop)
is synthesised, placed and routed on sg13g2_stdcell by the kit's stock
OpenROAD-flow-scripts (ORFS, platform ihp-sg13g2). ``flow/run_flow.py`` runs ORFS from synthesis to the final
layout, then times the routed design with each Liberty corner loaded alone and
prints the figures that sign-off judges. You run it with::

    make flow                                   # run folder build/flow
    python3 flow/run_flow.py --out build/other  # or SAR_FLOW_DIR=build/other

The bench ``sar_flow`` in ``signoff/lorikeet_rx.toml`` runs the same script in
its own run folder. The script needs ``make``, ``openroad``, ``yosys`` and ORFS
at ``$FLOW_HOME`` (``/opt/orfs/flow`` when unset), and passes with an empty
``HOME``. It exits non-zero when ORFS fails, when a report is missing, does not
run to its end, contains a warning or an error, or has a line that it cannot
read.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/config.mk``
     - ORFS design configuration
   * - ``flow/sar_cal.sdc``
     - clock, derates, port budgets and loads
   * - ``flow/post_cts.tcl``
     - timing repair after the clock tree, with the SDC read again
   * - ``flow/fill_before_route.tcl``
     - filler placement ahead of detailed routing
   * - ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``
     - routing tracks and global routing adjustment
   * - ``flow/report.tcl``
     - timing, power, cell and antenna reports on the routed design
   * - ``flow/run_flow.py``
     - the script, with the parsing that ``tests/test_sar_flow.py`` tests

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast (1.08 V, 125 C and 1.32 V, -40 C Liberty)
     - the flow repairs setup and hold at both corners, not one
   * - ``HOLD_SLACK_MARGIN``
     - 0.2 ns
     - leaves room for the difference between the flow's two-corner session
       and the single-corner sign-off timing
   * - ``CTS_ARGS``
     - sink clustering of 8, 100 um between buffers, clock net repair,
       ``-dont_use_dummy_load``
     - the Liberty fanout limit of 8 binds the clock tree's leaves and root.
       Dummy loads leave floating nets without parasitics, which every
       report refuses
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - with the tracks above, detailed routing converges faster
   * - ``FILL_CELLS``
     - sg13g2_fill_1 to sg13g2_fill_8, no decap
     - placed before detailed routing (``PRE_DETAIL_ROUTE_TCL``), they route clean
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again once the tree is built, then ``repair_timing``
       and ``detailed_placement`` run. ``SDC_FILE`` is unset by then, so the
       path is passed as ``SAR_FLOW_SDC``
   * - ``DIE_AREA``, ``CORE_AREA``
     - 135 um square, 100 um core
     - the platform's power ring and 75.6 um TopMetal stripes need a core of
       about 100 um, although the cells fill less than half of it
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - reads the SystemVerilog as written

Constraints
-----------

The clock is constrained at 8 MHz (125 ns), the fastest rate of the datasheet,
although the specification clocks the search at 4 MHz. Every register is
clocked on the falling edge, so paths from DEC and to the outputs get half a
period. The SDC sets a 5% derate, early and late, on every cell and net delay,
and a clock uncertainty of 0.5 ns for setup and 50 ps for hold.

.. list-table::
   :header-rows: 1

   * - Port
     - Budget
     - Load or driver
     - Reason
   * - CLK
     - 125 ns period
     - sg13g2_buf_4
     - the host's clock
   * - DEC
     - 25 ns max, 0 min after the rising edge
     - sg13g2_buf_1
     - the comparator is fired on the rising edge at the CLK pin without this
       block's clock tree and decides in under 7 ns in its testbench. The
       receiver beside the logic is an sg13g2_buf_1
   * - RST_N
     - 10 ns to the synchroniser, no hold check
     - sg13g2_buf_4
     - released at any time and synchronised in two stages
   * - TRACK
     - 10 ns to the synchroniser, no hold check
     - sg13g2_buf_4
     - changed by the host at any time and synchronised in two stages. A
       zero input delay only makes the synchroniser's D pin a timed endpoint
   * - CODE[5:0]
     - settled 10 ns before the rising edge
     - 20 fF
     - an sg13g2_buf_2, an sg13g2_inv_2 and the route to the DAC's drivers
   * - EN
     - settled 10 ns before the rising edge, changes after the falling edge
     - 10 fF
     - feeds the comparator's clock gate through an sg13g2_buf_2, so it must
       never change while CLK is high
   * - DONE, CAL_FAIL
     - settled 10 ns before the rising edge
     - 10 fF
     - an sg13g2_buf_2 toward the host
   * - HOLD
     - settled 10 ns before the rising edge
     - 10 fF
     - an sg13g2_buf_2 that drives the sense supply's PMOS header

Reports
-------

After routing, ``flow/report.tcl`` reads ``6_final.odb`` and the flow's
extracted ``6_final.spef`` (OpenRCX with the platform's rules, nominal
extraction) in a fresh openroad session for each report. Each report first
requires every driver to carry parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - ``route_violations``
     - detailed-route violations (last count of the router's log, which must
       agree with ``5_route_drc.rpt``) plus antenna net violations
       (``check_antennas``)
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - least of ``report_worst_slack`` over the slow and the fast Liberty, each
       loaded alone, with ``check_setup`` clean. Recovery and removal of the
       resets count as setup and hold
   * - ``logic_cells``, ``logic_area_um2``
     - every placed instance except fillers
   * - ``logic_power_uw``
     - ``report_power`` at the typical Liberty (1.2 V, 25 C) with the clock at
       4 MHz and an activity of 0.15 toggles per cycle on every net and input

The activity is an upper bound for both calibration and tracking. An Icarus
run of the RTL (a hand run outside sign-off) counted 71 register toggles over
the 24 cycles of a calibration with random decisions on 33 registers, 0.09 per
register and cycle, and 0.08 while tracking a fixed target. With TRACK low
after DONE, only the clock tree and the registers' clock pins switch, so the
power drops toward the clock's part.

Results
-------

The last run was ``signoff sim signoff/lorikeet_rx.toml sar_flow --corner tt
--out build/flow3`` with an empty ``HOME``, on 2 cores, in 2 minutes 11 s of
wall time (145 CPU-seconds). The figures are from the routed layout. The
column for the search alone is the same flow on the RTL before tracking was
added, rerun with the same figures as its earlier record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Search and tracking
     - Search alone
     - Specification's limit
   * - Routing and antenna violations
     - 0
     - 0
     - at most 0
   * - Worst setup slack, slow and fast
     - 9.640 ns (slow, the RST_N bound)
     - 9.634 ns (slow, the RST_N bound)
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.207 ns (fast)
     - 0.193 ns (fast)
     - at least 0
   * - Cells
     - 336
     - 141
     -
   * - Cell area
     - 4518 um2
     - 2235 um2
     -
   * - Block outline
     - 135 um by 135 um
     - 135 um by 135 um
     -
   * - Power at 4 MHz, typical, activity 0.15
     - 13.47 uW
     - 7.62 uW
     -

At the slow corner the setup slack is 9.640 ns and the hold slack 0.572 ns,
at the fast corner 9.854 ns and 0.207 ns. The setup figure is the RST_N bound
of 10 ns, and TRACK's bound has 9.71 ns. The tightest path from DEC has
34.4 ns of setup slack at the slow corner, and the outputs have 51.1 ns. The
hold figure is a path between two bits of the shared counter at the fast
corner. EN changes 0.26 ns after the falling edge at the CLK pin at the fast
corner, which is the margin of the clock gate.

The 336 cells are 33 registers, 33 clock inverters cloned beside them,
9 clock buffers, 52 buffers of timing repair (13 port buffers, 19 hold delays
and 20 buffers placed by the resizer), 14 inverters and 195 other logic cells.
The growth from 141 cells is the tracking loop, the TRACK synchroniser and
the trim register that is kept apart from the code.

Power in the circuit simulations
--------------------------------

In the circuit testbenches the search runs in Icarus through ngspice's
d_cosim, which draws no supply current for the logic. The circuit's power row
(``startup.power_mw``) therefore excludes the logic, and this page's figure
stands for it.
