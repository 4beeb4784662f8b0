* phase window
.subckt phasewin vdd vss hp hn late phase_ok

* window comparator preamps
Nwa1 wa1 hp ws1 vss nmos_slvt nfin=1                  $ 1 fin: threshold accuracy is not critical
Nwa2 wa2 hn ws2 vss nmos_slvt nfin=1
Rwa1 vdd wa1 {20k*rscale}
Rwa2 vdd wa2 {30k*rscale}
Nwb1 wb1 hp ws3 vss nmos_slvt nfin=1
Nwb2 wb2 hn ws4 vss nmos_slvt nfin=1
Rwb1 vdd wb1 {30k*rscale}
Rwb2 vdd wb2 {20k*rscale}
Rwt1 ws1 vss {40k*rscale}
Rwt2 ws2 vss {40k*rscale}
Rwd1 ws1 ws2 {100k*rscale}
Rwt3 ws3 vss {40k*rscale}
Rwt4 ws4 vss {40k*rscale}
Rwd2 ws3 ws4 {100k*rscale}

* latch above the window
Nlat la_x late vss vss nmos_lvt nfin=2
Nlai1 la_a wa2 la_x vss nmos_lvt nfin=2
Nlai2 la_b wa1 la_x vss nmos_lvt nfin=2
Nlac1 la_on la_op la_a vss nmos_lvt nfin=1
Nlac2 la_op la_on la_b vss nmos_lvt nfin=1
Nlap1 la_on la_op vdd vdd pmos_lvt nfin=1
Nlap2 la_op la_on vdd vdd pmos_lvt nfin=1
Nlar1 la_on late vdd vdd pmos_lvt nfin=1
Nlar2 la_op late vdd vdd pmos_lvt nfin=1
Nlar3 la_a late vdd vdd pmos_lvt nfin=1
Nlar4 la_b late vdd vdd pmos_lvt nfin=1

* latch below the window
Nlbt lb_x late vss vss nmos_lvt nfin=2
Nlbi1 lb_a wb1 lb_x vss nmos_lvt nfin=2
Nlbi2 lb_b wb2 lb_x vss nmos_lvt nfin=2
Nlbc1 lb_on lb_op lb_a vss nmos_lvt nfin=1
Nlbc2 lb_op lb_on lb_b vss nmos_lvt nfin=1
Nlbp1 lb_on lb_op vdd vdd pmos_lvt nfin=1
Nlbp2 lb_op lb_on vdd vdd pmos_lvt nfin=1
Nlbr1 lb_on late vdd vdd pmos_lvt nfin=1
Nlbr2 lb_op late vdd vdd pmos_lvt nfin=1
Nlbr3 lb_a late vdd vdd pmos_lvt nfin=1
Nlbr4 lb_b late vdd vdd pmos_lvt nfin=1

* hold the decisions for the cycle
Nsa1p oka la_op vdd vdd pmos_lvt nfin=1
Nsa2p oka oka_b vdd vdd pmos_lvt nfin=1
Nsa1n oka la_op sa1 vss nmos_lvt nfin=1
Nsa2n sa1 oka_b vss vss nmos_lvt nfin=1
Nsa3p oka_b la_on vdd vdd pmos_lvt nfin=1
Nsa4p oka_b oka vdd vdd pmos_lvt nfin=1
Nsa3n oka_b la_on sa2 vss nmos_lvt nfin=1
Nsa4n sa2 oka vss vss nmos_lvt nfin=1
Nsb1p okb lb_op vdd vdd pmos_lvt nfin=1
Nsb2p okb okb_b vdd vdd pmos_lvt nfin=1
Nsb1n okb lb_op sb1 vss nmos_lvt nfin=1
Nsb2n sb1 okb_b vss vss nmos_lvt nfin=1
Nsb3p okb_b lb_on vdd vdd pmos_lvt nfin=1
Nsb4p okb_b okb vdd vdd pmos_lvt nfin=1
Nsb3n okb_b lb_on sb2 vss nmos_lvt nfin=1
Nsb4n sb2 okb vss vss nmos_lvt nfin=1

* both inside gives phase_ok
Nok1p ok_b oka vdd vdd pmos_lvt nfin=1
Nok2p ok_b okb vdd vdd pmos_lvt nfin=1
Nok1n ok_b oka ok_s vss nmos_lvt nfin=1
Nok2n ok_s okb vss vss nmos_lvt nfin=1
Nokip phase_ok ok_b vdd vdd pmos_lvt nfin=2           $ 2 fins: drives the logic input
Nokin phase_ok ok_b vss vss nmos_lvt nfin=2

* local wiring
Cw_wa1 wa1 vss {cwire}
Cw_ws1 ws1 vss {cwire}
Cw_wa2 wa2 vss {cwire}
Cw_ws2 ws2 vss {cwire}
Cw_wb1 wb1 vss {cwire}
Cw_ws3 ws3 vss {cwire}
Cw_wb2 wb2 vss {cwire}
Cw_ws4 ws4 vss {cwire}
Cw_la_x la_x vss {cwire}
Cw_la_a la_a vss {cwire}
Cw_la_b la_b vss {cwire}
Cw_la_on la_on vss {cwire}
Cw_la_op la_op vss {cwire}
Cw_lb_x lb_x vss {cwire}
Cw_lb_a lb_a vss {cwire}
Cw_lb_b lb_b vss {cwire}
Cw_lb_on lb_on vss {cwire}
Cw_lb_op lb_op vss {cwire}
Cw_oka oka vss {cwire}
Cw_oka_b oka_b vss {cwire}
Cw_sa1 sa1 vss {cwire}
Cw_sa2 sa2 vss {cwire}
Cw_okb okb vss {cwire}
Cw_okb_b okb_b vss {cwire}
Cw_sb1 sb1 vss {cwire}
Cw_sb2 sb2 vss {cwire}
Cw_ok_b ok_b vss {cwire}
Cw_ok_s ok_s vss {cwire}
.ends phasewin
