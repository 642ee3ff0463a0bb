Antenna, band edge and carrier duty together
============================================

The sign-off runs the burst testbench with the antenna at vswr 2:1, at the band edges and at 45 and 55 % carrier duty one at a time. Here they are taken together at ff_cold, with the antenna on the capacitive side of vswr 2:1 (225 to 315 degrees, where the ring-down after the burst peaks highest), the band edges, both duties and the drain pad's low end (0.42 pF). The antenna's reactance is realised at 900 MHz, as in the sign-off. The run with the deepest ring-down is repeated with a largest time step of 10 ps against the testbench's 50 ps. At ss_hot the band edges and duties are run into 50 ohm with the pads at their high end (0.62 pF), for output power. The device voltage is taken over every MOS of the macro, through the first pulses, the burst and its ring-down.

Made by ``make run_antenna_combined`` at revision ``7c6a6bc``. The figures are from the extracted core and the other blocks' schematics, with the kit's models through ``signoff sim`` and the corners of bench/records/records.toml.

======= ====================================================== ========= ========== ================ ==========
corner  case                                                   pads (pF) device (V) lowest drain (V) pout (dBm)
======= ====================================================== ========= ========== ================ ==========
ff_cold vswr 2:1 at 225 deg, 863 MHz, 45 %                     0.42      1.955      -0.095           12.00
ff_cold vswr 2:1 at 225 deg, 863 MHz, 55 %                     0.42      1.954      -0.168           12.56
ff_cold vswr 2:1 at 225 deg, 928 MHz, 45 %                     0.42      1.957      -0.124           11.45
ff_cold vswr 2:1 at 225 deg, 928 MHz, 55 %                     0.42      1.955      -0.162           11.76
ff_cold vswr 2:1 at 247.5 deg, 863 MHz, 45 %                   0.42      1.955      -0.184           11.92
ff_cold vswr 2:1 at 247.5 deg, 863 MHz, 55 %                   0.42      1.954      -0.269           12.65
ff_cold vswr 2:1 at 247.5 deg, 928 MHz, 45 %                   0.42      1.956      -0.274           11.80
ff_cold vswr 2:1 at 247.5 deg, 928 MHz, 55 %                   0.42      1.956      -0.349           12.22
ff_cold vswr 2:1 at 270 deg, 863 MHz, 45 %                     0.42      1.955      -0.181           11.62
ff_cold vswr 2:1 at 270 deg, 863 MHz, 55 %                     0.42      1.954      -0.283           12.50
ff_cold vswr 2:1 at 270 deg, 928 MHz, 45 %                     0.42      1.956      -0.347           11.94
ff_cold vswr 2:1 at 270 deg, 928 MHz, 55 %                     0.42      1.955      -0.433           12.52
ff_cold vswr 2:1 at 292.5 deg, 863 MHz, 45 %                   0.42      1.955      -0.132           11.21
ff_cold vswr 2:1 at 292.5 deg, 863 MHz, 55 %                   0.42      1.954      -0.214           12.14
ff_cold vswr 2:1 at 292.5 deg, 928 MHz, 45 %                   0.42      1.956      -0.326           11.84
ff_cold vswr 2:1 at 292.5 deg, 928 MHz, 55 %                   0.42      1.955      -0.428           12.60
ff_cold vswr 2:1 at 315 deg, 863 MHz, 45 %                     0.42      1.955      -0.010           10.74
ff_cold vswr 2:1 at 315 deg, 863 MHz, 55 %                     0.42      1.954      -0.080           11.66
ff_cold vswr 2:1 at 315 deg, 928 MHz, 45 %                     0.42      1.956      -0.235           11.56
ff_cold vswr 2:1 at 315 deg, 928 MHz, 55 %                     0.42      1.955      -0.324           12.43
ss_hot  863 MHz, 45 %                                          0.62      1.756      0.025            8.70
ss_hot  863 MHz, 55 %                                          0.62      1.759      0.027            9.07
ss_hot  928 MHz, 45 %                                          0.62      1.772      0.014            8.19
ss_hot  928 MHz, 55 %                                          0.62      1.770      -0.001           7.52
ff_cold vswr 2:1 at 270 deg, 928 MHz, 55 %, largest step 10 ps 0.42      1.956      -0.411           12.54
======= ====================================================== ========= ========== ================ ==========

Every run met the device voltage row and gave at least 7 dBm.
