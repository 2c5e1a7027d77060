* Unrolled tap-1 mux and decision latches

.subckt unroll_mux dp dn sel force1 force0 clk clkb l lb m mb vdd vss

* Invert both clock phases
* clk_n drives 21 fins of NOR, keeper and buffer gates at FO2.6 (the slvt FO4
* is 7.1 ps at tt), and clk_buf drives one 1-fin keeper gate. clkb_n drives 7
* fins of TG, keeper and buffer gates (FO2), and clkb_buf drives 3 fins of TG
* and keeper gates.
Nclk_n clk_n clk vss vss nmos_slvt l=20n nfin=4
Nclk_p clk_n clk vdd vdd pmos_slvt l=20n nfin=4
Nclk_bn clk_buf clk_n vss vss nmos_slvt l=20n nfin=1
Nclk_bp clk_buf clk_n vdd vdd pmos_slvt l=20n nfin=1
Nclkb_n clkb_n clkb vss vss nmos_slvt l=20n nfin=2
Nclkb_p clkb_n clkb vdd vdd pmos_slvt l=20n nfin=2
Nclkb_bn clkb_buf clkb_n vss vss nmos_slvt l=20n nfin=2
Nclkb_bp clkb_buf clkb_n vdd vdd pmos_slvt l=20n nfin=2

* Decode select and force
* The select devices drive 15 fins of NOR and inverter load, and the devices in
* series with them have the same size. They stay at 2 fins, because sel is
* latch l of the other mux and every fin there slows its critical edge. A
* select that settles just before the clock edge still opens the enables about
* 10 ps ahead of the data at ss. The other devices on the static trim pins are
* minimum size. sel_t drives 9 fins of NOR inputs (FO1.5).
Nf0_n force0_b force0 vss vss nmos_slvt l=20n nfin=1
Nf0_p force0_b force0 vdd vdd pmos_slvt l=20n nfin=1
Naoi_na sel_b sel aoi_n vss nmos_slvt l=20n nfin=2
Naoi_nb aoi_n force0_b vss vss nmos_slvt l=20n nfin=2
Naoi_nc sel_b force1 vss vss nmos_slvt l=20n nfin=1
Naoi_pc aoi_p force1 vdd vdd pmos_slvt l=20n nfin=2
Naoi_pa sel_b sel aoi_p vdd pmos_slvt l=20n nfin=2
Naoi_pb sel_b force0_b aoi_p vdd pmos_slvt l=20n nfin=1
Nsel_n sel_t sel_b vss vss nmos_slvt l=20n nfin=3
Nsel_p sel_t sel_b vdd vdd pmos_slvt l=20n nfin=3

* Gate the clock into each tri-state enable
* Latch l opens through these NORs, so it follows clk by two gate delays and the taps keep that much more hold time.
* Each NOR drives 56 fins of enable and inverter gates (3.4 fF at 61 aF/fin) and has its 2-high PMOS doubled.
* Each inverter drives a 48-fin PMOS enable (FO3). The enables settle about 10 ps before the data at ss.
Nen_p_na en_dp_n clk_n vss vss nmos_slvt l=20n nfin=3
Nen_p_nb en_dp_n sel_b vss vss nmos_slvt l=20n nfin=3
Nen_p_pb en_dp_pm sel_b vdd vdd pmos_slvt l=20n nfin=6
Nen_p_pa en_dp_n clk_n en_dp_pm vdd pmos_slvt l=20n nfin=6
Nen_p_in en_dp_p en_dp_n vss vss nmos_slvt l=20n nfin=8
Nen_p_ip en_dp_p en_dp_n vdd vdd pmos_slvt l=20n nfin=8
Nen_n_na en_dn_n clk_n vss vss nmos_slvt l=20n nfin=3
Nen_n_nb en_dn_n sel_t vss vss nmos_slvt l=20n nfin=3
Nen_n_pb en_dn_pm sel_t vdd vdd pmos_slvt l=20n nfin=6
Nen_n_pa en_dn_n clk_n en_dn_pm vdd pmos_slvt l=20n nfin=6
Nen_n_in en_dn_p en_dn_n vss vss nmos_slvt l=20n nfin=8
Nen_n_ip en_dn_p en_dn_n vdd vdd pmos_slvt l=20n nfin=8

