* Cells for the group tests, one device or two of each group
.subckt sspd vdd vss vp vn ref_clk hp hn
Nbias1 ib ib vss vss nmos_lvt nfin=1
Nbin1 bufn vp btail vss nmos_lvt nfin=4
Nbip1 bufp vn btail vss nmos_lvt nfin=4
Nbt1 btail ib vss vss nmos_lvt nfin=20
Nck1p clk_b ref_clk vdd vdd pmos_lvt nfin=2
Nsc2n sck sck_b vss vss nmos_lvt nfin=8
Ngd2n late gd2 vss vss nmos_lvt nfin=2
Nfn1 fire_b clk fs1 vss nmos_lvt nfin=2
Nfip fire fire_b vdd vdd pmos_lvt nfin=2
Nshp hp ref_clk bufp vdd pmos_slvt nfin=8
Nsdn dn clk_b bufn vdd pmos_slvt nfin=8
Ngp1 c1 hp gs1 vss nmos_lvt nfin=1
Ngn1 c2 hn gs2 vss nmos_lvt nfin=1
Ncl1_1 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl2_12 c2 c2 ls2 vdd pmos_lvt nfin=2
Nsm1 m1 c1 lsm vdd pmos_lvt nfin=1
Nsd1 m1 m1 sr1 vss nmos_lvt nfin=1
Nsk1 sk m1 sr2 vss nmos_lvt nfin=1
Nso1 so c2 lso vdd pmos_lvt nfin=1
Nxs1 so fire_b vctrl vdd pmos_lvt nfin=1
Nxk3 sk fire vdd vdd pmos_lvt nfin=1
Rls1 vdd ls1 {12k*rscale}
Xwin vdd vss hp hn late phase_ok phasewin
.ends sspd

.subckt phasewin vdd vss hp hn late phase_ok
Nwa1 wa1 hp ws1 vss nmos_slvt nfin=1
Nlat la_x late vss vss nmos_lvt nfin=2
.ends phasewin

.subckt refbuf vdd vss ref_in ref_clk
Nin_p x ref_in vdd vdd pmos_lvt nfin=3
.ends refbuf

.subckt bias vdd vss ib
Np1 ib ib vdd vdd pmos_lvt nfin=2
Nn1 ib ib vss vss nmos_lvt nfin=2
.ends bias
