* DFE summer, taps 2 and 3

.include spice/wire_loads.sp

.subckt dfe_summer in_p in_n out_p out_n d2 d2b d3 d3b t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd vss params: wlf=1

* Load the outputs
Rload_p vdd out_p {170*rfac}
Rload_n vdd out_n {170*rfac}

* Amplify the input
* Eight 56-fin units a side average their mismatch. At 3.2 uA/fin the pair
* sits near gm/ID 18, and Rdeg brings the gain down to about 6 dB, which
* halves the spread of gm over the corners.
Nin_p1 out_n in_p tail_p vss nmos_slvt l=20n nfin=56
Nin_p2 out_n in_p tail_p vss nmos_slvt l=20n nfin=56
Nin_p3 out_n in_p tail_p vss nmos_slvt l=20n nfin=56
Nin_p4 out_n in_p tail_p vss nmos_slvt l=20n nfin=56
Nin_p5 out_n in_p tail_p vss nmos_slvt l=20n nfin=56
Nin_p6 out_n in_p tail_p vss nmos_slvt l=20n nfin=56
Nin_p7 out_n in_p tail_p vss nmos_slvt l=20n nfin=56
Nin_p8 out_n in_p tail_p vss nmos_slvt l=20n nfin=56
Nin_n1 out_p in_n tail_n vss nmos_slvt l=20n nfin=56
Nin_n2 out_p in_n tail_n vss nmos_slvt l=20n nfin=56
Nin_n3 out_p in_n tail_n vss nmos_slvt l=20n nfin=56
Nin_n4 out_p in_n tail_n vss nmos_slvt l=20n nfin=56
Nin_n5 out_p in_n tail_n vss nmos_slvt l=20n nfin=56
Nin_n6 out_p in_n tail_n vss nmos_slvt l=20n nfin=56
Nin_n7 out_p in_n tail_n vss nmos_slvt l=20n nfin=56
Nin_n8 out_p in_n tail_n vss nmos_slvt l=20n nfin=56

* Bias the main tail
* Each side has its own eight units at the 5 uA/fin of vbn, 2.9 mA in all at
* tt. The degeneration sits between the two tails, so it drops no DC voltage.
Ntail_p1 tail_p vbn vss vss nmos_slvt l=20n nfin=36
Ntail_p2 tail_p vbn vss vss nmos_slvt l=20n nfin=36
Ntail_p3 tail_p vbn vss vss nmos_slvt l=20n nfin=36
Ntail_p4 tail_p vbn vss vss nmos_slvt l=20n nfin=36
Ntail_p5 tail_p vbn vss vss nmos_slvt l=20n nfin=36
Ntail_p6 tail_p vbn vss vss nmos_slvt l=20n nfin=36
Ntail_p7 tail_p vbn vss vss nmos_slvt l=20n nfin=36
Ntail_p8 tail_p vbn vss vss nmos_slvt l=20n nfin=36
Ntail_n1 tail_n vbn vss vss nmos_slvt l=20n nfin=36
Ntail_n2 tail_n vbn vss vss nmos_slvt l=20n nfin=36
Ntail_n3 tail_n vbn vss vss nmos_slvt l=20n nfin=36
Ntail_n4 tail_n vbn vss vss nmos_slvt l=20n nfin=36
Ntail_n5 tail_n vbn vss vss nmos_slvt l=20n nfin=36
Ntail_n6 tail_n vbn vss vss nmos_slvt l=20n nfin=36
Ntail_n7 tail_n vbn vss vss nmos_slvt l=20n nfin=36
Ntail_n8 tail_n vbn vss vss nmos_slvt l=20n nfin=36
Rdeg tail_p tail_n {70*rfac}

* Select the tap 2 sign
* With the sign bit low, d2 high steers the tap current out of out_p, so the
* output moves negative. The sign bit swaps the data into the switch gates.
* Every mux device has 4 fins to keep the 40-fin switch gate about as fast as
* the latch edge.
Nsign2_n sign2_bar t2_5 vss vss nmos_slvt l=20n nfin=2 ; static code, smallest inverter
Nsign2_p sign2_bar t2_5 vdd vdd pmos_slvt l=20n nfin=2 ; matches Nsign2_n
Nmux2_p_direct_n d2 sign2_bar tap2_gate_p vss nmos_slvt l=20n nfin=4
Nmux2_p_direct_p d2 t2_5 tap2_gate_p vdd pmos_slvt l=20n nfin=4
Nmux2_p_cross_n d2b t2_5 tap2_gate_p vss nmos_slvt l=20n nfin=4
Nmux2_p_cross_p d2b sign2_bar tap2_gate_p vdd pmos_slvt l=20n nfin=4
Nmux2_n_direct_n d2b sign2_bar tap2_gate_n vss nmos_slvt l=20n nfin=4
Nmux2_n_direct_p d2b t2_5 tap2_gate_n vdd pmos_slvt l=20n nfin=4
Nmux2_n_cross_n d2 t2_5 tap2_gate_n vss nmos_slvt l=20n nfin=4
Nmux2_n_cross_p d2 sign2_bar tap2_gate_n vdd pmos_slvt l=20n nfin=4

* Switch the tap 2 current
Nsw2_p out_p tap2_gate_p tap2_source vss nmos_slvt l=20n nfin=40 ; 10 uA/fin at full scale holds tap2_source near 0.35 V at tt, so the units stay saturated at ss
Nsw2_n out_n tap2_gate_n tap2_source vss nmos_slvt l=20n nfin=40 ; matches Nsw2_p

