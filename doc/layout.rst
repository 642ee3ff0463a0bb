Core layout
===========

The core (``slomar_core``) is drawn by one Magic script, layout/slomar_core.tcl.
The script places the kit's devices with ``magic::gencell`` and paints the
straps, buses and vias by hand. ``make layout`` runs it in batch and writes
build/layout/slomar_core.mag and build/layout/slomar_core.gds, then extracts
the flattened core with its parallel fingers merged into
build/layout/slomar_core_merged.spice, the netlist that every bench
simulates. None of these is kept in the repository.

.. figure:: figures/slomar_core_layout.png
   :width: 100%

   The drawn core from build/layout/slomar_core.gds: diffusion, poly, local
   interconnect, metal1 to metal5 and the MIM layer. Drawn by
   scripts/plot_layout.py at revision 08197c7.

Floorplan
---------

The cell is 128.2 um wide and 47.9 um high (6144 um2). Every device keeps the
generator's orientation, with vertical fingers of 5 um on a 0.48 um pitch.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Part
     - Devices
     - Place
   * - Common-source switch
     - 8 x nfet_01v8_lvt, nf=10
     - lower row, one device a 12.6 um slice, x = 0 to 100.8 um
   * - Common-gate switch
     - 8 x nfet_01v8, nf=24
     - upper row, 6.6 um above the common-source row in the same slices
   * - Last driver stage
     - nfet_01v8 nf=7, pfet_01v8 nf=24
     - left of the switch, the nfet beside the common-source gates and the
       pfet above it in its own n-well
   * - Cg (2 x 1 pF)
     - cap_mim_m3_1, 22.2 x 22.2 um
     - above the common-gate row, first and second slots
   * - Cc (1 pF)
     - cap_mim_m3_1, 22.2 x 22.2 um
     - third slot
   * - Cshunt (0.7 pF)
     - cap_mim_m3_1, 18 x 18 um
     - fourth slot, over the right end of the drain strap

The capacitors' widths and lengths are set at the top of the script. Each
slot is as wide as the widest capacitor and 3.8 um more, and the straps and
the tap ring follow the largest capacitor, so a change of size is made in
one line there and in the schematic. A p-tap ring on local interconnect and
metal1 surrounds the whole cell and ties the substrate around the switch.

Straps and buses
----------------

Each slice has its common-source drains and its common-gate sources facing
each other across the two gate straps between the rows, and one metal2 strap
(6.2 um wide) joins them along the row. This strap is the mid node, labelled
``mid`` so that the extracted netlist keeps the name. The fingers are
contacted to the straps by via1 on every diffusion column, sources and drains
on alternate columns.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Strap
     - Joins
   * - vss
     - metal2 under the common-source row, with a metal3 and metal4 bus
       (5.0 um each) over it from one side of the cell to the other, joined
       by via2 and via3 along its length
     - common-source sources, last-stage nfet source, bottom of the p-tap
       ring, the return straps of the capacitors
   * - vss returns
     - metal4, 4.0 um, over the capacitors and down both sides of the cell
       to the bus
     - bottom plates of Cg and Cshunt, each through its own via3 column
   * - mid
     - metal2, 6.2 um, between the rows
     - common-source drains, common-gate sources
   * - drain
     - metal2 2.2 um, metal3 5.9 um and metal4 5.5 um over the common-gate
       row, joined by via2 and via3 along it
     - common-gate drains, Cc bottom plate, Cshunt top plate, drain pin
   * - gate_cs
     - metal1 feed, 7.8 um wide, from the inverter output strap (metal2) down
       to a 2.0 um metal1 bus under the common-source row
     - last-stage drains, common-source gates
   * - gate_cg
     - metal1 bus over the common-gate row, stacked to a 2.0 um metal5 bus at
       the left end
     - common-gate gates, Cc and Cg top plates
   * - vdrv
     - metal2, 4.2 um, over the pfet
     - pfet sources, n-well tap

