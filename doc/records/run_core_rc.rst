Core with wire resistance
=========================

The kit's nfet_01v8_lvt and nfet_01v8 hold each finger's source and drain resistance, from the middle of its contacts to its gate (nrd and nrs times rsh). Magic's resistance extraction puts its own resistors on that path (about 34 ohm for a 5 um finger), so the core's wire resistance is bounded by two netlists of the same layout, each against the merged netlist with capacitance only. The lower bound is the merged netlist that the sign-off simulates, whose straps, vias and contacts above the fingers are three lumped resistors from Magic's resistance extraction with each finger's own path shorted (vss 0.103 ohm, mid 0.084 ohm, drain 0.148 ohm, written by ``make layout``). The upper bound is signoff's extraction with wire resistance, one MOS a finger, with nrd = nrs = 0 on every MOS, so that the path counts once, by Magic's reckoning. signoff's pex check on that extraction (a copy of the core's configuration with parasitics = "rc", ``--only pex``) reports 827.9 fF and 12921 resistors of wiring. It splits each net into pieces that the tx save list does not name, so its runs measure the transmission figures and not the device voltage (``measure.tx --no-stress``). The straps are to cost at most 0.1 dB, and output power at ss_hot is to stay at least 8 dBm at the upper bound.

Made by ``make run_core_rc`` at revision ``a4cd025``. Each run is ``signoff sim`` of the tx testbench with the driver, bias and load from their schematics and the kit cells from their extracted layout. The CPU time is that of the run's ngspice, from /usr/bin/time.

====== ====================== ================= ============= =========== ======= ========================== ===================== ================= =================== ============== ==========
Corner Pout capacitance (dBm) Pout straps (dBm) Pout rc (dBm) Straps (dB) rc (dB) Drain eff. capacitance (%) Drain eff. straps (%) Drain eff. rc (%) CPU capacitance (s) CPU straps (s) CPU rc (s)
====== ====================== ================= ============= =========== ======= ========================== ===================== ================= =================== ============== ==========
ff_hot 10.738                 10.628            10.345        -0.109      -0.393  57.11                      56.34                 53.83             52                  53             2855
ss_hot 9.014                  8.899             8.580         -0.116      -0.435  54.90                      54.10                 51.61             48                  50             2638
====== ====================== ================= ============= =========== ======= ========================== ===================== ================= =================== ============== ==========

Misses
------

* ff_hot: the straps cost 0.109 dB, more than 0.1 dB
* ss_hot: the straps cost 0.116 dB, more than 0.1 dB
