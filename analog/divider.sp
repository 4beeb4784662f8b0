* divider
.subckt divider vdd vss vp vn en div_clk div4_clk
.ends divider
