Sequencer flow
==============

The wake-up sequencer (``slomar_seq``, rtl/slomar_seq.sv) is taken from RTL
to a routed block by the stock OpenROAD-flow-scripts flow on the sky130hd
platform. flow/run.sh empties build/flow, runs the flow's own Makefile there
with flow/config.mk and the constraints in flow/slomar_seq.sdc, and prints the
figures that the sign-off reads. Objects, logs, reports and results stay in
build/flow and are not kept in the repository. ``make flow`` runs the script.

.. figure:: figures/slomar_seq_layout.png
   :width: 60%

   The routed sequencer from build/flow/results/sky130hd/slomar_seq/base/6_final.gds:
   diffusion, poly, local interconnect and metal1 to metal5, with the power
   stripes across the core and the pins on the left and right edges. Drawn by
   ``make flow-figure`` (scripts/plot_layout.py) at revision 1b6ec5a.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Variable
     - Value
     - Purpose
   * - ``DIE_AREA``
     - 0 0 60 60
     - 60 x 60 um block
   * - ``CORE_AREA``
     - 10 10 50 50
     - placement rows, snapped to 10.12 10.88 by the floorplan
   * - ``VERILOG_DEFINES``
     - ``-D SYNTHESIS``
     - keeps the kit clock gate sky130_fd_sc_hd__dlclkp_1
   * - ``CORNERS``
     - slow fast
     - timing and repair at both kit corners
   * - ``HOLD_SLACK_MARGIN``
     - 0.15 ns
     - hold repair aims above zero
   * - ``SETUP_SLACK_MARGIN``
     - 0.2 ns
     - setup repair aims above zero
   * - ``OR_SEED``
     - 1
     - repeatable detailed routing
   * - ``NUM_CORES``
     - nproc, at most 4
     - set by flow/run.sh

Without a hold margin the routed hold slack is only 0.03 ns, so the margin is
kept. Synthesis maps to the typical library (tt, 25 C, 1.80 V), which is the
platform's default.

Corners and derate
------------------

The kit has no Liberty inside the range of vdig (1.71 to 1.89 V, 0 to 70 C),
so the nearest corners outside it are timed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Process, temperature, supply
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - ss, 100 C, 1.60 V
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - ff, -40 C, 1.95 V

A derate of 5 % is applied to cell and net delays at both corners
(``set_timing_derate``, early 0.95 and late 1.05).

Constraints
-----------

clk is constrained at 31.25 ns (32 MHz). wake and rst_n are launched by
registers of the chip's logic on the same clock, so they are driven by the Q
pin of a sky130_fd_sc_hd__dfrtp_1 and arrive a fifth of the period after the
edge at most. Every output drives the A pin of a sky130_fd_sc_hd__buf_2 enable
buffer, and a fifth of the period is left for that buffer and the wiring
beyond it.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock period
     - 31.25 ns
   * - Clock uncertainty, setup
     - 0.25 ns
   * - Clock uncertainty, hold
     - 0.10 ns
   * - Clock transition
     - 0.15 ns
   * - Input delay (wake, rst_n)
     - 6.25 ns max, 0.5 ns min
   * - Output delay (bias_en, drv_en, rf_en, ready)
     - 6.25 ns max, 0 ns min
   * - Output load
     - 1.8 fF

Because rst_n is timed against clk, its recovery and removal checks on the
synchroniser flops are timed too.

Results
-------

The figures below are from ``signoff sim signoff/slomar.toml flow --corner tt
--samples 0 --out build/flow_bench`` at revision 1b6ec5a. They are timed on the
routed block with the wiring that OpenRCX extracted from it (6_final.spef).
The bench takes about a minute on 4 cores (59 s of wall time in this run),
nearly all of it in the flow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst path
   * - flow.setup_slack_ns
     - 22.32 ns
     - at least 0
     - rst_n to the recovery check of reset_sync_n, slow corner
   * - flow.hold_slack_ns
     - 0.188 ns
     - at least 0
     - bias_settled to drv_en, fast corner
   * - flow.violations
     - 0
     - at most 0
     - routing DRC after detailed routing

The slacks are the worst over both corners, taken from the flow's final
metrics (logs/sky130hd/slomar_seq/base/6_report.json, finish__timing__setup__ws
and finish__timing__hold__ws), and the violation count from the detailed
router's metrics (5_2_route.json, detailedroute__route__drc_errors). The
bench fails and prints no figure when the flow fails, when either file is
missing or unreadable, when a value is missing or not a number, or when a
slack of 1e30 shows that no path was timed. It also fails when 6_final.spef is
missing, because the final report then times estimated wiring. The flow's
final report gives a shortest clock period of 8.93 ns, and the antenna check
after routing finds no violation.

``make flow-corners`` (flow/corners.tcl) reads the same routed block and its
SPEF in OpenROAD and gives the worst endpoint of each corner. The table is from
that command after the run above.

.. list-table:: Worst slack of each corner (ns)
   :header-rows: 1

   * - Corner
     - Setup, clk
     - Recovery, rst_n
     - Hold, clk
     - Removal
   * - slow
     - 22.34
     - 22.32
     - 0.85
     - 0.99
   * - fast
     - 23.94
     - 23.86
     - 0.19
     - 0.31

The setup figures of the clk group end at the drv_en output, and the hold
figures at drv_en's register. The recovery figure is the check of rst_n at
reset_sync_n, and the removal figure that of reset_sync_n at ready.

.. list-table:: Cells
   :header-rows: 1

   * - Stage
     - Cells
     - Area (um2)
   * - After synthesis
     - 17 (9 dfrtp_1, 1 dlclkp_1, 2 and2_2, 2 mux2_2, 1 or2_1, 1 or4b_1, 1 conb_1)
     - 300.3
   * - Routed, without fill
     - 56 (the 17 above, 16 taps, 10 clock buffers, 6 port buffers, 7 hold delay cells)
     - 588.1

The routed cells fill 39 % of the 1506 um2 core. The port buffers were
resized to clkdlybuf4s15_1 for hold, and the hold delay cells are
dlygate4sd3_1. Three are on rst_n and one on reset_sync_n, for the removal
checks at the fast corner, and the others follow wake, wake_meta and
reset_meta.

Known limits
------------

The flow's ``make lvs`` fails as installed and is not run. Only the flow's
own timing and routing checks judge the block.
