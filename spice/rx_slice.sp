* Receiver slice

.include spice/wire_loads.sp

.subckt rx_slice pad_p pad_n vcm iref ck_i ck_q ck_ib ck_qb
+ ctle4 ctle3 ctle2 ctle1 ctle0 cal
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ thpe8 thpe7 thpe6 thpe5 thpe4 thpe3 thpe2 thpe1 thpe0
+ thne8 thne7 thne6 thne5 thne4 thne3 thne2 thne1 thne0
+ thpo8 thpo7 thpo6 thpo5 thpo4 thpo3 thpo2 thpo1 thpo0
+ thno8 thno7 thno6 thno5 thno4 thno3 thno2 thno1 thno0
+ ther8 ther7 ther6 ther5 ther4 ther3 ther2 ther1 ther0
+ fe1 fe0 fo1 fo0 si sq
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vdd vss
+ params: wlf=1

* Terminate and bias
xterm pad_p pad_n vcm vdd vss rx_term
xbias iref vbn_ctle vbn_sum vbn_tap vdd vss rx_bias

* Equalise and subtract taps 2 and 3
xctle pad_p pad_n ctle_p ctle_n ctle4 ctle3 ctle2 ctle1 ctle0 cal vbn_ctle vdd vss ctle
xsum_e ctle_p ctle_n sum_e_p sum_e_n l_e lb_e m_o mb_o t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn_sum vbn_tap vdd vss dfe_summer wlf={wlf}
xsum_o ctle_p ctle_n sum_o_p sum_o_n l_o lb_o m_e mb_e t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn_sum vbn_tap vdd vss dfe_summer wlf={wlf}

* Slice both phases, the even one with the error slicer
xdpe sum_e_p sum_e_n clk_e thpe8 thpe7 thpe6 thpe5 thpe4 thpe3 thpe2 thpe1 thpe0 dpe dpeb vdd vss slicer wlf={wlf}
xdne sum_e_p sum_e_n clk_e thne8 thne7 thne6 thne5 thne4 thne3 thne2 thne1 thne0 dne dneb vdd vss slicer wlf={wlf}
xerr sum_e_p sum_e_n clk_e ther8 ther7 ther6 ther5 ther4 ther3 ther2 ther1 ther0 err_e err_eb vdd vss slicer wlf={wlf}
xdpo sum_o_p sum_o_n clk_o thpo8 thpo7 thpo6 thpo5 thpo4 thpo3 thpo2 thpo1 thpo0 dpo dpob vdd vss slicer wlf={wlf}
xdno sum_o_p sum_o_n clk_o thno8 thno7 thno6 thno5 thno4 thno3 thno2 thno1 thno0 dno dnob vdd vss slicer wlf={wlf}

* Select the first tap on the other phase's latch l
xmux_e dpe dne l_o fe1 fe0 clk_e clk_o l_e lb_e m_e mb_e vdd vss unroll_mux
xmux_o dpo dno l_e fo1 fo0 clk_o clk_e l_o lb_o m_o mb_o vdd vss unroll_mux

* Interpolate the clocks and demultiplex
xpi ck_i_pi ck_q_pi ck_ib_pi ck_qb_pi si sq w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ck_e ck_o vdd vss pi
xbuf ck_e ck_o clk_e_drv clk_o_drv vdd vss clkbuf
xdemux m_e m_o err_e clk_e clk_o q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vdd vss demux

* Load every net with its wire from the floorplan estimate
* A net longer than 20 um that switches is a pi section. Its name stays at the
* end that the loads see, and the driver sits on NET_drv, or on the port itself
* where the net enters the slice.

