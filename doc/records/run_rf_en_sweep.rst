rf_en swept across the synchroniser's capturing edge
====================================================

bench/records/rf_en_sweep.sp drives the macro without its sequencer, so the enables come from sources with the sequencer's spacing and reach the analog blocks through the kit buffers as in the macro. rf_en is asserted for 10 ns (exactly 9 carrier periods), so both of its edges cross the capturing edge together. The offset moves rf_en against a fixed carrier. The capturing edge is found first by bisection on the time of the first gate_cs pulse, which moves by one period across it, and rf_en is then stepped by 5 ps over 100 ps around it at ff_cold.

Made by ``make run_rf_en_sweep`` at revision ``194f4e4``. The figures are from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

The search put the capturing edge at an offset of 1016 ps. First gate_cs pulse at each offset of the search: 0 ps: 99.713 ns, 1111 ps: 100.820 ns, 556 ps: 99.713 ns, 834 ps: 99.713 ns, 972 ps: 99.711 ns, 1042 ps: 100.820 ns, 1007 ps: 99.712 ns, 1024 ps: 100.820 ns. Most steps give 10 whole pulses. Where the rising and the falling edge of rf_en are captured on different carrier periods the count differs by one: 1021 ps (9), 1026 ps (9), 1031 ps (9), 1036 ps (9), 1041 ps (9), 1046 ps (9), 1051 ps (9), 1056 ps (9), 1061 ps (9), 1066 ps (9).

================= ================ ====== =================== ================== ============ ============== ==========
rf_en offset (ps) first pulse (ns) pulses shortest pulse (ns) longest pulse (ns) short pulses partial pulses device (V)
================= ================ ====== =================== ================== ============ ============== ==========
966               99.711           10     0.556               0.573              0            0              1.955
971               99.711           10     0.556               0.573              0            0              1.955
976               99.711           10     0.556               0.573              0            0              1.955
981               99.711           10     0.556               0.573              0            0              1.955
986               99.711           10     0.556               0.573              0            0              1.955
991               99.711           10     0.556               0.573              0            0              1.955
996               99.711           10     0.556               0.573              0            0              1.955
1001              99.713           10     0.556               0.572              0            0              1.955
1006              99.712           10     0.556               0.573              0            0              1.955
1011              99.712           10     0.556               0.573              0            0              1.955
1016              99.711           10     0.556               0.573              0            0              1.955
1021              100.820          9      0.555               0.572              0            0              1.955
1026              100.820          9      0.556               0.572              0            0              1.955
1031              100.820          9      0.555               0.572              0            0              1.955
1036              100.820          9      0.556               0.572              0            0              1.955
1041              100.820          9      0.556               0.572              0            0              1.955
1046              100.820          9      0.556               0.573              0            0              1.955
1051              100.820          9      0.557               0.572              0            0              1.955
1056              100.820          9      0.556               0.571              0            0              1.955
1061              100.820          9      0.555               0.572              0            0              1.955
1066              100.820          9      0.555               0.572              0            0              1.955
================= ================ ====== =================== ================== ============ ============== ==========

Every run met the device voltage row, produced no runt pulse and, where it transmits, at least 7 dBm.
