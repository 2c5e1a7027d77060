* Unrolled first-tap mux, behavioural view
.subckt unroll_mux dp dn sel force1 force0 clk clkb l lb m mb vdd vss
Ain [dp dn sel force1 force0 clk clkb] [dpd dnd seld f1d f0d clkd clkbd] to_digital

* pick dp when forced or selected and not forced to dn
Anf0 f0d nf0 not_gate
Asel [seld nf0] selp and_gate
Ause [f1d selp] usep or_gate
Anuse usep nusep not_gate
Atp [usep dpd] tp and_gate
Atn [nusep dnd] tn and_gate
Amux [tp tn] mux or_gate

* latch l open on clk, m open on clkb
Al mux clkd NULL NULL ld lbd latch
Am ld clkbd NULL NULL md mbd latch
Aout [ld lbd md mbd] [l lb m mb] to_analog

.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=0.7 t_rise=8p t_fall=8p)
.model or_gate d_or(rise_delay=2p fall_delay=2p)
.model and_gate d_and(rise_delay=2p fall_delay=2p)
.model not_gate d_inverter(rise_delay=1p fall_delay=1p)
.model latch d_dlatch(data_delay=6p enable_delay=6p set_delay=1p reset_delay=1p)
.ends unroll_mux
