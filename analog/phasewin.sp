* phase window
.subckt phasewin vdd vss hp hn bufp bufn clk_b late phase_ok

* common mode of the buffer outputs, the bias of the quadrature taps
Rcm_p bufp cm {200k*rscale}                           $ 200 kOhm: 0.6% of the buffer's gain
Rcm_n bufn cm {200k*rscale}
Ccm cm vss {4f*cscale}                                $ 4 fF: holds cm still against the taps' currents

* quadrature taps, ac coupled from the buffer outputs
* The taps scale the swing by about 0.57, the ratio of the window's threshold to the quadrature
* sample, so that each preamp's two pairs see the same swing where it trips and their
* compression cancels.
Cqa_p bufp ap {1.3f*cscale}                           $ 1.3 fF: against the hold and the parasitics, the 0.57 ratio
Rqb_p ap cm {1meg*rscale}                             $ 1 MOhm: corner near 70 MHz, far below 4 GHz
Cqa_n bufn an {1.3f*cscale}
Rqb_n an cm {1meg*rscale}

* quarter-period delay from the inverted clock
Nd1p d1 clk_b vdd vdd pmos_lvt nfin=1                 $ 1 fin: light load on clk_b
Nd1n d1 clk_b vss vss nmos_lvt nfin=1
Nd2p d2 d1 vdd vdd pmos_lvt nfin=1                    $ 1 fin: seven unit stages make about a quarter ring period at tt
Nd2n d2 d1 vss vss nmos_lvt nfin=1
Nd3p d3 d2 vdd vdd pmos_lvt nfin=1
Nd3n d3 d2 vss vss nmos_lvt nfin=1
Nd4p d4 d3 vdd vdd pmos_lvt nfin=1
Nd4n d4 d3 vss vss nmos_lvt nfin=1
Nd5p d5 d4 vdd vdd pmos_lvt nfin=1
Nd5n d5 d4 vss vss nmos_lvt nfin=1
Nd6p d6 d5 vdd vdd pmos_lvt nfin=1
Nd6n d6 d5 vss vss nmos_lvt nfin=1
Nd7p qclk d6 vdd vdd pmos_lvt nfin=2                  $ 2 fins: drives both quadrature switches
Nd7n qclk d6 vss vss nmos_lvt nfin=2

* quadrature samplers
Nqp qp qclk ap vdd pmos_slvt nfin=4                   $ 4 fins: a few ps of tracking lag on the taps
Nqn qn qclk an vdd pmos_slvt nfin=4
Cqh_p qp vss {0.3f*cscale}                            $ 0.3 fF: small against the coupling, so the ratio holds while tracking
Cqh_n qn vss {0.3f*cscale}

* preamp above the window: held sample against the quadrature sample
Nwa1 wa1 hp ws1 vss nmos_lvt nfin=1                   $ 1 fin: the unit of every window pair
Nwa2 wa2 hn ws2 vss nmos_lvt nfin=1
Rwt1 ws1 vss {40k*rscale}                             $ 40 kOhm: about 6 uA a side at the held common mode
Rwt2 ws2 vss {40k*rscale}
Rwd1 ws1 ws2 {100k*rscale}                            $ 100 kOhm: keeps the pair linear to the trip point near 0.25 V
Nwa3 wa1 qn ws5 vss nmos_lvt nfin=1                   $ 1 fin: a copy of the held pair, tails and degeneration too
Nwa4 wa2 qp ws6 vss nmos_lvt nfin=1
Rwt5 ws5 vss {40k*rscale}
Rwt6 ws6 vss {40k*rscale}
Rwd3 ws5 ws6 {100k*rscale}
Rwa1 vdd wa1 {13.8k*rscale}                           $ 0.4 kOhm apart: with the latch's own lean, a floor of about 24 mV
Rwa2 vdd wa2 {14.2k*rscale}

* preamp below the window
Nwb1 wb1 hp ws3 vss nmos_lvt nfin=1
Nwb2 wb2 hn ws4 vss nmos_lvt nfin=1
Rwt3 ws3 vss {40k*rscale}
Rwt4 ws4 vss {40k*rscale}
Rwd2 ws3 ws4 {100k*rscale}
Nwb3 wb1 qp ws7 vss nmos_lvt nfin=1
Nwb4 wb2 qn ws8 vss nmos_lvt nfin=1
Rwt7 ws7 vss {40k*rscale}
Rwt8 ws8 vss {40k*rscale}
Rwd4 ws7 ws8 {100k*rscale}
Rwb1 vdd wb1 {14.6k*rscale}                           $ 1.2 kOhm apart: the same floor against the latch's lean
Rwb2 vdd wb2 {13.4k*rscale}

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
Cw_cm cm vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
Cw_qclk qclk vss {cwire}
Cw_qp qp vss {cwire}
Cw_qn qn vss {cwire}
Cw_ws5 ws5 vss {cwire}
Cw_ws6 ws6 vss {cwire}
Cw_ws7 ws7 vss {cwire}
Cw_ws8 ws8 vss {cwire}
.ends phasewin
