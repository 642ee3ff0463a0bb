Wake-up sequencer
=================

Design
------

The sequencer (``slomar_seq``, rtl/slomar_seq.sv) runs from the 32 MHz
bench clock (31.25 ns a cycle). wake passes two synchroniser flops, and a
one-hot step register then shifts a one up the chain bias_en, bias_settled,
drv_en, rf_step while the synchronised wake is high and back down while it is
low. A wake that changes in mid-sequence therefore turns around at the step
reached.

rf_en and ready are flops of their own, cleared by wake itself (ANDed with
the reset synchroniser), so they fall as soon as wake falls, with or without
a clock. The same clear holds a two-flop release chain (rf_arm_meta and
rf_armed), which shifts in a one on the gated clock once wake is high again,
as a reset synchroniser does. rf_en is set on the clock edge that sets
rf_step, provided that rf_armed is high and wake is high in both synchroniser
flops. ready follows rf_en by one cycle while wake is high, because the load
needs about 15 ns to ring up. Both are flop outputs, so the kit buffers
behind them see one clean edge.

rf_armed is low whenever the clear is released, so rf_en and ready always
leave their clear with D low. Only rf_arm_meta, whose D is tied high, can be
left metastable by wake rising near a clock edge, and it has a whole cycle to
settle before rf_armed takes it. rf_en therefore rises no earlier than the
third clock edge after wake rises, whether or not the synchroniser saw wake
fall. The synchroniser terms stay in rf_en's set condition because the two
chains can resolve the same change of wake on different edges, and rf_en
must not be set while a low of wake is still on its way to the step
register.

The synthesised cells run from vseq (slomar_seq_supply, about 1.1 to 1.4 V),
not from vdig, because a kick on the inner node of a cell's pfet stack puts
the supply and about 0.5 V across the off device below it (Datasheet,
Device-voltage margins). clk, rst_n and wake arrive at vdig's levels, and
every output drives a kit buffer on vdig through about 20 kohm.

==========  =========  ==============================================
Port        Direction  Function
==========  =========  ==============================================
clk         input      32 MHz clock
rst_n       input      asynchronous reset, active low
wake        input      transmit request, level
bias_en     output     enables the bias
drv_en      output     powers the driver
rf_en       output     lets the carrier through the driver
ready       output     high from one cycle after rf_en until rf_en falls
==========  =========  ==============================================

=================  =============  ==========================================
Register           Clock          Cleared by
=================  =============  ==========================================
wake_meta          clk            rst_n
reset_meta         gated clock    rst_n
reset_sync_n       gated clock    rst_n
wake_sync          gated clock    reset_sync_n
bias_en            gated clock    reset_sync_n
bias_settled       gated clock    reset_sync_n
drv_en             gated clock    reset_sync_n
rf_step            gated clock    reset_sync_n
rf_arm_meta        gated clock    reset_sync_n or wake low
rf_armed           gated clock    reset_sync_n or wake low
rf_en              gated clock    reset_sync_n or wake low
ready              gated clock    reset_sync_n or wake low
=================  =============  ==========================================

When wake rises, the steps follow on rising clock edges.

=====================  ====================  =========================
Step                   Clock edges           Time after bias_en (ns)
=====================  ====================  =========================
bias_en rises          3 after wake          0
drv_en rises           2 after bias_en       62.5
rf_en rises            1 after drv_en        93.75
ready rises            1 after rf_en         125
=====================  ====================  =========================

When wake falls, rf_en and ready fall at once and the other steps are undone
in reverse order on rising clock edges. The step register turns on the third
edge after wake falls, when rf_step falls, so drv_en is switched off three to
four cycles after rf_en. That leaves the driver several carrier periods to end
the burst on a whole pulse before its supply goes.

=====================  ====================  ==========================
Step                   Clock edges           Time after wake (ns)
=====================  ====================  ==========================
rf_en and ready fall   none                  0 (gate delays)
rf_step falls          3 after wake          62.5 to 93.75
drv_en falls           1 after rf_step       93.75 to 125
bias_en falls          1 after drv_en        125 to 156.25
=====================  ====================  ==========================

