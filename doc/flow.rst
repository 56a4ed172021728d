Calibration logic flow
======================

The calibration logic, trim_calibration, is placed and routed on sky130hd by
the stock OpenROAD-flow-scripts from $FLOW_HOME. ``flow/run.sh`` runs the
whole flow from rtl/trim_calibration.sv in a run folder of its own (the
bench's folder under signoff, else build/flow), checks the GDS with the
flow's KLayout DRC deck, then times the routed block in OpenSTA and prints
the three figures of the flow rows::

    violations = 0
    setup_slack_ns = 8.5846
    hold_slack_ns = 0.1229

The script exits non-zero when a step of the flow fails or a figure cannot
be read. ``make flow`` runs it by hand, and signoff runs it as the command
bench ``flow`` at the typical corner only, because the flow carries its own
slow and fast corners. A run takes about 4 minutes on two cores.

The violation count is the sum of the detailed router's DRC count and its
antenna violations (both from 5_2_route.json) and the items in KLayout's DRC
report of the final GDS. The KLayout deck is run from a copy in the run
folder that sets one thread in place of the deck's four.

Constraints
-----------

flow/trim_calibration.sdc is read by every step of the flow and again by
the timing run after it.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - clk
     - 500 ns clock (2 MHz), uncertainty 0.25 ns for setup and 0.1 ns for hold
   * - rst_n
     - input delay of 0 to 100 ns on clk
   * - sq
     - at most 10 ns from the pin to the synchroniser, no hold check
   * - trim[5:0], done, fault
     - output delay of 0 to 100 ns on clk, 20 fF load

Every input is driven by a sky130_fd_sc_hd__buf_2. The carrier's sq has no
phase relation to clk, so a setup or hold check against clk would mean
nothing. The 10 ns bound keeps the wire to the first flop short, so the
synchroniser keeps nearly the whole period to resolve. The reset is treated
as a signal of the clk domain, so its release is checked for recovery and
removal. This means that the system must release rst_n from a register on
clk, because the block has no reset synchroniser of its own.

Corners and derate
------------------

The flow repairs both corners at once (CORNERS = slow fast). The timing run
after it loads one corner at a time, reads the final database and the SPEF
that the flow extracted, sets the clock as propagated and applies a 5%
derate (early 0.95, late 1.05). The SDC sets the same derate, so the flow
repairs against it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Reason
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v40
     - the slower of the two ss views at the 1.4 V supply (at 1.4 V the
       cold view is slower, and allows 32.9 ns of period on this block
       against 22.3 ns for the hot one)
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - the fastest view at the 1.95 V supply, for hold

Synthesis uses the platform's typical view. The SPEF comes from OpenRCX with
the platform's single set of rules, so both corners see the same wires,
where signoff would take maximum RC at the slow corner and minimum RC at the
fast one.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - SYNTH_HDL_FRONTEND
     - slang
   * - CORE_UTILIZATION
     - 35%
   * - PLACE_DENSITY
     - 0.55
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns
   * - OR_SEED
     - 42
   * - NUM_CORES
     - 2

The script sets TMPDIR to /tmp, because Yosys's abc hangs with a long
TMPDIR on a dumb terminal.

Results
-------

The figures below are from ``signoff sim signoff/luntri.toml flow --corner
typical`` on the logic of commit a849420, which took 3.6 minutes. The
range check of the logic changed after that in two constants, and the flow
bench of ``signoff run signoff/luntri.toml`` at commit d157e47 gives 0
violations, 8.588 ns of setup slack (slow) and 0.114 ns of hold slack
(fast).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst path
   * - Setup slack
     - 8.585 ns
     - 9.796 ns
     - sq to sq_sync[0], against its 10 ns bound
   * - Setup slack, clk paths
     - 392.7 ns
     - 398.6 ns
     - trim[5] to its output
   * - Hold slack
     - 1.179 ns
     - 0.123 ns
     - sq_sync[0] to sq_sync[1]
   * - Removal slack
     - 1.735 ns
     - 0.321 ns
     - rst_n to the flops' reset pins
   * - Detailed route DRC
     - 0
     -
     -
   * - Antenna violations
     - 0
     -
     -
   * - KLayout DRC
     - 0
     -
     -

The clock tree has a latency of 1.4 to 1.6 ns at slow and about 0.3 ns at
fast, and the shortest period that the slow corner would allow is 32.9 ns,
so setup is far from binding. Hold and removal are the checks that bind.
The flow repaired removal at fast with two delay cells on rst_n (hold15 and
hold17).

Layout
------

The die is 131.3 by 131.3 um (17,237 um2) with a core of 16,115 um2 at 40%
utilisation. Synthesis gives 680 cells (5,851 um2), with 74 flip-flops, and
the routed block has 905 instances without fill, of which 216 are tap cells
and 9 clock buffers.

.. image:: trim_calibration.png

The picture is the flow's own routing view (final_routing.webp.png),
shrunk by ``make flow-plot``.