* Set the tap 2 magnitude
* Each step of the code is two separate 1-fin devices at the 6.25 uA/fin of
* vbt, 12.5 uA at tt, so each bit averages the mismatch of its devices and the
* even and odd summers match better than wide devices would. Each enable has
* two fins a step, so every bit drops the same voltage.
Nen2_0 tap2_source t2_0 tap2_bit0 vss nmos_slvt l=20n nfin=2
Nunit2_0_1 tap2_bit0 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_0_2 tap2_bit0 vbt vss vss nmos_slvt l=20n nfin=1
Nen2_1 tap2_source t2_1 tap2_bit1 vss nmos_slvt l=20n nfin=4
Nunit2_1_1 tap2_bit1 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_1_2 tap2_bit1 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_1_3 tap2_bit1 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_1_4 tap2_bit1 vbt vss vss nmos_slvt l=20n nfin=1
Nen2_2 tap2_source t2_2 tap2_bit2 vss nmos_slvt l=20n nfin=8
Nunit2_2_1 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_2_2 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_2_3 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_2_4 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_2_5 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_2_6 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_2_7 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_2_8 tap2_bit2 vbt vss vss nmos_slvt l=20n nfin=1
Nen2_3 tap2_source t2_3 tap2_bit3 vss nmos_slvt l=20n nfin=16
Nunit2_3_1 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_2 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_3 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_4 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_5 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_6 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_7 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_8 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_9 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_10 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_11 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_12 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_13 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_14 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_15 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_3_16 tap2_bit3 vbt vss vss nmos_slvt l=20n nfin=1
Nen2_4 tap2_source t2_4 tap2_bit4 vss nmos_slvt l=20n nfin=32
Nunit2_4_1 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_2 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_3 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_4 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_5 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_6 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_7 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_8 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_9 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_10 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_11 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_12 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_13 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_14 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_15 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_16 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_17 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_18 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_19 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_20 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_21 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_22 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_23 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_24 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_25 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_26 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_27 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_28 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_29 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_30 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_31 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit2_4_32 tap2_bit4 vbt vss vss nmos_slvt l=20n nfin=1

* Select the tap 3 sign
* Every mux device has 3 fins to keep the 24-fin switch gate about as fast as
* the latch edge.
Nsign3_n sign3_bar t3_5 vss vss nmos_slvt l=20n nfin=2 ; static code, smallest inverter
Nsign3_p sign3_bar t3_5 vdd vdd pmos_slvt l=20n nfin=2 ; matches Nsign3_n
Nmux3_p_direct_n d3 sign3_bar tap3_gate_p vss nmos_slvt l=20n nfin=3
Nmux3_p_direct_p d3 t3_5 tap3_gate_p vdd pmos_slvt l=20n nfin=3
Nmux3_p_cross_n d3b t3_5 tap3_gate_p vss nmos_slvt l=20n nfin=3
Nmux3_p_cross_p d3b sign3_bar tap3_gate_p vdd pmos_slvt l=20n nfin=3
Nmux3_n_direct_n d3b sign3_bar tap3_gate_n vss nmos_slvt l=20n nfin=3
Nmux3_n_direct_p d3b t3_5 tap3_gate_n vdd pmos_slvt l=20n nfin=3
Nmux3_n_cross_n d3 t3_5 tap3_gate_n vss nmos_slvt l=20n nfin=3
Nmux3_n_cross_p d3 sign3_bar tap3_gate_n vdd pmos_slvt l=20n nfin=3

* Switch the tap 3 current
Nsw3_p out_p tap3_gate_p tap3_source vss nmos_slvt l=20n nfin=24 ; same density as Nsw2_p
Nsw3_n out_n tap3_gate_n tap3_source vss nmos_slvt l=20n nfin=24 ; matches Nsw3_p

