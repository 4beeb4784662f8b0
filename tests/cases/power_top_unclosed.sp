* Top without its end
.subckt crissa vdd vss in out
Xamp vdd vss in out amp
