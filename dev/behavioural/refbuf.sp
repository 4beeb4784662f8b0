* Behavioural reference buffer
.subckt refbuf vdd vss ref_in ref_clk ref_clk_pfd ref_clk_logic
Rin ref_in vss 10k
Bclk ref_clk vss v = 'v(vdd) / (1 + exp(-(v(ref_in) - 0.35) / 0.01))'
Bpfd ref_clk_pfd vss v = 'v(ref_clk)'
Blogic ref_clk_logic vss v = 'v(ref_clk)'
.ends refbuf
