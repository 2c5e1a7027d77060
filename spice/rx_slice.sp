* Receiver slice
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

* termination and bias
xterm pad_p pad_n vcm vdd vss rx_term
xbias iref vbn_ctle vbn_sum vbn_tap vdd vss rx_bias

* equaliser
xctle pad_p pad_n ctle_p ctle_n ctle4 ctle3 ctle2 ctle1 ctle0 cal vbn_ctle vdd vss ctle
xsum_e ctle_p ctle_n sum_e_p sum_e_n l_e lb_e m_o mb_o t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn_sum vbn_tap vdd vss dfe_summer
xsum_o ctle_p ctle_n sum_o_p sum_o_n l_o lb_o m_e mb_e t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn_sum vbn_tap vdd vss dfe_summer

* slicers, even phase with the error slicer
xdpe sum_e_p sum_e_n clk_e thpe8 thpe7 thpe6 thpe5 thpe4 thpe3 thpe2 thpe1 thpe0 dpe dpeb vdd vss slicer
xdne sum_e_p sum_e_n clk_e thne8 thne7 thne6 thne5 thne4 thne3 thne2 thne1 thne0 dne dneb vdd vss slicer
xerr sum_e_p sum_e_n clk_e ther8 ther7 ther6 ther5 ther4 ther3 ther2 ther1 ther0 err_e err_eb vdd vss slicer
xdpo sum_o_p sum_o_n clk_o thpo8 thpo7 thpo6 thpo5 thpo4 thpo3 thpo2 thpo1 thpo0 dpo dpob vdd vss slicer
xdno sum_o_p sum_o_n clk_o thno8 thno7 thno6 thno5 thno4 thno3 thno2 thno1 thno0 dno dnob vdd vss slicer

* unrolled first tap, each mux selects on the other phase's latch l
xmux_e dpe dne l_o fe1 fe0 clk_e clk_o l_e lb_e m_e mb_e vdd vss unroll_mux
xmux_o dpo dno l_e fo1 fo0 clk_o clk_e l_o lb_o m_o mb_o vdd vss unroll_mux

* clocks
xpi ck_i ck_q ck_ib ck_qb si sq w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ck_e ck_o vdd vss pi
xbuf ck_e ck_o clk_e clk_o vdd vss clkbuf
xdemux m_e m_o err_e clk_e clk_o q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vdd vss demux

* stated long-net loads per leg
Cpad_p pad_p vss {5f*cfac*wlf}
Cpad_n pad_n vss {5f*cfac*wlf}
Cctle_p ctle_p vss {4f*cfac*wlf}
Cctle_n ctle_n vss {4f*cfac*wlf}
Csum_e_p sum_e_p vss {3f*cfac*wlf}
Csum_e_n sum_e_n vss {3f*cfac*wlf}
Csum_o_p sum_o_p vss {3f*cfac*wlf}
Csum_o_n sum_o_n vss {3f*cfac*wlf}
Ctap_l_e l_e vss {3f*cfac*wlf}
Ctap_lb_e lb_e vss {3f*cfac*wlf}
Ctap_m_e m_e vss {3f*cfac*wlf}
Ctap_mb_e mb_e vss {3f*cfac*wlf}
Ctap_l_o l_o vss {3f*cfac*wlf}
Ctap_lb_o lb_o vss {3f*cfac*wlf}
Ctap_m_o m_o vss {3f*cfac*wlf}
Ctap_mb_o mb_o vss {3f*cfac*wlf}
Cclk_e clk_e vss {8f*cfac*wlf}
Cclk_o clk_o vss {8f*cfac*wlf}

* local nets
Cw_vbn_ctle vbn_ctle vss {0.15f*cfac}
Cw_vbn_sum vbn_sum vss {0.15f*cfac}
Cw_vbn_tap vbn_tap vss {0.15f*cfac}
Cw_ck_e ck_e vss {0.15f*cfac}
Cw_ck_o ck_o vss {0.15f*cfac}
Cw_dpe dpe vss {0.15f*cfac}
Cw_dpeb dpeb vss {0.15f*cfac}
Cw_dne dne vss {0.15f*cfac}
Cw_dneb dneb vss {0.15f*cfac}
Cw_err_e err_e vss {0.15f*cfac}
Cw_err_eb err_eb vss {0.15f*cfac}
Cw_dpo dpo vss {0.15f*cfac}
Cw_dpob dpob vss {0.15f*cfac}
Cw_dno dno vss {0.15f*cfac}
Cw_dnob dnob vss {0.15f*cfac}
.ends rx_slice
