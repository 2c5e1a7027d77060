* Wire loads of the receiver slice
* Written by sizing/wire_loads.py from its floorplan estimate (doc/wire_loads.csv). Do not edit.
* wire_NET is the capacitance of a net between blocks and wire_BLOCK_NET that of a net inside a block,
* never below the 0.15 fF of a local net. wire_r_NET is the series resistance of a pi-section net.

.param wire_cal=4.963f
.param wire_ck_e=0.441f
.param wire_ck_i=6.459f
.param wire_r_ck_i=221.0
.param wire_ck_ib=6.459f
.param wire_r_ck_ib=221.0
.param wire_ck_o=0.441f
.param wire_ck_q=6.459f
.param wire_r_ck_q=221.0
.param wire_ck_qb=6.459f
.param wire_r_ck_qb=221.0
.param wire_clk1g=0.528f
.param wire_clk2g=0.528f
.param wire_clk_e=7.492f
.param wire_r_clk_e=163.1
.param wire_clk_o=7.604f
.param wire_r_clk_o=206.6
.param wire_ctle0=4.963f
.param wire_ctle1=4.963f
.param wire_ctle2=4.963f
.param wire_ctle3=4.963f
.param wire_ctle4=4.963f
.param wire_ctle_n=1.007f
.param wire_ctle_p=1.007f
.param wire_dne=1.298f
.param wire_dneb=0.150f
.param wire_dno=2.173f
.param wire_dnob=0.150f
.param wire_dpe=2.173f
.param wire_dpeb=0.150f
.param wire_dpo=1.298f
.param wire_dpob=0.150f
.param wire_e0=0.284f
.param wire_e1=0.284f
.param wire_e2=0.284f
.param wire_e3=0.284f
.param wire_err_e=1.163f
.param wire_err_eb=0.150f
.param wire_fe0=1.481f
.param wire_fe1=1.481f
.param wire_fo0=1.481f
.param wire_fo1=1.481f
.param wire_iref=2.244f
.param wire_l_e=1.970f
.param wire_l_o=1.970f
.param wire_lb_e=1.716f
.param wire_lb_o=1.716f
.param wire_m_e=2.821f
.param wire_m_o=2.821f
.param wire_mb_e=1.794f
.param wire_mb_o=1.794f
.param wire_pad_n=1.539f
.param wire_pad_p=1.539f
.param wire_q0=0.284f
.param wire_q1=0.284f
.param wire_q2=0.284f
.param wire_q3=0.284f
.param wire_q4=0.284f
.param wire_q5=0.284f
.param wire_q6=0.284f
.param wire_q7=0.284f
.param wire_si=2.145f
.param wire_sq=2.145f
.param wire_sum_e_n=1.562f
.param wire_sum_e_p=1.562f
.param wire_sum_o_n=1.304f
.param wire_sum_o_p=1.304f
.param wire_t2_0=4.372f
.param wire_t2_1=4.372f
.param wire_t2_2=4.372f
.param wire_t2_3=4.372f
.param wire_t2_4=4.372f
.param wire_t2_5=4.372f
.param wire_t3_0=4.372f
.param wire_t3_1=4.372f
.param wire_t3_2=4.372f
.param wire_t3_3=4.372f
.param wire_t3_4=4.372f
.param wire_t3_5=4.372f
.param wire_ther0=2.285f
.param wire_ther1=2.285f
.param wire_ther2=2.285f
.param wire_ther3=2.285f
.param wire_ther4=2.285f
.param wire_ther5=2.285f
.param wire_ther6=2.285f
.param wire_ther7=2.285f
.param wire_ther8=2.285f
.param wire_thne0=2.285f
.param wire_thne1=2.285f
.param wire_thne2=2.285f
.param wire_thne3=2.285f
.param wire_thne4=2.285f
.param wire_thne5=2.285f
.param wire_thne6=2.285f
.param wire_thne7=2.285f
.param wire_thne8=2.285f
.param wire_thno0=2.285f
.param wire_thno1=2.285f
.param wire_thno2=2.285f
.param wire_thno3=2.285f
.param wire_thno4=2.285f
.param wire_thno5=2.285f
.param wire_thno6=2.285f
.param wire_thno7=2.285f
.param wire_thno8=2.285f
.param wire_thpe0=2.285f
.param wire_thpe1=2.285f
.param wire_thpe2=2.285f
.param wire_thpe3=2.285f
.param wire_thpe4=2.285f
.param wire_thpe5=2.285f
.param wire_thpe6=2.285f
.param wire_thpe7=2.285f
.param wire_thpe8=2.285f
.param wire_thpo0=2.285f
.param wire_thpo1=2.285f
.param wire_thpo2=2.285f
.param wire_thpo3=2.285f
.param wire_thpo4=2.285f
.param wire_thpo5=2.285f
.param wire_thpo6=2.285f
.param wire_thpo7=2.285f
.param wire_thpo8=2.285f
.param wire_vbn_ctle=0.257f
.param wire_vbn_sum=3.481f
.param wire_vbn_tap=3.481f
.param wire_vcm=0.284f
.param wire_w0=2.145f
.param wire_w1=2.145f
.param wire_w10=2.145f
.param wire_w11=2.145f
.param wire_w12=2.145f
.param wire_w13=2.145f
.param wire_w14=2.145f
.param wire_w15=2.145f
.param wire_w2=2.145f
.param wire_w3=2.145f
.param wire_w4=2.145f
.param wire_w5=2.145f
.param wire_w6=2.145f
.param wire_w7=2.145f
.param wire_w8=2.145f
.param wire_w9=2.145f
.param wire_dfe_summer_cm_first=0.587f
.param wire_dfe_summer_cm_mirror=0.150f
.param wire_dfe_summer_cm_out=0.996f
.param wire_dfe_summer_cm_ref=0.723f
.param wire_dfe_summer_cm_sense=0.529f
.param wire_dfe_summer_cm_tail=0.150f
.param wire_dfe_summer_cm_zero=0.587f
.param wire_dfe_summer_d2=0.150f
.param wire_dfe_summer_d2b=0.150f
.param wire_dfe_summer_d3=0.150f
.param wire_dfe_summer_d3b=0.150f
.param wire_dfe_summer_in_n=0.150f
.param wire_dfe_summer_in_p=0.150f
.param wire_dfe_summer_load_stack1=0.150f
.param wire_dfe_summer_load_stack2=0.150f
.param wire_dfe_summer_load_stack3=0.150f
.param wire_dfe_summer_load_stack4=0.150f
.param wire_dfe_summer_mirror_stack1=0.150f
.param wire_dfe_summer_mirror_stack2=0.150f
.param wire_dfe_summer_mirror_stack3=0.150f
.param wire_dfe_summer_mirror_stack4=0.150f
.param wire_dfe_summer_out_n=2.628f
.param wire_dfe_summer_out_p=2.628f
.param wire_dfe_summer_ref_stack1=0.150f
.param wire_dfe_summer_ref_stack10=0.150f
.param wire_dfe_summer_ref_stack11=0.150f
.param wire_dfe_summer_ref_stack12=0.150f
.param wire_dfe_summer_ref_stack2=0.150f
.param wire_dfe_summer_ref_stack3=0.150f
.param wire_dfe_summer_ref_stack4=0.150f
.param wire_dfe_summer_ref_stack5=0.150f
.param wire_dfe_summer_ref_stack6=0.150f
.param wire_dfe_summer_ref_stack7=0.150f
.param wire_dfe_summer_ref_stack8=0.150f
.param wire_dfe_summer_ref_stack9=0.150f
.param wire_dfe_summer_second_stack=0.150f
.param wire_dfe_summer_sense_stack1=0.150f
.param wire_dfe_summer_sense_stack10=0.150f
.param wire_dfe_summer_sense_stack11=0.150f
.param wire_dfe_summer_sense_stack12=0.150f
.param wire_dfe_summer_sense_stack2=0.150f
.param wire_dfe_summer_sense_stack3=0.150f
.param wire_dfe_summer_sense_stack4=0.150f
.param wire_dfe_summer_sense_stack5=0.150f
.param wire_dfe_summer_sense_stack6=0.150f
.param wire_dfe_summer_sense_stack7=0.150f
.param wire_dfe_summer_sense_stack8=0.150f
.param wire_dfe_summer_sense_stack9=0.150f
.param wire_dfe_summer_sign2_bar=0.150f
.param wire_dfe_summer_sign3_bar=0.150f
.param wire_dfe_summer_t2_0=0.150f
.param wire_dfe_summer_t2_1=0.150f
.param wire_dfe_summer_t2_2=0.150f
.param wire_dfe_summer_t2_3=0.150f
.param wire_dfe_summer_t2_4=0.150f
.param wire_dfe_summer_t2_5=0.150f
.param wire_dfe_summer_t3_0=0.150f
.param wire_dfe_summer_t3_1=0.150f
.param wire_dfe_summer_t3_2=0.150f
.param wire_dfe_summer_t3_3=0.150f
.param wire_dfe_summer_t3_4=0.150f
.param wire_dfe_summer_t3_5=0.150f
.param wire_dfe_summer_tail_n=0.604f
.param wire_dfe_summer_tail_p=0.604f
.param wire_dfe_summer_tap2_bit0=0.150f
.param wire_dfe_summer_tap2_bit1=0.150f
.param wire_dfe_summer_tap2_bit2=0.150f
.param wire_dfe_summer_tap2_bit3=0.150f
.param wire_dfe_summer_tap2_bit4=0.150f
.param wire_dfe_summer_tap2_gate_n=0.181f
.param wire_dfe_summer_tap2_gate_p=0.181f
.param wire_dfe_summer_tap2_source=0.298f
.param wire_dfe_summer_tap3_bit0=0.150f
.param wire_dfe_summer_tap3_bit1=0.150f
.param wire_dfe_summer_tap3_bit2=0.150f
.param wire_dfe_summer_tap3_bit3=0.150f
.param wire_dfe_summer_tap3_bit4=0.150f
.param wire_dfe_summer_tap3_gate_n=0.158f
.param wire_dfe_summer_tap3_gate_p=0.158f
.param wire_dfe_summer_tap3_source=0.347f
.param wire_dfe_summer_tap3_stack0_1=0.150f
.param wire_dfe_summer_tap3_stack0_2=0.150f
.param wire_dfe_summer_tap3_stack1_1=0.150f
.param wire_dfe_summer_tap3_stack1_2=0.150f
.param wire_dfe_summer_tap3_stack1_3=0.150f
.param wire_dfe_summer_tap3_stack1_4=0.150f
.param wire_dfe_summer_tap3_stack2_1=0.150f
.param wire_dfe_summer_tap3_stack2_2=0.150f
.param wire_dfe_summer_tap3_stack2_3=0.150f
.param wire_dfe_summer_tap3_stack2_4=0.150f
.param wire_dfe_summer_tap3_stack2_5=0.150f
.param wire_dfe_summer_tap3_stack2_6=0.150f
.param wire_dfe_summer_tap3_stack2_7=0.150f
.param wire_dfe_summer_tap3_stack2_8=0.150f
.param wire_dfe_summer_tap3_stack3_1=0.150f
.param wire_dfe_summer_tap3_stack3_10=0.150f
.param wire_dfe_summer_tap3_stack3_11=0.150f
.param wire_dfe_summer_tap3_stack3_12=0.150f
.param wire_dfe_summer_tap3_stack3_13=0.150f
.param wire_dfe_summer_tap3_stack3_14=0.150f
.param wire_dfe_summer_tap3_stack3_15=0.150f
.param wire_dfe_summer_tap3_stack3_16=0.150f
.param wire_dfe_summer_tap3_stack3_2=0.150f
.param wire_dfe_summer_tap3_stack3_3=0.150f
.param wire_dfe_summer_tap3_stack3_4=0.150f
.param wire_dfe_summer_tap3_stack3_5=0.150f
.param wire_dfe_summer_tap3_stack3_6=0.150f
.param wire_dfe_summer_tap3_stack3_7=0.150f
.param wire_dfe_summer_tap3_stack3_8=0.150f
.param wire_dfe_summer_tap3_stack3_9=0.150f
.param wire_dfe_summer_tap3_stack4_1=0.150f
.param wire_dfe_summer_tap3_stack4_10=0.150f
.param wire_dfe_summer_tap3_stack4_11=0.150f
.param wire_dfe_summer_tap3_stack4_12=0.150f
.param wire_dfe_summer_tap3_stack4_13=0.150f
.param wire_dfe_summer_tap3_stack4_14=0.150f
.param wire_dfe_summer_tap3_stack4_15=0.150f
.param wire_dfe_summer_tap3_stack4_16=0.150f
.param wire_dfe_summer_tap3_stack4_17=0.150f
.param wire_dfe_summer_tap3_stack4_18=0.150f
.param wire_dfe_summer_tap3_stack4_19=0.150f
.param wire_dfe_summer_tap3_stack4_2=0.150f
.param wire_dfe_summer_tap3_stack4_20=0.150f
.param wire_dfe_summer_tap3_stack4_21=0.150f
.param wire_dfe_summer_tap3_stack4_22=0.150f
.param wire_dfe_summer_tap3_stack4_23=0.150f
.param wire_dfe_summer_tap3_stack4_24=0.150f
.param wire_dfe_summer_tap3_stack4_25=0.150f
.param wire_dfe_summer_tap3_stack4_26=0.150f
.param wire_dfe_summer_tap3_stack4_27=0.150f
.param wire_dfe_summer_tap3_stack4_28=0.150f
.param wire_dfe_summer_tap3_stack4_29=0.150f
.param wire_dfe_summer_tap3_stack4_3=0.150f
.param wire_dfe_summer_tap3_stack4_30=0.150f
.param wire_dfe_summer_tap3_stack4_31=0.150f
.param wire_dfe_summer_tap3_stack4_32=0.150f
.param wire_dfe_summer_tap3_stack4_4=0.150f
.param wire_dfe_summer_tap3_stack4_5=0.150f
.param wire_dfe_summer_tap3_stack4_6=0.150f
.param wire_dfe_summer_tap3_stack4_7=0.150f
.param wire_dfe_summer_tap3_stack4_8=0.150f
.param wire_dfe_summer_tap3_stack4_9=0.150f
.param wire_dfe_summer_vbn=0.746f
.param wire_dfe_summer_vbt=1.269f
.param wire_slicer_clk=0.582f
.param wire_slicer_dac_n=0.780f
.param wire_slicer_dac_p=0.780f
.param wire_slicer_in_n=0.150f
.param wire_slicer_in_p=0.150f
.param wire_slicer_integ_n=0.598f
.param wire_slicer_integ_p=0.598f
.param wire_slicer_latch_n=0.253f
.param wire_slicer_latch_p=0.253f
.param wire_slicer_leg_n0=0.538f
.param wire_slicer_leg_n1=0.538f
.param wire_slicer_leg_n2=0.538f
.param wire_slicer_leg_n3=0.538f
.param wire_slicer_leg_n4=0.538f
.param wire_slicer_leg_n5=0.541f
.param wire_slicer_leg_n6=0.545f
.param wire_slicer_leg_n7=0.552f
.param wire_slicer_leg_n8=0.576f
.param wire_slicer_leg_p0=0.545f
.param wire_slicer_leg_p1=0.545f
.param wire_slicer_leg_p2=0.545f
.param wire_slicer_leg_p3=0.545f
.param wire_slicer_leg_p4=0.545f
.param wire_slicer_leg_p5=0.549f
.param wire_slicer_leg_p6=0.555f
.param wire_slicer_leg_p7=0.565f
.param wire_slicer_leg_p8=0.560f
.param wire_slicer_pull_n=0.150f
.param wire_slicer_pull_p=0.150f
.param wire_slicer_q=0.150f
.param wire_slicer_qb=0.150f
.param wire_slicer_set_n=0.150f
.param wire_slicer_set_p=0.150f
.param wire_slicer_tail=0.150f
.param wire_slicer_tail_dac=0.150f
.param wire_slicer_th0=0.150f
.param wire_slicer_th1=0.150f
.param wire_slicer_th2=0.150f
.param wire_slicer_th3=0.150f
.param wire_slicer_th4=0.150f
.param wire_slicer_th5=0.150f
.param wire_slicer_th6=0.150f
.param wire_slicer_th7=0.150f
.param wire_slicer_th8=0.150f
