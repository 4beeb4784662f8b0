* Beta-multiplier bias
.subckt bias vdd vss pd ib_ring ib_sspd ib_dzpump ib_outbuf

* core, 40 uA a branch
* The core's shot noise reaches every ring tail at once, so it runs at 40 uA rather than 10 uA,
* with every device four times wider and Rs a quarter to keep the same voltages.
Nn1 na na vss vss nmos_lvt nfin=8 l=42n         $ 8 fins: reference side of the 1:4 pair
Nn2 pg na ns vss nmos_lvt nfin=32 l=42n         $ 32 fins: four times Nn1, sets the drop across Rs
Rs ns vss {1.95k*rscale}
Np1 na pg vdd vdd pmos_lvt nfin=12 l=42n        $ 12 fins: 40 uA at about 0.38 V source-gate
Np2 pg pg vdd vdd pmos_lvt nfin=12 l=42n        $ 12 fins: matches Np1

* start-up
Nsu1 su1 vss vdd vdd pmos_rvt nfin=1 l=42n      $ 1 fin, three in series: weak pull-up
Nsu2 su2 vss su1 vdd pmos_rvt nfin=1 l=42n      $ 1 fin: second of the series pull-up
Nsu3 su vss su2 vdd pmos_rvt nfin=1 l=42n       $ 1 fin: third of the series pull-up
Nsd su na vss vss nmos_lvt nfin=4               $ 4 fins: holds su near vss once na is up
Nst pg su na vss nmos_lvt nfin=1                $ 1 fin: kick current from the PMOS diode into na

* power-down
Npi pdb pd vdd vdd pmos_lvt nfin=1              $ 1 fin: static inverter, no speed needed
Nni pdb pd vss vss nmos_lvt nfin=1              $ 1 fin: static inverter, no speed needed
Npd1 na pd vss vss nmos_lvt nfin=2              $ 2 fins: pulls na to vss against Np1
Npd2 pg pdb vdd vdd pmos_lvt nfin=2             $ 2 fins: turns every PMOS mirror off
Npd3 su pd vss vss nmos_lvt nfin=2              $ 2 fins: keeps the start-up from fighting Npd2

* outputs, 80 uA to the ring and 20 uA to the others
Np3 ib_ring pg vdd vdd pmos_lvt nfin=24 l=42n   $ 24 fins: twice Np2, for the ring's low-noise reference chain
Np4 ib_sspd pg vdd vdd pmos_lvt nfin=6 l=42n    $ 6 fins: half of Np2
Np5 ib_dzpump pg vdd vdd pmos_lvt nfin=6 l=42n  $ 6 fins: half of Np2
Np6 ib_outbuf pg vdd vdd pmos_lvt nfin=6 l=42n  $ 6 fins: half of Np2

* wire load
Cw_na na vss {cwire}
Cw_pg pg vss {cwire}
Cw_ns ns vss {cwire}
Cw_su1 su1 vss {cwire}
Cw_su2 su2 vss {cwire}
Cw_su su vss {cwire}
Cw_pdb pdb vss {cwire}
.ends bias
