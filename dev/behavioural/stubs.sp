* Behavioural stand-ins for blocks that are off in the loop
.subckt divider vdd vss vp vn en div_clk div4_clk
Rdiv div_clk vss 10k
Rdiv4 div4_clk vss 10k
.ends divider
.subckt pfd vdd vss ref div en up dn
Rup up vss 10k
Rdn dn vss 10k
.ends pfd
.subckt dzpump vdd vss up dn en vctrl ib active
Ractive active vss 10k
Rib ib vss 20k
.ends dzpump
.subckt outbuf vdd vss vp vn out_p out_n ib
Rib ib vss 20k
Bp out_p vss v = '0.5 + v(vp) - v(vn)'
Bn out_n vss v = '0.5 - v(vp) + v(vn)'
.ends outbuf