The step register sees wake two edges late, so a step that was due on one of
those edges still rises. rf_step can therefore rise after wake has fallen, and
drv_en then falls one edge after the turn, while rf_en stays low throughout.

rst_n clears the first synchroniser flop and the reset synchroniser at once,
and the reset synchroniser clears the step register, the second flop, the
release chain, rf_en and ready. Every enable and ready therefore fall together
when rst_n is asserted.
After release, the reset synchroniser takes two clock edges, so with wake
high bias_en rises 3 to 4 cycles after rst_n is released.

In sleep the clock is gated, so only the first synchroniser flop and the
clock gate see clk. The gate is kept open while wake is high in either flop,
while bias_en is high, and while the reset synchroniser is clear once rst_n
has been released. While rst_n is held low the gate is shut, so a chip that
keeps the amplifier in reset draws no more than in sleep. Synthesis
keeps the kit's sky130_fd_sc_hd__dlclkp_1 (under ``SYNTHESIS``). Simulation
uses a behavioural latch and AND gate.

Short lows of wake
------------------

A low of wake stops the burst at once, however short it is, because it
clears rf_en and ready. rf_en rises again on the third clock edge after wake
returns and ready one edge later, as in a normal wake-up. rf_en is then low
for two to three cycles more than the low itself, and a glitch stops and
restarts the burst exactly once. The driver ends the burst on a whole pulse
and starts the next one on a whole pulse, but each stop and restart adds a
burst edge at the switch.

What the steps do depends on whether a clock edge saw the low.

====================================  ====================================
Low of wake                           Steps
====================================  ====================================
no clock edge while wake is low       bias_en and drv_en stay on, rf_en
                                      rises first
wake_meta takes the low on one edge   rf_step falls and rises again,
                                      drv_en stays on, rf_en rises first
longer lows                           the sleep sequence turns at the step
                                      reached, as in the sleep table
====================================  ====================================

A low shorter than the clear pulse that the kit's flops need (0.37 ns for
sky130_fd_sc_hd__dfrtp_1 at the slow library corner with a sharp edge) can
clear some of the four flops on the wake clear and not others, so rf_en or
ready can then leave its clear with D high. The datasheet therefore asks for
lows of at least 1 ns.

Stopped clock
-------------

clk must run for the wake-up and for the sleep sequence, but not to stop a
burst. If clk stops after wake falls, rf_en and ready are already low and the
driver ends the burst on a whole pulse. The clocked enables stay where they
were until clk runs again.

================================================  =========================
clk stops                                         Left on
================================================  =========================
less than 3 edges after wake falls, after a       bias_en, drv_en
complete wake-up
after drv_en falls and before bias_en falls       bias_en
after bias_en falls                               nothing
================================================  =========================

The current that this leaves is given in the datasheet (Integration). When clk
runs again with wake still low, the sleep sequence carries on from the step
reached. If wake falls and rises again while clk is stopped, rf_en stays low
until clk runs and rises on its third edge, with ready one edge later, as
after any short low of wake.

rst_n clears every enable with clk stopped as well, through the reset
synchroniser's own clear.

Testbench
---------

The cocotb bench (tests/cocotb) runs cocotb 2.1 on Icarus around the
real-number model ``slomar``, which contains the sequencer as its instance
``sequencer``. The model's parameters are those of the typical corner. clk is
driven at 32 MHz and rf_in at 900 MHz (556 ps high, 555 ps low). vdd is 1.0 V
and vdig 1.8 V. wake and rst_n change 5 ns after a rising clock edge, except
for the short lows of wake and the changes near a clock edge below. The bench
records every edge of bias_en, drv_en, rf_en, ready and the gated clock and
every rising edge of clk, and samples the model's bias level vcg and its
output amplitude rf_out every 0.5 ns. Expected times are counted in clk edges, so the checks hold across a
stopped clock.

Every case starts with rst_n held low for three cycles. The checks are then
applied to each wake-up, each sleep and each reset of the case. The final
values of vcg and rf_out are read at the end of a wake-up that has held ready
for at least 300 ns. A wake-up cut short uses those of the last complete
wake-up in the same case.

