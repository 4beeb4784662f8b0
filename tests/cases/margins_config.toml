include = "signoff/crissa.limits.toml"
name = "crissa"

[[bench]]
name = "osc"
command = "true"

[[bench]]
name = "model"
command = "true"

[[bench]]
name = "loop"
command = "true"

[[bench]]
name = "sspd_tb"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "no circuit"

[[spec]]
name = "sampler_slope_crossings"
figure = "sspd_tb.slope_mv_per_ps"
min = 8
unit = "mV/ps"
corners = ["ss"]
reason = "the slow crossings"
at = {temp = [-40, 125]}
