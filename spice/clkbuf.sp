* Clock buffer

.subckt clkbuf ck clk_e clk_o vdd vss

* Split the phases
Ntg_n even1 vdd ck vss nmos_slvt l=20n nfin=1 ; always-on pass gate in place of the odd path's first inverter, one fin to hold the even path back
Ntg_p even1 vss ck vdd pmos_slvt l=20n nfin=1 ; pmos half of the pass gate, one fin
Nodd1_n odd1 ck vss vss nmos_slvt l=20n nfin=2 ; 2 fins: FO2.5 into the second stage, small load on ck
Nodd1_p odd1 ck vdd vdd pmos_slvt l=20n nfin=4 ; 4 fins: the early odd edge cancels about 2.5 ps of ck duty error from the PI

* Second stage
Neven2_n even2 even1 vss vss nmos_slvt l=20n nfin=5 ; 5 fins: FO4 into the 16-fin driver (slvt FO4 about 7 ps at tt)
Neven2_p even2 even1 vdd vdd pmos_slvt l=20n nfin=5 ; 5 fins, equal to the nmos
Nodd2_n odd2 odd1 vss vss nmos_slvt l=20n nfin=5 ; 5 fins: matches the even stage
Nodd2_p odd2 odd1 vdd vdd pmos_slvt l=20n nfin=5 ; 5 fins: matches the even stage

* Lock the phases together
Nx_even2_n odd2 even2 vss vss nmos_slvt l=20n nfin=2 ; 2 fins, 0.4 of the stage it fights: aligns the phases without stalling an edge
Nx_even2_p odd2 even2 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Nx_odd2_n even2 odd2 vss vss nmos_slvt l=20n nfin=2 ; 2 fins, mirror of the pair above
Nx_odd2_p even2 odd2 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, mirror of the pair above

* Lock the outputs together
Nxo_clk_e_n clk_o clk_e vss vss nmos_slvt l=20n nfin=4 ; 4 fins, a quarter of the driver: pulls clk_o into step with clk_e
Nxo_clk_e_p clk_o clk_e vdd vdd pmos_slvt l=20n nfin=4 ; 4 fins, as the nmos
Nxo_clk_o_n clk_e clk_o vss vss nmos_slvt l=20n nfin=4 ; 4 fins, mirror of the pair above
Nxo_clk_o_p clk_e clk_o vdd vdd pmos_slvt l=20n nfin=4 ; 4 fins, mirror of the pair above

* Drive the clock nets
Neven3_n clk_e even2 vss vss nmos_slvt l=20n nfin=16 ; 16 fins: about 21 fF of wire, latch and slicer gates per phase
Neven3_p clk_e even2 vdd vdd pmos_slvt l=20n nfin=16 ; 16 fins, equal to the nmos
Nodd3_n clk_o odd2 vss vss nmos_slvt l=20n nfin=16 ; 16 fins: same driver as clk_e, so the two loads must stay matched
Nodd3_p clk_o odd2 vdd vdd pmos_slvt l=20n nfin=16 ; 16 fins, equal to the nmos

* Wire load of internal nets
Cw_even1 even1 vss {0.15f*cfac}
Cw_odd1 odd1 vss {0.15f*cfac}
Cw_even2 even2 vss {0.15f*cfac}
Cw_odd2 odd2 vss {0.15f*cfac}

.ends clkbuf
