* Three-stage CML ring with band capacitors

.subckt ring_stage vdd vss ip in op on vbs vbx band4 band3 band2 band1 band0

* loads
* The stage is the earlier design scaled by four in impedance: every current and capacitor
* four times, every load resistor a quarter. Frequency and swing stay, and the node noise
* power over the carrier falls by four.
Rp vdd op {275*rscale}
Rn vdd on {275*rscale}
Cp op vss {112f*cscale}              $ 112 fF: four times 24 fF, plus 16 fF for the loads, which now weigh a quarter as much
Cn on vss {112f*cscale}

* signal pair and its tail
* The tail mixes flavours against the lvt diode Nds. The slvt fins carry a current that hardly
* rises with temperature, so the stage current and the ring speed up less when hot.
* Every device that carries the tail current or the signal is split into equal instances, so
* that their threshold offsets average. The fin totals are those of the single devices.
Nsp_1 on ip ts vss nmos_slvt nfin=160 l=42n   $ 2 x 160 fins: weak inversion at 0.7 mA, GmR 3.9 to 5.6 at the zero crossing
Nsp_2 on ip ts vss nmos_slvt nfin=160 l=42n
Nsn_1 op in ts vss nmos_slvt nfin=160 l=42n   $ 2 x 160 fins: matches Nsp
Nsn_2 op in ts vss nmos_slvt nfin=160 l=42n
Nts_1 ts vbs vss vss nmos_lvt nfin=60 l=42n   $ 4 x 60 fins: 1.5 times Nds, about 0.76 mA that tracks the bias
Nts_2 ts vbs vss vss nmos_lvt nfin=60 l=42n
Nts_3 ts vbs vss vss nmos_lvt nfin=60 l=42n
Nts_4 ts vbs vss vss nmos_lvt nfin=60 l=42n
Nts2_1 ts vbs vss vss nmos_slvt nfin=19 l=42n $ 4 x 19 fins: about 0.52 mA, 41% of the tail, sets the weaker rise when hot
Nts2_2 ts vbs vss vss nmos_slvt nfin=19 l=42n
Nts2_3 ts vbs vss vss nmos_slvt nfin=19 l=42n
Nts2_4 ts vbs vss vss nmos_slvt nfin=19 l=42n

* cross-coupled pair and its tail
* The lvt fins against the slvt diode Ndx gain current faster than the bias when hot, which
* keeps the negative conductance, and with it the frequency, steady over temperature.
Nxp_1 op on tx vss nmos_slvt nfin=32 l=42n    $ 2 x 32 fins: weak inversion over the whole tuning range
Nxp_2 op on tx vss nmos_slvt nfin=32 l=42n
Nxn_1 on op tx vss nmos_slvt nfin=32 l=42n    $ 2 x 32 fins: matches Nxp
Nxn_2 on op tx vss nmos_slvt nfin=32 l=42n
Ntx_1 tx vbx vss vss nmos_slvt nfin=37 l=42n  $ 4 x 37 fins: about 2.3 times Ndx, the share that tracks the steering
Ntx_2 tx vbx vss vss nmos_slvt nfin=37 l=42n
Ntx_3 tx vbx vss vss nmos_slvt nfin=37 l=42n
Ntx_4 tx vbx vss vss nmos_slvt nfin=37 l=42n
Ntx2_1 tx vbx vss vss nmos_lvt nfin=30 l=42n  $ 4 x 30 fins: a tenth of the tail at 25 C, a sixth at 125 C
Ntx2_2 tx vbx vss vss nmos_lvt nfin=30 l=42n
Ntx2_3 tx vbx vss vss nmos_lvt nfin=30 l=42n
Ntx2_4 tx vbx vss vss nmos_lvt nfin=30 l=42n

