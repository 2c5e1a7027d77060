# rx_top constraints (ps, fF)
current_design rx_top

# Clocks from the demux dividers
create_clock -name clk2g -period 500 [get_ports clk2g]

# clk1g is clk2g divided by two in the demux and rises with every second clk2g rise.
# Its divider flop and driver put it 16.7 to 30.9 ps behind clk2g (demux bench with the routed
# logic's clock loads, ff to ss), so the pair is timed as synchronous with 10 to 35 ps of source
# latency on clk1g.
create_clock -name clk1g -period 1000 [get_ports clk1g]
set_clock_latency -source -min 10 [get_clocks clk1g]
set_clock_latency -source -max 35 [get_clocks clk1g]
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
set_input_transition 20 [get_ports {clk2g clk1g}]

# Derate cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Demux words, launched 3.2 to 7.7 ps after the falling edge of clk2g by 3-fin flop drivers
set demux_inputs [get_ports {q[*] e[*]}]
set_driving_cell -lib_cell INVx1_ASAP7_75t_SL -pin Y $demux_inputs
set_input_delay -clock clk2g -clock_fall -max 20 $demux_inputs
set_input_delay -clock clk2g -clock_fall -min 0 $demux_inputs

# Register port from the host on clk1g, whose flops, drivers and wires take a fifth of the period
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set host_outputs [get_ports {reg_rdata[*] data[*] state[*] fail_step[*] fail_slicer[*] lock los}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y $host_inputs
set_input_delay -clock clk1g -max 200 $host_inputs
set_input_delay -clock clk1g -min 0 $host_inputs
set_load 5 $host_outputs
set_output_delay -clock clk1g -max 200 $host_outputs
set_output_delay -clock clk1g -min 0 $host_outputs

# Reset: asserted at any time, released through the two-flop synchronisers.
# A bound of one clk1g period stands in for a hold check that has no meaning here.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Analog code lines, static between updates: the longest is 4.9 fF of wire plus its switch gates
set code_outputs [get_ports {ctle[*] cal t2[*] t3[*] th_pe[*] th_ne[*] th_po[*] th_no[*] th_er[*] force_e[*] force_o[*] si sq w[*]}]
set_load 8 $code_outputs
set_output_delay -clock clk1g -max 500 $code_outputs
set_output_delay -clock clk1g -min 0 $code_outputs
