include = "signoff/demo.limits.toml"

[[spec]]
name = "swing"
figure = "tran.swing_v"
max = 1.98
unit = "V"
about = "highest |Vout| swing"

[[spec]]
name = "spare"
figure = "tran.spare_v"
max = 1
unit = "V"
about = "spare row"
