Block testbenches at the crossings of the ranges
================================================

Each block's shortest testbench is run at four crossings that the specification's ranges allow but the corners do not contain: slow process with vdd at 1.1 V and vdig at 1.89 V, and fast process with vdd at 0.9 V and vdig at 1.71 V, each at 0 C and 70 C, with the passives on the other side of the transistors (resistors and capacitors low with ss, high with ff). The bias is run by its own testbench, the driver by its own, the sequencer and the sleep state by the sleep testbench, and the core and load by the tx testbench. The rows named in the misses are the specification's, applied here outside their corners.

Made by ``make run_block_crossings`` at revision ``3041ddd``. The figures are from the schematic, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

====== =============== ================== ================== ================== ==================
bench  figure          ss_cold_cross      ss_hot_cross       ff_cold_cross      ff_hot_cross
====== =============== ================== ================== ================== ==================
bias   vcg_v           1.547..1.547       1.56..1.56         1.245..1.245       1.25..1.25
bias   vgate_final     1.547              1.56               1.245              1.25
bias   ibias_a         0.000103           9.645e-05          9.805e-05          9.513e-05
bias   ipeak_a         0.0009911          0.001044           0.0008376          0.000835
bias   vdig_v          1.89               1.89               1.71               1.71
bias   ten             2.041e-08          2.041e-08          2.038e-08          2.037e-08
bias   tvcg            5.033e-08          5.067e-08          6.36e-08           6.299e-08
bias   tgate           5.876e-08          5.926e-08          8.479e-08          7.874e-08
bias   settle_ns       38.35              38.85              64.41              58.37
bias   vcg_settle_ns   29.92              30.26              43.22              42.62
bias   gate_settle_ns  38.35              38.85              64.41              58.37
bias   ibias_ua        103                96.45              98.05              95.13
bias   ipeak_ma        0.9911             1.044              0.8376             0.835
driver duty_avg        0.4875             0.4978             0.5322             0.528
driver rise_s          9.114e-11          9.313e-11          8.605e-11          8.995e-11
driver fall_s          6.889e-11          7.63e-11           5.915e-11          7.655e-11
driver supply_a        -0.001966          -0.002004          -0.001738          -0.001778
driver stuck_s         5.757e-10          5.976e-10          7.891e-10          8.331e-10
driver stuck_peak_v    0.001603..0.001603 0.001918..0.001918 0.001066..0.001066 0.001833..0.001833
driver pulse_s         5.414e-10          5.53e-10           5.914e-10          5.864e-10
driver sleep_low_a     -2.105e-09         -9.194e-09         -9.285e-09         -2.906e-07
driver sleep_high_a    -5.427e-09         -1.354e-08         4.379e-10          -2.815e-07
driver duty_pct        48.75              49.78              53.22              52.8
driver rise_ps         91.14              93.12              86.05              89.94
driver fall_ps         68.89              76.3               59.15              76.55
driver power_mw        3.715              3.787              2.972              3.041
driver stuck_pulse_ns  0.5757             0.5976             0.7891             0.8331
driver pulse_ns        0.5414             0.553              0.5914             0.5864
driver limit_margin_ns 0.0343             0.04463            0.1977             0.2467
driver leakage_low_ua  0.002105           0.009194           0.009285           0.2906
driver leakage_high_ua 0.005427           0.01354            -0.0004379         0.2815
driver leakage_ua      0.005427           0.01354            0.009285           0.2906
driver stress_v        2.006              2.033              1.809              1.838
sleep  ivdd            -1.464e-11         -7.367e-10         -6.661e-11         -3.969e-09
sleep  ivdig           -5.135e-07         -5.434e-07         -5.101e-07         -9.293e-07
sleep  idd_ua          0.5135             0.5441             0.5102             0.9333
sleep  idd_vdd_ua      1.464e-05          0.0007367          6.661e-05          0.003969
sleep  idd_vdig_ua     0.5135             0.5434             0.5101             0.9293
tx     stress_v        2.003              2.033              1.809              1.8
tx     pout_dbm        11.35              11.15              9.336              8.776
tx     drain_eff_pct   63.96              61.92              60.31              55.74
tx     pae_pct         53.88              51.87              49.15              44.77
tx     supply_mw       25.26              25.05              17.39              16.77
tx     rf_drive_mw     0.0329             0.03528            0.03585            0.0379
tx     wake_ns         98.89              98.89              98.89              98.89
====== =============== ================== ================== ================== ==================

Misses
------

* driver at ss_cold_cross: stress_v = 2.006 against the row device_voltage (max 1.98)
* driver at ss_hot_cross: stress_v = 2.033 against the row device_voltage (max 1.98)
* tx at ss_cold_cross: stress_v = 2.003 against the row device_voltage (max 1.98)
* tx at ss_hot_cross: stress_v = 2.033 against the row device_voltage (max 1.98)
