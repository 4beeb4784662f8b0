* sspd
.subckt sspd vdd vss vp vn ref_clk en vctrl ib phase_ok

* bias input
Nbias1 ib ib vss vss nmos_lvt nfin=1                   $ 2 instances of 1 fin: 10 uA a fin, the unit for every mirror, offset over 1.4
Nbias2 ib ib vss vss nmos_lvt nfin=1

* isolation buffer
Nbin1 bufn vp btail vss nmos_lvt nfin=4                $ 15 instances of 4 fins a side: 3.3 uA a fin keeps gm/I high with the passives at 0.8
Nbin2 bufn vp btail vss nmos_lvt nfin=4
Nbin3 bufn vp btail vss nmos_lvt nfin=4
Nbin4 bufn vp btail vss nmos_lvt nfin=4
Nbin5 bufn vp btail vss nmos_lvt nfin=4
Nbin6 bufn vp btail vss nmos_lvt nfin=4
Nbin7 bufn vp btail vss nmos_lvt nfin=4
Nbin8 bufn vp btail vss nmos_lvt nfin=4
Nbin9 bufn vp btail vss nmos_lvt nfin=4
Nbin10 bufn vp btail vss nmos_lvt nfin=4
Nbin11 bufn vp btail vss nmos_lvt nfin=4
Nbin12 bufn vp btail vss nmos_lvt nfin=4
Nbin13 bufn vp btail vss nmos_lvt nfin=4
Nbin14 bufn vp btail vss nmos_lvt nfin=4
Nbin15 bufn vp btail vss nmos_lvt nfin=4
Nbip1 bufp vn btail vss nmos_lvt nfin=4
Nbip2 bufp vn btail vss nmos_lvt nfin=4
Nbip3 bufp vn btail vss nmos_lvt nfin=4
Nbip4 bufp vn btail vss nmos_lvt nfin=4
Nbip5 bufp vn btail vss nmos_lvt nfin=4
Nbip6 bufp vn btail vss nmos_lvt nfin=4
Nbip7 bufp vn btail vss nmos_lvt nfin=4
Nbip8 bufp vn btail vss nmos_lvt nfin=4
Nbip9 bufp vn btail vss nmos_lvt nfin=4
Nbip10 bufp vn btail vss nmos_lvt nfin=4
Nbip11 bufp vn btail vss nmos_lvt nfin=4
Nbip12 bufp vn btail vss nmos_lvt nfin=4
Nbip13 bufp vn btail vss nmos_lvt nfin=4
Nbip14 bufp vn btail vss nmos_lvt nfin=4
Nbip15 bufp vn btail vss nmos_lvt nfin=4
Rlp vdd bufp {1200*rscale}                $ 1.2 kOhm: 0.24 V drop at tt, so the gain holds with the passives at 0.8
Rln vdd bufn {1200*rscale}
Nbt1 btail ib vss vss nmos_lvt nfin=20                 $ 20 fins: 10 times the bias, 0.2 mA each
Nbt2 btail ib vss vss nmos_lvt nfin=20

* clock copies
Nck1p clk_b ref_clk vdd vdd pmos_lvt nfin=2           $ 2 fins: light load on ref_clk
Nck1n clk_b ref_clk vss vss nmos_lvt nfin=2
Nck2p clk clk_b vdd vdd pmos_lvt nfin=2               $ 2 fins: drives the pulse logic only
Nck2n clk clk_b vss vss nmos_lvt nfin=2

* sampling clock
* Open the switches two inverter delays after ref_clk. The chain slows and speeds over the corners as the
* isolation buffer's delay and the switch's early turn-off do, so the zero-charge phase stays near the edge.
Nsc1p sck_b ref_clk vdd vdd pmos_lvt nfin=6           $ 6 fins: with the second stage, 6.4 ps later zero-charge phase at tt
Nsc1n sck_b ref_clk vss vss nmos_lvt nfin=6
Nsc2p sck sck_b vdd vdd pmos_lvt nfin=14              $ 14 fins: a sharp rise into both switch gates and the dummies' inverter
Nsc2n sck sck_b vss vss nmos_lvt nfin=8               $ 8 fins: pairs with the PMOS
Nsc3p sck_d sck vdd vdd pmos_lvt nfin=4               $ 4 fins: the dummies' clock, which turns them on after the sample
Nsc3n sck_d sck vss vss nmos_lvt nfin=4