* band capacitors, bit k switches 2^k units of 10.8 fF
* Each switch node is held at vdd through 500k while its bit is low. A floating node
* drifts for tens of ns as the switch junction rectifies, and the frequency drifts with it.
Cb0p op sw0p {10.8f*cscale}
Nb0p sw0p band0 vss vss nmos_lvt nfin=12      $ 12 fins: 12 a unit, keeps the switch loss small
Rb0p sw0p vdd {500k*rscale}
Cb0n on sw0n {10.8f*cscale}
Nb0n sw0n band0 vss vss nmos_lvt nfin=12      $ 12 fins: 12 a unit, keeps the switch loss small
Rb0n sw0n vdd {500k*rscale}
Cb1p op sw1p {21.6f*cscale}
Nb1p sw1p band1 vss vss nmos_lvt nfin=24      $ 24 fins: 12 a unit, keeps the switch loss small
Rb1p sw1p vdd {500k*rscale}
Cb1n on sw1n {21.6f*cscale}
Nb1n sw1n band1 vss vss nmos_lvt nfin=24      $ 24 fins: 12 a unit, keeps the switch loss small
Rb1n sw1n vdd {500k*rscale}
Cb2p op sw2p {43.2f*cscale}
Nb2p sw2p band2 vss vss nmos_lvt nfin=48      $ 48 fins: 12 a unit, keeps the switch loss small
Rb2p sw2p vdd {500k*rscale}
Cb2n on sw2n {43.2f*cscale}
Nb2n sw2n band2 vss vss nmos_lvt nfin=48      $ 48 fins: 12 a unit, keeps the switch loss small
Rb2n sw2n vdd {500k*rscale}
Cb3p op sw3p {86.4f*cscale}
Nb3p sw3p band3 vss vss nmos_lvt nfin=96      $ 96 fins: 12 a unit, keeps the switch loss small
Rb3p sw3p vdd {500k*rscale}
Cb3n on sw3n {86.4f*cscale}
Nb3n sw3n band3 vss vss nmos_lvt nfin=96      $ 96 fins: 12 a unit, keeps the switch loss small
Rb3n sw3n vdd {500k*rscale}
Cb4p op sw4p {172.8f*cscale}
Nb4p sw4p band4 vss vss nmos_lvt nfin=192     $ 192 fins: 12 a unit, keeps the switch loss small
Rb4p sw4p vdd {500k*rscale}
Cb4n on sw4n {172.8f*cscale}
Nb4n sw4n band4 vss vss nmos_lvt nfin=192     $ 192 fins: 12 a unit, keeps the switch loss small
Rb4n sw4n vdd {500k*rscale}

* wire load
Cw_ts ts vss {cwire}
Cw_tx tx vss {cwire}
Cw_sw0p sw0p vss {cwire}
Cw_sw0n sw0n vss {cwire}
Cw_sw1p sw1p vss {cwire}
Cw_sw1n sw1n vss {cwire}
Cw_sw2p sw2p vss {cwire}
Cw_sw2n sw2n vss {cwire}
Cw_sw3p sw3p vss {cwire}
Cw_sw3n sw3n vss {cwire}
Cw_sw4p sw4p vss {cwire}
Cw_sw4n sw4n vss {cwire}
.ends ring_stage

.subckt ring vdd vss vctrl band4 band3 band2 band1 band0 ib p1 n1 p2 n2 p3 n3

* stages, each one inverting
X1 vdd vss p3 n3 n1 p1 vbs vbx band4 band3 band2 band1 band0 ring_stage
X2 vdd vss p1 n1 n2 p2 vbs vbx band4 band3 band2 band1 band0 ring_stage
X3 vdd vss p2 n2 n3 p3 vbs vbx band4 band3 band2 band1 band0 ring_stage

* references at 0.6 and 0.4 of vdd
* The two steering pairs compare vctrl with taps either side of vdd/2, so that their
* sum tunes linearly over 0.2 to 0.5 V and each tail keeps its headroom.
Rm1 vdd vrn {40k*rscale}
Rm2 vrn vrp {20k*rscale}
Rm3 vrp vss {40k*rscale}
Cmn vrn vss {2p*cscale}
Cmp vrp vss {2p*cscale}

