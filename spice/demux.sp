* Flop demux from 8 GHz decisions to 2 GHz words

* Master-slave flop with the clock pair from outside
* Each TG is near 1.5 kohm (18.6 and 14.2 uA/fin at 0.1 V) and charges 0.3 fF
* in 0.5 ps. The master inverter drives the slave TG and keeper (FO1), and the
* keeper devices are minimum size.
.subckt demux_flop d ck ckb q vdd vss
Nmt_n d ckb master vss nmos_slvt l=20n nfin=2
Nmt_p d ck master vdd pmos_slvt l=20n nfin=2
Nmi_n master_b master vss vss nmos_slvt l=20n nfin=2
Nmi_p master_b master vdd vdd pmos_slvt l=20n nfin=2
Nmk_pd master_kp master_b vdd vdd pmos_slvt l=20n nfin=1
Nmk_pc master ckb master_kp vdd pmos_slvt l=20n nfin=1
Nmk_nc master ck master_kn vss nmos_slvt l=20n nfin=1
Nmk_nd master_kn master_b vss vss nmos_slvt l=20n nfin=1
Nst_n master_b ck slave vss nmos_slvt l=20n nfin=2
Nst_p master_b ckb slave vdd pmos_slvt l=20n nfin=2
Nq_n q slave vss vss nmos_slvt l=20n nfin=3 ; up to 2 fF of flop inputs and wire, 12 ps at 42 uA/fin
Nq_p q slave vdd vdd pmos_slvt l=20n nfin=3 ; up to 2 fF of flop inputs and wire, 12 ps at 34 uA/fin
Nsk_pd slave_kp q vdd vdd pmos_slvt l=20n nfin=1
Nsk_pc slave ck slave_kp vdd pmos_slvt l=20n nfin=1
Nsk_nc slave ckb slave_kn vss nmos_slvt l=20n nfin=1
Nsk_nd slave_kn q vss vss nmos_slvt l=20n nfin=1

* Load the local nets
Cw_master master vss {0.15f*cfac}
Cw_master_b master_b vss {0.15f*cfac}
Cw_master_kp master_kp vss {0.15f*cfac}
Cw_master_kn master_kn vss {0.15f*cfac}
Cw_slave slave vss {0.15f*cfac}
Cw_slave_kp slave_kp vss {0.15f*cfac}
Cw_slave_kn slave_kn vss {0.15f*cfac}
.ends demux_flop

.subckt demux m_e m_o err_e clk_e clk_o q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vdd vss

* Buffer the 8 GHz clock pair
* The first inverter puts 0.5 fF on the clock net and drives the second at
* FO4. The second drives 16 flops at 6 fins each (5.9 fF) at FO3. The clk_o
* path copies the clk_e path, so the pair stays complementary.
Nce1_n ce_n clk_e vss vss nmos_slvt l=20n nfin=4
Nce1_p ce_n clk_e vdd vdd pmos_slvt l=20n nfin=4
Nce2_n ce ce_n vss vss nmos_slvt l=20n nfin=16
Nce2_p ce ce_n vdd vdd pmos_slvt l=20n nfin=16
Nco1_n co_n clk_o vss vss nmos_slvt l=20n nfin=4
Nco1_p co_n clk_o vdd vdd pmos_slvt l=20n nfin=4
Nco2_n co co_n vss vss nmos_slvt l=20n nfin=16
Nco2_p co co_n vdd vdd pmos_slvt l=20n nfin=16

* Divide by four
* The 2-fin inverter drives two flop inputs.
Xdiv_a div_b_n ce co div_a vdd vss demux_flop
Xdiv_b div_a ce co div_b vdd vss demux_flop
Ndiv_n div_b_n div_b vss vss nmos_slvt l=20n nfin=2
Ndiv_p div_b_n div_b vdd vdd pmos_slvt l=20n nfin=2

* Move the word strobe to the odd phase
* This flop takes the counter's next state on clk_o, so the even half word loads 62.5 ps before the odd one, midway between shifts.
* The first strobe inverter drives four flops and the next stage (32 fins, FO4), and the second drives four flops (24 fins, FO3).
Xstrobe div_b_n co ce strobe vdd vss demux_flop
Nstrobe1_n strobe_n strobe vss vss nmos_slvt l=20n nfin=4
Nstrobe1_p strobe_n strobe vdd vdd pmos_slvt l=20n nfin=4
Nstrobe2_n strobe_p strobe_n vss vss nmos_slvt l=20n nfin=4
Nstrobe2_p strobe_p strobe_n vdd vdd pmos_slvt l=20n nfin=4

* Drive the 2 GHz clocks
* word_n drives 21 flops, the clk2g driver and word_p (162 fins), word_p drives
* 21 flops (126 fins), and clk2g drives the port into the logic clock tree
* (5 fF). Every stage runs near FO5.
Nword1_n word_n div_a vss vss nmos_slvt l=20n nfin=16
Nword1_p word_n div_a vdd vdd pmos_slvt l=20n nfin=16
Nword2_n word_p word_n vss vss nmos_slvt l=20n nfin=12
Nword2_p word_p word_n vdd vdd pmos_slvt l=20n nfin=12
Nclk2g_n clk2g word_n vss vss nmos_slvt l=20n nfin=8
Nclk2g_p clk2g word_n vdd vdd pmos_slvt l=20n nfin=8

* Divide by two for clk1g
* half_n drives one flop input and the clk1g driver (FO3), and clk1g drives the
* port into the logic clock tree (5 fF, FO5).
Xhalf half_n word_p word_n half vdd vss demux_flop
Nhalf_n half_n half vss vss nmos_slvt l=20n nfin=3
Nhalf_p half_n half vdd vdd pmos_slvt l=20n nfin=3
Nclk1g_n clk1g half_n vss vss nmos_slvt l=20n nfin=8
Nclk1g_p clk1g half_n vdd vdd pmos_slvt l=20n nfin=8

