* DFE summer, taps 2 and 3

.subckt dfe_summer in_p in_n out_p out_n d2 d2b d3 d3b t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd vss

* Loads
Rload_p vdd out_p {170*rfac}
Rload_n vdd out_n {170*rfac}

* Output pole
* Drains, three slicer inputs and 3 fF of wire give about 9.5 fF per side, so
* 10.5 fF more sets the pole near 20 fF and bounds the integrated noise.
Cpole_p out_p vss {10.5f*cfac}
Cpole_n out_n vss {10.5f*cfac}

* Input pair
Nin_p1 out_n in_p tail vss nmos_slvt l=20n nfin=56 ; 3.5 uA/fin, gm/ID 17 tt and 14 ss, for a gain of 2 into 170 ohm
Nin_p2 out_n in_p tail vss nmos_slvt l=20n nfin=56 ; 3.5 uA/fin, gm/ID 17 tt and 14 ss, for a gain of 2 into 170 ohm
Nin_p3 out_n in_p tail vss nmos_slvt l=20n nfin=56 ; 3.5 uA/fin, gm/ID 17 tt and 14 ss, for a gain of 2 into 170 ohm
Nin_p4 out_n in_p tail vss nmos_slvt l=20n nfin=56 ; 3.5 uA/fin, gm/ID 17 tt and 14 ss, for a gain of 2 into 170 ohm
Nin_n1 out_p in_n tail vss nmos_slvt l=20n nfin=56 ; 3.5 uA/fin, gm/ID 17 tt and 14 ss, for a gain of 2 into 170 ohm
Nin_n2 out_p in_n tail vss nmos_slvt l=20n nfin=56 ; 3.5 uA/fin, gm/ID 17 tt and 14 ss, for a gain of 2 into 170 ohm
Nin_n3 out_p in_n tail vss nmos_slvt l=20n nfin=56 ; 3.5 uA/fin, gm/ID 17 tt and 14 ss, for a gain of 2 into 170 ohm
Nin_n4 out_p in_n tail vss nmos_slvt l=20n nfin=56 ; 3.5 uA/fin, gm/ID 17 tt and 14 ss, for a gain of 2 into 170 ohm

* Main tail
Ntail1 tail vbn vss vss nmos_slvt l=20n nfin=20 ; 1.5 mA in 160 fins, 9.4 uA/fin against the 10 uA/fin vbn reference
Ntail2 tail vbn vss vss nmos_slvt l=20n nfin=20 ; 1.5 mA in 160 fins, 9.4 uA/fin against the 10 uA/fin vbn reference
Ntail3 tail vbn vss vss nmos_slvt l=20n nfin=20 ; 1.5 mA in 160 fins, 9.4 uA/fin against the 10 uA/fin vbn reference
Ntail4 tail vbn vss vss nmos_slvt l=20n nfin=20 ; 1.5 mA in 160 fins, 9.4 uA/fin against the 10 uA/fin vbn reference
Ntail5 tail vbn vss vss nmos_slvt l=20n nfin=20 ; 1.5 mA in 160 fins, 9.4 uA/fin against the 10 uA/fin vbn reference
Ntail6 tail vbn vss vss nmos_slvt l=20n nfin=20 ; 1.5 mA in 160 fins, 9.4 uA/fin against the 10 uA/fin vbn reference
Ntail7 tail vbn vss vss nmos_slvt l=20n nfin=20 ; 1.5 mA in 160 fins, 9.4 uA/fin against the 10 uA/fin vbn reference
Ntail8 tail vbn vss vss nmos_slvt l=20n nfin=20 ; 1.5 mA in 160 fins, 9.4 uA/fin against the 10 uA/fin vbn reference

* Tap 2 sign
* With the sign bit low, d2 high steers the tap current out of out_p, so the
* output moves negative. The sign bit swaps the data into the switch gates.
Nsign2_n sign2_bar t2_5 vss vss nmos_slvt l=20n nfin=2 ; static code, smallest inverter
Nsign2_p sign2_bar t2_5 vdd vdd pmos_slvt l=20n nfin=2 ; static code, smallest inverter
Nmux2_p_direct_n d2 sign2_bar tap2_gate_p vss nmos_slvt l=20n nfin=4 ; 4 fins keep the 24-fin switch gate about as fast as the latch edge
Nmux2_p_direct_p d2 t2_5 tap2_gate_p vdd pmos_slvt l=20n nfin=4 ; 4 fins keep the 24-fin switch gate about as fast as the latch edge
Nmux2_p_cross_n d2b t2_5 tap2_gate_p vss nmos_slvt l=20n nfin=4 ; 4 fins keep the 24-fin switch gate about as fast as the latch edge
Nmux2_p_cross_p d2b sign2_bar tap2_gate_p vdd pmos_slvt l=20n nfin=4 ; 4 fins keep the 24-fin switch gate about as fast as the latch edge
Nmux2_n_direct_n d2b sign2_bar tap2_gate_n vss nmos_slvt l=20n nfin=4 ; 4 fins keep the 24-fin switch gate about as fast as the latch edge
Nmux2_n_direct_p d2b t2_5 tap2_gate_n vdd pmos_slvt l=20n nfin=4 ; 4 fins keep the 24-fin switch gate about as fast as the latch edge
Nmux2_n_cross_n d2 t2_5 tap2_gate_n vss nmos_slvt l=20n nfin=4 ; 4 fins keep the 24-fin switch gate about as fast as the latch edge
Nmux2_n_cross_p d2 sign2_bar tap2_gate_n vdd pmos_slvt l=20n nfin=4 ; 4 fins keep the 24-fin switch gate about as fast as the latch edge

