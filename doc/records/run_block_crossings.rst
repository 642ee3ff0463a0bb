Block testbenches at the crossings of the ranges
================================================

Each block's shortest testbench is run at four crossings that the specification's ranges allow but the corners do not contain: slow process with vdd at 1.1 V and vdig at 1.89 V, and fast process with vdd at 0.9 V and vdig at 1.71 V, each at 0 C and 70 C, with the passives on the other side of the transistors (resistors and capacitors low with ss, high with ff). The bias is run by its own testbench, the driver by its own, the sequencer and the sleep state by the sleep testbench, and the core and load by the tx testbench. The rows named in the misses are the specification's, applied here outside their corners.

Made by ``make run_block_crossings`` at revision ``a0762ce``. The figures are from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

====== =============== ============= ================== ================== ==================
bench  figure          ss_cold_cross ss_hot_cross       ff_cold_cross      ff_hot_cross
====== =============== ============= ================== ================== ==================
bias   vcg_v           1.547..1.547  1.56               1.245..1.245       1.25
bias   vgate_final     1.547         1.56               1.245              1.25
bias   ibias_a         0.000103      9.645e-05          9.805e-05          9.514e-05
bias   ipeak_a         0.001336      0.001252           0.00136            0.00132
bias   vdig_v          1.89          1.89               1.71               1.71
bias   ten             2.044e-08     2.044e-08          2.04e-08           2.039e-08
bias   tvcg            5.054e-08     5.092e-08          6.379e-08          6.319e-08
bias   tgate           5.897e-08     5.951e-08          8.49e-08           7.895e-08
bias   settle_ns       38.53         39.07              64.5               58.56
bias   vcg_settle_ns   30.1          30.48              43.38              42.8
bias   gate_settle_ns  38.53         39.07              64.5               58.56
bias   ibias_ua        103           96.45              98.05              95.14
bias   ipeak_ma        1.336         1.252              1.36               1.32
driver duty_avg        0.5111        0.506              0.5111             0.5064
driver rise_s          9.342e-11     9.583e-11          8.853e-11          9.31e-11
driver fall_s          7.038e-11     7.749e-11          6.013e-11          7.807e-11
driver supply_a        -0.001915     -0.001971          -0.001757          -0.0018
driver stuck_s         7.261e-10     7.063e-10          8.826e-10          8.8e-10
driver stuck_peak_v    0.002091      0.002369..0.002369 0.001233..0.001233 0.001998..0.001998
driver pulse_s         5.687e-10     5.609e-10          5.669e-10          5.608e-10
driver sleep_low_a     1.057e-09     -7.373e-09         -9.329e-09         -3.262e-07
driver sleep_high_a    -1.994e-08    -2.936e-08         4.28e-09           -3.124e-07
driver duty_pct        51.11         50.6               51.11              50.64
driver rise_ps         93.42         95.83              88.53              93.1
driver fall_ps         70.38         77.5               60.13              78.07
driver power_mw        3.619         3.726              3.004              3.079
driver stuck_pulse_ns  0.7261        0.7063             0.8826             0.88
driver pulse_ns        0.5687        0.5609             0.5669             0.5608
driver limit_margin_ns 0.1574        0.1454             0.3157             0.3192
driver leakage_low_ua  -0.001058     0.007373           0.009329           0.3262
driver leakage_high_ua 0.01994       0.02936            -0.00428           0.3124
driver leakage_ua      0.01994       0.02936            0.009329           0.3262
driver stress_v        1.96          1.961              1.775              1.77
sleep  ivdd            -2.21e-10     -9.178e-10         -2.42e-10          -4.373e-09
sleep  ivdig           -5.119e-07    -5.452e-07         -5.099e-07         -9.577e-07
sleep  idd_ua          0.5121        0.5461             0.5102             0.9621
sleep  idd_vdd_ua      0.000221      0.0009178          0.000242           0.004373
sleep  idd_vdig_ua     0.5119        0.5452             0.5099             0.9577
tx     stress_v        1.959         1.962              1.775              1.768
tx     pout_dbm        11.38         11.1               9.192              8.64
tx     drain_eff_pct   65.33         63.18              62.18              57.46
tx     pae_pct         53.99         51.7               48.69              44.26
tx     supply_mw       25.41         24.87              16.98              16.43
tx     rf_drive_mw     0.03473       0.03638            0.03464            0.0366
tx     wake_ns         98.89         98.89              98.89              98.89
====== =============== ============= ================== ================== ==================

Every run met the device voltage row, produced no runt pulse and, where it transmits, at least 7 dBm.