* Shift in the even decisions
Xeven0 m_e ce co even0 vdd vss demux_flop
Xeven1 even0 ce co even1 vdd vss demux_flop
Xeven2 even1 ce co even2 vdd vss demux_flop
Xeven3 even2 ce co even3 vdd vss demux_flop

* Shift in the odd decisions
Xodd0 m_o co ce odd0 vdd vss demux_flop
Xodd1 odd0 co ce odd1 vdd vss demux_flop
Xodd2 odd1 co ce odd2 vdd vss demux_flop
Xodd3 odd2 co ce odd3 vdd vss demux_flop

* Shift in the error bits
* err_e settles about 30 ps after clk_e rises, so it is taken on clk_o. The fifth stage lines it up with the even bits.
Xerr0 err_e co ce err0 vdd vss demux_flop
Xerr1 err0 co ce err1 vdd vss demux_flop
Xerr2 err1 co ce err2 vdd vss demux_flop
Xerr3 err2 co ce err3 vdd vss demux_flop
Xerr4 err3 co ce err4 vdd vss demux_flop

* Load the even half word
Xeven_word0 even0 strobe_p strobe_n even_word0 vdd vss demux_flop
Xeven_word1 even1 strobe_p strobe_n even_word1 vdd vss demux_flop
Xeven_word2 even2 strobe_p strobe_n even_word2 vdd vss demux_flop
Xeven_word3 even3 strobe_p strobe_n even_word3 vdd vss demux_flop

* Load the odd half word and the error bits
Xodd_word0 odd0 word_p word_n odd_word0 vdd vss demux_flop
Xodd_word1 odd1 word_p word_n odd_word1 vdd vss demux_flop
Xodd_word2 odd2 word_p word_n odd_word2 vdd vss demux_flop
Xodd_word3 odd3 word_p word_n odd_word3 vdd vss demux_flop
Xerr_word1 err1 word_p word_n err_word1 vdd vss demux_flop
Xerr_word2 err2 word_p word_n err_word2 vdd vss demux_flop
Xerr_word3 err3 word_p word_n err_word3 vdd vss demux_flop
Xerr_word4 err4 word_p word_n err_word4 vdd vss demux_flop

* Update the outputs on the falling edge of clk2g
Xq7 odd_word0 word_n word_p q7 vdd vss demux_flop
Xq6 even_word0 word_n word_p q6 vdd vss demux_flop
Xq5 odd_word1 word_n word_p q5 vdd vss demux_flop
Xq4 even_word1 word_n word_p q4 vdd vss demux_flop
Xq3 odd_word2 word_n word_p q3 vdd vss demux_flop
Xq2 even_word2 word_n word_p q2 vdd vss demux_flop
Xq1 odd_word3 word_n word_p q1 vdd vss demux_flop
Xq0 even_word3 word_n word_p q0 vdd vss demux_flop
Xe3 err_word1 word_n word_p e3 vdd vss demux_flop
Xe2 err_word2 word_n word_p e2 vdd vss demux_flop
Xe1 err_word3 word_n word_p e1 vdd vss demux_flop
Xe0 err_word4 word_n word_p e0 vdd vss demux_flop

* Load the local nets
Cw_ce_n ce_n vss {0.15f*cfac}
Cw_ce ce vss {0.15f*cfac}
Cw_co_n co_n vss {0.15f*cfac}
Cw_co co vss {0.15f*cfac}
Cw_div_a div_a vss {0.15f*cfac}
Cw_div_b div_b vss {0.15f*cfac}
Cw_div_b_n div_b_n vss {0.15f*cfac}
Cw_strobe strobe vss {0.15f*cfac}
Cw_strobe_n strobe_n vss {0.15f*cfac}
Cw_strobe_p strobe_p vss {0.15f*cfac}
Cw_word_n word_n vss {0.15f*cfac}
Cw_word_p word_p vss {0.15f*cfac}
Cw_half half vss {0.15f*cfac}
Cw_half_n half_n vss {0.15f*cfac}
Cw_even0 even0 vss {0.15f*cfac}
Cw_even1 even1 vss {0.15f*cfac}
Cw_even2 even2 vss {0.15f*cfac}
Cw_even3 even3 vss {0.15f*cfac}
Cw_odd0 odd0 vss {0.15f*cfac}
Cw_odd1 odd1 vss {0.15f*cfac}
Cw_odd2 odd2 vss {0.15f*cfac}
Cw_odd3 odd3 vss {0.15f*cfac}
Cw_err0 err0 vss {0.15f*cfac}
Cw_err1 err1 vss {0.15f*cfac}
Cw_err2 err2 vss {0.15f*cfac}
Cw_err3 err3 vss {0.15f*cfac}
Cw_err4 err4 vss {0.15f*cfac}
Cw_even_word0 even_word0 vss {0.15f*cfac}
Cw_even_word1 even_word1 vss {0.15f*cfac}
Cw_even_word2 even_word2 vss {0.15f*cfac}
Cw_even_word3 even_word3 vss {0.15f*cfac}
Cw_odd_word0 odd_word0 vss {0.15f*cfac}
Cw_odd_word1 odd_word1 vss {0.15f*cfac}
Cw_odd_word2 odd_word2 vss {0.15f*cfac}
Cw_odd_word3 odd_word3 vss {0.15f*cfac}
Cw_err_word1 err_word1 vss {0.15f*cfac}
Cw_err_word2 err_word2 vss {0.15f*cfac}
Cw_err_word3 err_word3 vss {0.15f*cfac}
Cw_err_word4 err_word4 vss {0.15f*cfac}

.ends demux