============  ==============================================================
Event         Checks
============  ==============================================================
wake-up       The first step rises on the third clk edge after wake (the
              fourth after the release of rst_n). If rf_en was high when wake
              fell and no clk edge came while wake was low, that step is
              rf_en. The remaining steps rise once each, in the order
              bias_en, drv_en, rf_en, ready, within 0.5 ns of their edges in
              the wake-up table. A step that is still high when the wake-up
              starts is skipped, and the next one is the first to rise.
              rf_en and ready do not rise once wake has fallen again.
              No step falls while wake is high. rf_out stays below 1 %
              of its final value whenever vcg is more than 1 % from its final
              value, and vcg is within 1 % for as long as rf_en is high.
              rf_out is within 1 dB of its final value for as long as ready is
              high, and it is within 1 dB from at most 200 ns after bias_en.
sleep         rf_en and ready, if high, fall within 0.1 ns of wake and do not
              rise while wake is low, and ready is never high without rf_en.
              Neither bias_en nor drv_en rises after the second clk edge after
              wake. From the highest step reached, bias_en and drv_en fall in
              the order of the sleep table, one edge apart, from the third
              edge after wake, or from the fourth if rf_step was reached
              (rf_en high as wake fell, or drv_en still on after the third
              edge). rf_out is below 1 % of its final value when drv_en
              falls. The gated clock has no edge from half a cycle after
              bias_en falls until wake rises again.
reset         Every output that is high falls within 0.1 ns of rst_n falling.
              Every output is low while rst_n is low, and none rises. The
              gated clock has no edge from one cycle after rst_n falls until
              its release. If wake
              is low at the release, the gated clock has no edge from 2.5
              cycles after the release until wake rises again.
clk stop      When clk stops, each output is at the level that the case
              names, none changes until clk runs again (apart from rf_en and
              ready as wake falls), and the gated clock has no edge.
============  ==============================================================

The cases cover the normal order, a wake that falls at each step of the
wake-up, a wake that rises again at each step of the sleep, rst_n at each
step, a clock that stops during the sleep or the burst, short lows of wake
and wake rising close to a clock edge.

========================  ====================================================
Case                      Stimulus
========================  ====================================================
wake_up_order             wake held high for 600 ns
sleep_order               wake high for 600 ns, then low
turn_after_bias           wake high for 1 cycle, so the sleep starts with
                          bias_en alone, then a full wake-up and sleep
turn_after_driver         wake high for 3 cycles, so the sleep starts from
                          drv_en, then a full wake-up and sleep
turn_after_rf             wake high for 4 cycles, so the sleep starts from
                          rf_step, with rf_en held low because wake has
                          already fallen, then a full wake-up and sleep
resume_at_rf              full wake-up, wake low for 1 cycle, so the wake-up
                          resumes at rf_en with drv_en still on, then sleep
resume_at_driver          full wake-up, wake low for 2 cycles, so it resumes
                          at drv_en with bias_en still on, then sleep
resume_at_bias            full wake-up, wake low for 3 cycles, so it resumes
                          from sleep at bias_en, then sleep
reset_after_bias          rst_n low for 3 cycles just after bias_en rises,
                          with wake high, then wake-up after release and sleep
reset_after_driver        the same, just after drv_en rises
reset_after_rf            the same, just after rf_en rises
reset_after_ready         the same, just after ready rises
clock_stop_after_sleep    full wake-up, clk stopped high 1 ns after wake falls
                          and held for 400 ns, so bias_en and drv_en are left
                          on, then clk runs again and the sleep finishes
clock_stop_mid_sleep      full wake-up, clk stopped low after drv_en has
                          fallen and held for 400 ns, so bias_en is left on,
                          then the sleep finishes
wake_during_clock_stop    as clock_stop_after_sleep, with wake high again
                          halfway through the stop, so rf_en returns on the
                          third edge once clk runs, then sleep
wake_glitch               full wake-up, wake low for 2 ns between clk edges,
                          so the steps stay on and rf_en returns on the third
                          edge after wake, then sleep
wake_glitch_at_edge       full wake-up, wake low for 2 ns across a clk edge,
                          so wake_meta takes the low and the wake-up resumes
                          at rf_en, then sleep
wake_glitch_long          as wake_glitch with a 25 ns low from 1 ns after a
                          clk edge