* Set the tap 3 magnitude
* Each step is two stacks of a 2-fin device on a 1-fin one, which carry 0.65
* of the tap 2 step from the same vbt, so tap 3 stays near 0.63 of tap 2 at
* every corner.
Nen3_0 tap3_source t3_0 tap3_bit0 vss nmos_slvt l=20n nfin=2
Nunit3_0_1_top tap3_bit0 vbt tap3_stack0_1 vss nmos_slvt l=20n nfin=2
Nunit3_0_1_bottom tap3_stack0_1 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_0_2_top tap3_bit0 vbt tap3_stack0_2 vss nmos_slvt l=20n nfin=2
Nunit3_0_2_bottom tap3_stack0_2 vbt vss vss nmos_slvt l=20n nfin=1
Nen3_1 tap3_source t3_1 tap3_bit1 vss nmos_slvt l=20n nfin=4
Nunit3_1_1_top tap3_bit1 vbt tap3_stack1_1 vss nmos_slvt l=20n nfin=2
Nunit3_1_1_bottom tap3_stack1_1 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_1_2_top tap3_bit1 vbt tap3_stack1_2 vss nmos_slvt l=20n nfin=2
Nunit3_1_2_bottom tap3_stack1_2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_1_3_top tap3_bit1 vbt tap3_stack1_3 vss nmos_slvt l=20n nfin=2
Nunit3_1_3_bottom tap3_stack1_3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_1_4_top tap3_bit1 vbt tap3_stack1_4 vss nmos_slvt l=20n nfin=2
Nunit3_1_4_bottom tap3_stack1_4 vbt vss vss nmos_slvt l=20n nfin=1
Nen3_2 tap3_source t3_2 tap3_bit2 vss nmos_slvt l=20n nfin=8
Nunit3_2_1_top tap3_bit2 vbt tap3_stack2_1 vss nmos_slvt l=20n nfin=2
Nunit3_2_1_bottom tap3_stack2_1 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_2_2_top tap3_bit2 vbt tap3_stack2_2 vss nmos_slvt l=20n nfin=2
Nunit3_2_2_bottom tap3_stack2_2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_2_3_top tap3_bit2 vbt tap3_stack2_3 vss nmos_slvt l=20n nfin=2
Nunit3_2_3_bottom tap3_stack2_3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_2_4_top tap3_bit2 vbt tap3_stack2_4 vss nmos_slvt l=20n nfin=2
Nunit3_2_4_bottom tap3_stack2_4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_2_5_top tap3_bit2 vbt tap3_stack2_5 vss nmos_slvt l=20n nfin=2
Nunit3_2_5_bottom tap3_stack2_5 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_2_6_top tap3_bit2 vbt tap3_stack2_6 vss nmos_slvt l=20n nfin=2
Nunit3_2_6_bottom tap3_stack2_6 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_2_7_top tap3_bit2 vbt tap3_stack2_7 vss nmos_slvt l=20n nfin=2
Nunit3_2_7_bottom tap3_stack2_7 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_2_8_top tap3_bit2 vbt tap3_stack2_8 vss nmos_slvt l=20n nfin=2
Nunit3_2_8_bottom tap3_stack2_8 vbt vss vss nmos_slvt l=20n nfin=1
Nen3_3 tap3_source t3_3 tap3_bit3 vss nmos_slvt l=20n nfin=16
Nunit3_3_1_top tap3_bit3 vbt tap3_stack3_1 vss nmos_slvt l=20n nfin=2
Nunit3_3_1_bottom tap3_stack3_1 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_2_top tap3_bit3 vbt tap3_stack3_2 vss nmos_slvt l=20n nfin=2
Nunit3_3_2_bottom tap3_stack3_2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_3_top tap3_bit3 vbt tap3_stack3_3 vss nmos_slvt l=20n nfin=2
Nunit3_3_3_bottom tap3_stack3_3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_4_top tap3_bit3 vbt tap3_stack3_4 vss nmos_slvt l=20n nfin=2
Nunit3_3_4_bottom tap3_stack3_4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_5_top tap3_bit3 vbt tap3_stack3_5 vss nmos_slvt l=20n nfin=2
Nunit3_3_5_bottom tap3_stack3_5 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_6_top tap3_bit3 vbt tap3_stack3_6 vss nmos_slvt l=20n nfin=2
Nunit3_3_6_bottom tap3_stack3_6 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_7_top tap3_bit3 vbt tap3_stack3_7 vss nmos_slvt l=20n nfin=2
Nunit3_3_7_bottom tap3_stack3_7 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_8_top tap3_bit3 vbt tap3_stack3_8 vss nmos_slvt l=20n nfin=2
Nunit3_3_8_bottom tap3_stack3_8 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_9_top tap3_bit3 vbt tap3_stack3_9 vss nmos_slvt l=20n nfin=2
Nunit3_3_9_bottom tap3_stack3_9 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_10_top tap3_bit3 vbt tap3_stack3_10 vss nmos_slvt l=20n nfin=2
Nunit3_3_10_bottom tap3_stack3_10 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_11_top tap3_bit3 vbt tap3_stack3_11 vss nmos_slvt l=20n nfin=2
Nunit3_3_11_bottom tap3_stack3_11 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_12_top tap3_bit3 vbt tap3_stack3_12 vss nmos_slvt l=20n nfin=2
Nunit3_3_12_bottom tap3_stack3_12 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_13_top tap3_bit3 vbt tap3_stack3_13 vss nmos_slvt l=20n nfin=2
Nunit3_3_13_bottom tap3_stack3_13 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_14_top tap3_bit3 vbt tap3_stack3_14 vss nmos_slvt l=20n nfin=2
Nunit3_3_14_bottom tap3_stack3_14 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_15_top tap3_bit3 vbt tap3_stack3_15 vss nmos_slvt l=20n nfin=2
Nunit3_3_15_bottom tap3_stack3_15 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_3_16_top tap3_bit3 vbt tap3_stack3_16 vss nmos_slvt l=20n nfin=2
Nunit3_3_16_bottom tap3_stack3_16 vbt vss vss nmos_slvt l=20n nfin=1
Nen3_4 tap3_source t3_4 tap3_bit4 vss nmos_slvt l=20n nfin=32
Nunit3_4_1_top tap3_bit4 vbt tap3_stack4_1 vss nmos_slvt l=20n nfin=2
Nunit3_4_1_bottom tap3_stack4_1 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_2_top tap3_bit4 vbt tap3_stack4_2 vss nmos_slvt l=20n nfin=2
Nunit3_4_2_bottom tap3_stack4_2 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_3_top tap3_bit4 vbt tap3_stack4_3 vss nmos_slvt l=20n nfin=2
Nunit3_4_3_bottom tap3_stack4_3 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_4_top tap3_bit4 vbt tap3_stack4_4 vss nmos_slvt l=20n nfin=2
Nunit3_4_4_bottom tap3_stack4_4 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_5_top tap3_bit4 vbt tap3_stack4_5 vss nmos_slvt l=20n nfin=2
Nunit3_4_5_bottom tap3_stack4_5 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_6_top tap3_bit4 vbt tap3_stack4_6 vss nmos_slvt l=20n nfin=2
Nunit3_4_6_bottom tap3_stack4_6 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_7_top tap3_bit4 vbt tap3_stack4_7 vss nmos_slvt l=20n nfin=2
Nunit3_4_7_bottom tap3_stack4_7 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_8_top tap3_bit4 vbt tap3_stack4_8 vss nmos_slvt l=20n nfin=2
Nunit3_4_8_bottom tap3_stack4_8 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_9_top tap3_bit4 vbt tap3_stack4_9 vss nmos_slvt l=20n nfin=2
Nunit3_4_9_bottom tap3_stack4_9 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_10_top tap3_bit4 vbt tap3_stack4_10 vss nmos_slvt l=20n nfin=2
Nunit3_4_10_bottom tap3_stack4_10 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_11_top tap3_bit4 vbt tap3_stack4_11 vss nmos_slvt l=20n nfin=2
Nunit3_4_11_bottom tap3_stack4_11 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_12_top tap3_bit4 vbt tap3_stack4_12 vss nmos_slvt l=20n nfin=2
Nunit3_4_12_bottom tap3_stack4_12 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_13_top tap3_bit4 vbt tap3_stack4_13 vss nmos_slvt l=20n nfin=2
Nunit3_4_13_bottom tap3_stack4_13 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_14_top tap3_bit4 vbt tap3_stack4_14 vss nmos_slvt l=20n nfin=2
Nunit3_4_14_bottom tap3_stack4_14 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_15_top tap3_bit4 vbt tap3_stack4_15 vss nmos_slvt l=20n nfin=2
Nunit3_4_15_bottom tap3_stack4_15 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_16_top tap3_bit4 vbt tap3_stack4_16 vss nmos_slvt l=20n nfin=2
Nunit3_4_16_bottom tap3_stack4_16 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_17_top tap3_bit4 vbt tap3_stack4_17 vss nmos_slvt l=20n nfin=2
Nunit3_4_17_bottom tap3_stack4_17 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_18_top tap3_bit4 vbt tap3_stack4_18 vss nmos_slvt l=20n nfin=2
Nunit3_4_18_bottom tap3_stack4_18 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_19_top tap3_bit4 vbt tap3_stack4_19 vss nmos_slvt l=20n nfin=2
Nunit3_4_19_bottom tap3_stack4_19 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_20_top tap3_bit4 vbt tap3_stack4_20 vss nmos_slvt l=20n nfin=2
Nunit3_4_20_bottom tap3_stack4_20 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_21_top tap3_bit4 vbt tap3_stack4_21 vss nmos_slvt l=20n nfin=2
Nunit3_4_21_bottom tap3_stack4_21 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_22_top tap3_bit4 vbt tap3_stack4_22 vss nmos_slvt l=20n nfin=2
Nunit3_4_22_bottom tap3_stack4_22 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_23_top tap3_bit4 vbt tap3_stack4_23 vss nmos_slvt l=20n nfin=2
Nunit3_4_23_bottom tap3_stack4_23 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_24_top tap3_bit4 vbt tap3_stack4_24 vss nmos_slvt l=20n nfin=2
Nunit3_4_24_bottom tap3_stack4_24 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_25_top tap3_bit4 vbt tap3_stack4_25 vss nmos_slvt l=20n nfin=2
Nunit3_4_25_bottom tap3_stack4_25 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_26_top tap3_bit4 vbt tap3_stack4_26 vss nmos_slvt l=20n nfin=2
Nunit3_4_26_bottom tap3_stack4_26 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_27_top tap3_bit4 vbt tap3_stack4_27 vss nmos_slvt l=20n nfin=2
Nunit3_4_27_bottom tap3_stack4_27 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_28_top tap3_bit4 vbt tap3_stack4_28 vss nmos_slvt l=20n nfin=2
Nunit3_4_28_bottom tap3_stack4_28 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_29_top tap3_bit4 vbt tap3_stack4_29 vss nmos_slvt l=20n nfin=2
Nunit3_4_29_bottom tap3_stack4_29 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_30_top tap3_bit4 vbt tap3_stack4_30 vss nmos_slvt l=20n nfin=2
Nunit3_4_30_bottom tap3_stack4_30 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_31_top tap3_bit4 vbt tap3_stack4_31 vss nmos_slvt l=20n nfin=2
Nunit3_4_31_bottom tap3_stack4_31 vbt vss vss nmos_slvt l=20n nfin=1
Nunit3_4_32_top tap3_bit4 vbt tap3_stack4_32 vss nmos_slvt l=20n nfin=2
Nunit3_4_32_bottom tap3_stack4_32 vbt vss vss nmos_slvt l=20n nfin=1