* Load the data, tap and decision nets
Cw_ctle_n ctle_n vss {wire_ctle_n*cfac*wlf}
Cw_ctle_p ctle_p vss {wire_ctle_p*cfac*wlf}
Cw_dne dne vss {wire_dne*cfac*wlf}
Cw_dneb dneb vss {wire_dneb*cfac*wlf}
Cw_dno dno vss {wire_dno*cfac*wlf}
Cw_dnob dnob vss {wire_dnob*cfac*wlf}
Cw_dpe dpe vss {wire_dpe*cfac*wlf}
Cw_dpeb dpeb vss {wire_dpeb*cfac*wlf}
Cw_dpo dpo vss {wire_dpo*cfac*wlf}
Cw_dpob dpob vss {wire_dpob*cfac*wlf}
Cw_e0 e0 vss {wire_e0*cfac*wlf}
Cw_e1 e1 vss {wire_e1*cfac*wlf}
Cw_e2 e2 vss {wire_e2*cfac*wlf}
Cw_e3 e3 vss {wire_e3*cfac*wlf}
Cw_err_e err_e vss {wire_err_e*cfac*wlf}
Cw_err_eb err_eb vss {wire_err_eb*cfac*wlf}
Cw_l_e l_e vss {wire_l_e*cfac*wlf}
Cw_l_o l_o vss {wire_l_o*cfac*wlf}
Cw_lb_e lb_e vss {wire_lb_e*cfac*wlf}
Cw_lb_o lb_o vss {wire_lb_o*cfac*wlf}
Cw_m_e m_e vss {wire_m_e*cfac*wlf}
Cw_m_o m_o vss {wire_m_o*cfac*wlf}
Cw_mb_e mb_e vss {wire_mb_e*cfac*wlf}
Cw_mb_o mb_o vss {wire_mb_o*cfac*wlf}
Cw_pad_n pad_n vss {wire_pad_n*cfac*wlf}
Cw_pad_p pad_p vss {wire_pad_p*cfac*wlf}
Cw_q0 q0 vss {wire_q0*cfac*wlf}
Cw_q1 q1 vss {wire_q1*cfac*wlf}
Cw_q2 q2 vss {wire_q2*cfac*wlf}
Cw_q3 q3 vss {wire_q3*cfac*wlf}
Cw_q4 q4 vss {wire_q4*cfac*wlf}
Cw_q5 q5 vss {wire_q5*cfac*wlf}
Cw_q6 q6 vss {wire_q6*cfac*wlf}
Cw_q7 q7 vss {wire_q7*cfac*wlf}
Cw_sum_e_n sum_e_n vss {wire_sum_e_n*cfac*wlf}
Cw_sum_e_p sum_e_p vss {wire_sum_e_p*cfac*wlf}
Cw_sum_o_n sum_o_n vss {wire_sum_o_n*cfac*wlf}
Cw_sum_o_p sum_o_p vss {wire_sum_o_p*cfac*wlf}

* Load the clock nets
Cw_ck_e ck_e vss {wire_ck_e*cfac*wlf}
Cw_ck_i ck_i vss {wire_ck_i*cfac*wlf/2}
Rw_ck_i ck_i ck_i_pi {wire_r_ck_i*rfac}
Cw_ck_i_pi ck_i_pi vss {wire_ck_i*cfac*wlf/2}
Cw_ck_ib ck_ib vss {wire_ck_ib*cfac*wlf/2}
Rw_ck_ib ck_ib ck_ib_pi {wire_r_ck_ib*rfac}
Cw_ck_ib_pi ck_ib_pi vss {wire_ck_ib*cfac*wlf/2}
Cw_ck_o ck_o vss {wire_ck_o*cfac*wlf}
Cw_ck_q ck_q vss {wire_ck_q*cfac*wlf/2}
Rw_ck_q ck_q ck_q_pi {wire_r_ck_q*rfac}
Cw_ck_q_pi ck_q_pi vss {wire_ck_q*cfac*wlf/2}
Cw_ck_qb ck_qb vss {wire_ck_qb*cfac*wlf/2}
Rw_ck_qb ck_qb ck_qb_pi {wire_r_ck_qb*rfac}
Cw_ck_qb_pi ck_qb_pi vss {wire_ck_qb*cfac*wlf/2}
Cw_clk1g clk1g vss {wire_clk1g*cfac*wlf}
Cw_clk2g clk2g vss {wire_clk2g*cfac*wlf}
Cw_clk_e_drv clk_e_drv vss {wire_clk_e*cfac*wlf/2}
Rw_clk_e clk_e_drv clk_e {wire_r_clk_e*rfac}
Cw_clk_e clk_e vss {wire_clk_e*cfac*wlf/2}
Cw_clk_o_drv clk_o_drv vss {wire_clk_o*cfac*wlf/2}
Rw_clk_o clk_o_drv clk_o {wire_r_clk_o*rfac}
Cw_clk_o clk_o vss {wire_clk_o*cfac*wlf/2}

