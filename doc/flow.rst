Sequencer flow
==============

The wake-up sequencer (``slomar_seq``, rtl/slomar_seq.sv) is taken from RTL
to a routed block by the stock OpenROAD-flow-scripts flow on the sky130hd
platform. flow/run.sh empties build/flow, runs the flow's own Makefile there
with flow/config.mk and the constraints in flow/slomar_seq.sdc, and prints the
figures that the sign-off reads, among them the block's supply current in
sleep from OpenSTA. Objects, logs, reports and results stay in build/flow and
are not kept in the repository. ``make flow`` runs the script.

.. figure:: figures/slomar_seq_layout.png
   :width: 60%

   The routed sequencer from build/flow/results/sky130hd/slomar_seq/base/6_final.gds:
   diffusion, poly, local interconnect and metal1 to metal5, with the power
   stripes across the core and the pins on the left and right edges. Drawn by
   ``make flow-figure`` (scripts/plot_layout.py) from the flow run with the slow corner at ss_n40C_1v28.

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
   * - ``CTS_ARGS``
     - ``-no_insertion_delay -clk_nets clock_gate.gated_clk -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1``
     - a clock tree on the gated clock alone
   * - ``OR_SEED``
     - 1
     - repeatable detailed routing
   * - ``NUM_CORES``
     - nproc, at most 4
     - set by flow/run.sh

Without a hold margin the routed hold slack is only 0.03 ns, so the margin is
kept. Synthesis maps to the typical library (tt, 25 C, 1.80 V), which is the
platform's default.

Clock tree
----------

Only wake_meta and the clock pin of the clock gate (``clock_gate.latch_gate``,
sky130_fd_sc_hd__dlclkp_1) are on clk, and they are wired to the clk pin
directly with no buffer. The other eleven flops are on the clock gate's output,
the net ``clock_gate.gated_clk`` after synthesis flattens the design, and
clock-tree synthesis builds a tree on that net alone: one root
sky130_fd_sc_hd__clkbuf_1, two leaf buffers and one dummy load of the same
cell. If synthesis stops producing that net name, clock-tree synthesis stops
with CTS-0056 and the flow fails, so it never falls back to the default tree.

The flow's default tree must not be used. It buffers clk too and delays it
with extra buffers to balance wake_meta and the clock gate against the gated
flops, so seven sky130_fd_sc_hd__clkbuf_8 switch at 32 MHz in sleep and the
block draws more than three times the macro's sleep limit (see Sleep current).
With ``-no_insertion_delay`` the gated flops are clocked up to about 1 ns
after wake_meta (0.88 ns of source latency in the final report at revision
ab6fd36), and the hold
repair covers that skew with delay cells (see Cells).

Corners and derate
------------------

The cells run from vseq, about 1.1 V at ss_cold to 1.4 V at ff, and the kit
has no Liberty in that range within 0 to 70 C. The slow corner is the kit's
lowest supply and the fast corner its highest, which is faster than vseq ever
makes the cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Process, temperature, supply
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v28.lib
     - ss, -40 C, 1.28 V
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - ff, -40 C, 1.95 V

A derate of 5 % is applied to cell and net delays at both corners
(``set_timing_derate``, early 0.95 and late 1.05).

Constraints
-----------

clk is constrained at 31.25 ns (32 MHz). rst_n is launched by a register of
the chip's logic on the same clock, so it is driven by the Q pin of a
sky130_fd_sc_hd__dfrtp_1 and arrives a fifth of the period after the edge at
most. Every output drives the A pin of a sky130_fd_sc_hd__buf_2 enable
buffer, and a fifth of the period is left for that buffer and the wiring
beyond it.

