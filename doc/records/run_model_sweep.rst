Record: the model over supply and temperature
=============================================

Output power, drain efficiency and PAE of the real-number model at typical process and passives,
with vdd from 0.9 to 1.1 V and vdig at 1.8 V. At each point the model bench's block runs (bias, core,
driver and load, with the extracted core) are made at that supply and temperature and give the model
its parameters. The whole amplifier is not simulated here, so these figures are the model's.

Made by ``make run_model_sweep`` (``signoff sim bench/records/model.toml model --corner tt --at
vdd=0.9,0.95,1,1.05,1.1 --at temp=T``) at revision 5d5553f.

=============== ======= ================== ==================== ======= =================
Temperature (C) vdd (V) Output power (dBm) Drain efficiency (%) PAE (%) Supply power (mW)
=============== ======= ================== ==================== ======= =================
0               0.90    9.53               66.8                 51.3    17.4
0               0.95    9.94               66.4                 52.2    18.9
0               1.00    10.32              65.8                 52.7    20.3
0               1.05    10.65              65.1                 53.0    21.9
0               1.10    10.95              64.1                 53.0    23.4
27              0.90    9.42               66.2                 50.6    17.2
27              0.95    9.84               65.8                 51.4    18.7
27              1.00    10.22              65.3                 52.0    20.1
27              1.05    10.56              64.5                 52.4    21.7
27              1.10    10.87              63.5                 52.4    23.2
70              0.90    9.26               65.2                 49.4    17.0
70              0.95    9.68               64.8                 50.3    18.4
70              1.00    10.06              64.2                 50.9    19.9
70              1.05    10.40              63.6                 51.3    21.3
70              1.10    10.71              62.7                 51.4    22.8
=============== ======= ================== ==================== ======= =================
