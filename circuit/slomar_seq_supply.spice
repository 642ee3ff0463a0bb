.subckt slomar_seq_supply vdig vseq vss

* The sequencer's supply, vdig less one lvt threshold, about 1.1 to 1.45 V.
* The kit's standard cells have series pfet stacks whose inner nodes float once both neighbours
* are off. The rest of an input edge then kicks such a node above the cell's supply until the p+ to
* n-well junction holds it, about 0.5 V higher, and the off device below carries both. On vseq
* that stays within 1.98 V up to 1.45 V at ff_cold and 1.5 V at ff_hot, and the cells still work
* down to 1.05 V at ss_cold and 0.95 V at ss_hot.

* follower
* Its p-well sits over deep n-well and is tied to vseq, so no body effect adds to its drop.
* Wide, so that vseq falls by only about 0.13 V from no load to the awake sequencer's 8 uA.
xfollow vdig vdig vseq vseq sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bleeder
* An hvt pfet diode to vss in its own n-well: it draws 0.3 uA at ss_cold and 2 uA at ff_hot, so
* vseq cannot rise on a sleeping sequencer's leakage, and the steep rise of its current near
* 1.45 V holds vseq down at ff.
xbleed vss vss vseq vseq sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decoupling
* A clock edge of the awake sequencer takes about 0.15 pC, 40 mV on 4 pF.
xcseq vseq vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends slomar_seq_supply
