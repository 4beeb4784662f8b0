* refbuf
.subckt refbuf vdd vss ref_in ref_clk ref_clk_pfd ref_clk_logic

* input coupling
* Ca divides the 0.7 V reference step to about 0.46 V at the inverter input, which keeps that node inside the rails.
Cc ref_in in {60f*cscale}
Ca in vss {30f*cscale}

* self-bias and hysteresis
* Rh from the in-phase node is stronger than Rf from the inverting one. A held reference therefore latches the
* input at 2/3 or 1/3 of vdd, about 0.12 V clear of the trip point, and no stage can rest at mid-supply.
Rf first in {20k*rscale}
Rh second in {10k*rscale}

* input inverter
Nin_p first in vdd vdd pmos_lvt nfin=3          $ 3 fins: trip point near vdd/2 with the NMOS, 26 mV/ps at its output
Nin_n first in vss vss nmos_lvt nfin=3          $ 3 fins: pairs with the PMOS

* restoring inverter
Nst_p second first vdd vdd pmos_lvt nfin=4      $ 4 fins: drives Rh and three branch inputs
Nst_n second first vss vss nmos_lvt nfin=4      $ 4 fins: pairs with the PMOS

* sampler branch
Nsp_p sdrv second vdd vdd pmos_lvt nfin=5       $ 5 fins: fan-out of about 7 into the output stage
Nsp_n sdrv second vss vss nmos_lvt nfin=6       $ 6 fins: balances the delay of the wider output PMOS
Nso_p ref_clk sdrv vdd vdd pmos_lvt nfin=22     $ 22 fins: 15 ps rise into 10 fF at ss
Nso_n ref_clk sdrv vss vss nmos_lvt nfin=16     $ 16 fins: 15 ps fall into 10 fF at ss

* PFD branch
Npp_p pdrv second vdd vdd pmos_lvt nfin=2       $ 2 fins: light pre-driver
Npp_n pdrv second vss vss nmos_lvt nfin=2       $ 2 fins: pairs with the PMOS
Npo_p ref_clk_pfd pdrv vdd vdd pmos_lvt nfin=4  $ 4 fins: a few fins of flip-flop input
Npo_n ref_clk_pfd pdrv vss vss nmos_lvt nfin=4  $ 4 fins: pairs with the PMOS

* logic branch
Nlp_p ldrv second vdd vdd pmos_lvt nfin=2       $ 2 fins: light pre-driver
Nlp_n ldrv second vss vss nmos_lvt nfin=2       $ 2 fins: pairs with the PMOS
Nlo_p ref_clk_logic ldrv vdd vdd pmos_lvt nfin=4 $ 4 fins: clock input of the logic's first buffer
Nlo_n ref_clk_logic ldrv vss vss nmos_lvt nfin=4 $ 4 fins: pairs with the PMOS

* local wiring
Cw_in in vss {cwire}
Cw_first first vss {cwire}
Cw_second second vss {cwire}
Cw_sdrv sdrv vss {cwire}
Cw_pdrv pdrv vss {cwire}
Cw_ldrv ldrv vss {cwire}
.ends refbuf
