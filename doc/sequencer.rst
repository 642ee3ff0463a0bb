Wake-up sequencer
=================

Design
------

The sequencer (``slomar_seq``, rtl/slomar_seq.sv) runs from the 32 MHz
bench clock (31.25 ns a cycle). wake passes two synchroniser flops, and a
one-hot step register then shifts a one up the chain bias_en, bias_settled,
drv_en, rf_en while the synchronised wake is high and back down while it is
low. A wake that changes in mid-sequence therefore turns around at the step
reached. ready follows rf_en by one cycle while wake is high, because the
load needs about 15 ns to ring up, and falls together with rf_en.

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

When wake rises, the steps follow on rising clock edges.

=====================  ====================  =========================
Step                   Clock edges           Time after bias_en (ns)
=====================  ====================  =========================
bias_en rises          2 to 3 after wake     0
drv_en rises           2 after bias_en       62.5
rf_en rises            1 after drv_en        93.75
ready rises            1 after rf_en         125
=====================  ====================  =========================

When wake falls, the steps are undone in reverse order.

=====================  ====================  =========================
Step                   Clock edges           Time after rf_en (ns)
=====================  ====================  =========================
rf_en and ready fall   2 to 3 after wake     0
drv_en falls           1 after rf_en         31.25
bias_en falls          1 after drv_en        62.5
=====================  ====================  =========================

rst_n clears the first synchroniser flop and the reset synchroniser at once,
and the reset synchroniser clears the step register, the second flop and
ready. Every enable and ready therefore fall together when rst_n is asserted.
After release, the reset synchroniser takes two clock edges, so with wake
high bias_en rises 3 to 4 cycles after rst_n is released.

In sleep the clock is gated, so only the first synchroniser flop and the
clock gate see clk. The gate is kept open while wake is high in either flop,
while bias_en is high, and while the reset synchroniser is clear once rst_n
has been released. While rst_n is held low the gate is shut, so a chip that
keeps the amplifier in reset draws no more than in sleep. Synthesis
keeps the kit's sky130_fd_sc_hd__dlclkp_1 (under ``SYNTHESIS``). Simulation
uses a behavioural latch and AND gate.

Testbench
---------

The cocotb bench (tests/cocotb) runs cocotb 2.1 on Icarus around the
real-number model ``slomar``, which contains the sequencer as its instance
``sequencer``. The model's parameters are those of the typical corner. clk is
driven at 32 MHz and rf_in at 900 MHz (556 ps high, 555 ps low). vdd is 1.0 V
and vdig 1.8 V. wake and rst_n change 5 ns after a rising clock edge. The
bench records every edge of bias_en, drv_en, rf_en, ready and the gated
clock, and samples the model's bias level vcg and its output amplitude rf_out
every 0.5 ns.

Every case starts with rst_n held low for three cycles. The checks are then
applied to each wake-up, each sleep and each reset of the case. The final
values of vcg and rf_out are read at the end of a wake-up that has held ready
for at least 300 ns. A wake-up cut short uses those of the last complete
wake-up in the same case.

============  ==============================================================
Event         Checks
============  ==============================================================
wake-up       The first step rises 2 to 3 cycles after wake (3 to 4 after the
              release of rst_n). The remaining steps rise once each, in the
              order bias_en, drv_en, rf_en, ready, within 0.5 ns of their
              edges in the wake-up table. A step that is still high when the
              wake-up starts is skipped, and the next one rises on the first
              edge. No step falls while wake is high. rf_out stays below 1 %
              of its final value whenever vcg is more than 1 % from its final
              value, and vcg is within 1 % for as long as rf_en is high.
              rf_out is within 1 dB of its final value for as long as ready is
              high, and it is within 1 dB from at most 200 ns after bias_en.
sleep         The first step falls 2 to 3 cycles after wake falls, and no step
              rises more than 2 cycles after it. From the highest step still
              on, the steps fall in the order of the sleep table, one cycle
              apart, with ready together with rf_en. rf_out is below 1 % of
              its final value when drv_en falls. The gated clock has no edge
              from half a cycle after bias_en falls until wake rises again.
reset         Every output that is high falls within 0.1 ns of rst_n falling.
              Every output is low while rst_n is low, and none rises. The
              gated clock has no edge from one cycle after rst_n falls until
              its release. If wake
              is low at the release, the gated clock has no edge from 2.5
              cycles after the release until wake rises again.
============  ==============================================================

The cases cover the normal order, a wake that falls at each step of the
wake-up, a wake that rises again at each step of the sleep and rst_n at each
step.

====================  ======================================================
Case                  Stimulus
====================  ======================================================
wake_up_order         wake held high for 600 ns
sleep_order           wake high for 600 ns, then low
turn_after_bias       wake high for 1 cycle, so the sleep starts with
                      bias_en alone, then a full wake-up and sleep
turn_after_driver     wake high for 3 cycles, so the sleep starts from
                      drv_en, then a full wake-up and sleep
turn_after_rf         wake high for 4 cycles, so the sleep starts from rf_en
                      before ready, then a full wake-up and sleep
resume_at_rf          full wake-up, wake low for 1 cycle, so the wake-up
                      resumes at rf_en with drv_en still on, then sleep
resume_at_driver      full wake-up, wake low for 2 cycles, so it resumes at
                      drv_en with bias_en still on, then sleep
resume_at_bias        full wake-up, wake low for 3 cycles, so it resumes
                      from sleep at bias_en, then sleep
reset_after_bias      rst_n low for 3 cycles just after bias_en rises, with
                      wake high, then wake-up after release and sleep
reset_after_driver    the same, just after drv_en rises
reset_after_rf        the same, just after rf_en rises
reset_after_ready     the same, just after ready rises
====================  ======================================================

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

The whole sign-off run at revision a35ef0b (``signoff run
signoff/slomar.toml`` in CI on a clean clone) gives the figures below. The sequencer is
the RTL and the envelope comes from the model with its parameters at tt.

=================================  =========================================
Figure                             Value
=================================  =========================================
failures                           0 of 564 checks
unknown_outputs                    0 of 164 checks on the RTL, 0 of 164 on
                                   the netlist
vcg at the rise of rf_en           0.001 % below its final 1.398 V
output when ready rises            within 0.001 dB of its final 1.034 V
output within 1 dB after bias_en   98.00 to 99.25 ns
output when drv_en falls           below 0.001 % of its final value
=================================  =========================================

The fault fault_sequencer_swap (tests/faults/fault_sequencer_swap.patch)
swaps the driver and RF steps, so rf_en rises before drv_en and falls after
it. The same sign-off run reports it caught by the row sequencer_bench, with
123 failed checks.
