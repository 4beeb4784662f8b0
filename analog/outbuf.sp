* outbuf
.subckt outbuf vdd vss vp vn out_p out_n ib

* bias mirror
Nbias ib ib vss vss nmos_lvt nfin=2             $ 2 fins: 10 uA a fin from the 20 uA bias
Nref vb ib vss vss nmos_lvt nfin=2              $ 2 fins: 20 uA through Rref

* input bias
* The ring's common mode spans 0.45 to 0.6 V, and a DC-coupled pair ran into triode at the top of that range at ss.
* The input is therefore AC coupled and biased 0.15 V below vdd, and the drop tracks 1/R with the bias current.
Rref vdd vb {7.5k*rscale}
Cc_p vp gp {25f*cscale}
Cc_n vn gn {25f*cscale}
Rg_p vb gp {50k*rscale}
Rg_n vb gn {50k*rscale}

* pre-driver, 0.3 mA
Npre_tail pre_tail ib vss vss nmos_lvt nfin=30  $ 30 fins: 15 times the bias diode
Npre_p pre_n gp pre_tail vss nmos_slvt nfin=60  $ 60 fins: under 3 uA a fin, weak inversion for gain at ss and 125 C
Npre_n pre_p gn pre_tail vss nmos_slvt nfin=60  $ 60 fins: matches Npre_p
Rpre_p vdd pre_p {1.2k*rscale}
Rpre_n vdd pre_n {1.2k*rscale}

* output stage, 1.5 mA
Nout_tail out_tail ib vss vss nmos_lvt nfin=170 $ 170 fins: about 1.45 mA with its low drain voltage
Nout_p out_n pre_p out_tail vss nmos_slvt nfin=120 $ 120 fins: 6 uA a fin, switches on the pre-driver swing
Nout_n out_p pre_n out_tail vss nmos_slvt nfin=120 $ 120 fins: matches Nout_p
Rout_p vdd out_p {200*rscale}
Rout_n vdd out_n {200*rscale}

* local wiring
Cw_vb vb vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_pre_tail pre_tail vss {cwire}
Cw_pre_p pre_p vss {cwire}
Cw_pre_n pre_n vss {cwire}
Cw_out_tail out_tail vss {cwire}
.ends outbuf
