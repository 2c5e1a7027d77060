* Clock buffer, behavioural view
.subckt clkbuf ck clk_e clk_o vdd vss
Rd ck y 1k
Cd y vss 5f
Be clk_e vss V = 0.7 / (1 + exp(-(v(y) - 0.35) / 0.01))
Bo clk_o vss V = 0.7 / (1 + exp((v(y) - 0.35) / 0.01))
.ends clkbuf