* Load the logic's clock inputs
* Each clock enters one BUFx16f root buffer of the routed logic. Its pin takes the larger of the
* two Liberty corners (2.832 fF fast, 2.338 fF slow), and only the routed wire follows cfac. The
* figures are clk2g_input_cap_fast_ff and clk1g_input_cap_fast_ff of python3 flow/flow.py --reuse
* on the routed layout of commit 9762920 from its CI run.
Clogic_clk2g_pins clk2g vss 2.832f
Clogic_clk2g_wire clk2g vss {0.885f*cfac}
Clogic_clk1g_pins clk1g vss 2.832f
Clogic_clk1g_wire clk1g vss {5.622f*cfac}

* Load the bias lines
Cw_iref iref vss {wire_iref*cfac*wlf}
Cw_vbn_ctle vbn_ctle vss {wire_vbn_ctle*cfac*wlf}
Cw_vbn_sum vbn_sum vss {wire_vbn_sum*cfac*wlf}
Cw_vbn_tap vbn_tap vss {wire_vbn_tap*cfac*wlf}
Cw_vcm vcm vss {wire_vcm*cfac*wlf}

* Load the static code lines
Cw_cal cal vss {wire_cal*cfac*wlf}
Cw_ctle0 ctle0 vss {wire_ctle0*cfac*wlf}
Cw_ctle1 ctle1 vss {wire_ctle1*cfac*wlf}
Cw_ctle2 ctle2 vss {wire_ctle2*cfac*wlf}
Cw_ctle3 ctle3 vss {wire_ctle3*cfac*wlf}
Cw_ctle4 ctle4 vss {wire_ctle4*cfac*wlf}
Cw_fe0 fe0 vss {wire_fe0*cfac*wlf}
Cw_fe1 fe1 vss {wire_fe1*cfac*wlf}
Cw_fo0 fo0 vss {wire_fo0*cfac*wlf}
Cw_fo1 fo1 vss {wire_fo1*cfac*wlf}
Cw_si si vss {wire_si*cfac*wlf}
Cw_sq sq vss {wire_sq*cfac*wlf}
Cw_t2_0 t2_0 vss {wire_t2_0*cfac*wlf}
Cw_t2_1 t2_1 vss {wire_t2_1*cfac*wlf}
Cw_t2_2 t2_2 vss {wire_t2_2*cfac*wlf}
Cw_t2_3 t2_3 vss {wire_t2_3*cfac*wlf}
Cw_t2_4 t2_4 vss {wire_t2_4*cfac*wlf}
Cw_t2_5 t2_5 vss {wire_t2_5*cfac*wlf}
Cw_t3_0 t3_0 vss {wire_t3_0*cfac*wlf}
Cw_t3_1 t3_1 vss {wire_t3_1*cfac*wlf}
Cw_t3_2 t3_2 vss {wire_t3_2*cfac*wlf}
Cw_t3_3 t3_3 vss {wire_t3_3*cfac*wlf}
Cw_t3_4 t3_4 vss {wire_t3_4*cfac*wlf}
Cw_t3_5 t3_5 vss {wire_t3_5*cfac*wlf}
Cw_ther0 ther0 vss {wire_ther0*cfac*wlf}
Cw_ther1 ther1 vss {wire_ther1*cfac*wlf}
Cw_ther2 ther2 vss {wire_ther2*cfac*wlf}
Cw_ther3 ther3 vss {wire_ther3*cfac*wlf}
Cw_ther4 ther4 vss {wire_ther4*cfac*wlf}
Cw_ther5 ther5 vss {wire_ther5*cfac*wlf}
Cw_ther6 ther6 vss {wire_ther6*cfac*wlf}
Cw_ther7 ther7 vss {wire_ther7*cfac*wlf}
Cw_ther8 ther8 vss {wire_ther8*cfac*wlf}
Cw_thne0 thne0 vss {wire_thne0*cfac*wlf}
Cw_thne1 thne1 vss {wire_thne1*cfac*wlf}
Cw_thne2 thne2 vss {wire_thne2*cfac*wlf}
Cw_thne3 thne3 vss {wire_thne3*cfac*wlf}
Cw_thne4 thne4 vss {wire_thne4*cfac*wlf}
Cw_thne5 thne5 vss {wire_thne5*cfac*wlf}
Cw_thne6 thne6 vss {wire_thne6*cfac*wlf}
Cw_thne7 thne7 vss {wire_thne7*cfac*wlf}
Cw_thne8 thne8 vss {wire_thne8*cfac*wlf}
Cw_thno0 thno0 vss {wire_thno0*cfac*wlf}
Cw_thno1 thno1 vss {wire_thno1*cfac*wlf}
Cw_thno2 thno2 vss {wire_thno2*cfac*wlf}
Cw_thno3 thno3 vss {wire_thno3*cfac*wlf}
Cw_thno4 thno4 vss {wire_thno4*cfac*wlf}
Cw_thno5 thno5 vss {wire_thno5*cfac*wlf}
Cw_thno6 thno6 vss {wire_thno6*cfac*wlf}
Cw_thno7 thno7 vss {wire_thno7*cfac*wlf}
Cw_thno8 thno8 vss {wire_thno8*cfac*wlf}
Cw_thpe0 thpe0 vss {wire_thpe0*cfac*wlf}
Cw_thpe1 thpe1 vss {wire_thpe1*cfac*wlf}
Cw_thpe2 thpe2 vss {wire_thpe2*cfac*wlf}
Cw_thpe3 thpe3 vss {wire_thpe3*cfac*wlf}
Cw_thpe4 thpe4 vss {wire_thpe4*cfac*wlf}
Cw_thpe5 thpe5 vss {wire_thpe5*cfac*wlf}
Cw_thpe6 thpe6 vss {wire_thpe6*cfac*wlf}
Cw_thpe7 thpe7 vss {wire_thpe7*cfac*wlf}
Cw_thpe8 thpe8 vss {wire_thpe8*cfac*wlf}
Cw_thpo0 thpo0 vss {wire_thpo0*cfac*wlf}
Cw_thpo1 thpo1 vss {wire_thpo1*cfac*wlf}
Cw_thpo2 thpo2 vss {wire_thpo2*cfac*wlf}
Cw_thpo3 thpo3 vss {wire_thpo3*cfac*wlf}
Cw_thpo4 thpo4 vss {wire_thpo4*cfac*wlf}
Cw_thpo5 thpo5 vss {wire_thpo5*cfac*wlf}
Cw_thpo6 thpo6 vss {wire_thpo6*cfac*wlf}
Cw_thpo7 thpo7 vss {wire_thpo7*cfac*wlf}
Cw_thpo8 thpo8 vss {wire_thpo8*cfac*wlf}
Cw_w0 w0 vss {wire_w0*cfac*wlf}
Cw_w1 w1 vss {wire_w1*cfac*wlf}
Cw_w10 w10 vss {wire_w10*cfac*wlf}
Cw_w11 w11 vss {wire_w11*cfac*wlf}
Cw_w12 w12 vss {wire_w12*cfac*wlf}
Cw_w13 w13 vss {wire_w13*cfac*wlf}
Cw_w14 w14 vss {wire_w14*cfac*wlf}
Cw_w15 w15 vss {wire_w15*cfac*wlf}
Cw_w2 w2 vss {wire_w2*cfac*wlf}
Cw_w3 w3 vss {wire_w3*cfac*wlf}
Cw_w4 w4 vss {wire_w4*cfac*wlf}
Cw_w5 w5 vss {wire_w5*cfac*wlf}
Cw_w6 w6 vss {wire_w6*cfac*wlf}
Cw_w7 w7 vss {wire_w7*cfac*wlf}
Cw_w8 w8 vss {wire_w8*cfac*wlf}
Cw_w9 w9 vss {wire_w9*cfac*wlf}
.ends rx_slice