* samplers
Nshp hp sck bufp vdd pmos_slvt nfin=8                $ 8 fins: about 1 kOhm, a few ps with 1 fF
Nshn hn sck bufn vdd pmos_slvt nfin=8
Chp hp vss {1f*cscale}                                 $ 1 fF: 3.3 mV rms kT/C at 125 C, half the tracking lag of 2 fF
Chn hn vss {1f*cscale}

* dummy samplers on the other phase
Nsdp dp sck_d bufp vdd pmos_slvt nfin=8               $ 8 fins: same load as the samplers
Nsdn dn sck_d bufn vdd pmos_slvt nfin=8
Cdp dp vss {1f*cscale}
Cdn dn vss {1f*cscale}

* guard delay
Rgd clk_b gd2 {10k*rscale}
Cgd gd2 vss {8f*cscale}
Ngd2p late gd2 vdd vdd pmos_lvt nfin=2               $ 2 fins: drives the NAND and the latches
Ngd2n late gd2 vss vss nmos_lvt nfin=2

* pump pulse: clk, late and en
Nfp1 fire_b clk vdd vdd pmos_lvt nfin=1              $ 1 fin: NAND3 pull-ups
Nfp2 fire_b late vdd vdd pmos_lvt nfin=1
Nfp3 fire_b en vdd vdd pmos_lvt nfin=1
Nfn1 fire_b clk fs1 vss nmos_lvt nfin=2              $ 2 fins: stacked pull-down
Nfn2 fs1 late fs2 vss nmos_lvt nfin=2
Nfn3 fs2 en vss vss nmos_lvt nfin=2
Nfip fire fire_b vdd vdd pmos_lvt nfin=2              $ 2 fins: drives the pump's gate switches
Nfin fire fire_b vss vss nmos_lvt nfin=2

* transconductor core
Ngp1 c1 hp gs1 vss nmos_lvt nfin=1                    $ 4 instances a side: offset over 2, lvt keeps gs1 low enough for the loads' drop
Ngp2 c1 hp gs1 vss nmos_lvt nfin=1
Ngp3 c1 hp gs1 vss nmos_lvt nfin=1
Ngp4 c1 hp gs1 vss nmos_lvt nfin=1
Ngn1 c2 hn gs2 vss nmos_lvt nfin=1
Ngn2 c2 hn gs2 vss nmos_lvt nfin=1
Ngn3 c2 hn gs2 vss nmos_lvt nfin=1
Ngn4 c2 hn gs2 vss nmos_lvt nfin=1
Rgt1 gs1 vss {42k*rscale}                                $ 42 kOhm: about 4 uA a side at tt on the lvt pair's lower source
Rgt2 gs2 vss {42k*rscale}
Rdeg gs1 gs2 {140k*rscale}                               $ 140 kOhm: with the tails and the copies' 6/64, Kpd 0.69 uA/rad at tt

* core loads
Ncl1_1 c1 c1 ls1 vdd pmos_lvt nfin=2          $ 32 instances a side: the diodes' offsets average out
Ncl1_2 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_3 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_4 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_5 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_6 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_7 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_8 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_9 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_10 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_11 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_12 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_13 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_14 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_15 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_16 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_17 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_18 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_19 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_20 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_21 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_22 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_23 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_24 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_25 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_26 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_27 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_28 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_29 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_30 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_31 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl1_32 c1 c1 ls1 vdd pmos_lvt nfin=2
Ncl2_1 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_2 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_3 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_4 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_5 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_6 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_7 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_8 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_9 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_10 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_11 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_12 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_13 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_14 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_15 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_16 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_17 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_18 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_19 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_20 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_21 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_22 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_23 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_24 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_25 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_26 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_27 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_28 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_29 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_30 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_31 c2 c2 ls2 vdd pmos_lvt nfin=2
Ncl2_32 c2 c2 ls2 vdd pmos_lvt nfin=2
Rls1 vdd ls1 {12k*rscale}                                $ 12 kOhm: 50 mV at tt, more starves the pair at cold ff
Rls2 vdd ls2 {12k*rscale}

