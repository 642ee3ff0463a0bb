Mismatch of the merged core
===========================

The kit's mismatch divides each device's threshold draw by the square root of its area, in which it counts the parameter mult but not m. The merged core therefore carries mult equal to m on each device. Here the tx testbench is run at ff_cold with the 10 fixed-seed mismatch samples of the sign-off on the merged netlist (merged), on signoff's own extraction with one MOS a finger (fingers), and, to show what mult does, on the merged netlist with m alone (m only), whose devices each draw the mismatch of one finger. The samples draw mismatch in every block, so single samples differ between the netlists, and their spreads are compared. The nominal run has no mismatch and is left out of the statistics.

Made by ``make run_core_mismatch`` at revision ``286e977``. Each run is ``signoff sim`` of the tx testbench with the driver, bias and load from their schematics and the kit cells from their extracted layout. The CPU time is that of the run's ngspice, from /usr/bin/time.

================== ================= ================== ================= =================== ==================== =================== ============== =============== ==============
Sample             Pout (dBm) merged Pout (dBm) fingers Pout (dBm) m only stress_v (V) merged stress_v (V) fingers stress_v (V) m only CPU (s) merged CPU (s) fingers CPU (s) m only
================== ================= ================== ================= =================== ==================== =================== ============== =============== ==============
ff cold            11.511            11.509             11.511            1.9563              1.9564               1.9563              64             192             80
sample 1           11.621            11.617             11.632            1.9564              1.9563               1.9563              61             188             74
sample 2           11.482            11.483             11.473            1.9589              1.9589               1.9589              62             199             73
sample 3           11.638            11.637             11.638            1.9555              1.9555               1.9555              62             173             62
sample 4           11.441            11.450             11.388            1.9541              1.9540               1.9541              59             178             68
sample 5           11.394            11.398             11.375            1.9556              1.9556               1.9556              62             182             62
sample 6           11.604            11.603             11.603            1.9558              1.9558               1.9558              62             163             64
sample 7           11.540            11.537             11.575            1.9554              1.9621               1.9554              63             201             65
sample 8           11.425            11.422             11.431            1.9571              1.9571               1.9571              63             212             67
sample 9           11.588            11.588             11.584            1.9580              1.9580               1.9580              57             207             79
sample 10          11.290            11.291             11.282            1.9562              1.9562               1.9562              59             179             64
mean               11.502            11.503             11.498            1.9563              1.9570               1.9563
standard deviation 0.115             0.113              0.125             0.0014              0.0023               0.0014
least              11.290            11.291             11.282            1.9541              1.9540               1.9541
greatest           11.638            11.637             11.638            1.9589              1.9621               1.9589
CPU of all runs                                                                                                                        674            2074            758
================== ================= ================== ================= =================== ==================== =================== ============== =============== ==============

Standard deviation over that with one MOS a finger: pout_dbm 1.02 (merged), stress_v 0.62 (merged), pout_dbm 1.11 (m_only), stress_v 0.62 (m_only).
