slomar model bench: on-resistance of the closed switch against gate_cs and against its current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the extracted core, its last inverter passing vdrv to gate_cs
vdrv vdrv 0 {vdig}
vdrive drive 0 0
xcore drain gate_cg gate_cs drive vdrv 0 slomar_core

* gate_cg where it sits while the switch conducts, following the drain through the coupling share
bgate gate_cg 0 v = {gate_level}+{gate_share}*v(drain)

idrain 0 drain 10m

.control
* conductance against gate_cs at 10 mA, in twentieths of vdig
op
let rail = v(vdrv)
let step = rail/20
let top = rail+step/2
set rail_level = $&rail
set step_level = $&step
set top_level = $&top
dc vdrv 0 $top_level $step_level
let conductance = 0.01/v(drain)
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
let resistance = v(drain)/(vector(11)*0.01+1e-12)
let index = 1
while index < 11
  let point = resistance[index]
  echo "ron$&index = $&point"
  let index = index + 1
end
.endc
.end
