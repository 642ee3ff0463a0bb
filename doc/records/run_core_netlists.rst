Merged core against one MOS a finger
====================================

The sign-off simulates the core from its own flattened extraction, in which Magic merges the parallel fingers of each device (303 MOS become 4). Here the tx testbench is run on that netlist and on signoff's own extraction of the same layout, which keeps one MOS a finger, at ff_hot and ss_hot. The merged netlist is to give the same output power within 0.05 dB and the same stress_v within 5 mV.

Made by ``make run_core_netlists`` at revision ``286e977``. Each run is ``signoff sim`` of the tx testbench with the driver, bias and load from their schematics and the kit cells from their extracted layout. The CPU time is that of the run's ngspice, from /usr/bin/time.

====== ================= ================== =============== =================== ==================== =============== ============== ===============
Corner Pout merged (dBm) Pout fingers (dBm) Difference (dB) stress_v merged (V) stress_v fingers (V) Difference (mV) CPU merged (s) CPU fingers (s)
====== ================= ================== =============== =================== ==================== =============== ============== ===============
ff_hot 11.043            11.043             -0.001          1.9571              1.9571               -0.0            61             178
ss_hot 8.865             8.865              -0.000          1.7668              1.7675               +0.7            68             154
====== ================= ================== =============== =================== ==================== =============== ============== ===============
