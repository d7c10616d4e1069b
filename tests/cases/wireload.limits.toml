kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 0.15e-15, sigma_vt = 0.015}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.2, cwire = 0.25e-15, sigma_vt = 0.015}

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 6.0
at = {temp = [-40, 125]}

[[spec]]
name = "power"
figure = "power.total_mw"
max = 30
corners = ["tt"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