Every gate has a metal1 ring on both ends of its fingers, and each row is fed
from the left end only, so the gates of all slices see the same feed. The
gate_cg bus runs on metal5 along the lower edge of the capacitors and reaches
each top plate through via4 and a metal4 stub. The top plates of Cc and both
Cg units are on gate_cg, so the substrate capacitance of their bottom plates
stays off the divider. Cc's bottom plate drops straight onto the metal3 drain
strap. Cshunt's top plate reaches the drain strap through metal4 and via3.
Its bottom plate joins the right return strap directly, and the bottom plates
of Cg reach the return strap over the capacitors. The bottom row of the tap
ring is held 14.55 um from the common-gate drains, inside the 15 um of the
latch-up rule, which bounds the gate bus and the vss bus in height.

Current density
---------------

The straps are sized for their average and rms current in steady
transmission at ff_hot (1.1 V, vdig 1.89 V), where the switch carries the most
current. ``make straps`` runs the tx testbench at that corner with the
channel current of each device of the merged core and the current of each
MIM saved, and scripts/strap_currents.py takes the average and rms of each
strap's current over the 36 carrier periods before rf_en falls. A strap is
taken to carry its whole current through its narrowest section, which holds
for the drain strap, fed from the pin at its right end, and overstates the
vss bus, whose pin runs along its length. Parallel metals share a strap's
current by their widths. An inner diffusion column carries the current of
the two fingers beside it. Via cuts are counted in the GDS inside each row
of vias that the layout script draws for a strap. The limits are those of
the kit's technology LEF (sky130_fd_sc_hd__nom.tlef) at Tj 90 C, average and
rms for metals and average for cuts, which the LEF gives for no other
quantity. A burst transmitter runs far below these averages, and the table
takes them as if it transmitted without end.

.. straps: generated by scripts/strap_currents.py, do not edit by hand

From ``make straps`` (tx at ff_hot) at revision 89cc83e, over the 36 carrier periods before rf_en falls, on the merged core.

