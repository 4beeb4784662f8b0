* Helper dead-zone charge pump

.subckt dzpump_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=1        $ 1 fin: logic edges of about 5 ps
Np y a vdd vdd pmos_lvt nfin=1        $ 1 fin: same as the NMOS
.ends dzpump_inv

* Pass the part of a pulse longer than the dead zone, active low
.subckt dzpump_pass x en pass_b vdd vss
Xi1 x x1 vdd vss dzpump_inv
Xi2 x1 x2 vdd vss dzpump_inv
Xi3 x2 x3 vdd vss dzpump_inv
Xi4 x3 x4 vdd vss dzpump_inv
* Rd puts the dead zone near the middle of 70 to 150 ps, so that ss (slowest) and ff (fastest) keep equal room
Rd x2 rc {28k*rscale}
Ncn vss rc vss vss nmos_lvt nfin=24    $ 24 fins: gate capacitance sets the dead zone with Rd
Ncp vdd rc vdd vdd pmos_lvt nfin=24    $ 24 fins: flattens the capacitance over the swing
Xt1 rc t1 vdd vss dzpump_inv
Xt2 t1 t2 vdd vss dzpump_inv
Nn1 pass_b x4 s1 vss nmos_lvt nfin=2  $ 2 fins: three in series
Nn2 s1 t2 s2 vss nmos_lvt nfin=2      $ 2 fins: three in series
Nn3 s2 en vss vss nmos_lvt nfin=2     $ 2 fins: three in series
Np1 pass_b x4 vdd vdd pmos_lvt nfin=1 $ 1 fin: ends the pass with the input pulse
Np2 pass_b t2 vdd vdd pmos_lvt nfin=1 $ 1 fin: same as its neighbours
Np3 pass_b en vdd vdd pmos_lvt nfin=1 $ 1 fin: holds the switch off while disabled
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_rc rc vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
.ends dzpump_pass

.subckt dzpump vdd vss up dn en vctrl ib active

* Keep only the difference of up and dn
Xub up up_b vdd vss dzpump_inv
Xdb dn dn_b vdd vss dzpump_inv
Nux1 up_only up_b vss vss nmos_lvt nfin=1   $ 1 fin: NOR pull-down
Nux2 up_only dn vss vss nmos_lvt nfin=1     $ 1 fin: NOR pull-down
Nux3 u1 up_b vdd vdd pmos_lvt nfin=2        $ 2 fins: two PMOS in series
Nux4 up_only dn u1 vdd pmos_lvt nfin=2      $ 2 fins: two PMOS in series
Ndx1 dn_only dn_b vss vss nmos_lvt nfin=1   $ 1 fin: NOR pull-down
Ndx2 dn_only up vss vss nmos_lvt nfin=1     $ 1 fin: NOR pull-down
Ndx3 d1 dn_b vdd vdd pmos_lvt nfin=2        $ 2 fins: two PMOS in series
Ndx4 dn_only up d1 vdd pmos_lvt nfin=2      $ 2 fins: two PMOS in series

* Remove the dead zone
Xpu up_only en up_pass_b vdd vss dzpump_pass
Xpd dn_only en dn_pass_b vdd vss dzpump_pass
Xdp dn_pass_b dn_pass vdd vss dzpump_inv

* Flag pumping
Nac1 act up_pass_b vdd vdd pmos_lvt nfin=1  $ 1 fin: NAND of the two pass signals
Nac2 act dn_pass_b vdd vdd pmos_lvt nfin=1  $ 1 fin: NAND of the two pass signals
Nac3 act up_pass_b a1 vss nmos_lvt nfin=2   $ 2 fins: two NMOS in series
Nac4 a1 dn_pass_b vss vss nmos_lvt nfin=2   $ 2 fins: two NMOS in series
Nac5 act_b act vss vss nmos_lvt nfin=1      $ 1 fin: first buffer stage
Nac6 act_b act vdd vdd pmos_lvt nfin=1      $ 1 fin: first buffer stage
Nac7 active act_b vss vss nmos_lvt nfin=2   $ 2 fins: drives the logic input
Nac8 active act_b vdd vdd pmos_lvt nfin=2   $ 2 fins: drives the logic input

* Mirror the bias, switched off by en in the sources
Ndio ib ib e1 vss nmos_lvt nfin=4 l=42n     $ 4 fins, 42 nm: 20 uA at about 0.4 V, matched to the mirrors
Ne1 e1 en vss vss nmos_lvt nfin=4           $ 4 fins: 27 mV drop, scaled with its mirror
Nref pg ib e2 vss nmos_lvt nfin=8 l=42n     $ 8 fins: twice the bias for the source side
Ne2 e2 en vss vss nmos_lvt nfin=8           $ 8 fins: same drop as Ne1
Npd pg pg vdd vdd pmos_lvt nfin=8 l=42n     $ 8 fins, 42 nm: low overdrive for vctrl up to 0.5 V
Npo pg en vdd vdd pmos_lvt nfin=1           $ 1 fin: shuts the source mirror while disabled

* Pump into vctrl
Nsrc ps pg vdd vdd pmos_lvt nfin=8 l=42n    $ 8 fins, 42 nm: about 34 uA into vctrl
Nsw1 vctrl up_pass_b ps vdd pmos_rvt nfin=6 $ 6 fins, rvt: small drop at vctrl 0.5 V and low leakage when off
Nsnk ns ib e3 vss nmos_lvt nfin=8 l=42n     $ 8 fins, 42 nm: about 37 uA out of vctrl
Ne3 e3 en vss vss nmos_lvt nfin=8           $ 8 fins: same drop as Ne1
Nsw2 vctrl dn_pass ns vss nmos_rvt nfin=4   $ 4 fins, rvt: small drop at vctrl 0.2 V and low leakage when off

Cw_up_b up_b vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_up_only up_only vss {cwire}
Cw_dn_only dn_only vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_up_pass_b up_pass_b vss {cwire}
Cw_dn_pass_b dn_pass_b vss {cwire}
Cw_dn_pass dn_pass vss {cwire}
Cw_act act vss {cwire}
Cw_act_b act_b vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_pg pg vss {cwire}
Cw_ps ps vss {cwire}
Cw_ns ns vss {cwire}
.ends dzpump