* Tap 2 current switch
Nsw2_p out_p tap2_gate_p tap2_source vss nmos_slvt l=20n nfin=24 ; 310 uA full scale at 13 uA/fin holds tap2_source near 0.24 V at ss and higher elsewhere
Nsw2_n out_n tap2_gate_n tap2_source vss nmos_slvt l=20n nfin=24 ; 310 uA full scale at 13 uA/fin holds tap2_source near 0.24 V at ss and higher elsewhere

* Tap 2 magnitude
* Every unit is a separate device, so each bit averages the mismatch of its
* units and the even and odd summers match better than one wide device would.
Nen2_0 tap2_source t2_0 tap2_bit0 vss nmos_slvt l=20n nfin=1 ; one fin for each unit, so every bit drops the same voltage
Nunit2_0_1 tap2_bit0 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nen2_1 tap2_source t2_1 tap2_bit1 vss nmos_slvt l=20n nfin=2 ; one fin for each unit, so every bit drops the same voltage
Nunit2_1_1 tap2_bit1 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_1_2 tap2_bit1 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nen2_2 tap2_source t2_2 tap2_bit2 vss nmos_slvt l=20n nfin=4 ; one fin for each unit, so every bit drops the same voltage
Nunit2_2_1 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_2_2 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_2_3 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_2_4 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nen2_3 tap2_source t2_3 tap2_bit3 vss nmos_slvt l=20n nfin=8 ; one fin for each unit, so every bit drops the same voltage
Nunit2_3_1 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_3_2 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_3_3 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_3_4 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_3_5 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_3_6 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_3_7 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_3_8 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nen2_4 tap2_source t2_4 tap2_bit4 vss nmos_slvt l=20n nfin=16 ; one fin for each unit, so every bit drops the same voltage
Nunit2_4_1 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_2 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_3 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_4 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_5 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_6 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_7 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_8 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_9 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_10 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_11 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_12 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_13 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_14 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_15 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4
Nunit2_4_16 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1 ; 10 uA unit at the 10 uA/fin of vbt, gm/ID 9.4

* Tap 3 sign
Nsign3_n sign3_bar t3_5 vss vss nmos_slvt l=20n nfin=2 ; static code, smallest inverter
Nsign3_p sign3_bar t3_5 vdd vdd pmos_slvt l=20n nfin=2 ; static code, smallest inverter
Nmux3_p_direct_n d3 sign3_bar tap3_gate_p vss nmos_slvt l=20n nfin=2 ; 2 fins keep the 12-fin switch gate about as fast as the latch edge
Nmux3_p_direct_p d3 t3_5 tap3_gate_p vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the 12-fin switch gate about as fast as the latch edge
Nmux3_p_cross_n d3b t3_5 tap3_gate_p vss nmos_slvt l=20n nfin=2 ; 2 fins keep the 12-fin switch gate about as fast as the latch edge
Nmux3_p_cross_p d3b sign3_bar tap3_gate_p vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the 12-fin switch gate about as fast as the latch edge
Nmux3_n_direct_n d3b sign3_bar tap3_gate_n vss nmos_slvt l=20n nfin=2 ; 2 fins keep the 12-fin switch gate about as fast as the latch edge
Nmux3_n_direct_p d3b t3_5 tap3_gate_n vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the 12-fin switch gate about as fast as the latch edge
Nmux3_n_cross_n d3 t3_5 tap3_gate_n vss nmos_slvt l=20n nfin=2 ; 2 fins keep the 12-fin switch gate about as fast as the latch edge
Nmux3_n_cross_p d3 sign3_bar tap3_gate_n vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the 12-fin switch gate about as fast as the latch edge

