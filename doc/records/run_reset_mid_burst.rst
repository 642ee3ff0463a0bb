rst_n asserted mid-burst
========================

The tx testbench at ff_cold (bench/records/reset_mid_burst.sp) asserts rst_n for good 320 ns into the run, during the burst, delayed by a share of the carrier period in each run. The reset clears the sequencer at once, rf_en falls and the driver's latch must still end the burst on a whole pulse. The last peak is the highest drain voltage in the five periods after the last gate_cs pulse, against the steady peak of the 36 periods before rf_en falls. A short pulse is narrower than 0.9 of a steady one at half height, and a partial pulse rises above a fifth of the gate_cs swing without reaching half.

Made by ``make run_reset_mid_burst`` at revision ``540374f``. The figures are from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

===================== =============== ============= ============= ========== ============ ============== ==========
rst_n delay (periods) steady peak (V) last peak (V) last / steady last width short pulses partial pulses device (V)
===================== =============== ============= ============= ========== ============ ============== ==========
0                     2.522           1.668         0.661         0.21       5            1              1.967
0.2                   2.522           1.746         0.692         0.31       5            1              1.967
0.4                   2.522           1.813         0.719         0.38       5            2              1.967
0.6                   2.522           1.874         0.743         0.44       5            2              1.968
0.8                   2.522           1.935         0.767         0.50       4            2              1.967
===================== =============== ============= ============= ========== ============ ============== ==========

Misses
------

* rst_n delayed by 0 period: runt pulse (last width 0.21 of a steady one)
* rst_n delayed by 0.2 period: runt pulse (last width 0.31 of a steady one)
* rst_n delayed by 0.4 period: runt pulse (last width 0.38 of a steady one)
* rst_n delayed by 0.6 period: runt pulse (last width 0.44 of a steady one)
* rst_n delayed by 0.8 period: runt pulse (last width 0.50 of a steady one)
