include = "tests/cases/wireload.limits.toml"

[[bench]]
name = "osc"
command = "tclsh benches/osc.tcl"
cell = ["ring"]

[[bench]]
name = "power"
command = "tclsh benches/power.tcl"
cell = ["ring"]

[[bench]]
name = "cp"
command = "tclsh benches/cp.tcl"
cell = ["cp"]

[[bench]]
name = "logic"
command = "tclsh benches/logic/run.tcl"
no_corners = "register-transfer simulation"

[[spec]]
name = "duty_cycle"
figure = "osc.duty_error_pct"
max = 2
at = {temp = [-40, 125]}