* Write D+ or D- into latch l while clk is high
* The data devices sit next to the output because the data arrives after the enables.
* The 13-fin PMOS and 11-fin NMOS put 24 fins (1.5 fF) on each data pin and
* balance the rising and falling stack. The 48- and 40-fin enables are already
* on when the data arrives, so they add little resistance in series with the
* data devices and cost only enable-driver load.
Ndp_pe dp_pu en_dp_p vdd vdd pmos_slvt l=20n nfin=48
Ndp_pd l_store dp dp_pu vdd pmos_slvt l=20n nfin=13
Ndp_nd l_store dp dp_pd vss nmos_slvt l=20n nfin=11
Ndp_ne dp_pd en_dp_n vss vss nmos_slvt l=20n nfin=40
Ndn_pe dn_pu en_dn_p vdd vdd pmos_slvt l=20n nfin=48
Ndn_pd l_store dn dn_pu vdd pmos_slvt l=20n nfin=13
Ndn_nd l_store dn dn_pd vss nmos_slvt l=20n nfin=11
Ndn_ne dn_pd en_dn_n vss vss nmos_slvt l=20n nfin=40

* Drive l and lb
* l drives 2.0 fF of wire, the summer's tap-2 select and 40-fin switch, lb,
* the keeper and the other mux's select at about FO3. A larger driver was
* slower at ss, because its gates load l_store. lb drives 1.7 fF of wire, the
* d2b select and switch and latch m (FO5).
Nl_on l l_store vss vss nmos_slvt l=20n nfin=18
Nl_op l l_store vdd vdd pmos_slvt l=20n nfin=18
Nlb_on lb l vss vss nmos_slvt l=20n nfin=8
Nlb_op lb l vdd vdd pmos_slvt l=20n nfin=8

* Hold latch l while clk is low
* The keeper devices are minimum size.
Nl_kpd l_kp l vdd vdd pmos_slvt l=20n nfin=1
Nl_kpc l_store clk_buf l_kp vdd pmos_slvt l=20n nfin=1
Nl_knc l_store clk_n l_kn vss nmos_slvt l=20n nfin=1
Nl_knd l_kn l vss vss nmos_slvt l=20n nfin=1

* Open latch m while clkb is high
* lb settles a UI ahead, so 1.5 kohm into 0.5 fF is ample for the TG. m drives
* 2.8 fF of wire, the summer's tap-3 select and 24-fin switch, the demux and mb
* and settles in 110 ps, mb drives 1.8 fF of wire and the d3b select and switch,
* and the keeper devices are minimum size.
Nm_tn lb clkb_buf m_store vss nmos_slvt l=20n nfin=2
Nm_tp lb clkb_n m_store vdd pmos_slvt l=20n nfin=2
Nm_on m m_store vss vss nmos_slvt l=20n nfin=4
Nm_op m m_store vdd vdd pmos_slvt l=20n nfin=4
Nmb_on mb m vss vss nmos_slvt l=20n nfin=4
Nmb_op mb m vdd vdd pmos_slvt l=20n nfin=4
Nm_kpd m_kp m vdd vdd pmos_slvt l=20n nfin=1
Nm_kpc m_store clkb_buf m_kp vdd pmos_slvt l=20n nfin=1
Nm_knc m_store clkb_n m_kn vss nmos_slvt l=20n nfin=1
Nm_knd m_kn m vss vss nmos_slvt l=20n nfin=1

* Load the local nets
Cw_clk_n clk_n vss {0.15f*cfac}
Cw_clk_buf clk_buf vss {0.15f*cfac}
Cw_clkb_n clkb_n vss {0.15f*cfac}
Cw_clkb_buf clkb_buf vss {0.15f*cfac}
Cw_force0_b force0_b vss {0.15f*cfac}
Cw_aoi_n aoi_n vss {0.15f*cfac}
Cw_aoi_p aoi_p vss {0.15f*cfac}
Cw_sel_b sel_b vss {0.15f*cfac}
Cw_sel_t sel_t vss {0.15f*cfac}
Cw_en_dp_n en_dp_n vss {0.15f*cfac}
Cw_en_dp_p en_dp_p vss {0.15f*cfac}
Cw_en_dp_pm en_dp_pm vss {0.15f*cfac}
Cw_en_dn_n en_dn_n vss {0.15f*cfac}
Cw_en_dn_p en_dn_p vss {0.15f*cfac}
Cw_en_dn_pm en_dn_pm vss {0.15f*cfac}
Cw_dp_pu dp_pu vss {0.15f*cfac}
Cw_dp_pd dp_pd vss {0.15f*cfac}
Cw_dn_pu dn_pu vss {0.15f*cfac}
Cw_dn_pd dn_pd vss {0.15f*cfac}
Cw_l_store l_store vss {0.15f*cfac}
Cw_l_kp l_kp vss {0.15f*cfac}
Cw_l_kn l_kn vss {0.15f*cfac}
Cw_m_store m_store vss {0.15f*cfac}
Cw_m_kp m_kp vss {0.15f*cfac}
Cw_m_kn m_kn vss {0.15f*cfac}

.ends unroll_mux
