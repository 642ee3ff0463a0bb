vdig collapse and late vdig
===========================

bench/records/vdig_fall.sp runs a burst at ff_cold and ramps vdig from 1.89 V to 0 V in 1 us, starting 300 ns into the run, with vdd held at 1.1 V. bench/records/vdig_rise.sp holds vdd at 1.1 V and ramps vdig from 0 V to 1.89 V in 1 us, with wake asserted at 40 ns and the carrier from 500 ns. In both, clk, rst_n, wake and the carrier are scaled with vdig, as logic on that supply would drive them. The sequencer model's bridges keep their thresholds and output levels at vdig's nominal value, and the kit buffers after them run from the ramped vdig. The device voltage is taken over every MOS of the macro for the whole run.

Made by ``make run_vdig_collapse`` at revision ``a0762ce``. The figures are from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

.. image:: run_vdig_collapse.png
   :alt: vdig, vcg, drain and gate_cs in both runs

Pulses are counted at half of vdig's top (1.89 V), and a short pulse is narrower than 0.9 of the median pulse of its run. The drain column is its highest value after the last pulse.

========================= ================ ======== ====================== ======== ======= =============== ======== ======= ==================
case                      first pulse (ns) vdig (V) first short pulse (ns) vdig (V) vcg (V) last pulse (ns) vdig (V) vcg (V) drain after it (V)
========================= ================ ======== ====================== ======== ======= =============== ======== ======= ==================
vdig falls during a burst 228.0            1.89     564.9                  1.39     1.15    769.0           1.00     0.90    2.536
vdig rises with vdd up    710.5            1.31     710.5                  1.31     0.99    1099.2          1.89     1.41    3.159
========================= ================ ======== ====================== ======== ======= =============== ======== ======= ==================

========================= ========== ================================================= ====== =================== ============ ==============
case                      device (V) worst device                                      pulses shortest pulse (ns) short pulses partial pulses
========================= ========== ================================================= ====== =================== ============ ==============
vdig falls during a burst 1.956      vdg of xdut.xdriver.xlatch.xinv.xp at 229.654 ns  415    0.073               111          46
vdig rises with vdd up    1.954      vdg of xdut.xdriver.xlatch.xinv.xp at 1020.764 ns 351    0.430               -            0
========================= ========== ================================================= ====== =================== ============ ==============

Misses
------

* vdig falls during a burst: runt pulse (shortest 0.073 ns)
