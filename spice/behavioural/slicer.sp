* StrongARM slicer, behavioural view
.subckt slicer in_p in_n clk th8 th7 th6 th5 th4 th3 th2 th1 th0 q qb vbd vdd vss
* two's complement threshold, 1.25 mV a step
Bth th vss V = 1.25m * (-256*(v(th8) > 0.35) + 128*(v(th7) > 0.35) + 64*(v(th6) > 0.35) + 32*(v(th5) > 0.35) + 16*(v(th4) > 0.35) + 8*(v(th3) > 0.35) + 4*(v(th2) > 0.35) + 2*(v(th1) > 0.35) + (v(th0) > 0.35))
Bcmp c vss V = (v(in_p) - v(in_n) - v(th)) > 0 ? 0.7 : 0
Ain [c clk] [cd clkd] to_digital
Aff cd clkd NULL NULL qd qbd decide
Aout [qd qbd] [q qb] to_analog
.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8p t_fall=8p)
.model decide d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends slicer