wake_rise_before_edge     full wake-up, wake low from 5 ns after a clk edge
                          to 0.1 ns before the next, which the synchroniser
                          takes as high, then sleep
wake_rise_after_edge      the same low ending 0.1 ns after the next edge,
                          which wake_meta takes, so the steps turn and resume
                          at rf_en, then sleep
wake_glitch_after_rf      wake low for 2 ns from 1 ns after the edge that sets
                          rf_en in a wake-up, before ready has risen, then
                          sleep
clock_stop_before_sleep   full wake-up, clk stopped low while transmitting,
                          wake low for 100 ns and high again within the
                          400 ns stop, so rf_en and ready fall with wake and
                          rf_en returns on the third edge once clk runs, then
                          sleep
========================  ====================================================

Each failed check is counted. ``make sequencer-bench`` prints the failed
checks, a few measured values of each wake-up and sleep, and the figure
``failures`` of the bench ``sequencer`` (row sequencer_bench). The command
exits non-zero and prints no figure when the bench cannot run: Icarus or
cocotb missing, a source that does not compile, or a case that ends before
its checks. tests/test_sequencer_benches.py holds these cases.

Reset test
----------

The reset test (tests/reset/tb_reset.sv) holds rst_n low with clk and wake
unknown for four cycles, then starts clk with wake low and holds rst_n for
four more cycles, releases it between two clock edges and runs twelve more
cycles. It checks all four outputs every half cycle, a quarter cycle from the
clock edges once clk runs, and counts those that are unknown or floating. It runs on the RTL as simulated,
with the behavioural clock gate, and on the synthesised netlist
(build/seq/slomar_seq_netlist.v) with the kit's functional cell models and
unit delays (``-DFUNCTIONAL -DUNIT_DELAY=#1``). ``make sequencer-reset``
prints the sum of both as ``unknown_outputs`` (row sequencer_reset).

Results
-------

``make sequencer`` at revision ab6fd36 gives the figures below. The
sequencer is the RTL and the envelope comes from the model with its
parameters at tt. No whole sign-off run has been made on this revision.

=================================  =========================================
Figure                             Value
=================================  =========================================
failures                           0 of 1105 checks in 22 cases
unknown_outputs                    0 of 164 checks on the RTL, 0 of 164 on
                                   the netlist
vcg at the rise of rf_en           within 0.001 % of its final 1.398 V
output when ready rises            within 0.001 dB of its final 1.045 V
output within 1 dB after bias_en   98.50 to 99.75 ns
output when drv_en falls           below 0.001 % of its final value
=================================  =========================================

The cocotb bench was also run once on the synthesised netlist of the same
revision, with the kit's functional cell models and 10 ps unit delays, and
gave 0 failed of 1105 checks. That run is not part of ``make sequencer``. It
used ``make -C tests/cocotb`` with VERILOG_SOURCES and COMPILE_ARGS given on
the command line, on a copy of the netlist under build/ in which the gated
clock's net is renamed gated_clk for the bench.

With the d_cosim image and the transistor netlist of the same revision
(``make all``), ``signoff sim signoff/slomar.toml tx --corner tt --samples 0``
gives 10.398 dBm, a highest device voltage of 1.867 V, a wake-up of 100 ns and
a ready margin of 24.59 ns (extracted core, schematic driver, bias and load).
The sleep testbench, which holds the synthesised sequencer at transistor
level, has not been run on this revision.

The RTL of revision acd56f8, from before the release chain, fails 6 checks of
the same bench (run on a copy under build/), one in each of
wake_during_clock_stop, wake_glitch, wake_glitch_long, wake_rise_before_edge,
wake_glitch_after_rf and clock_stop_before_sleep. In each, rf_en rises on the
first clock edge after wake returns.

The fault fault_sequencer_swap (tests/faults/fault_sequencer_swap.patch)
swaps drv_en and rf_step in the step register, so drv_en rises a cycle late,
rf_en and ready follow it a cycle late and drv_en falls on the turn. The bench
run on a patched copy of rtl, model and tests (``python3
tests/cocotb/run_bench.py`` in a folder under build/, at revision ab6fd36)
gives 112 failed checks, with failures in every case. It has not been run
through ``signoff`` since.
