rf_en swept across the synchroniser's capturing edge
====================================================

bench/records/rf_en_sweep.sp drives the macro without its sequencer, so the enables come from sources with the sequencer's spacing and reach the analog blocks through the kit buffers as in the macro. rf_en is asserted for 10 ns (exactly 9 carrier periods), so both of its edges cross the capturing edge together. The offset moves rf_en against a fixed carrier. The capturing edge is found first by bisection on the time of the first gate_cs pulse, which moves by one period across it, and rf_en is then stepped by 5 ps over 100 ps around it at ff_cold.

Made by ``make run_rf_en_sweep`` at revision ``04de383``. The figures are from the schematic, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

The search put the capturing edge at an offset of 26 ps. First gate_cs pulse at each offset of the search: 0 ps: 98.603 ns, 1111 ps: 99.708 ns, 556 ps: 99.715 ns, 278 ps: 99.715 ns, 139 ps: 99.715 ns, 70 ps: 99.715 ns, 35 ps: 99.715 ns, 18 ps: 98.596 ns. Most steps give 9 whole pulses. Where the rising and the falling edge of rf_en are captured on different carrier periods the count differs by one: 21 ps (10).

================= ================ ====== =================== ================== ============ ============== ==========
rf_en offset (ps) first pulse (ns) pulses shortest pulse (ns) longest pulse (ns) short pulses partial pulses device (V)
================= ================ ====== =================== ================== ============ ============== ==========
-24               98.597           9      0.468               0.497              0            0              2.014
-19               98.596           9      0.469               0.497              0            0              2.017
-14               98.596           9      0.468               0.497              0            0              2.001
-9                98.596           9      0.468               0.498              0            0              2.001
-4                98.604           9      0.462               0.496              0            0              2.013
1                 98.596           9      0.468               0.496              0            0              2.017
6                 98.596           9      0.468               0.496              0            0              2.001
11                98.604           9      0.462               0.496              0            0              2.013
16                98.596           9      0.468               0.498              0            0              2.008
21                98.596           10     0.468               0.497              0            0              2.002
26                99.707           9      0.468               0.496              0            0              2.009
31                99.707           9      0.468               0.496              0            0              2.014
36                99.715           9      0.462               0.497              0            0              2.014
41                99.715           9      0.462               0.497              0            0              2.014
46                99.715           9      0.462               0.497              0            0              2.014
51                99.715           9      0.462               0.497              0            0              2.014
56                99.715           9      0.462               0.497              0            0              2.014
61                99.715           9      0.462               0.497              0            0              2.014
66                99.715           9      0.462               0.497              0            0              2.014
71                99.715           9      0.462               0.497              0            0              2.014
76                99.715           9      0.462               0.497              0            0              2.014
================= ================ ====== =================== ================== ============ ============== ==========

Misses
------

* offset -24 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 97.639 ns)
* offset -19 ps: device voltage 2.017 V (vds of xdut.xdriver.xsync2.xout1.xp at 97.639 ns)
* offset -14 ps: device voltage 2.001 V (vds of xdut.xdriver.xsync2.xout1.xp at 97.637 ns)
* offset -9 ps: device voltage 2.001 V (vds of xdut.xdriver.xsync2.xout1.xp at 97.637 ns)
* offset -4 ps: device voltage 2.013 V (vgs of xdut.xdriver.xsync2.xslave_pass.xn at 96.922 ns)
* offset 1 ps: device voltage 2.017 V (vds of xdut.xdriver.xsync1.xout1.xp at 96.576 ns)
* offset 6 ps: device voltage 2.001 V (vds of xdut.xdriver.xsync2.xout1.xp at 97.637 ns)
* offset 11 ps: device voltage 2.013 V (vds of xdut.xdriver.xsync2.xout1.xp at 97.638 ns)
* offset 16 ps: device voltage 2.008 V (vds of xdut.xdriver.xsync1.xout1.xp at 96.628 ns)
* offset 21 ps: device voltage 2.002 V (vds of xdut.xdriver.xsync2.xout1.xp at 97.637 ns)
* offset 26 ps: device voltage 2.009 V (vds of xdut.xdriver.xsync1.xout1.xp at 97.637 ns)
* offset 31 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync1.xout1.xp at 97.637 ns)
* offset 36 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
* offset 41 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
* offset 46 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
* offset 51 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
* offset 56 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
* offset 61 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
* offset 66 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
* offset 71 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
* offset 76 ps: device voltage 2.014 V (vds of xdut.xdriver.xsync2.xout1.xp at 98.750 ns)