* input current
* The chain carries 320 uA, and 80 uA in Npfd, so that its shot noise, which moves every tail
* at once, stays small against the signal. Every device that sets a current here is four
* instances of one size, so that their threshold offsets average.
Nib_1 ib ib vss vss nmos_lvt nfin=32 l=42n        $ 4 x 32 fins: 2.5 uA a fin from the 320 uA bias
Nib_2 ib ib vss vss nmos_lvt nfin=32 l=42n
Nib_3 ib ib vss vss nmos_lvt nfin=32 l=42n
Nib_4 ib ib vss vss nmos_lvt nfin=32 l=42n
Npf_1 pf ib vss vss nmos_lvt nfin=8 l=42n         $ 4 x 8 fins: 80 uA into Npfd
Npf_2 pf ib vss vss nmos_lvt nfin=8 l=42n
Npf_3 pf ib vss vss nmos_lvt nfin=8 l=42n
Npf_4 pf ib vss vss nmos_lvt nfin=8 l=42n
Npfd_1 pf pf vdd vdd pmos_lvt nfin=8 l=42n        $ 4 x 8 fins: PMOS reference at 2.5 uA a fin
Npfd_2 pf pf vdd vdd pmos_lvt nfin=8 l=42n
Npfd_3 pf pf vdd vdd pmos_lvt nfin=8 l=42n
Npfd_4 pf pf vdd vdd pmos_lvt nfin=8 l=42n

* NMOS steering pair, active at the upper end of vctrl
* The two degenerations are unequal on purpose. A held band mostly runs faster away from its own
* temperature and supply, so the tuning reaches further below mid vctrl than above it.
* The steering path runs at a large current with small degenerations, because the cross-coupled
* tails multiply the shot noise on vbx.
Ntn_1 tn ib vss vss nmos_lvt nfin=4 l=42n         $ 4 x 4 fins: 40 uA tail
Ntn_2 tn ib vss vss nmos_lvt nfin=4 l=42n
Ntn_3 tn ib vss vss nmos_lvt nfin=4 l=42n
Ntn_4 tn ib vss vss nmos_lvt nfin=4 l=42n
Ncn_1 pcn vctrl scn vss nmos_slvt nfin=16 l=42n   $ 4 x 16 fins: weak inversion, low gate-source voltage
Ncn_2 pcn vctrl scn vss nmos_slvt nfin=16 l=42n
Ncn_3 pcn vctrl scn vss nmos_slvt nfin=16 l=42n
Ncn_4 pcn vctrl scn vss nmos_slvt nfin=16 l=42n
Rdn scn tn {6.25k*rscale}
Nrn_1 prn vrn tn vss nmos_slvt nfin=16 l=42n      $ 4 x 16 fins: matches Ncn
Nrn_2 prn vrn tn vss nmos_slvt nfin=16 l=42n
Nrn_3 prn vrn tn vss nmos_slvt nfin=16 l=42n
Nrn_4 prn vrn tn vss nmos_slvt nfin=16 l=42n
Npcn_1 pcn pcn vdd vdd pmos_lvt nfin=4 l=42n      $ 4 x 4 fins: diode for the signal share
Npcn_2 pcn pcn vdd vdd pmos_lvt nfin=4 l=42n
Npcn_3 pcn pcn vdd vdd pmos_lvt nfin=4 l=42n
Npcn_4 pcn pcn vdd vdd pmos_lvt nfin=4 l=42n
Nprn_1 prn prn vdd vdd pmos_lvt nfin=4 l=42n      $ 4 x 4 fins: diode for the cross-coupled share
Nprn_2 prn prn vdd vdd pmos_lvt nfin=4 l=42n
Nprn_3 prn prn vdd vdd pmos_lvt nfin=4 l=42n
Nprn_4 prn prn vdd vdd pmos_lvt nfin=4 l=42n
Npcn2_1 vbs pcn vdd vdd pmos_lvt nfin=4 l=42n     $ 4 x 4 fins: 1:1 copy into Nds
Npcn2_2 vbs pcn vdd vdd pmos_lvt nfin=4 l=42n
Npcn2_3 vbs pcn vdd vdd pmos_lvt nfin=4 l=42n
Npcn2_4 vbs pcn vdd vdd pmos_lvt nfin=4 l=42n
Nprn2_1 vbx prn vdd vdd pmos_lvt nfin=4 l=42n     $ 4 x 4 fins: 1:1 copy into Ndx
Nprn2_2 vbx prn vdd vdd pmos_lvt nfin=4 l=42n
Nprn2_3 vbx prn vdd vdd pmos_lvt nfin=4 l=42n
Nprn2_4 vbx prn vdd vdd pmos_lvt nfin=4 l=42n

