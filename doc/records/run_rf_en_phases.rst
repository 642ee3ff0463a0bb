rf_en at four carrier phases
============================

The tx testbench at ff_cold (bench/records/rf_en_phases.sp) is run four times with the carrier's start delayed by a quarter period each time, so rf_en reaches the driver's synchroniser at four phases of the carrier. The first and the last gate_cs pulse must be whole, and the drain peaks that follow them are compared with the steady peak of the last 36 periods. The width columns give each edge pulse's width as a share of a steady pulse (below 0.9 is a runt). The architecture's budget for the edge peaks is 5 % above the steady peak.

Made by ``make run_rf_en_phases`` at revision ``a0762ce``. The figures are from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

======================= ============== =============== ============= ============== ============= =========== ========== ========== ==========
carrier delay (periods) first peak (V) steady peak (V) last peak (V) first / steady last / steady first width last width device (V) pout (dBm)
======================= ============== =============== ============= ============== ============= =========== ========== ========== ==========
0                       2.701          3.187           3.191         0.848          1.001         1.03        1.00       1.956      11.52
0.25                    2.697          3.187           3.190         0.846          1.001         1.03        1.00       1.956      11.52
0.5                     2.701          3.191           3.191         0.846          1.000         1.03        1.00       1.957      11.52
0.75                    2.699          3.174           3.191         0.850          1.005         1.03        1.00       1.957      11.52
======================= ============== =============== ============= ============== ============= =========== ========== ========== ==========

Every run met the device voltage row, produced no runt pulse and, where it transmits, at least 7 dBm.
