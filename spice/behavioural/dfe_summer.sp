* DFE summer, behavioural view
.subckt dfe_summer in_p in_n out_p out_n d2 d2b d3 d3b t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd vss
.param lsb2=1.5m lsb3=1.0m
* tap weights from the sign-magnitude codes
Bb2 b2 vss V = lsb2 * (1 - 2*(v(t2_5) > 0.35)) * (16*(v(t2_4) > 0.35) + 8*(v(t2_3) > 0.35) + 4*(v(t2_2) > 0.35) + 2*(v(t2_1) > 0.35) + (v(t2_0) > 0.35))
Bb3 b3 vss V = lsb3 * (1 - 2*(v(t3_5) > 0.35)) * (16*(v(t3_4) > 0.35) + 8*(v(t3_3) > 0.35) + 4*(v(t3_2) > 0.35) + 2*(v(t3_1) > 0.35) + (v(t3_0) > 0.35))
Bsum x vss V = 2 * (v(in_p) - v(in_n)) - v(b2) * tanh((v(d2) - v(d2b)) / 0.05) - v(b3) * tanh((v(d3) - v(d3b)) / 0.05)
* output pole at 10 GHz
Rpole x y 1k
Cpole y vss 15.9f
Bp out_p vss V = 0.5 + 0.5 * v(y)
Bn out_n vss V = 0.5 - 0.5 * v(y)
.ends dfe_summer
