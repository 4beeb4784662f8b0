* Beta-multiplier bias
.subckt bias vdd vss pd ib_ring ib_sspd ib_dzpump ib_outbuf

* core, 160 uA a branch
* Each group is split into instances of its own, because the threshold offsets of separate
* instances average out and those of one wide device do not.
* Nn2 mixes lvt and slvt instances to keep the outputs at ss and ff where the 78 mV core had them.
* All lvt gave +9% at ss and all slvt +8% at ff.
Nn1_1 na na vss vss nmos_lvt nfin=16 l=42n          $ 14 x 16 fins: weak inversion, 0.7 uA a fin
Nn1_2 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_3 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_4 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_5 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_6 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_7 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_8 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_9 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_10 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_11 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_12 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_13 na na vss vss nmos_lvt nfin=16 l=42n
Nn1_14 na na vss vss nmos_lvt nfin=16 l=42n
Nn2_1 pg na ns vss nmos_lvt nfin=2400 l=42n         $ 9 x 2400 fins: lvt part, its share of the drop follows temperature
Nn2_2 pg na ns vss nmos_lvt nfin=2400 l=42n
Nn2_3 pg na ns vss nmos_lvt nfin=2400 l=42n
Nn2_4 pg na ns vss nmos_lvt nfin=2400 l=42n
Nn2_5 pg na ns vss nmos_lvt nfin=2400 l=42n
Nn2_6 pg na ns vss nmos_lvt nfin=2400 l=42n
Nn2_7 pg na ns vss nmos_lvt nfin=2400 l=42n
Nn2_8 pg na ns vss nmos_lvt nfin=2400 l=42n
Nn2_9 pg na ns vss nmos_lvt nfin=2400 l=42n
Nn2_10 pg na ns vss nmos_slvt nfin=576 l=42n       $ 3 x 576 fins: slvt part, adds a fixed share
Nn2_11 pg na ns vss nmos_slvt nfin=576 l=42n
Nn2_12 pg na ns vss nmos_slvt nfin=576 l=42n
Rs ns vss {927.5*rscale}                            $ 0.15 V at tt, about twice the first core's drop
Rp1 vsw sp1 {531.25*rscale}                         $ 85 mV at 160 uA, as every mirror's own resistor
Np1_1 na pg sp1 vdd pmos_slvt nfin=64 l=42n         $ 4 x 64 fins: 0.63 uA a fin, the density of every degenerated mirror
Np1_2 na pg sp1 vdd pmos_slvt nfin=64 l=42n
Np1_3 na pg sp1 vdd pmos_slvt nfin=64 l=42n
Np1_4 na pg sp1 vdd pmos_slvt nfin=64 l=42n
* Np2 has no source resistor, while every copy of it keeps 85 mV on its own. A change of the core
* current then reaches the outputs at about 40% at ff, which cuts the share of Nn1, Nn2 and Np1 in
* the outputs' spread as much, and the drop goes back to Nn2 as drain-source headroom.
* Np2 mixes lvt and slvt instances to hold the outputs near tt at ss and ff. All slvt put ss 14% over tt,
* and all lvt put ff 12% over tt.
Np2_1 pg pg vsw vdd pmos_lvt nfin=6 l=42n           $ 12 x 6 fins: lvt part, a fixed threshold step over the outputs
Np2_2 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_3 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_4 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_5 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_6 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_7 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_8 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_9 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_10 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_11 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_12 pg pg vsw vdd pmos_lvt nfin=6 l=42n
Np2_13 pg pg vsw vdd pmos_slvt nfin=3 l=42n         $ 12 x 3 fins: slvt part, the outputs' own threshold
Np2_14 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_15 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_16 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_17 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_18 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_19 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_20 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_21 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_22 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_23 pg pg vsw vdd pmos_slvt nfin=3 l=42n
Np2_24 pg pg vsw vdd pmos_slvt nfin=3 l=42n

