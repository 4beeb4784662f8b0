* Divide-by-16 helper divider

* TSPC toggle stage, output fed back to its input
.subckt divider_tspc clk q vdd vss
Np1 x1 q vdd vdd pmos_lvt nfin=2   $ 2 fins: first stage toggles above 10 GHz input
Np2 a clk x1 vdd pmos_lvt nfin=2   $ 2 fins: same as its series partner
Nn3 a q vss vss nmos_lvt nfin=2    $ 2 fins: matches the pull-up pair
Np4 b clk vdd vdd pmos_lvt nfin=2  $ 2 fins: precharges b within half a 7.5 GHz cycle
Nn5 b a y vss nmos_lvt nfin=2      $ 2 fins: evaluates b in under 20 ps
Nn6 y clk vss vss nmos_lvt nfin=2  $ 2 fins: same as its series partner
Np7 q b vdd vdd pmos_lvt nfin=2    $ 2 fins: drives the feedback and the next stage
Nn8 q clk z vss nmos_lvt nfin=2    $ 2 fins: same as its series partner
Nn9 z b vss vss nmos_lvt nfin=2    $ 2 fins: pulls q down against the inverter load
Cw_x1 x1 vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_y y vss {cwire}
Cw_z z vss {cwire}
.ends divider_tspc

.subckt divider_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=2     $ 2 fins: edges under 10 ps into one TSPC clock
Np y a vdd vdd pmos_lvt nfin=2     $ 2 fins: balances the NMOS
.ends divider_inv

.subckt divider vdd vss vp vn en div_clk div4_clk

* CML to CMOS converter
Nin1 m vp tail vss nmos_lvt nfin=4   $ 4 fins: about 0.2 fF a side on the ring
Nin2 o vn tail vss nmos_lvt nfin=4   $ 4 fins: same as its partner
Ntail tail en vss vss nmos_lvt nfin=4  $ 4 fins: works in triode, so the current follows the input common mode
Nld1 m m vdd vdd pmos_lvt nfin=4     $ 4 fins: mirror pole above 10 GHz
Nld2 o m vdd vdd pmos_lvt nfin=4     $ 4 fins: same as the diode
Nstop o en vdd vdd pmos_lvt nfin=1   $ 1 fin: holds o high while disabled
Xb1 o ob vdd vss divider_inv
Xb2 ob c1 vdd vss divider_inv

* Divide by 2, four times
X1 c1 q1 vdd vss divider_tspc
Xi1 q1 c2 vdd vss divider_inv
X2 c2 q2 vdd vss divider_tspc
Xi2 q2 c3 vdd vss divider_inv
X3 c3 q3 vdd vss divider_tspc
Xi3 q3 c4 vdd vss divider_inv
X4 c4 q4 vdd vss divider_tspc

* Output buffers
Xo1 q4 div_clk vdd vss divider_inv
Xo2 q2 d4b vdd vss divider_inv
Xo3 d4b div4_clk vdd vss divider_inv

Cw_m m vss {cwire}
Cw_o o vss {cwire}
Cw_tail tail vss {cwire}
Cw_ob ob vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_d4b d4b vss {cwire}
.ends divider