* sink path, mirrored from side 1
Nsm1 m1 c1 lsm vdd pmos_lvt nfin=1                   $ 6 instances: 6/64 of side 1
Nsm2 m1 c1 lsm vdd pmos_lvt nfin=1
Nsm3 m1 c1 lsm vdd pmos_lvt nfin=1
Nsm4 m1 c1 lsm vdd pmos_lvt nfin=1
Nsm5 m1 c1 lsm vdd pmos_lvt nfin=1
Nsm6 m1 c1 lsm vdd pmos_lvt nfin=1
Rsm vdd lsm {128k*rscale}                                $ 64/6 of the loads' resistor, so the copy keeps their density
Nsd1 m1 m1 sr1 vss nmos_lvt nfin=1                   $ 6 instances: averages the diodes' offsets
Nsd2 m1 m1 sr1 vss nmos_lvt nfin=1
Nsd3 m1 m1 sr1 vss nmos_lvt nfin=1
Nsd4 m1 m1 sr1 vss nmos_lvt nfin=1
Nsd5 m1 m1 sr1 vss nmos_lvt nfin=1
Nsd6 m1 m1 sr1 vss nmos_lvt nfin=1
Rsd sr1 vss {380k*rscale}                                $ 380 kOhm: 0.15 V degeneration at tt
Nsk1 sk m1 sr2 vss nmos_lvt nfin=1                   $ 6 instances, degenerated like the diodes
Nsk2 sk m1 sr2 vss nmos_lvt nfin=1
Nsk3 sk m1 sr2 vss nmos_lvt nfin=1
Nsk4 sk m1 sr2 vss nmos_lvt nfin=1
Nsk5 sk m1 sr2 vss nmos_lvt nfin=1
Nsk6 sk m1 sr2 vss nmos_lvt nfin=1
Rsk sr2 vss {380k*rscale}                                $ same as the diodes' for a 1:1 mirror

* source path, mirrored from side 2
Nso1 so c2 lso vdd pmos_lvt nfin=1                   $ 6 instances: 6/64 of side 2
Nso2 so c2 lso vdd pmos_lvt nfin=1
Nso3 so c2 lso vdd pmos_lvt nfin=1
Nso4 so c2 lso vdd pmos_lvt nfin=1
Nso5 so c2 lso vdd pmos_lvt nfin=1
Nso6 so c2 lso vdd pmos_lvt nfin=1
Rso vdd lso {128k*rscale}                                $ 64/6 of the loads' resistor

* output steering
* Steer the drain currents and keep the copies on, so that the degenerated source nodes never have
* to settle inside the pulse.
Nxs1 so fire_b vctrl vdd pmos_lvt nfin=1               $ 1 fin: passes the source current while fire is high
Nxs2 so fire vctrl vss nmos_lvt nfin=1                 $ 1 fin: NMOS half of the pass gate
Nxs3 so fire_b vss vss nmos_lvt nfin=1                 $ 1 fin: dumps the source current
Nxk1 sk fire vctrl vss nmos_lvt nfin=1                 $ 1 fin: passes the sink current while fire is high
Nxk2 sk fire_b vctrl vdd pmos_lvt nfin=1               $ 1 fin: PMOS half of the pass gate
Nxk3 sk fire vdd vdd pmos_lvt nfin=1                   $ 1 fin: dumps the sink current

* window comparator on the held sample
Xwin vdd vss hp hn bufp bufn clk_b late phase_ok phasewin

* local wiring
Cw_bufn bufn vss {cwire}
Cw_btail btail vss {cwire}
Cw_bufp bufp vss {cwire}
Cw_clk_b clk_b vss {cwire}
Cw_sck_b sck_b vss {cwire}
Cw_sck sck vss {cwire}
Cw_sck_d sck_d vss {cwire}
Cw_clk clk vss {cwire}
Cw_hp hp vss {cwire}
Cw_hn hn vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_gd2 gd2 vss {cwire}
Cw_late late vss {cwire}
Cw_fire_b fire_b vss {cwire}
Cw_fs1 fs1 vss {cwire}
Cw_fs2 fs2 vss {cwire}
Cw_fire fire vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_gs1 gs1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_gs2 gs2 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_ls1 ls1 vss {cwire}
Cw_ls2 ls2 vss {cwire}
Cw_lsm lsm vss {cwire}
Cw_lso lso vss {cwire}
Cw_so so vss {cwire}
Cw_sk sk vss {cwire}
Cw_sr1 sr1 vss {cwire}
Cw_sr2 sr2 vss {cwire}
.ends sspd
