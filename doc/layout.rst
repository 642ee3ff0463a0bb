Core layout
===========

The core (``slomar_core``) is drawn by one Magic script, layout/slomar_core.tcl.
The script places the kit's devices with ``magic::gencell`` and paints the
straps, buses and vias by hand. ``make layout`` runs it in batch and writes
build/layout/slomar_core.mag and build/layout/slomar_core.gds. Neither is kept
in the repository.

.. figure:: figures/slomar_core_layout.png
   :width: 100%

   The drawn core from build/layout/slomar_core.gds: diffusion, poly, local
   interconnect, metal1 to metal5 and the MIM layer. Drawn by
   scripts/plot_layout.py at revision 672ad4f.

Floorplan
---------

The cell is 123.9 um wide and 43.7 um high (5418 um2). Every device keeps the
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
     - above the common-gate row, first and second places
   * - Cc (1 pF)
     - cap_mim_m3_1, 22.2 x 22.2 um
     - third place
   * - Cshunt (1 pF)
     - cap_mim_m3_1, 22.2 x 22.2 um
     - fourth place, over the right end of the drain strap

A p-tap ring on local interconnect and metal1 surrounds the whole cell and
ties the substrate around the switch.

Straps and buses
----------------

Each slice has its common-source drains and its common-gate sources facing
each other across the two gate straps between the rows, and one metal2 strap (6.2 um
wide) joins them along the row. This strap is the mid node, labelled ``mid``
so that the extracted netlist keeps the name. The fingers are contacted to the
straps by via1 on every diffusion column, sources and drains on alternate
columns.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Strap
     - Joins
   * - vss
     - metal2, 4.4 um, under the common-source row
     - common-source sources, last-stage nfet source, bottom of the p-tap ring
   * - mid
     - metal2, 6.2 um, between the rows
     - common-source drains, common-gate sources
   * - drain
     - metal2 2.2 um with metal3 5.9 um above it, over the common-gate row
     - common-gate drains, Cc bottom plate, Cshunt top plate, drain pin
   * - gate_cs
     - metal1 bus under the common-source row
     - inverter output strap (metal2) at the left end
   * - gate_cg
     - metal1 bus over the common-gate row, stacked to metal5 at the left end
     - common-gate gates, Cc and Cg top plates
   * - vdrv
     - metal2 over the pfet
     - pfet sources, n-well tap

Every gate has a metal1 ring on both ends of its fingers, and each row is fed
from the left end only, so the gates of all slices see the same feed. The
gate_cg bus runs on metal5 along the lower edge of the capacitors and reaches
each top plate through via4 and a metal4 stub. The top plates of Cc and both
Cg units are on gate_cg, so the substrate capacitance of their bottom plates
stays off the divider. Cc's bottom plate drops straight onto the metal3 drain
strap. Cshunt's top plate reaches the drain strap through metal4 and via3,
and its bottom plate goes to the top of the p-tap ring like those of Cg.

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
     - metal2
     - bottom of the last stage, on the source strap

Verification
------------

``signoff run -j 3 signoff/slomar_core.toml`` at revision 21c3004 gave zero
DRC errors (the kit's KLayout deck and Magic's full rules, antenna rules not
run), and LVS matched 22 merged devices and 6 ports. The drawn capacitors
equal the schematic's (four 22.2 x 22.2 um units). The extraction is
capacitance only, 794.5 fF of wiring in all.

.. list-table:: Largest wiring capacitances of the extracted core
   :header-rows: 1

   * - Between
     - fF
   * - drain, mid
     - 197.6
   * - gate_cg, vss
     - 130.8
   * - mid, vss
     - 92.8
   * - drain, gate_cg
     - 86.8
   * - gate_cs, vss
     - 79.6
   * - drain, vss
     - 71.3
   * - gate_cg, mid
     - 48.1

The 86.8 fF from drain to gate_cg adds about 9 % to Cc.

The core bench (bench/core.sp) drives the extracted core through the driver
and the bias and loads it with slomar_load, the 0.4 pF pad, the 1 nH bond wire
and 50 ohm for one 150 ns burst. The row core_device_voltage takes the highest
|Vds|, |Vdg| or |Vgs| over every MOS of the core, one device a finger (303 MOS).
The figures below are from the extracted core, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - core.stress_v (V)
     - Drain peak (V)
     - mid peak (V)
     - gate_cg peak (V)
     - Highest on the switch (V)
   * - tt
     - 1.841
     - 2.775
     - 1.366
     - 2.084
     - 1.796
   * - ss_hot
     - 1.768
     - 2.556
     - 1.229
     - 1.976
     - 1.699
   * - ss_cold
     - 1.760
     - 2.618
     - 1.198
     - 1.987
     - 1.726
   * - ff_cold
     - 1.935
     - 3.271
     - 1.541
     - 2.187
     - 1.887
   * - ff_hot
     - 1.931
     - 3.188
     - 1.550
     - 2.172
     - 1.890