wake is asynchronous, because it must end a burst with clk stopped. It is
driven by the same dfrtp_1 pin but has no input delay. Its path to the D pin
of wake_meta is a false path, since that flop is the first stage of a
synchroniser. Its path through an and2 to the clear pins (RESET_B) of rf_en,
ready and their release chain (rf_arm_meta and rf_armed) is held to 1 ns by
``set_max_delay``, within one carrier period. OpenSTA applies the clear pin's
recovery check and the clock uncertainty to that bound, and it does not time
through the flop's clear arc to the output, so the bound ends at the clear
pins. The release of that clear cannot be timed against clk, because wake has
no clock. Only rf_arm_meta leaves the clear with D high, and it has a whole
cycle to settle before rf_armed takes it (Wake-up sequencer, Design).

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
   * - Input delay (rst_n)
     - 6.25 ns max, 0.5 ns min
   * - wake to the D pin of wake_meta
     - false path
   * - wake to RESET_B of rf_en, ready, rf_arm_meta and rf_armed
     - 1 ns max
   * - Output delay (bias_en, drv_en, rf_en, ready)
     - 6.25 ns max, 0 ns min
   * - Output load
     - 1.8 fF

Because rst_n is timed against clk, its recovery and removal checks on the
synchroniser flops are timed too.

Sleep current
-------------

After the flow, flow/sleep_power.tcl loads the routed block with its
extracted wiring (6_final.odb, 6_final.sdc and 6_final.spef) in OpenROAD with
the kit's sky130_fd_sc_hd__ff_100C_1v95.lib, a kit corner above the sleep
row's fast process, 70 C and 1.89 V of vdig and so above the cells' own
vseq. clk runs at the constraint's
31.25 ns, wake is held low and rst_n high with no activity, and the clock
gate's output (``clock_gate.latch_gate/GCLK``) is set to zero activity. The
output is set explicitly because the activity that OpenSTA propagates through
the enable depends on guessed flop states. ``report_power`` writes
reports/sky130hd/slomar_seq/base/sleep_power.rpt, and flow/figures.py divides
its total by the Liberty's nom_voltage (1.95 V) to give
flow.sleep_current_ua.

The figure covers the sequencer alone and is held to the specification's sleep
limit of 5 uA for the whole macro. Liberty power does not include the charge
of the clk wire itself, which the chip's clock driver supplies. The bench fails
and prints no figure when the report or the Liberty is missing, when the
report has no single Total row in watts, or when the total is not a positive
number.

Results
-------

The figures below are from ``flow/run.sh``, the bench's own script, on the
tree that moved the slow corner to ss_n40C_1v28, the commit after 5ad8b2a. They are timed on the routed block with the wiring that OpenRCX
extracted from it (6_final.spef). The run takes about a minute on 4 cores
(58 s of wall time).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst path
   * - flow.setup_slack_ns
     - 0.895 ns
     - at least 0
     - wake to RESET_B of rf_arm_meta (1 ns bound), fast corner
   * - flow.hold_slack_ns
     - 0.182 ns
     - at least 0
     - rf_armed to the D pin of rf_en, fast corner
   * - flow.violations
     - 0
     - at most 0
     - routing DRC after detailed routing
   * - flow.sleep_current_ua
     - 1.711 uA
     - at most 5
     - 3.34 uW at ff_100C_1v95

The slacks are the worst over both corners, taken from the flow's final
metrics (logs/sky130hd/slomar_seq/base/6_report.json, finish__timing__setup__ws
and finish__timing__hold__ws), and the violation count from the detailed
router's metrics (5_2_route.json, detailedroute__route__drc_errors). The
bench fails and prints no figure when the flow fails, when either file is
missing or unreadable, when a value is missing or not a number, or when a
slack of 1e30 shows that no path was timed. It also fails when 6_final.spef is
missing, because the final report then times estimated wiring. The flow's
final report gives a shortest clock period of 10.02 ns, and the antenna check
after routing finds no violation.