=============================================================== ====== ============= ============ ======== ================= =================== ===
Strap                                                           Layer  Width or cuts Average (mA) Rms (mA) Density           Limit               Met
=============================================================== ====== ============= ============ ======== ================= =================== ===
vss bus over the common-source row                              metal3 5 um          10.05        13.74    2.01 / 2.75 mA/um 6.8 / 14.9 mA/um    yes
vss bus over the common-source row                              metal4 5 um          10.05        13.74    2.01 / 2.75 mA/um 6.8 / 14.9 mA/um    yes
vss return straps of Cg and Cshunt                              metal4 4 um          0.00         9.30     0.00 / 2.33 mA/um 6.8 / 14.9 mA/um    yes
mid strap between the rows                                      metal2 8 x 12.6 um   18.65        28.32    0.18 / 0.28 mA/um 2.8 / 6.1 mA/um     yes
drain strap                                                     metal3 5.9 um        9.65         13.25    1.64 / 2.25 mA/um 6.8 / 14.9 mA/um    yes
drain strap                                                     metal4 5.5 um        9.00         12.35    1.64 / 2.25 mA/um 6.8 / 14.9 mA/um    yes
gate_cs feed from the last stage                                metal1 7.8 um        0.00         6.04     0.00 / 0.77 mA/um 2.8 / 6.1 mA/um     yes
gate_cs bus under the common-source row                         metal1 2 um          0.00         6.04     0.00 / 3.02 mA/um 2.8 / 6.1 mA/um     yes
vdrv strap over the last-stage pfet                             metal2 4.2 um        1.46         4.35     0.35 / 1.04 mA/um 2.8 / 6.1 mA/um     yes
gate_cg bus over the capacitors                                 metal5 2 um          0.00         3.81     0.00 / 1.91 mA/um 10.17 / 22.34 mA/um yes
columns of the common-gate switch                               metal1 0.23 um       0.19         0.28     0.84 / 1.23 mA/um 2.8 / 6.1 mA/um     yes
columns of the common-source switch                             metal1 0.23 um       0.47         0.71     2.03 / 3.08 mA/um 2.8 / 6.1 mA/um     yes
columns of the last-stage nfet                                  metal1 0.23 um       0.42         1.20     1.81 / 5.20 mA/um 2.8 / 6.1 mA/um     yes
columns of the last-stage pfet                                  metal1 0.23 um       0.12         0.36     0.53 / 1.58 mA/um 2.8 / 6.1 mA/um     yes
sources to the vss bus                                          mcon   728 cuts      20.10        29.67    0.028 mA a cut    0.36 mA a cut       yes
sources to the vss bus                                          via1   312 cuts      20.10        29.67    0.064 mA a cut    0.29 mA a cut       yes
sources to the vss bus                                          via2   1450 cuts     20.10        29.67    0.014 mA a cut    0.48 mA a cut       yes
sources to the vss bus                                          via3   1450 cuts     20.10        29.67    0.014 mA a cut    0.48 mA a cut       yes
common-source drains to the mid strap                           mcon   560 cuts      18.65        28.32    0.033 mA a cut    0.36 mA a cut       yes
common-source drains to the mid strap                           via1   240 cuts      18.65        28.32    0.078 mA a cut    0.29 mA a cut       yes
common-gate sources to the mid strap                            mcon   1456 cuts     18.65        28.32    0.013 mA a cut    0.36 mA a cut       yes
common-gate sources to the mid strap                            via1   624 cuts      18.65        28.32    0.030 mA a cut    0.29 mA a cut       yes
common-gate drains to the drain strap                           mcon   1344 cuts     18.65        27.08    0.014 mA a cut    0.36 mA a cut       yes
common-gate drains to the drain strap                           via1   576 cuts      18.65        27.08    0.032 mA a cut    0.29 mA a cut       yes
common-gate drains to the drain strap                           via2   920 cuts      18.65        27.08    0.020 mA a cut    0.48 mA a cut       yes
common-gate drains to the drain strap                           via3   1512 cuts     18.65        27.08    0.012 mA a cut    0.48 mA a cut       yes
gate_cs feed onto the inverter output                           via1   110 cuts      0.00         6.04     0.000 mA a cut    0.29 mA a cut       yes
last-stage pfet sources to vdrv                                 mcon   182 cuts      1.46         4.35     0.008 mA a cut    0.36 mA a cut       yes
last-stage pfet sources to vdrv                                 via1   78 cuts       1.46         4.35     0.019 mA a cut    0.29 mA a cut       yes
Cshunt top plate to the drain strap                             via3   54 cuts       0.00         4.16     0.000 mA a cut    0.48 mA a cut       yes
common-gate gate bus up to the gate_cg bus (Cc's whole current) via1   48 cuts       0.00         3.81     0.000 mA a cut    0.29 mA a cut       yes
common-gate gate bus up to the gate_cg bus (Cc's whole current) via2   30 cuts       0.00         3.81     0.000 mA a cut    0.48 mA a cut       yes
common-gate gate bus up to the gate_cg bus (Cc's whole current) via3   30 cuts       0.00         3.81     0.000 mA a cut    0.48 mA a cut       yes
common-gate gate bus up to the gate_cg bus (Cc's whole current) via4   2 cuts        0.00         3.81     0.000 mA a cut    2.49 mA a cut       yes
=============================================================== ====== ============= ============ ======== ================= =================== ===

.. straps end

Pins
----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - drain
     - metal3
     - right end of the drain strap
   * - gate_cg
     - metal4
     - left end, on the stack to the metal5 bus
   * - gate_cs
     - metal2
     - left end of the switch, on the inverter output
   * - drive
     - metal1
     - between the last-stage gates
   * - vdrv
     - metal2
     - top of the last stage
   * - vss
     - metal4
     - the whole length of the vss bus

Extraction
----------

signoff's own extraction gives one MOS a finger, 303 in the core. ``make
layout`` therefore also runs layout/slomar_core_merged.tcl, which flattens the
core and has ext2spice merge its parallel fingers, and writes the core twice:
merged (4 MOS, the 4 MIM capacitors and the wiring capacitances) and one
device a finger. scripts/merged_core.py gives the merged netlist the
schematic's name and port order and two corrections. ext2spice gives a merged
device the junction areas and perimeters of one finger, so each device takes
instead the sum over its fingers on each net, divided by m. The kit's
mismatch divides a device's draw by the square root of its area, counted with
the parameter mult and not with m, so each device carries mult equal to m.
Without mult a merged device would draw the mismatch of one finger. The
straps' resistance enters as three lumped resistors (Wire resistance below).

Both configurations name the merged netlist with ``extracted`` on the core's
[[cell]]. signoff then matches it against the schematic and requires at least
half of Magic's wiring capacitance in it before any bench simulates it. The
save lists of the tx, stuck and core benches take the core's nets from the
same file.

The record Merged core against one MOS a finger (``make run_core_netlists``
at revision 286e977) runs the tx testbench at ff_hot and ss_hot on both
netlists. Output power agrees within 0.001 dB and stress_v within 0.7 mV, and
a run takes 61 s (ff_hot) and 68 s (ss_hot) of ngspice CPU on the merged core
against 178 s and 154 s with one MOS a finger. The record Mismatch of the
merged core (``make run_core_mismatch``, same revision) runs the 10 mismatch
samples of the sign-off at ff_cold on both, and on the merged netlist with m
alone. The merged netlist follows the per-finger one within 0.009 dB in every
sample, and the spread of output power is 0.115 dB against 0.113 dB. With m
alone a sample drifts by up to 0.053 dB and the spread grows to 0.125 dB.
stress_v agrees in every sample but one, in which the per-finger run's
highest figure is the Vgs of a driver device (xdriver.xclock2.xn, 1.962 V)
and not the core's.

Verification
------------

``signoff run signoff/slomar_core.toml`` at revision 0e4bc52 gave SIGNOFF
PASS. DRC found no error (the kit's KLayout deck and Magic's full rules,
antenna rules not run), LVS matched 22 merged devices and 6 ports, and the
merged netlist holds 841.5 fF of wiring. The drawn capacitors equal the
schematic's (four 22.2 x 22.2 um units).

.. list-table:: Largest wiring capacitances of the merged core
   :header-rows: 1

   * - Between
     - fF
   * - drain, mid
     - 201.4
   * - gate_cg, vss
     - 133.2
   * - gate_cs, vss
     - 105.1
   * - mid, vss
     - 99.5
   * - drain, gate_cg
     - 92.0
   * - drain, vss
     - 73.8
   * - gate_cg, mid
     - 48.0

The 92.0 fF from drain to gate_cg adds about 9 % to Cc. The gate_cs feed and
the wider gate bus under the vss strap add 26 fF on gate_cs.

The core bench (bench/core.sp) drives the core through the driver and the
bias and loads it with slomar_load, the 0.4 pF pad, the 1 nH bond wire and
50 ohm for one 150 ns burst. The row core_device_voltage takes the highest
|Vds|, |Vdg| or |Vgs| over every MOS of the core.

.. list-table:: core bench, ``signoff run signoff/slomar_core.toml`` at revision 0e4bc52
   :header-rows: 1

   * - Corner
     - core.stress_v (V)
     - Drain peak (V)
     - mid peak (V)
     - gate_cg peak (V)
   * - tt
     - 1.848
     - 2.856
     - 1.349
     - 2.074
   * - ss_hot
     - 1.758
     - 2.384
     - 1.197
     - 1.949
   * - ss_cold
     - 1.763
     - 2.459
     - 1.165
     - 1.958
   * - ff_cold
     - 1.927
     - 3.466
     - 1.620
     - 2.258
   * - ff_hot
     - 1.930
     - 3.304
     - 1.606
     - 2.212

The limit is 1.98 V and is met at every corner. At every corner the highest
figure is the Vgs of the last-stage nfet, set by the overshoot of drive above
vdig at the start of the burst. The drain peaks at the first pulses of the
burst. A run of the core bench takes 11 to 13 s of ngspice CPU.

Wire resistance
---------------

The kit's nfet_01v8_lvt and nfet_01v8 hold each finger's own source and drain
resistance, from the middle of its contacts to its gate (nrd = nrs = 0.14/w by
default, with rsh = 89.1 nf/w + 443.5 ohm, about 12.9 ohm a side for a 5 um
finger). Magic's resistance extraction puts its own resistors on the same path:
3.96 ohm from each finger's terminal to its diffusion and a 185 ohm resistor
for each contact from there to the local interconnect, about 34 ohm in all. A
run with the whole extraction therefore counts that path twice, and the core's
wire resistance is given by two bounds, each against the merged netlist with
capacitance only.

The lower bound is in every bench. ``make layout`` runs Magic's resistance
extraction of the flattened core from its GDS (layout/slomar_core_rc.tcl), one
MOS a finger, with each port at the centre of its pin. scripts/merged_core.py
shorts the resistors from every finger's terminal through its diffusion and
contacts, and reduces what remains on vss, mid and drain to the resistance that
the switch current meets with an equal share in each finger. The merged netlist
joins the switch's terminals to those nets through three resistors, and its
wiring capacitance stays on the nets themselves. signoff's lvs and pex pass on
it through ``extracted`` (``signoff run signoff/slomar_core.toml --only
drc,lvs,pex`` at revision 8daa5d2: no DRC violation, 22 devices and 6 ports
match, 826.9 fF and 3 resistors of wiring).

.. list-table:: Straps' lumped resistance, ``make layout`` at revision 44694e0
   :header-rows: 1

   * - Resistor
     - From
     - To
     - ohm
   * - Rstrap_vss
     - common-source sources (source_cs)
     - vss
     - 0.103
   * - Rstrap_mid
     - common-source drains (drain_cs)
     - mid, on the common-gate sources
     - 0.084
   * - Rstrap_drain
     - common-gate drains (drain_cg)
     - drain
     - 0.148

On vss most of the figure is the metal4 bus from the centre of the pin to its
ends, so it overstates a bus that the level above joins along its length. On
mid it is the local interconnect and its contacts in each column, and on drain
the metal3 and metal4 strap fed from the pin at its right end.

The upper bound is signoff's extraction with wire resistance (``parasitics =
"rc"``, one MOS a finger) with nrd = nrs = 0 on every MOS, so that the path from
each finger's terminal to its contacts counts once, by Magic's reckoning. It is
not in the sign-off. The record Core with wire resistance (``make run_core_rc``)
runs the tx testbench at ff_hot and ss_hot on the merged netlist with
capacitance only, on the merged netlist with the straps (the sign-off's) and on
that extraction.

.. list-table:: tx testbench, record Core with wire resistance (``make run_core_rc`` at revision a4cd025)
   :header-rows: 1

   * - Corner
     - Capacitance only (dBm)
     - Straps lumped, lower bound (dBm)
     - Extraction with nrd = nrs = 0, upper bound (dBm)
     - Drain efficiency, capacitance only, lower and upper bound (%)
   * - ff_hot
     - 10.738
     - 10.628 (-0.109 dB)
     - 10.345 (-0.393 dB)
     - 57.11, 56.34, 53.83
   * - ss_hot
     - 9.014
     - 8.899 (-0.116 dB)
     - 8.580 (-0.435 dB)
     - 54.90, 54.10, 51.61

At ss_hot the upper bound keeps 8.580 dBm, above the 8 dBm that holds 1 dB
over the specification's 7 dBm. The lower bound misses the aim that the straps
cost at most 0.1 dB by 0.009 dB at ff_hot and 0.016 dB at ss_hot. A run of the
upper bound takes 2855 s (ff_hot) and 2638 s (ss_hot) of ngspice CPU, against
about 50 s for the merged netlist with or without the straps, because
signoff's extraction keeps one MOS a finger and 12921 resistors.

A metal5 strap over the drain strap and the vss bus, each joined by via4 rows
in pieces, was tried on a copy of the layout at revision 316e6d4 (DRC and LVS
clean). It gave 0.094 ohm on vss and 0.121 ohm on drain, and the tx testbench
at ss_hot gave 8.906 dBm against 9.010 dBm with capacitance only, 0.105 dB
(``signoff sim``, not a record), so it was not kept. What remains is mostly in
the local interconnect, contacts and columns above the fingers (mid holds 0.084
ohm of it) and in the single point at which the network joins the vss pin.

Magic's resistance extraction joins one contact area to the metals above and
below it at the area's centre only. Each via row of the straps was first drawn
as one area, up to 120 um long, so the drain's metal3 and metal4 reached the
strap at the middle of the row alone. With the finger paths shorted the network
then gave 0.755 ohm on drain and 0.266 ohm on vss, against 0.148 and 0.103 ohm
once the rows were drawn in pieces. An earlier trial of a metal5 strap over
the drain with via4 along it changed nothing. Every via row longer than 4 um is therefore
drawn in pieces of at most 4 um with 0.4 um gaps, which leaves out about a
tenth of its cuts.

Faults
------

fault_layout_via leaves out the via4 from Cc's top plate to the gate_cg bus
and must fail LVS. It is run by the core's configuration. fault_cc_open
removes Cc from the schematic and the layout alike, which keeps LVS matched.
It was judged by core_device_voltage until Cshunt became 0.7 pF, after which
the core without Cc stayed at 1.927 V at ff_cold into 50 ohm. It now runs in
the amplifier's configuration and must fail antenna_device_voltage, where an
antenna at vswr 2:1 raises the drain peak. The fault's build,
``make layout``, writes the merged netlist again, so the fault is simulated on
the core without Cc.

.. list-table:: ``signoff run signoff/slomar_core.toml`` at revision 0e4bc52, with Cshunt at 1 pF
   :header-rows: 1
   :widths: 22 18 60

   * - Fault
     - Caught by
     - Result
   * - fault_layout_via
     - lvs
     - 8 nets in the layout against 7 in the schematic, with Cc's top plate
       on a net of its own
   * - fault_cc_open
     - core_device_voltage
     - 1.875 to 2.812 V, over the limit at four of the five corners
       (highest at ff_cold)

In the amplifier
----------------

signoff/slomar.toml gives slomar_core its layout and its merged extraction,
so tx, stuck, sleep and every row of the amplifier simulate the merged core
in place of the schematic. A missing extraction stops the build, and the save
lists never read the schematic core, so it cannot stand in. The drain's
estimated wire load is gone from circuit/slomar.spice, since the extracted
core holds that wiring. The estimates on rf_out, rf_in, vcg and the enables
are outside the core and stay.

The CPU time of every run of the amplifier's configuration other than the
mismatch samples was taken in a fresh clone at revision 286e977, one bench at
one corner at a time (``signoff sim signoff/slomar.toml BENCH --corner C
--samples 0 -j 1``), with /usr/bin/time around each ngspice. The model bench
runs several decks, so it was timed around its whole ``signoff sim``.

.. list-table:: CPU time of one run
   :header-rows: 1

   * - Bench
     - Runs
     - CPU of one run (s)
   * - tx
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 55 to 64
   * - tx, mismatch samples
     - 10 at ff_cold (record Mismatch of the merged core)
     - 57 to 63
   * - stuck
     - ff_cold, ss_cold and ss_hot, each at its own vdd and at 1.1 V
     - 55 to 61
   * - sleep
     - ff_hot, idle, with the carrier toggling, and with it parked at vdig/2
     - 52, 97 and 68
   * - driver
     - five corners
     - 34 to 39
   * - bias
     - five corners
     - 1.8 to 2.1
   * - model
     - five corners, whole bench
     - 28 to 32

No run takes more than 3 minutes of CPU. On signoff's own extraction, one
MOS a finger, a tx run took 154 to 178 s (record Merged core against one MOS
a finger), and the sleep run with the carrier toggling took about 150 s over
its former 800 ns.

``make tx SIM_JOBS=3`` in a fresh clone at revision 439e128 took 259 s of
wall time and 695 s of CPU, the build included: the nominal run at tt and its
10 mismatch samples, three at a time. signoff's default is one run a core,
which on 8 cores would take the 11 runs in two rounds in place of four,
about 2.3 minutes by the same figures. That was not run, since this machine
was shared.