The limit is 1.98 V and is met at every corner. At every corner the highest
figure is the Vgs of a last-stage nfet finger, set by the overshoot of drive
above vdig at the start of the burst. On the switch the highest figure is the
Vgs of the common-source devices (gate_cs). The common-gate devices see at most
1.74 V (Vds at ff_cold). The drain peaks at the first pulses of the burst, with
the load's match re-centred for the pad.

With the driver's later mends, the sign-off run at revision be3c431
(``signoff run signoff/slomar_core.toml`` in ``.ci/run`` on a clean clone)
gave core.stress_v of 1.848 V (tt), 1.758 V (ss_hot), 1.763 V (ss_cold),
1.927 V (ff_cold) and 1.930 V (ff_hot) on the extracted core, with DRC clean,
LVS matched and both faults caught.

Faults
------

Two planted faults are run by the same configuration. fault_layout_via
leaves out the via4 from Cc's top plate to the gate_cg bus and must fail LVS.
fault_cc_open removes Cc from the schematic and the layout alike, which keeps
LVS matched, and must fail core_device_voltage. Both were caught in the run
above.

.. list-table::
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
     - 2.031 to 2.661 V, over the limit at all five corners (highest at
       ff_cold)

In the amplifier
----------------

signoff/slomar.toml gives slomar_core its layout, so tx, stuck, sleep and
every row of the amplifier simulate the extracted core in place of the
schematic. ``make`` extracts it with ``signoff extract signoff/slomar.toml
slomar_core`` into build/extracted/slomar_core.spice, and the save lists of the
tx, stuck and core benches take the core's nets from that netlist. A missing
extraction stops the build, and the save lists never read the schematic core,
so it cannot stand in.
The drain's estimated wire load is gone from circuit/slomar.spice, since the
extracted core holds that wiring. The estimates on rf_out, rf_in, vcg and the
enables are outside the core and stay.

.. list-table:: tx at ff_hot, ``signoff sim signoff/slomar.toml tx --corner ff_hot --samples 0``
   :header-rows: 1

   * - Figure
     - Schematic core
     - Extracted core
   * - Output power (dBm)
     - 10.888
     - 10.869
   * - Drain efficiency (%)
     - 60.79
     - 62.75
   * - PAE (%)
     - 50.14
     - 50.22
   * - Supply power (mW)
     - 24.39
     - 24.24
   * - Wake-up (ns)
     - 97.78
     - 97.78
   * - stress_v (V)
     - 2.011
     - 2.011
   * - MOS judged
     - 194
     - 479
   * - CPU time of the run (s)
     - 79
     - 194

The schematic column is from revision 399ceec with ``--schematic`` and the
30 fF drain estimate that the schematic then carried. The extracted column is
from revision 21c3004. At both, stress_v is the Vds of the driver's carrier
gate (xdriver.xgate.xne), outside the core. In the extracted core the
highest figure is 1.940 V, again the Vgs of a last-stage nfet finger. The run
takes about 2.5 times the CPU time, because Magic extracts one device a
finger.

At tt on the extracted core (``signoff sim signoff/slomar.toml tx --corner tt
--samples 0``, revision 6106945) tx gives 10.37 dBm, 62.8 % drain efficiency,
50.4 % PAE, 21.5 mW from the supplies and 98.9 ns of wake-up. stress_v is
1.927 V (Vds of the driver's enable stage xenable_ng), and 1.856 V in the
core. That run also takes 195 s of CPU.

With the carrier held high twice at ff_cold (``signoff sim
signoff/slomar.toml stuck --corner ff_cold --samples 0``, revision 21c3004),
stuck.stress_v is 1.968 V, again at the driver's carrier gate. The core's
highest figure there is 1.947 V and the drain peaks at 3.39 V. The run takes
183 s of CPU. The sleep bench at ff_hot (``signoff sim signoff/slomar.toml
sleep --corner ff_hot --samples 0``, revision 9524823) gives 1.226 uA from
vdd and vdig together, in 155 s of CPU.
