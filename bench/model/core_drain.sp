slomar model bench: drain capacitance of the open switch with its gate network
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/slomar_package.spice

* the die's ground through the package's ground bonds
* The other pads carry nothing here, so each end of their bonds is held by 1 Mohm.
xpackage vdig_die vss drain_pad series out vdig_board 0 drain_board series_board out_board slomar_package
rvdig_die vdig_die vss 1meg
rdrain_die drain_pad vss 1meg
rseries_die series vss 1meg
rout_die out vss 1meg
rvdig_board vdig_board 0 1meg
rdrain_board drain_board 0 1meg
rseries_board series_board 0 1meg
rout_board out_board 0 1meg

* the extracted core with its last inverter holding gate_cs low
vdrv vdrv vss {vdig}
vdrive drive vss {vdig}
xcore drain gate_cg gate_cs drive vdrv vss slomar_core

* gate resistor as in the top level, from vcg at its settled level
vvcg vcg vss {vcg_level}
xrg vcg gate_cg vss sky130_fd_pr__res_high_po w=1 l=5

* drain forced through a class-e like hump, zero for half the period and a half sine of peak pi vdd
* The hump averages vdd as the drain does. It starts at the phase where it equals vdd, so the
* operating point leaves gate_cg at its mean and the 7 ns gate network need not settle.
.param f0=900e6 peak={3.14159265*vdd} lead={asin(1/3.14159265)/(2*3.14159265*900e6)}
bdrain drain_force vss v = {peak}*max(0, sin(2*3.14159265*{f0}*(time+{lead})))
vdrain drain_force drain 0

.save v(drain) v(gate_cg) v(vss) i(vdrain)

.control
tran 1p 4.5n
* third and fourth periods, from the start of a hump (2.16494 ns) and its peak a quarter period later
let current = i(vdrain)
meas tran charge_c integ current from=2.16494n to=2.44271n
let drain_die = v(drain)-v(vss)
let gate_die = v(gate_cg)-v(vss)
meas tran drain_top find drain_die at=2.44271n
meas tran gate_top find gate_die at=2.44271n
meas tran gate_bottom min gate_die from=2.16494n to=4.38716n
meas tran gate_mean avg gate_die from=2.16494n to=4.38716n
let cdrain_pf = 1e12*charge_c/drain_top
let gate_share = (gate_top-gate_bottom)/drain_top
echo "cdrain_pf = $&cdrain_pf"
echo "gate_share = $&gate_share"
echo "gate_low_v = $&gate_bottom"
echo "gate_mean_v = $&gate_mean"
.endc
.end
