* Top with one block twice
.subckt crissa vdd vss in out
Xamp1 vdd vss in mid amp
Xamp2 vdd vss mid out amp
.ends crissa
