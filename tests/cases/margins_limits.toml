# Margins test limits
kind = "models"
kit = "asap7"

[models]
no_liberty = "test limits"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 0.3e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.2, cwire = 0.3e-15}

[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 3.5
unit = "GHz"

[[spec]]
name = "range_high"
figure = "osc.f_high_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 6
max = 24
unit = "MHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12.5
unit = "mW"
corners = ["tt"]
reason = "typical corner only"

[[spec]]
name = "jitter_stretch"
figure = "model.rj_ps"
max = 4
unit = "ps"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "functional bench"

[[spec]]
name = "route"
figure = "flow.violations"
max = 0
corners = ["tt"]
reason = "the flow runs its own corners"