* Tap 3 current switch
Nsw3_p out_p tap3_gate_p tap3_source vss nmos_slvt l=20n nfin=12 ; 155 uA full scale at 13 uA/fin holds tap3_source near 0.24 V at ss and higher elsewhere
Nsw3_n out_n tap3_gate_n tap3_source vss nmos_slvt l=20n nfin=12 ; 155 uA full scale at 13 uA/fin holds tap3_source near 0.24 V at ss and higher elsewhere

* Tap 3 magnitude
* A stack of two single fins makes the half-size unit from the same vbt.
Nen3_0 tap3_source t3_0 tap3_bit0 vss nmos_slvt l=20n nfin=1 ; one fin for each unit, so every bit drops the same voltage
Nunit3_0_1_top tap3_bit0 vbt tap3_stack0_1 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_0_1_bottom tap3_stack0_1 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nen3_1 tap3_source t3_1 tap3_bit1 vss nmos_slvt l=20n nfin=2 ; one fin for each unit, so every bit drops the same voltage
Nunit3_1_1_top tap3_bit1 vbt tap3_stack1_1 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_1_1_bottom tap3_stack1_1 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_1_2_top tap3_bit1 vbt tap3_stack1_2 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_1_2_bottom tap3_stack1_2 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nen3_2 tap3_source t3_2 tap3_bit2 vss nmos_slvt l=20n nfin=4 ; one fin for each unit, so every bit drops the same voltage
Nunit3_2_1_top tap3_bit2 vbt tap3_stack2_1 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_2_1_bottom tap3_stack2_1 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_2_2_top tap3_bit2 vbt tap3_stack2_2 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_2_2_bottom tap3_stack2_2 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_2_3_top tap3_bit2 vbt tap3_stack2_3 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_2_3_bottom tap3_stack2_3 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_2_4_top tap3_bit2 vbt tap3_stack2_4 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_2_4_bottom tap3_stack2_4 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nen3_3 tap3_source t3_3 tap3_bit3 vss nmos_slvt l=20n nfin=8 ; one fin for each unit, so every bit drops the same voltage
Nunit3_3_1_top tap3_bit3 vbt tap3_stack3_1 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_3_1_bottom tap3_stack3_1 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_3_2_top tap3_bit3 vbt tap3_stack3_2 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_3_2_bottom tap3_stack3_2 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_3_3_top tap3_bit3 vbt tap3_stack3_3 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_3_3_bottom tap3_stack3_3 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_3_4_top tap3_bit3 vbt tap3_stack3_4 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_3_4_bottom tap3_stack3_4 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_3_5_top tap3_bit3 vbt tap3_stack3_5 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_3_5_bottom tap3_stack3_5 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_3_6_top tap3_bit3 vbt tap3_stack3_6 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_3_6_bottom tap3_stack3_6 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_3_7_top tap3_bit3 vbt tap3_stack3_7 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_3_7_bottom tap3_stack3_7 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_3_8_top tap3_bit3 vbt tap3_stack3_8 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_3_8_bottom tap3_stack3_8 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nen3_4 tap3_source t3_4 tap3_bit4 vss nmos_slvt l=20n nfin=16 ; one fin for each unit, so every bit drops the same voltage
Nunit3_4_1_top tap3_bit4 vbt tap3_stack4_1 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_1_bottom tap3_stack4_1 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_2_top tap3_bit4 vbt tap3_stack4_2 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_2_bottom tap3_stack4_2 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_3_top tap3_bit4 vbt tap3_stack4_3 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_3_bottom tap3_stack4_3 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_4_top tap3_bit4 vbt tap3_stack4_4 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_4_bottom tap3_stack4_4 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_5_top tap3_bit4 vbt tap3_stack4_5 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_5_bottom tap3_stack4_5 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_6_top tap3_bit4 vbt tap3_stack4_6 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_6_bottom tap3_stack4_6 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_7_top tap3_bit4 vbt tap3_stack4_7 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_7_bottom tap3_stack4_7 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_8_top tap3_bit4 vbt tap3_stack4_8 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_8_bottom tap3_stack4_8 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_9_top tap3_bit4 vbt tap3_stack4_9 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_9_bottom tap3_stack4_9 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_10_top tap3_bit4 vbt tap3_stack4_10 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_10_bottom tap3_stack4_10 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_11_top tap3_bit4 vbt tap3_stack4_11 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_11_bottom tap3_stack4_11 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_12_top tap3_bit4 vbt tap3_stack4_12 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_12_bottom tap3_stack4_12 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_13_top tap3_bit4 vbt tap3_stack4_13 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_13_bottom tap3_stack4_13 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_14_top tap3_bit4 vbt tap3_stack4_14 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_14_bottom tap3_stack4_14 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_15_top tap3_bit4 vbt tap3_stack4_15 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_15_bottom tap3_stack4_15 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt
Nunit3_4_16_top tap3_bit4 vbt tap3_stack4_16 vss nmos_slvt l=20n nfin=1 ; stacked on its pair to halve the 10 uA/fin of vbt
Nunit3_4_16_bottom tap3_stack4_16 vbt vss vss nmos_slvt l=20n nfin=1 ; stacked under its pair to halve the 10 uA/fin of vbt

