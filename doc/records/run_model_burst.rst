Record: the model's burst envelope
==================================

The real-number model with its committed tt parameters (model/slomar_parameters.svh, from the model
bench's block runs at tt) through one burst under the sequencer's RTL: reset released at 20 ns, wake
rising at 40 ns and falling at 380 ns, a 32 MHz clock and the 900 MHz carrier running throughout,
vdd 1.0 V and vdig 1.8 V. The enables column reads bias_en, drv_en and rf_en.

Made by ``make run_model_burst`` (Icarus, ``bench/model/burst_tb.sv``) at revision 0e8f39d.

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
210.5     111     1.398   0.251    0.66        4.04     2.233
211       111     1.398   0.537    3.03        8.65     2.233
211.5     111     1.398   0.714    5.36        11.50    2.233
212       111     1.398   0.823    7.12        13.26    2.233
212.5     111     1.398   0.891    8.34        14.35    2.233
213       111     1.398   0.932    9.14        15.02    2.233
213.5     111     1.398   0.958    9.65        15.44    2.233
214       111     1.398   0.974    9.98        15.70    2.233
214.5     111     1.398   0.984    10.18       15.85    2.233
215       111     1.398   0.990    10.31       15.95    2.233
215.5     111     1.398   0.994    10.38       16.01    2.233
216       111     1.398   0.996    10.43       16.05    2.233
220       111     1.398   1.000    10.51       16.11    2.233
240       111     1.398   1.000    10.51       16.11    2.233
260       111     1.398   1.000    10.51       16.11    2.233
280       111     1.398   1.000    10.51       16.11    2.233
300       111     1.398   1.000    10.51       16.11    2.233
320       111     1.398   1.000    10.51       16.11    2.233
340       111     1.398   1.000    10.51       16.11    2.233
360       111     1.398   1.000    10.51       16.11    2.233
380       111     1.398   1.000    10.51       16.11    2.233
400       111     1.398   1.000    10.51       16.11    2.233
420       111     1.398   1.000    10.51       16.11    2.233
440       111     1.398   1.000    10.51       16.11    2.233
458       111     1.398   1.000    10.51       16.11    2.233
458.5     110     1.398   1.000    10.51       16.11    2.233
459       110     1.398   1.000    10.51       16.11    2.233
459.5     110     1.398   1.000    10.51       16.11    2.233
460       110     1.398   1.000    10.51       16.11    2.233
460.5     110     1.398   0.880    8.15        14.19    0.101
461       110     1.398   0.466    2.28        7.51     0.101
461.5     110     1.398   0.247    0.64        3.97     0.101
462       110     1.398   0.131    0.18        2.10     0.101
462.5     110     1.398   0.069    0.05        1.11     0.101
463       110     1.398   0.036    0.01        0.59     0.101
463.5     110     1.398   0.019    0.00        0.31     0.101
464       110     1.398   0.010    0.00        0.16     0.101
480       110     1.398   0.000    0.00        0.00     0.101
500       100     1.398   0.000    0.00        0.00     0.101
520       100     1.398   0.000    0.00        0.00     0.101
540       000     0.058   0.000    0.00        0.00     0.000
560       000     0.000   0.000    0.00        0.00     0.000
580       000     0.000   0.000    0.00        0.00     0.000
========= ======= ======= ======== =========== ======== =========
