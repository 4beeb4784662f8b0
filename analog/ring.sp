* Three-stage CML ring with band capacitors

.subckt ring_stage vdd vss ip in op on vbs vbx band4 band3 band2 band1 band0

* loads
Rp vdd op {1.1k*rscale}
Rn vdd on {1.1k*rscale}
Cp op vss {24f*cscale}
Cn on vss {24f*cscale}

* signal pair and its tail
* The tail mixes flavours against the lvt diode Nds. The slvt fins carry a current that hardly
* rises with temperature, so the stage current and the ring speed up less when hot.
Nsp on ip ts vss nmos_slvt nfin=80 l=42n      $ 80 fins: weak inversion at 175 uA, small-signal gain near 3
Nsn op in ts vss nmos_slvt nfin=80 l=42n      $ 80 fins: matches Nsp
Nts ts vbs vss vss nmos_lvt nfin=60 l=42n     $ 60 fins: 1.5 times Nds, about 0.19 mA that tracks the bias
Nts2 ts vbs vss vss nmos_slvt nfin=19 l=42n   $ 19 fins: about 0.13 mA, 41% of the tail, sets the weaker rise when hot

* cross-coupled pair and its tail
* The lvt fins against the slvt diode Ndx gain current faster than the bias when hot, which
* keeps the negative conductance, and with it the frequency, steady over temperature.
Nxp op on tx vss nmos_slvt nfin=16 l=42n      $ 16 fins: weak inversion over the whole tuning range
Nxn on op tx vss nmos_slvt nfin=16 l=42n      $ 16 fins: matches Nxp
Ntx tx vbx vss vss nmos_slvt nfin=37 l=42n    $ 37 fins: about 2.3 times Ndx, the share that tracks the steering
Ntx2 tx vbx vss vss nmos_lvt nfin=30 l=42n    $ 30 fins: a tenth of the tail at 25 C, a sixth at 125 C

* band capacitors, bit k switches 2^k units of 2.7 fF
* Each switch node is held at vdd through 500k while its bit is low. A floating node
* drifts for tens of ns as the switch junction rectifies, and the frequency drifts with it.
Cb0p op sw0p {2.7f*cscale}
Nb0p sw0p band0 vss vss nmos_lvt nfin=3       $ 3 fins: 3 a unit, keeps the switch loss small
Rb0p sw0p vdd {500k*rscale}
Cb0n on sw0n {2.7f*cscale}
Nb0n sw0n band0 vss vss nmos_lvt nfin=3       $ 3 fins: 3 a unit, keeps the switch loss small
Rb0n sw0n vdd {500k*rscale}
Cb1p op sw1p {5.4f*cscale}
Nb1p sw1p band1 vss vss nmos_lvt nfin=6       $ 6 fins: 3 a unit, keeps the switch loss small
Rb1p sw1p vdd {500k*rscale}
Cb1n on sw1n {5.4f*cscale}
Nb1n sw1n band1 vss vss nmos_lvt nfin=6       $ 6 fins: 3 a unit, keeps the switch loss small
Rb1n sw1n vdd {500k*rscale}
Cb2p op sw2p {10.8f*cscale}
Nb2p sw2p band2 vss vss nmos_lvt nfin=12      $ 12 fins: 3 a unit, keeps the switch loss small
Rb2p sw2p vdd {500k*rscale}
Cb2n on sw2n {10.8f*cscale}
Nb2n sw2n band2 vss vss nmos_lvt nfin=12      $ 12 fins: 3 a unit, keeps the switch loss small
Rb2n sw2n vdd {500k*rscale}
Cb3p op sw3p {21.6f*cscale}
Nb3p sw3p band3 vss vss nmos_lvt nfin=24      $ 24 fins: 3 a unit, keeps the switch loss small
Rb3p sw3p vdd {500k*rscale}
Cb3n on sw3n {21.6f*cscale}
Nb3n sw3n band3 vss vss nmos_lvt nfin=24      $ 24 fins: 3 a unit, keeps the switch loss small
Rb3n sw3n vdd {500k*rscale}
Cb4p op sw4p {43.2f*cscale}
Nb4p sw4p band4 vss vss nmos_lvt nfin=48      $ 48 fins: 3 a unit, keeps the switch loss small
Rb4p sw4p vdd {500k*rscale}
Cb4n on sw4n {43.2f*cscale}
Nb4n sw4n band4 vss vss nmos_lvt nfin=48      $ 48 fins: 3 a unit, keeps the switch loss small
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
* The chain carries 80 uA, and 20 uA in Npfd, so that its shot noise, which moves every tail
* at once, stays small against the signal.
Nib ib ib vss vss nmos_lvt nfin=32 l=42n      $ 32 fins: 2.5 uA a fin from the 80 uA bias
Npf pf ib vss vss nmos_lvt nfin=8 l=42n       $ 8 fins: 20 uA into Npfd
Npfd pf pf vdd vdd pmos_lvt nfin=8 l=42n      $ 8 fins: PMOS reference at 2.5 uA a fin

* NMOS steering pair, active at the upper end of vctrl
* The two degenerations are unequal on purpose. A held band mostly runs faster away from its own
* temperature and supply, so the tuning reaches further below mid vctrl (15k) than above it (25k).
* The steering and tail-reference devices are sized for a large current at the tails' voltages
* (the degenerations scaled down with it), because the cross-coupled tails multiply the shot
* noise on vbx.
Ntn tn ib vss vss nmos_lvt nfin=4 l=42n       $ 4 fins: 10 uA tail
Ncn pcn vctrl scn vss nmos_slvt nfin=16 l=42n $ 16 fins: weak inversion, low gate-source voltage
Rdn scn tn {25k*rscale}
Nrn prn vrn tn vss nmos_slvt nfin=16 l=42n    $ 16 fins: matches Ncn
Npcn pcn pcn vdd vdd pmos_lvt nfin=4 l=42n    $ 4 fins: diode for the signal share
Nprn prn prn vdd vdd pmos_lvt nfin=4 l=42n    $ 4 fins: diode for the cross-coupled share
Npcn2 vbs pcn vdd vdd pmos_lvt nfin=4 l=42n   $ 4 fins: 1:1 copy into Nds
Nprn2 vbx prn vdd vdd pmos_lvt nfin=4 l=42n   $ 4 fins: 1:1 copy into Ndx

* PMOS steering pair, active at the lower end of vctrl
Ntp tp pf vdd vdd pmos_lvt nfin=4 l=42n       $ 4 fins: 10 uA tail
Ncp vbx vctrl scp vdd pmos_slvt nfin=32 l=42n $ 32 fins: weak inversion, low source-gate voltage
Rdp scp tp {15k*rscale}
Nrp vbs vrp tp vdd pmos_slvt nfin=32 l=42n    $ 32 fins: matches Ncp

* tail references, 140 uA in all
Nsf vbs pf vdd vdd pmos_lvt nfin=48 l=42n     $ 48 fins: 120 uA fixed signal share
Nds vbs vbs vss vss nmos_lvt nfin=40 l=42n    $ 40 fins: about 0.34 V at 130 uA, leaves Nrp some drain headroom
Ndx vbx vbx vss vss nmos_slvt nfin=16 l=42n   $ 16 fins: weak inversion at 4 to 20 uA, so Ntx2 follows it in proportion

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
