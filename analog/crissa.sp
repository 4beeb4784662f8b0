* Crissa top
.subckt crissa vdd vss ref_in out_p out_n band4 band3 band2 band1 band0 vctrl_preset helper_en sspd_en pd
+ ref_clk_logic div4_clk active phase_ok

* Bias and reference
Xbias vdd vss pd ib_ring ib_sspd ib_dzpump ib_outbuf bias
Xrefbuf vdd vss ref_in ref_clk ref_clk_pfd ref_clk_logic refbuf

* Sampling loop
Xring vdd vss vctrl band4 band3 band2 band1 band0 ib_ring p1 n1 p2 n2 p3 n3 ring
Xsspd vdd vss p1 n1 ref_clk sspd_en vctrl ib_sspd phase_ok sspd
Xfilter vdd vss vctrl vctrl_preset loopfilter

* Helper loop
Xdivider vdd vss p2 n2 divider_en div_clk div4_clk divider
Xpfd vdd vss ref_clk_pfd div_clk helper_en up dn pfd
Xdzpump vdd vss up dn helper_en vctrl ib_dzpump active dzpump

* Divider enable
* The divider stays on in lock for lock detection, so only pd stops it.
Nden_p divider_en pd vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one enable net
Nden_n divider_en pd vss vss nmos_lvt nfin=1 $ 1 fin: pull-down of the same net

* Output
Xoutbuf vdd vss p1 n1 out_p out_n ib_outbuf outbuf

* Wire loads
Cw_vctrl vctrl vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_ref_clk ref_clk vss {cwire}
Cw_ref_clk_pfd ref_clk_pfd vss {cwire}
Cw_div_clk div_clk vss {cwire}
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
Cw_divider_en divider_en vss {cwire}
Cw_ib_ring ib_ring vss {cwire}
Cw_ib_sspd ib_sspd vss {cwire}
Cw_ib_dzpump ib_dzpump vss {cwire}
Cw_ib_outbuf ib_outbuf vss {cwire}
.ends crissa
