* sspd
.subckt sspd vdd vss vp vn ref_clk en vctrl ib phase_ok
.ends sspd