* Sense the output common mode
* The sense resistors load each output by 0.9% of its conductance. The bottom
* resistor scales the sensed level by 0.7, so the amplifier input sits near
* 0.35 V and its tail keeps its headroom at ss.
Rsense_p out_p cm_sense {20k*rfac}
Rsense_n out_n cm_sense {20k*rfac}
Rsense_bottom cm_sense vss {20k*7/6*rfac}

* Divide down the reference
* The ladders of the slicers sit at 807/1121 vdd for code 0, and the reference
* is that level scaled by the same 0.7.
Rref_top vdd cm_ref {100k*(1-0.7*807/1121)*rfac}
Rref_bottom cm_ref vss {100k*0.7*807/1121*rfac}

* Amplify the common-mode error
* Two stages hold the output within a few mV of the ladder level from taps
* off to full scale. Stacked devices raise the output resistance of both
* stages, and the input pair and mirror are many separate units, because the
* offset of this amplifier moves the level of one summer against the other's.
* Ccomp and Rzero split the poles, so the common-mode impedance of the outputs
* shows no peaking.
Ncm_tail cm_tail vbn vss vss nmos_slvt l=20n nfin=2 ; 10 uA, weak inversion for the input pair
Ncm_ref1 cm_mirror cm_ref ref_stack1 vss nmos_slvt l=20n nfin=2 ; 2-fin stacks in deep weak inversion
Ncm_ref1_bottom ref_stack1 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref2 cm_mirror cm_ref ref_stack2 vss nmos_slvt l=20n nfin=2
Ncm_ref2_bottom ref_stack2 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref3 cm_mirror cm_ref ref_stack3 vss nmos_slvt l=20n nfin=2
Ncm_ref3_bottom ref_stack3 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref4 cm_mirror cm_ref ref_stack4 vss nmos_slvt l=20n nfin=2
Ncm_ref4_bottom ref_stack4 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref5 cm_mirror cm_ref ref_stack5 vss nmos_slvt l=20n nfin=2
Ncm_ref5_bottom ref_stack5 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref6 cm_mirror cm_ref ref_stack6 vss nmos_slvt l=20n nfin=2
Ncm_ref6_bottom ref_stack6 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref7 cm_mirror cm_ref ref_stack7 vss nmos_slvt l=20n nfin=2
Ncm_ref7_bottom ref_stack7 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref8 cm_mirror cm_ref ref_stack8 vss nmos_slvt l=20n nfin=2
Ncm_ref8_bottom ref_stack8 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref9 cm_mirror cm_ref ref_stack9 vss nmos_slvt l=20n nfin=2
Ncm_ref9_bottom ref_stack9 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref10 cm_mirror cm_ref ref_stack10 vss nmos_slvt l=20n nfin=2
Ncm_ref10_bottom ref_stack10 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref11 cm_mirror cm_ref ref_stack11 vss nmos_slvt l=20n nfin=2
Ncm_ref11_bottom ref_stack11 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_ref12 cm_mirror cm_ref ref_stack12 vss nmos_slvt l=20n nfin=2
Ncm_ref12_bottom ref_stack12 cm_ref cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense1 cm_first cm_sense sense_stack1 vss nmos_slvt l=20n nfin=2
Ncm_sense1_bottom sense_stack1 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense2 cm_first cm_sense sense_stack2 vss nmos_slvt l=20n nfin=2
Ncm_sense2_bottom sense_stack2 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense3 cm_first cm_sense sense_stack3 vss nmos_slvt l=20n nfin=2
Ncm_sense3_bottom sense_stack3 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense4 cm_first cm_sense sense_stack4 vss nmos_slvt l=20n nfin=2
Ncm_sense4_bottom sense_stack4 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense5 cm_first cm_sense sense_stack5 vss nmos_slvt l=20n nfin=2
Ncm_sense5_bottom sense_stack5 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense6 cm_first cm_sense sense_stack6 vss nmos_slvt l=20n nfin=2
Ncm_sense6_bottom sense_stack6 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense7 cm_first cm_sense sense_stack7 vss nmos_slvt l=20n nfin=2
Ncm_sense7_bottom sense_stack7 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense8 cm_first cm_sense sense_stack8 vss nmos_slvt l=20n nfin=2
Ncm_sense8_bottom sense_stack8 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense9 cm_first cm_sense sense_stack9 vss nmos_slvt l=20n nfin=2
Ncm_sense9_bottom sense_stack9 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense10 cm_first cm_sense sense_stack10 vss nmos_slvt l=20n nfin=2
Ncm_sense10_bottom sense_stack10 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense11 cm_first cm_sense sense_stack11 vss nmos_slvt l=20n nfin=2
Ncm_sense11_bottom sense_stack11 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_sense12 cm_first cm_sense sense_stack12 vss nmos_slvt l=20n nfin=2
Ncm_sense12_bottom sense_stack12 cm_sense cm_tail vss nmos_slvt l=20n nfin=2
Ncm_mirror1_top mirror_stack1 cm_mirror vdd vdd pmos_slvt l=20n nfin=1 ; 5 uA a side in stacks of the second stage's density
Ncm_mirror1 cm_mirror cm_mirror mirror_stack1 vdd pmos_slvt l=20n nfin=1
Ncm_mirror2_top mirror_stack2 cm_mirror vdd vdd pmos_slvt l=20n nfin=1
Ncm_mirror2 cm_mirror cm_mirror mirror_stack2 vdd pmos_slvt l=20n nfin=1
Ncm_mirror3_top mirror_stack3 cm_mirror vdd vdd pmos_slvt l=20n nfin=1
Ncm_mirror3 cm_mirror cm_mirror mirror_stack3 vdd pmos_slvt l=20n nfin=1
Ncm_mirror4_top mirror_stack4 cm_mirror vdd vdd pmos_slvt l=20n nfin=1
Ncm_mirror4 cm_mirror cm_mirror mirror_stack4 vdd pmos_slvt l=20n nfin=1
Ncm_load1_top load_stack1 cm_mirror vdd vdd pmos_slvt l=20n nfin=1
Ncm_load1 cm_first cm_mirror load_stack1 vdd pmos_slvt l=20n nfin=1
Ncm_load2_top load_stack2 cm_mirror vdd vdd pmos_slvt l=20n nfin=1
Ncm_load2 cm_first cm_mirror load_stack2 vdd pmos_slvt l=20n nfin=1
Ncm_load3_top load_stack3 cm_mirror vdd vdd pmos_slvt l=20n nfin=1
Ncm_load3 cm_first cm_mirror load_stack3 vdd pmos_slvt l=20n nfin=1
Ncm_load4_top load_stack4 cm_mirror vdd vdd pmos_slvt l=20n nfin=1
Ncm_load4 cm_first cm_mirror load_stack4 vdd pmos_slvt l=20n nfin=1
Ncm_second_top second_stack cm_first vdd vdd pmos_slvt l=20n nfin=16 ; 20 uA at the first stage's density, so cm_first balances near cm_mirror
Ncm_second cm_out cm_first second_stack vdd pmos_slvt l=20n nfin=16 ; lower half of the stack
Ncm_sink cm_out vbn vss vss nmos_slvt l=20n nfin=4 ; 20 uA puts the second pole well above the loop's unity gain
Ccomp cm_first cm_zero {40f*cfac}
Rzero cm_zero cm_out {7k*rfac}

