Core with wire resistance
=========================

The sign-off's extraction of the core is capacitance only. Here the tx testbench is run on a copy of the sign-off's configuration whose core drops the merged extraction and takes signoff's extraction with wire resistance (parasitics = "rc", one MOS a finger), against the merged netlist of the same layout. The straps are to keep the output power within 0.1 dB of the merged netlist's. signoff's pex check on the same extraction (a copy of the core's configuration with parasitics = "rc", ``--only pex``) reports 842.5 fF and 11160 resistors of wiring. That extraction splits each net into pieces that the tx save list does not name, so its runs measure the transmission figures and not the device voltage (``measure.tx --no-stress``).

Made by ``make run_core_rc`` at revision ``5eca1a1``. Each run is ``signoff sim`` of the tx testbench with the driver, bias and load from their schematics and the kit cells from their extracted layout. The CPU time is that of the run's ngspice, from /usr/bin/time.

====== ================= ============= =============== =========================== ======================= =================== ============== ==========
Corner Pout merged (dBm) Pout rc (dBm) Difference (dB) Drain efficiency merged (%) Drain efficiency rc (%) Difference (points) CPU merged (s) CPU rc (s)
====== ================= ============= =============== =========================== ======================= =================== ============== ==========
ff_hot 11.043            10.249        -0.794          62.38                       55.40                   -6.98               62             2561
ss_hot 8.865             8.098         -0.767          59.64                       52.83                   -6.82               61             2328
====== ================= ============= =============== =========================== ======================= =================== ============== ==========

Where the resistance sits
-------------------------

The resistance that the extraction puts in the switch's path is taken from its netlist (``build/records/core/run_core_rc/rc/netlists/slomar_core.spice``) as the effective series resistance of each net with the switch current shared equally by the fingers' terminals. Magic joins each finger's source or drain to its contact column through a resistor of its own (34.3 ohm for a 5 um n-channel finger), so the second column shorts those resistors and leaves the straps, vias and contacts above them.

===== ================== ==============================
Net   As extracted (ohm) Finger terminals shorted (ohm)
===== ================== ==============================
vss   0.778              0.068
mid   0.631              0.010
drain 0.875              0.243
===== ================== ==============================

Misses
------

* ff_hot: output power differs by -0.794 dB, more than 0.1 dB
* ss_hot: output power differs by -0.767 dB, more than 0.1 dB
