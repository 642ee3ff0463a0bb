rst_n asserted mid-burst
========================

The tx testbench at ff_cold (bench/records/reset_mid_burst.sp) asserts rst_n for good 320 ns into the run, during the burst, delayed by a share of the carrier period in each run. The reset clears the sequencer at once, rf_en falls and the driver's latch must still end the burst on a whole pulse. The last peak is the highest drain voltage in the five periods after the last gate_cs pulse, against the steady peak of the 36 periods before rf_en falls. A short pulse is narrower than 0.9 of a steady one at half height, and a partial pulse rises above a fifth of the gate_cs swing without reaching half.

Made by ``make run_reset_mid_burst`` at revision ``a0762ce``. The figures are from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

===================== =============== ============= ============= ========== ============ ============== ==========
rst_n delay (periods) steady peak (V) last peak (V) last / steady last width short pulses partial pulses device (V)
===================== =============== ============= ============= ========== ============ ============== ==========
0                     3.183           3.190         1.002         1.00       0            0              1.956
0.2                   3.183           3.191         1.002         1.00       0            0              1.956
0.4                   3.183           3.188         1.002         1.00       0            0              1.956
0.6                   3.187           3.190         1.001         1.00       0            0              1.956
0.8                   3.189           3.189         1.000         1.00       0            0              1.956
===================== =============== ============= ============= ========== ============ ============== ==========

Every run met the device voltage row, produced no runt pulse and, where it transmits, at least 7 dBm.
