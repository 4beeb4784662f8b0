* loopfilter
.subckt loopfilter vdd vss vctrl preset

* series zero and shunt pole
* The loop was widened by 1.5 from the first filter (10 kOhm, 10 pF, 0.25 pF), with R1 times 1.5 and
* both capacitors over 1.5 squared, so the zero and the pole keep their place against the crossover.
R1 vctrl zero {15k*rscale}
C1 zero vss {4.4p*cscale}
C2 vctrl vss {0.11p*cscale}

* preset inverter
Nip preset_b preset vdd vdd pmos_lvt nfin=4     $ 4 fins: drives 56 fins of switch gate in about 10 ps
Nin preset_b preset vss vss nmos_lvt nfin=4     $ 4 fins: matches the pull-up

* mid-supply divider, powered only while preset is high
Ntop dtop preset_b vdd vdd pmos_rvt nfin=6      $ 6 fins rvt: about 0.4 kOhm on, low leakage into the floating mid node
Rtop dtop mid {10k*rscale}
Rbot mid dbot {10k*rscale}
Nbot dbot preset vss vss nmos_rvt nfin=4        $ 4 fins rvt: same on-resistance as the pull-up

* preset switches
* Drive C1 directly as well as vctrl, so that preset settles in about 0.2 us and not through R1.
Ntn vctrl preset mid vss nmos_lvt nfin=12       $ 12 fins: with the PMOS about 1.5 kOhm at mid-supply
Ntp vctrl preset_b mid vdd pmos_lvt nfin=12     $ 12 fins: pairs with the NMOS
Nzn zero preset mid vss nmos_lvt nfin=12        $ 12 fins: as the vctrl switch
Nzp zero preset_b mid vdd pmos_lvt nfin=12      $ 12 fins: as the vctrl switch

* local wiring
Cw_zero zero vss {cwire}
Cw_preset_b preset_b vss {cwire}
Cw_dtop dtop vss {cwire}
Cw_mid mid vss {cwire}
Cw_dbot dbot vss {cwire}
.ends loopfilter
