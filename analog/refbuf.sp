* refbuf
.subckt refbuf vdd vss ref_in ref_clk ref_clk_pfd ref_clk_logic
.ends refbuf
