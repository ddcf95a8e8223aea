* 10 MHz clock from the always-on domain, following its supply
Vclk_unit clk_unit 0 pulse(0 1 50n 1n 1n 49n 100n)
Bclk clk_src 0 v = v(clk_unit) * v(aon_src)