* start-up
Nsu1 su1 vss vdd vdd pmos_rvt nfin=1 l=42n          $ 1 fin, three in series: weak pull-up
Nsu2 su2 vss su1 vdd pmos_rvt nfin=1 l=42n          $ 1 fin: second of the series pull-up
Nsu3 su vss su2 vdd pmos_rvt nfin=1 l=42n           $ 1 fin: third of the series pull-up
* Nsd is slvt because na now sits near 0.28 V when cold. An lvt Nsd left su high enough there
* for Nst to feed the core, which moved the output by 7% for a 15 mV offset on Nsd.
Nsd su na vss vss nmos_slvt nfin=4                  $ 4 fins: holds su near vss once na is up
Nst pg su na vss nmos_lvt nfin=1                    $ 1 fin: kick current from the PMOS diode into na

* power-down
Npi pdb pd vdd vdd pmos_lvt nfin=1                  $ 1 fin: static inverter, no speed needed
Nni pdb pd vss vss nmos_lvt nfin=1                  $ 1 fin: static inverter, no speed needed
Npd1 na pd vss vss nmos_lvt nfin=8                  $ 8 fins: pulls na to vss against Np1
Npd2 pg pdb vdd vdd pmos_lvt nfin=8                 $ 8 fins: turns every PMOS mirror off
Npd3 su pd vss vss nmos_lvt nfin=2                  $ 2 fins: keeps the start-up from fighting Npd2
* The mirrors are slvt for headroom, and an slvt output leaks about 13 nA a fin at ss with its
* gate at vdd. Npd4 cuts the feed of Np2 and of every mirror resistor instead.
Npd4 vsw pd vdd vdd pmos_lvt nfin=512               $ 512 fins: about 12 mV drop at 0.7 mA
Npd5 vsw pd vss vss nmos_lvt nfin=1                 $ 1 fin: holds vsw at vss, so Npd4's own leak has no way to the outputs

* outputs, 320 uA to the ring and 20 uA to the others
Rp3 vsw sp3 {265.625*rscale}                        $ 85 mV at 320 uA
Np3_1 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n    $ 16 x 32 fins: twice Np1
Np3_2 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_3 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_4 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_5 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_6 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_7 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_8 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_9 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_10 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_11 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_12 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_13 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_14 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_15 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Np3_16 ib_ring pg sp3 vdd pmos_slvt nfin=32 l=42n
Rp4 vsw sp4 {4.25k*rscale}                          $ 85 mV at 20 uA
Np4_1 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n     $ 16 x 2 fins: an eighth of Np1
Np4_2 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_3 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_4 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_5 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_6 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_7 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_8 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_9 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_10 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_11 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_12 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_13 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_14 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_15 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Np4_16 ib_sspd pg sp4 vdd pmos_slvt nfin=2 l=42n
Rp5 vsw sp5 {4.25k*rscale}                          $ 85 mV at 20 uA
Np5_1 ib_dzpump pg sp5 vdd pmos_slvt nfin=8 l=42n   $ 4 x 8 fins: an eighth of Np1
Np5_2 ib_dzpump pg sp5 vdd pmos_slvt nfin=8 l=42n
Np5_3 ib_dzpump pg sp5 vdd pmos_slvt nfin=8 l=42n
Np5_4 ib_dzpump pg sp5 vdd pmos_slvt nfin=8 l=42n
Rp6 vsw sp6 {4.25k*rscale}                          $ 85 mV at 20 uA
Np6_1 ib_outbuf pg sp6 vdd pmos_slvt nfin=8 l=42n   $ 4 x 8 fins: an eighth of Np1
Np6_2 ib_outbuf pg sp6 vdd pmos_slvt nfin=8 l=42n
Np6_3 ib_outbuf pg sp6 vdd pmos_slvt nfin=8 l=42n
Np6_4 ib_outbuf pg sp6 vdd pmos_slvt nfin=8 l=42n

* wire load
Cw_na na vss {cwire}
Cw_pg pg vss {cwire}
Cw_ns ns vss {cwire}
Cw_su1 su1 vss {cwire}
Cw_su2 su2 vss {cwire}
Cw_su su vss {cwire}
Cw_pdb pdb vss {cwire}
Cw_vsw vsw vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp3 sp3 vss {cwire}
Cw_sp4 sp4 vss {cwire}
Cw_sp5 sp5 vss {cwire}
Cw_sp6 sp6 vss {cwire}
.ends bias