Since the bound on wake was added, the worst setup slack is that of the bound
and no longer a clock path. The clock paths keep more than 21 ns (table
below). OpenSTA does not time through a clear arc by default, so the whole
path from wake to the rf_en pin was timed once on the routed block of revision
ab6fd36 in OpenROAD with ``sta_preset_clear_arcs_enabled`` set, outside the
flow. It is 1.74 ns at the slow corner and 0.57 ns at the fast corner, through
the port buffer, the and2, the clear arc of rf_en's dfrtp_1 (0.50 ns slow) and
the output buffer, and the path to ready is the same within 0.04 ns.

Of the 3.34 uW in sleep, wake_meta takes 1.60 uW and the clock gate 1.03 uW,
nearly all of it internal power of their clock pins, and the leakage of the
block is 0.72 uW. The two flops of the release chain are held in their clear
in sleep and leak 0.07 uW together. The same bench run on the flow's default tree (revision
22e3eb0, the clock tree settings above left out, ``--out
build/flow_bench_stock``) gives the figures below, and the row
flow_sleep_current fails.

.. list-table:: Default tree against the tree on the gated clock alone
   :header-rows: 1

   * - Figure
     - Default tree (22e3eb0)
     - Gated clock alone (521307c)
   * - Clock buffers on clk
     - 7 clkbuf_8
     - none
   * - Clock buffers on the gated clock
     - 3 clkbuf_8
     - 3 clkbuf_1
   * - Sleep power at ff_100C_1v95
     - 32.28 uW
     - 3.19 uW
   * - flow.sleep_current_ua
     - 16.55 uA
     - 1.633 uA
   * - flow.setup_slack_ns
     - 22.33 ns
     - 22.43 ns
   * - flow.hold_slack_ns
     - 0.191 ns
     - 0.180 ns
   * - flow.violations
     - 0
     - 0

``make flow-corners`` (flow/corners.tcl) reads the same routed block and its
SPEF in OpenROAD and gives the worst endpoint of each corner. The table is from
that command after the run above.

.. list-table:: Worst slack of each corner (ns)
   :header-rows: 1

   * - Corner
     - wake bound
     - Setup, clk
     - Recovery, rst_n
     - Hold, clk
     - Removal
   * - slow
     - 1.19
     - 21.23
     - 22.39
     - 0.85
     - 0.97
   * - fast
     - 0.88
     - 23.58
     - 23.89
     - 0.19
     - 0.31

The wake bound is the 1 ns path from wake to the clear pins of rf_en, ready,
rf_arm_meta and rf_armed, which lie within 0.01 ns of each other. The other
setup figures end at the clock gating check of the clock gate's GATE pin,
from rst_n. The hold figures end at the same pin, from wake_meta. The
recovery figure is the check of rst_n at wake_meta. The removal figure is
that of reset_sync_n at the step register. The wake bound and the clock paths
were split with ``report_checks -group_path_count 8`` on the same block.

.. list-table:: Cells
   :header-rows: 1

   * - Stage
     - Cells
     - Area (um2)
   * - After synthesis
     - 24 (12 dfrtp_1, 1 dlclkp_1, 1 and2_1, 1 and2_2, 1 and2_4, 1 and3_1, 2 mux2_2, 1 inv_1, 1 nor3_1, 1 o21ai_0, 1 or2_2, 1 conb_1)
     - 392.9
   * - Routed, without fill
     - 58 (the 24 above, a second conb_1, 16 taps, 4 clock-tree cells, 6 port buffers, 7 hold delay cells)
     - 561.8

The clock-tree cells are the three buffers and the dummy load named under
Clock tree. The routed cells fill 37 % of the 1506 um2 core. The port buffers
were resized to clkdlybuf4s15_1 for hold, and the hold delay cells are
dlygate4sd3_1. Two follow rst_n, two wake_meta, and one each reset_meta,
reset_sync_n and rf_arm_meta. The flow gives each of the two constant D pins
(reset_meta and rf_arm_meta) a tie cell of its own, hence the second conb_1.

Known limits
------------

The flow's ``make lvs`` fails as installed and is not run. Only the flow's
own timing and routing checks judge the block.
