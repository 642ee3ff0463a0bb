Record: the model over supply and temperature
=============================================

Output power, drain efficiency and PAE of the real-number model at typical process and passives,
with vdd from 0.9 to 1.1 V and vdig at 1.8 V. At each point the model bench's block runs (bias, core,
driver and load, with the extracted core) are made at that supply and temperature and give the model
its parameters. The whole amplifier is not simulated here, so these figures are the model's.

Made by ``make run_model_sweep`` (``signoff sim bench/records/model.toml model --corner tt -j 1 --at
vdd=0.9,0.95,1,1.05,1.1 --at temp=T``) at revision bc4f3cc.

=============== ======= ================== ==================== ======= =================
Temperature (C) vdd (V) Output power (dBm) Drain efficiency (%) PAE (%) Supply power (mW)
=============== ======= ================== ==================== ======= =================
0               0.90    9.74               60.9                 48.2    19.5
0               0.95    10.14              60.6                 48.9    21.0
0               1.00    10.50              60.2                 49.4    22.6
0               1.05    10.81              59.5                 49.6    24.3
0               1.10    11.09              58.7                 49.5    25.9
27              0.90    9.62               60.4                 47.6    19.2
27              0.95    10.02              60.1                 48.3    20.7
27              1.00    10.38              59.7                 48.8    22.3
27              1.05    10.71              59.0                 49.0    24.0
27              1.10    10.99              58.1                 48.9    25.7
70              0.90    9.44               59.4                 46.5    18.8
70              0.95    9.84               59.2                 47.2    20.4
70              1.00    10.21              58.8                 47.7    21.9
70              1.05    10.54              58.2                 48.0    23.5
70              1.10    10.82              57.5                 48.1    25.1
=============== ======= ================== ==================== ======= =================
