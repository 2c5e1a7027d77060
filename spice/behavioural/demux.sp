* Demultiplexer, behavioural view
.subckt demux m_e m_o err_e clk_e clk_o q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vdd vss
Ain [m_e m_o err_e clk_e clk_o] [med mod errd ce co] to_digital

* shift even and error bits on clk_o, odd bits on clk_e
Ae0 med co NULL NULL se0 nse0 flop
Ae1 se0 co NULL NULL se1 nse1 flop
Ae2 se1 co NULL NULL se2 nse2 flop
Ae3 se2 co NULL NULL se3 nse3 flop
Ao0 mod ce NULL NULL so0 nso0 flop
Ao1 so0 ce NULL NULL so1 nso1 flop
Ao2 so1 ce NULL NULL so2 nso2 flop
Ao3 so2 ce NULL NULL so3 nso3 flop
Ar0 errd co NULL NULL sr0 nsr0 flop
Ar1 sr0 co NULL NULL sr1 nsr1 flop
Ar2 sr1 co NULL NULL sr2 nsr2 flop
Ar3 sr2 co NULL NULL sr3 nsr3 flop

* divide clk_e by 4 and 8
Ad0 nd0 ce NULL NULL d0 nd0 flop
Ad1 nd1 d0 NULL NULL d1 nd1 flop
Ad2 nd2 d1 NULL NULL d2 nd2 flop

* load the words on the rising edge of the 2 GHz clock
Aq0 se3 d1 NULL NULL wq0 nwq0 flop
Aq1 so3 d1 NULL NULL wq1 nwq1 flop
Aq2 se2 d1 NULL NULL wq2 nwq2 flop
Aq3 so2 d1 NULL NULL wq3 nwq3 flop
Aq4 se1 d1 NULL NULL wq4 nwq4 flop
Aq5 so1 d1 NULL NULL wq5 nwq5 flop
Aq6 se0 d1 NULL NULL wq6 nwq6 flop
Aq7 so0 d1 NULL NULL wq7 nwq7 flop
Ar4 sr3 d1 NULL NULL we0 nwe0 flop
Ar5 sr2 d1 NULL NULL we1 nwe1 flop
Ar6 sr1 d1 NULL NULL we2 nwe2 flop
Ar7 sr0 d1 NULL NULL we3 nwe3 flop
Aout [wq7 wq6 wq5 wq4 wq3 wq2 wq1 wq0 we3 we2 we1 we0 d1 d2] [q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g] to_analog

.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8p t_fall=8p)
.model flop d_dff(clk_delay=8p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends demux