* Internal wiring
Cw_tail tail vss {0.15f*cfac}
Cw_sign2_bar sign2_bar vss {0.15f*cfac}
Cw_tap2_gate_p tap2_gate_p vss {0.15f*cfac}
Cw_tap2_gate_n tap2_gate_n vss {0.15f*cfac}
Cw_tap2_source tap2_source vss {0.15f*cfac}
Cw_tap2_bit0 tap2_bit0 vss {0.15f*cfac}
Cw_tap2_bit1 tap2_bit1 vss {0.15f*cfac}
Cw_tap2_bit2 tap2_bit2 vss {0.15f*cfac}
Cw_tap2_bit3 tap2_bit3 vss {0.15f*cfac}
Cw_tap2_bit4 tap2_bit4 vss {0.15f*cfac}
Cw_sign3_bar sign3_bar vss {0.15f*cfac}
Cw_tap3_gate_p tap3_gate_p vss {0.15f*cfac}
Cw_tap3_gate_n tap3_gate_n vss {0.15f*cfac}
Cw_tap3_source tap3_source vss {0.15f*cfac}
Cw_tap3_bit0 tap3_bit0 vss {0.15f*cfac}
Cw_tap3_bit1 tap3_bit1 vss {0.15f*cfac}
Cw_tap3_bit2 tap3_bit2 vss {0.15f*cfac}
Cw_tap3_bit3 tap3_bit3 vss {0.15f*cfac}
Cw_tap3_bit4 tap3_bit4 vss {0.15f*cfac}
Cw_tap3_stack0_1 tap3_stack0_1 vss {0.15f*cfac}
Cw_tap3_stack1_1 tap3_stack1_1 vss {0.15f*cfac}
Cw_tap3_stack1_2 tap3_stack1_2 vss {0.15f*cfac}
Cw_tap3_stack2_1 tap3_stack2_1 vss {0.15f*cfac}
Cw_tap3_stack2_2 tap3_stack2_2 vss {0.15f*cfac}
Cw_tap3_stack2_3 tap3_stack2_3 vss {0.15f*cfac}
Cw_tap3_stack2_4 tap3_stack2_4 vss {0.15f*cfac}
Cw_tap3_stack3_1 tap3_stack3_1 vss {0.15f*cfac}
Cw_tap3_stack3_2 tap3_stack3_2 vss {0.15f*cfac}
Cw_tap3_stack3_3 tap3_stack3_3 vss {0.15f*cfac}
Cw_tap3_stack3_4 tap3_stack3_4 vss {0.15f*cfac}
Cw_tap3_stack3_5 tap3_stack3_5 vss {0.15f*cfac}
Cw_tap3_stack3_6 tap3_stack3_6 vss {0.15f*cfac}
Cw_tap3_stack3_7 tap3_stack3_7 vss {0.15f*cfac}
Cw_tap3_stack3_8 tap3_stack3_8 vss {0.15f*cfac}
Cw_tap3_stack4_1 tap3_stack4_1 vss {0.15f*cfac}
Cw_tap3_stack4_2 tap3_stack4_2 vss {0.15f*cfac}
Cw_tap3_stack4_3 tap3_stack4_3 vss {0.15f*cfac}
Cw_tap3_stack4_4 tap3_stack4_4 vss {0.15f*cfac}
Cw_tap3_stack4_5 tap3_stack4_5 vss {0.15f*cfac}
Cw_tap3_stack4_6 tap3_stack4_6 vss {0.15f*cfac}
Cw_tap3_stack4_7 tap3_stack4_7 vss {0.15f*cfac}
Cw_tap3_stack4_8 tap3_stack4_8 vss {0.15f*cfac}
Cw_tap3_stack4_9 tap3_stack4_9 vss {0.15f*cfac}
Cw_tap3_stack4_10 tap3_stack4_10 vss {0.15f*cfac}
Cw_tap3_stack4_11 tap3_stack4_11 vss {0.15f*cfac}
Cw_tap3_stack4_12 tap3_stack4_12 vss {0.15f*cfac}
Cw_tap3_stack4_13 tap3_stack4_13 vss {0.15f*cfac}
Cw_tap3_stack4_14 tap3_stack4_14 vss {0.15f*cfac}
Cw_tap3_stack4_15 tap3_stack4_15 vss {0.15f*cfac}
Cw_tap3_stack4_16 tap3_stack4_16 vss {0.15f*cfac}

.ends dfe_summer
