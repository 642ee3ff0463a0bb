slomar model bench: on-resistance of the closed switch against gate_cs and against its current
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

* the extracted core, its last inverter passing vdrv to gate_cs
vdrv vdrv vss {vdig}
vdrive drive vss 0
xcore drain gate_cg gate_cs drive vdrv vss slomar_core

* gate_cg where it sits while the switch conducts, following the drain through the coupling share
bgate gate_cg vss v = {gate_level}+{gate_share}*v(drain,vss)

idrain vss drain 10m

.control
* conductance against gate_cs at 10 mA, in twentieths of vdig
op
let rail = v(vdrv)-v(vss)
let step = rail/20
let top = rail+step/2
set rail_level = $&rail
set step_level = $&step
set top_level = $&top
dc vdrv 0 $top_level $step_level
let conductance = 0.01/(v(drain)-v(vss))
let full = conductance[20]
let share = conductance/full
let index = 0
while index < 21
  let point = share[index]
  echo "share$&index = $&point"
  let index = index + 1
end

* resistance against current at full drive, in steps of 10 mA
alter vdrv dc = $rail_level
dc idrain 0 100m 10m
let resistance = (v(drain)-v(vss))/(vector(11)*0.01+1e-12)
let index = 1
while index < 11
  let point = resistance[index]
  echo "ron$&index = $&point"
  let index = index + 1
end
.endc
.end
