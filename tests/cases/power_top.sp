* Two-block top
.subckt crissa vdd vss in out
+ en
Xbias vdd vss en ib bias
Xamp vdd vss in out ib amp gain=2
Nen_p en_b en vdd vdd pmos_lvt nfin=2 $ enable inverter
Nen_n en_b en vss vss nmos_lvt nfin=1
Cw_out out vss {cwire}
.ends crissa
