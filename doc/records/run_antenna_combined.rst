Antenna, band edge and carrier duty together
============================================

The sign-off runs the burst testbench with the antenna at vswr 2:1, at the band edges and at 45 and 55 % carrier duty one at a time. Here they are taken together at ff_cold, with the antenna on the capacitive side of vswr 2:1 (225 to 315 degrees, where the ring-down after the burst peaks highest), the band edges, both duties and the drain pad's low end (0.42 pF). The antenna's reactance is realised at 900 MHz, as in the sign-off. The run with the deepest ring-down is repeated with a largest time step of 10 ps against the testbench's 50 ps. At ss_hot the band edges and duties are run into 50 ohm with the pads at their high end (0.62 pF), for output power. The device voltage is taken over every MOS of the macro, through the first pulses, the burst and its ring-down.

Made by ``make run_antenna_combined`` at revision ``10310dd``. The figures are from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

======= ====================================================== ========= ========== ================ ==========
corner  case                                                   pads (pF) device (V) lowest drain (V) pout (dBm)
======= ====================================================== ========= ========== ================ ==========
ff_cold vswr 2:1 at 225 deg, 863 MHz, 45 %                     0.42      1.955      -0.081           11.98
ff_cold vswr 2:1 at 225 deg, 863 MHz, 55 %                     0.42      1.954      -0.151           12.54
ff_cold vswr 2:1 at 225 deg, 928 MHz, 45 %                     0.42      1.957      -0.092           11.44
ff_cold vswr 2:1 at 225 deg, 928 MHz, 55 %                     0.42      1.955      -0.142           11.76
ff_cold vswr 2:1 at 247.5 deg, 863 MHz, 45 %                   0.42      1.955      -0.162           11.90
ff_cold vswr 2:1 at 247.5 deg, 863 MHz, 55 %                   0.42      1.954      -0.246           12.64
ff_cold vswr 2:1 at 247.5 deg, 928 MHz, 45 %                   0.42      1.956      -0.256           11.80
ff_cold vswr 2:1 at 247.5 deg, 928 MHz, 55 %                   0.42      1.956      -0.324           12.23
ff_cold vswr 2:1 at 270 deg, 863 MHz, 45 %                     0.42      1.955      -0.157           11.60
ff_cold vswr 2:1 at 270 deg, 863 MHz, 55 %                     0.42      1.954      -0.255           12.47
ff_cold vswr 2:1 at 270 deg, 928 MHz, 45 %                     0.42      1.956      -0.323           11.92
ff_cold vswr 2:1 at 270 deg, 928 MHz, 55 %                     0.42      1.955      -0.405           12.52
ff_cold vswr 2:1 at 292.5 deg, 863 MHz, 45 %                   0.42      1.955      -0.101           11.17
ff_cold vswr 2:1 at 292.5 deg, 863 MHz, 55 %                   0.42      1.954      -0.176           12.10
ff_cold vswr 2:1 at 292.5 deg, 928 MHz, 45 %                   0.42      1.956      -0.292           11.82
ff_cold vswr 2:1 at 292.5 deg, 928 MHz, 55 %                   0.42      1.955      -0.399           12.58
ff_cold vswr 2:1 at 315 deg, 863 MHz, 45 %                     0.42      1.955      0.019            10.67
ff_cold vswr 2:1 at 315 deg, 863 MHz, 55 %                     0.42      1.954      -0.035           11.60
ff_cold vswr 2:1 at 315 deg, 928 MHz, 45 %                     0.42      1.956      -0.187           11.50
ff_cold vswr 2:1 at 315 deg, 928 MHz, 55 %                     0.42      1.955      -0.283           12.38
ss_hot  863 MHz, 45 %                                          0.62      1.756      0.024            8.67
ss_hot  863 MHz, 55 %                                          0.62      1.762      0.026            9.10
ss_hot  928 MHz, 45 %                                          0.62      1.769      0.015            8.19
ss_hot  928 MHz, 55 %                                          0.62      1.768      -0.002           7.32
ff_cold vswr 2:1 at 270 deg, 928 MHz, 55 %, largest step 10 ps 0.42      1.956      -0.383           12.54
======= ====================================================== ========= ========== ================ ==========

Every run met the device voltage row and gave at least 7 dBm.