* Inject the common-mode current
* The injectors carry what the tails and taps draw beyond the load current,
* 0.29 mA a side at tt with taps off and 0.64 mA at full scale. Sixteen 24-fin
* units a side stay below 2 uA/fin, so they remain saturated with 0.2 V across
* them, and the outputs stay linear as the taps and the offset of one summer
* against the other move them.
Ninj_p1 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p2 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p3 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p4 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p5 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p6 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p7 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p8 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p9 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p10 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p11 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p12 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p13 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p14 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p15 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_p16 out_p cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n1 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n2 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n3 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n4 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n5 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n6 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n7 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n8 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n9 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n10 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n11 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n12 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n13 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n14 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n15 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24
Ninj_n16 out_n cm_out vdd vdd pmos_slvt l=20n nfin=24

* Load every net with its wire from the floorplan estimate
Cw_tail_p tail_p vss {wire_dfe_summer_tail_p*cfac*wlf}
Cw_tail_n tail_n vss {wire_dfe_summer_tail_n*cfac*wlf}
Cw_sign2_bar sign2_bar vss {wire_dfe_summer_sign2_bar*cfac*wlf}
Cw_tap2_gate_p tap2_gate_p vss {wire_dfe_summer_tap2_gate_p*cfac*wlf}
Cw_tap2_gate_n tap2_gate_n vss {wire_dfe_summer_tap2_gate_n*cfac*wlf}
Cw_tap2_source tap2_source vss {wire_dfe_summer_tap2_source*cfac*wlf}
Cw_tap2_bit0 tap2_bit0 vss {wire_dfe_summer_tap2_bit0*cfac*wlf}
Cw_tap2_bit1 tap2_bit1 vss {wire_dfe_summer_tap2_bit1*cfac*wlf}
Cw_tap2_bit2 tap2_bit2 vss {wire_dfe_summer_tap2_bit2*cfac*wlf}
Cw_tap2_bit3 tap2_bit3 vss {wire_dfe_summer_tap2_bit3*cfac*wlf}
Cw_tap2_bit4 tap2_bit4 vss {wire_dfe_summer_tap2_bit4*cfac*wlf}
Cw_sign3_bar sign3_bar vss {wire_dfe_summer_sign3_bar*cfac*wlf}
Cw_tap3_gate_p tap3_gate_p vss {wire_dfe_summer_tap3_gate_p*cfac*wlf}
Cw_tap3_gate_n tap3_gate_n vss {wire_dfe_summer_tap3_gate_n*cfac*wlf}
Cw_tap3_source tap3_source vss {wire_dfe_summer_tap3_source*cfac*wlf}
Cw_tap3_bit0 tap3_bit0 vss {wire_dfe_summer_tap3_bit0*cfac*wlf}
Cw_tap3_bit1 tap3_bit1 vss {wire_dfe_summer_tap3_bit1*cfac*wlf}
Cw_tap3_bit2 tap3_bit2 vss {wire_dfe_summer_tap3_bit2*cfac*wlf}
Cw_tap3_bit3 tap3_bit3 vss {wire_dfe_summer_tap3_bit3*cfac*wlf}
Cw_tap3_bit4 tap3_bit4 vss {wire_dfe_summer_tap3_bit4*cfac*wlf}
Cw_tap3_stack0_1 tap3_stack0_1 vss {wire_dfe_summer_tap3_stack0_1*cfac*wlf}
Cw_tap3_stack0_2 tap3_stack0_2 vss {wire_dfe_summer_tap3_stack0_2*cfac*wlf}
Cw_tap3_stack1_1 tap3_stack1_1 vss {wire_dfe_summer_tap3_stack1_1*cfac*wlf}
Cw_tap3_stack1_2 tap3_stack1_2 vss {wire_dfe_summer_tap3_stack1_2*cfac*wlf}
Cw_tap3_stack1_3 tap3_stack1_3 vss {wire_dfe_summer_tap3_stack1_3*cfac*wlf}
Cw_tap3_stack1_4 tap3_stack1_4 vss {wire_dfe_summer_tap3_stack1_4*cfac*wlf}
Cw_tap3_stack2_1 tap3_stack2_1 vss {wire_dfe_summer_tap3_stack2_1*cfac*wlf}
Cw_tap3_stack2_2 tap3_stack2_2 vss {wire_dfe_summer_tap3_stack2_2*cfac*wlf}
Cw_tap3_stack2_3 tap3_stack2_3 vss {wire_dfe_summer_tap3_stack2_3*cfac*wlf}
Cw_tap3_stack2_4 tap3_stack2_4 vss {wire_dfe_summer_tap3_stack2_4*cfac*wlf}
Cw_tap3_stack2_5 tap3_stack2_5 vss {wire_dfe_summer_tap3_stack2_5*cfac*wlf}
Cw_tap3_stack2_6 tap3_stack2_6 vss {wire_dfe_summer_tap3_stack2_6*cfac*wlf}
Cw_tap3_stack2_7 tap3_stack2_7 vss {wire_dfe_summer_tap3_stack2_7*cfac*wlf}
Cw_tap3_stack2_8 tap3_stack2_8 vss {wire_dfe_summer_tap3_stack2_8*cfac*wlf}
Cw_tap3_stack3_1 tap3_stack3_1 vss {wire_dfe_summer_tap3_stack3_1*cfac*wlf}
Cw_tap3_stack3_2 tap3_stack3_2 vss {wire_dfe_summer_tap3_stack3_2*cfac*wlf}
Cw_tap3_stack3_3 tap3_stack3_3 vss {wire_dfe_summer_tap3_stack3_3*cfac*wlf}
Cw_tap3_stack3_4 tap3_stack3_4 vss {wire_dfe_summer_tap3_stack3_4*cfac*wlf}
Cw_tap3_stack3_5 tap3_stack3_5 vss {wire_dfe_summer_tap3_stack3_5*cfac*wlf}
Cw_tap3_stack3_6 tap3_stack3_6 vss {wire_dfe_summer_tap3_stack3_6*cfac*wlf}
Cw_tap3_stack3_7 tap3_stack3_7 vss {wire_dfe_summer_tap3_stack3_7*cfac*wlf}
Cw_tap3_stack3_8 tap3_stack3_8 vss {wire_dfe_summer_tap3_stack3_8*cfac*wlf}
Cw_tap3_stack3_9 tap3_stack3_9 vss {wire_dfe_summer_tap3_stack3_9*cfac*wlf}
Cw_tap3_stack3_10 tap3_stack3_10 vss {wire_dfe_summer_tap3_stack3_10*cfac*wlf}
Cw_tap3_stack3_11 tap3_stack3_11 vss {wire_dfe_summer_tap3_stack3_11*cfac*wlf}
Cw_tap3_stack3_12 tap3_stack3_12 vss {wire_dfe_summer_tap3_stack3_12*cfac*wlf}
Cw_tap3_stack3_13 tap3_stack3_13 vss {wire_dfe_summer_tap3_stack3_13*cfac*wlf}
Cw_tap3_stack3_14 tap3_stack3_14 vss {wire_dfe_summer_tap3_stack3_14*cfac*wlf}
Cw_tap3_stack3_15 tap3_stack3_15 vss {wire_dfe_summer_tap3_stack3_15*cfac*wlf}
Cw_tap3_stack3_16 tap3_stack3_16 vss {wire_dfe_summer_tap3_stack3_16*cfac*wlf}
Cw_tap3_stack4_1 tap3_stack4_1 vss {wire_dfe_summer_tap3_stack4_1*cfac*wlf}
Cw_tap3_stack4_2 tap3_stack4_2 vss {wire_dfe_summer_tap3_stack4_2*cfac*wlf}
Cw_tap3_stack4_3 tap3_stack4_3 vss {wire_dfe_summer_tap3_stack4_3*cfac*wlf}
Cw_tap3_stack4_4 tap3_stack4_4 vss {wire_dfe_summer_tap3_stack4_4*cfac*wlf}
Cw_tap3_stack4_5 tap3_stack4_5 vss {wire_dfe_summer_tap3_stack4_5*cfac*wlf}
Cw_tap3_stack4_6 tap3_stack4_6 vss {wire_dfe_summer_tap3_stack4_6*cfac*wlf}
Cw_tap3_stack4_7 tap3_stack4_7 vss {wire_dfe_summer_tap3_stack4_7*cfac*wlf}
Cw_tap3_stack4_8 tap3_stack4_8 vss {wire_dfe_summer_tap3_stack4_8*cfac*wlf}
Cw_tap3_stack4_9 tap3_stack4_9 vss {wire_dfe_summer_tap3_stack4_9*cfac*wlf}
Cw_tap3_stack4_10 tap3_stack4_10 vss {wire_dfe_summer_tap3_stack4_10*cfac*wlf}
Cw_tap3_stack4_11 tap3_stack4_11 vss {wire_dfe_summer_tap3_stack4_11*cfac*wlf}
Cw_tap3_stack4_12 tap3_stack4_12 vss {wire_dfe_summer_tap3_stack4_12*cfac*wlf}
Cw_tap3_stack4_13 tap3_stack4_13 vss {wire_dfe_summer_tap3_stack4_13*cfac*wlf}
Cw_tap3_stack4_14 tap3_stack4_14 vss {wire_dfe_summer_tap3_stack4_14*cfac*wlf}
Cw_tap3_stack4_15 tap3_stack4_15 vss {wire_dfe_summer_tap3_stack4_15*cfac*wlf}
Cw_tap3_stack4_16 tap3_stack4_16 vss {wire_dfe_summer_tap3_stack4_16*cfac*wlf}
Cw_tap3_stack4_17 tap3_stack4_17 vss {wire_dfe_summer_tap3_stack4_17*cfac*wlf}
Cw_tap3_stack4_18 tap3_stack4_18 vss {wire_dfe_summer_tap3_stack4_18*cfac*wlf}
Cw_tap3_stack4_19 tap3_stack4_19 vss {wire_dfe_summer_tap3_stack4_19*cfac*wlf}
Cw_tap3_stack4_20 tap3_stack4_20 vss {wire_dfe_summer_tap3_stack4_20*cfac*wlf}
Cw_tap3_stack4_21 tap3_stack4_21 vss {wire_dfe_summer_tap3_stack4_21*cfac*wlf}
Cw_tap3_stack4_22 tap3_stack4_22 vss {wire_dfe_summer_tap3_stack4_22*cfac*wlf}
Cw_tap3_stack4_23 tap3_stack4_23 vss {wire_dfe_summer_tap3_stack4_23*cfac*wlf}
Cw_tap3_stack4_24 tap3_stack4_24 vss {wire_dfe_summer_tap3_stack4_24*cfac*wlf}
Cw_tap3_stack4_25 tap3_stack4_25 vss {wire_dfe_summer_tap3_stack4_25*cfac*wlf}
Cw_tap3_stack4_26 tap3_stack4_26 vss {wire_dfe_summer_tap3_stack4_26*cfac*wlf}
Cw_tap3_stack4_27 tap3_stack4_27 vss {wire_dfe_summer_tap3_stack4_27*cfac*wlf}
Cw_tap3_stack4_28 tap3_stack4_28 vss {wire_dfe_summer_tap3_stack4_28*cfac*wlf}
Cw_tap3_stack4_29 tap3_stack4_29 vss {wire_dfe_summer_tap3_stack4_29*cfac*wlf}
Cw_tap3_stack4_30 tap3_stack4_30 vss {wire_dfe_summer_tap3_stack4_30*cfac*wlf}
Cw_tap3_stack4_31 tap3_stack4_31 vss {wire_dfe_summer_tap3_stack4_31*cfac*wlf}
Cw_tap3_stack4_32 tap3_stack4_32 vss {wire_dfe_summer_tap3_stack4_32*cfac*wlf}
Cw_cm_sense cm_sense vss {wire_dfe_summer_cm_sense*cfac*wlf}
Cw_cm_ref cm_ref vss {wire_dfe_summer_cm_ref*cfac*wlf}
Cw_cm_tail cm_tail vss {wire_dfe_summer_cm_tail*cfac*wlf}
Cw_cm_mirror cm_mirror vss {wire_dfe_summer_cm_mirror*cfac*wlf}
Cw_cm_first cm_first vss {wire_dfe_summer_cm_first*cfac*wlf}
Cw_cm_out cm_out vss {wire_dfe_summer_cm_out*cfac*wlf}
Cw_cm_zero cm_zero vss {wire_dfe_summer_cm_zero*cfac*wlf}
Cw_second_stack second_stack vss {wire_dfe_summer_second_stack*cfac*wlf}
Cw_mirror_stack1 mirror_stack1 vss {wire_dfe_summer_mirror_stack1*cfac*wlf}
Cw_mirror_stack2 mirror_stack2 vss {wire_dfe_summer_mirror_stack2*cfac*wlf}
Cw_mirror_stack3 mirror_stack3 vss {wire_dfe_summer_mirror_stack3*cfac*wlf}
Cw_mirror_stack4 mirror_stack4 vss {wire_dfe_summer_mirror_stack4*cfac*wlf}
Cw_load_stack1 load_stack1 vss {wire_dfe_summer_load_stack1*cfac*wlf}
Cw_load_stack2 load_stack2 vss {wire_dfe_summer_load_stack2*cfac*wlf}
Cw_load_stack3 load_stack3 vss {wire_dfe_summer_load_stack3*cfac*wlf}
Cw_load_stack4 load_stack4 vss {wire_dfe_summer_load_stack4*cfac*wlf}
Cw_ref_stack1 ref_stack1 vss {wire_dfe_summer_ref_stack1*cfac*wlf}
Cw_ref_stack2 ref_stack2 vss {wire_dfe_summer_ref_stack2*cfac*wlf}
Cw_ref_stack3 ref_stack3 vss {wire_dfe_summer_ref_stack3*cfac*wlf}
Cw_ref_stack4 ref_stack4 vss {wire_dfe_summer_ref_stack4*cfac*wlf}
Cw_ref_stack5 ref_stack5 vss {wire_dfe_summer_ref_stack5*cfac*wlf}
Cw_ref_stack6 ref_stack6 vss {wire_dfe_summer_ref_stack6*cfac*wlf}
Cw_ref_stack7 ref_stack7 vss {wire_dfe_summer_ref_stack7*cfac*wlf}
Cw_ref_stack8 ref_stack8 vss {wire_dfe_summer_ref_stack8*cfac*wlf}
Cw_ref_stack9 ref_stack9 vss {wire_dfe_summer_ref_stack9*cfac*wlf}
Cw_ref_stack10 ref_stack10 vss {wire_dfe_summer_ref_stack10*cfac*wlf}
Cw_ref_stack11 ref_stack11 vss {wire_dfe_summer_ref_stack11*cfac*wlf}
Cw_ref_stack12 ref_stack12 vss {wire_dfe_summer_ref_stack12*cfac*wlf}
Cw_sense_stack1 sense_stack1 vss {wire_dfe_summer_sense_stack1*cfac*wlf}
Cw_sense_stack2 sense_stack2 vss {wire_dfe_summer_sense_stack2*cfac*wlf}
Cw_sense_stack3 sense_stack3 vss {wire_dfe_summer_sense_stack3*cfac*wlf}
Cw_sense_stack4 sense_stack4 vss {wire_dfe_summer_sense_stack4*cfac*wlf}
Cw_sense_stack5 sense_stack5 vss {wire_dfe_summer_sense_stack5*cfac*wlf}
Cw_sense_stack6 sense_stack6 vss {wire_dfe_summer_sense_stack6*cfac*wlf}
Cw_sense_stack7 sense_stack7 vss {wire_dfe_summer_sense_stack7*cfac*wlf}
Cw_sense_stack8 sense_stack8 vss {wire_dfe_summer_sense_stack8*cfac*wlf}
Cw_sense_stack9 sense_stack9 vss {wire_dfe_summer_sense_stack9*cfac*wlf}
Cw_sense_stack10 sense_stack10 vss {wire_dfe_summer_sense_stack10*cfac*wlf}
Cw_sense_stack11 sense_stack11 vss {wire_dfe_summer_sense_stack11*cfac*wlf}
Cw_sense_stack12 sense_stack12 vss {wire_dfe_summer_sense_stack12*cfac*wlf}
Cw_d2 d2 vss {wire_dfe_summer_d2*cfac*wlf}
Cw_d2b d2b vss {wire_dfe_summer_d2b*cfac*wlf}
Cw_d3 d3 vss {wire_dfe_summer_d3*cfac*wlf}
Cw_d3b d3b vss {wire_dfe_summer_d3b*cfac*wlf}
Cw_in_n in_n vss {wire_dfe_summer_in_n*cfac*wlf}
Cw_in_p in_p vss {wire_dfe_summer_in_p*cfac*wlf}
Cw_out_n out_n vss {wire_dfe_summer_out_n*cfac*wlf}
Cw_out_p out_p vss {wire_dfe_summer_out_p*cfac*wlf}
Cw_t2_0 t2_0 vss {wire_dfe_summer_t2_0*cfac*wlf}
Cw_t2_1 t2_1 vss {wire_dfe_summer_t2_1*cfac*wlf}
Cw_t2_2 t2_2 vss {wire_dfe_summer_t2_2*cfac*wlf}
Cw_t2_3 t2_3 vss {wire_dfe_summer_t2_3*cfac*wlf}
Cw_t2_4 t2_4 vss {wire_dfe_summer_t2_4*cfac*wlf}
Cw_t2_5 t2_5 vss {wire_dfe_summer_t2_5*cfac*wlf}
Cw_t3_0 t3_0 vss {wire_dfe_summer_t3_0*cfac*wlf}
Cw_t3_1 t3_1 vss {wire_dfe_summer_t3_1*cfac*wlf}
Cw_t3_2 t3_2 vss {wire_dfe_summer_t3_2*cfac*wlf}
Cw_t3_3 t3_3 vss {wire_dfe_summer_t3_3*cfac*wlf}
Cw_t3_4 t3_4 vss {wire_dfe_summer_t3_4*cfac*wlf}
Cw_t3_5 t3_5 vss {wire_dfe_summer_t3_5*cfac*wlf}
Cw_vbn vbn vss {wire_dfe_summer_vbn*cfac*wlf}
Cw_vbt vbt vss {wire_dfe_summer_vbt*cfac*wlf}

.ends dfe_summer