* PMOS steering pair, active at the lower end of vctrl
Ntp_1 tp pf vdd vdd pmos_lvt nfin=4 l=42n         $ 4 x 4 fins: 40 uA tail
Ntp_2 tp pf vdd vdd pmos_lvt nfin=4 l=42n
Ntp_3 tp pf vdd vdd pmos_lvt nfin=4 l=42n
Ntp_4 tp pf vdd vdd pmos_lvt nfin=4 l=42n
Ncp_1 vbx vctrl scp vdd pmos_slvt nfin=32 l=42n   $ 4 x 32 fins: weak inversion, low source-gate voltage
Ncp_2 vbx vctrl scp vdd pmos_slvt nfin=32 l=42n
Ncp_3 vbx vctrl scp vdd pmos_slvt nfin=32 l=42n
Ncp_4 vbx vctrl scp vdd pmos_slvt nfin=32 l=42n
Rdp scp tp {3.75k*rscale}
Nrp_1 vbs vrp tp vdd pmos_slvt nfin=32 l=42n      $ 4 x 32 fins: matches Ncp
Nrp_2 vbs vrp tp vdd pmos_slvt nfin=32 l=42n
Nrp_3 vbs vrp tp vdd pmos_slvt nfin=32 l=42n
Nrp_4 vbs vrp tp vdd pmos_slvt nfin=32 l=42n

* tail references, 560 uA in all
Nsf_1 vbs pf vdd vdd pmos_lvt nfin=48 l=42n       $ 4 x 48 fins: 480 uA fixed signal share
Nsf_2 vbs pf vdd vdd pmos_lvt nfin=48 l=42n
Nsf_3 vbs pf vdd vdd pmos_lvt nfin=48 l=42n
Nsf_4 vbs pf vdd vdd pmos_lvt nfin=48 l=42n
Nds_1 vbs vbs vss vss nmos_lvt nfin=40 l=42n      $ 4 x 40 fins: about 0.34 V at 520 uA, leaves Nrp some drain headroom
Nds_2 vbs vbs vss vss nmos_lvt nfin=40 l=42n
Nds_3 vbs vbs vss vss nmos_lvt nfin=40 l=42n
Nds_4 vbs vbs vss vss nmos_lvt nfin=40 l=42n
Ndx_1 vbx vbx vss vss nmos_slvt nfin=16 l=42n     $ 4 x 16 fins: weak inversion at 16 to 80 uA, so Ntx2 follows it in proportion
Ndx_2 vbx vbx vss vss nmos_slvt nfin=16 l=42n
Ndx_3 vbx vbx vss vss nmos_slvt nfin=16 l=42n
Ndx_4 vbx vbx vss vss nmos_slvt nfin=16 l=42n

* wire load
Cw_vrn vrn vss {cwire}
Cw_vrp vrp vss {cwire}
Cw_pf pf vss {cwire}
Cw_tn tn vss {cwire}
Cw_scn scn vss {cwire}
Cw_pcn pcn vss {cwire}
Cw_prn prn vss {cwire}
Cw_tp tp vss {cwire}
Cw_scp scp vss {cwire}
Cw_vbs vbs vss {cwire}
Cw_vbx vbx vss {cwire}
.ends ring
