Record: the model's burst envelope
==================================

The real-number model with its committed tt parameters (model/slomar_parameters.svh, from the model
bench's block runs at tt) through one burst under the sequencer's RTL: reset released at 20 ns, wake
rising at 40 ns and falling at 380 ns, a 32 MHz clock and the 900 MHz carrier running throughout,
vdd 1.0 V and vdig 1.8 V. The enables column reads bias_en, drv_en and rf_en.

Made by ``make run_model_burst`` (Icarus, ``bench/model/burst_tb.sv``) at revision bc4f3cc.

Events
------

========= ========= =====
Time (ns) Signal    Edge
========= ========= =====
114.38    bias_en   rises
134.80    bias_good rises
176.88    drv_en    rises
208.12    rf_en     rises
210.20    switching rises
239.38    ready     rises
458.12    rf_en     falls
458.12    ready     falls
460.40    switching falls
489.38    drv_en    falls
520.62    bias_en   falls
529.60    bias_good falls
========= ========= =====

Envelope
--------

========= ======= ======= ======== =========== ======== =========
Time (ns) Enables vcg (V) Envelope Output (mW) idd (mA) idig (mA)
========= ======= ======= ======== =========== ======== =========
20        000     0.000   0.000    0.00        0.00     0.000
40        000     0.000   0.000    0.00        0.00     0.000
60        000     0.000   0.000    0.00        0.00     0.000
80        000     0.000   0.000    0.00        0.00     0.000
100       000     0.000   0.000    0.00        0.00     0.000
120       100     0.831   0.000    0.00        0.00     0.608
140       100     1.348   0.000    0.00        0.00     0.608
160       100     1.394   0.000    0.00        0.00     0.608
180       110     1.398   0.000    0.00        0.00     0.101
200       110     1.398   0.000    0.00        0.00     0.101
208       110     1.398   0.000    0.00        0.00     0.101
208.5     111     1.398   0.000    0.00        0.00     0.101
209       111     1.398   0.000    0.00        0.00     0.101
209.5     111     1.398   0.000    0.00        0.00     0.101
210       111     1.398   0.000    0.00        0.00     0.101
210.5     111     1.398   0.197    0.42        3.60     2.233
211       111     1.398   0.443    2.14        8.10     2.233
211.5     111     1.398   0.613    4.11        11.22    2.233
212       111     1.398   0.732    5.84        13.38    2.233
212.5     111     1.398   0.814    7.23        14.88    2.233
213       111     1.398   0.871    8.28        15.93    2.233
213.5     111     1.398   0.910    9.05        16.65    2.233
214       111     1.398   0.938    9.60        17.15    2.233
214.5     111     1.398   0.957    9.99        17.50    2.233
215       111     1.398   0.970    10.27       17.74    2.233
215.5     111     1.398   0.979    10.47       17.91    2.233
216       111     1.398   0.986    10.60       18.03    2.233
220       111     1.398   0.999    10.90       18.28    2.233
240       111     1.398   1.000    10.92       18.29    2.233
260       111     1.398   1.000    10.92       18.29    2.233
280       111     1.398   1.000    10.92       18.29    2.233
300       111     1.398   1.000    10.92       18.29    2.233
320       111     1.398   1.000    10.92       18.29    2.233
340       111     1.398   1.000    10.92       18.29    2.233
360       111     1.398   1.000    10.92       18.29    2.233
380       111     1.398   1.000    10.92       18.29    2.233
400       111     1.398   1.000    10.92       18.29    2.233
420       111     1.398   1.000    10.92       18.29    2.233
440       111     1.398   1.000    10.92       18.29    2.233
458       111     1.398   1.000    10.92       18.29    2.233
458.5     110     1.398   1.000    10.92       18.29    2.233
459       110     1.398   1.000    10.92       18.29    2.233
459.5     110     1.398   1.000    10.92       18.29    2.233
460       110     1.398   1.000    10.92       18.29    2.233
460.5     110     1.398   0.883    8.52        16.16    0.101
461       110     1.398   0.475    2.46        8.69     0.101
461.5     110     1.398   0.255    0.71        4.67     0.101
462       110     1.398   0.137    0.21        2.51     0.101
462.5     110     1.398   0.074    0.06        1.35     0.101
463       110     1.398   0.040    0.02        0.73     0.101
463.5     110     1.398   0.021    0.00        0.39     0.101
464       110     1.398   0.011    0.00        0.21     0.101
480       110     1.398   0.000    0.00        0.00     0.101
500       100     1.398   0.000    0.00        0.00     0.101
520       100     1.398   0.000    0.00        0.00     0.101
540       000     0.058   0.000    0.00        0.00     0.000
560       000     0.000   0.000    0.00        0.00     0.000
580       000     0.000   0.000    0.00        0.00     0.000
========= ======= ======= ======== =========== ======== =========
