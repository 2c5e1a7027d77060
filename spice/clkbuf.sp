* Clock buffer

.subckt clkbuf ck_e ck_o clk_e clk_o vdd vss

* Buffer both phases
Nmid_e_n mid_e ck_e vss vss nmos_slvt l=20n nfin=5 ; 5 fins: FO6 into the 16-fin driver, light load on the PI output
Nmid_e_p mid_e ck_e vdd vdd pmos_slvt l=20n nfin=5
Nmid_o_n mid_o ck_o vss vss nmos_slvt l=20n nfin=5 ; the odd chain is a copy of the even one
Nmid_o_p mid_o ck_o vdd vdd pmos_slvt l=20n nfin=5

* Drive the clock nets
Ndrv_e_n clk_e mid_e vss vss nmos_slvt l=20n nfin=16 ; 16 fins: about 13 fF of wire, slicer, latch and demux gates per phase
Ndrv_e_p clk_e mid_e vdd vdd pmos_slvt l=20n nfin=16
Ndrv_o_n clk_o mid_o vss vss nmos_slvt l=20n nfin=16
Ndrv_o_p clk_o mid_o vdd vdd pmos_slvt l=20n nfin=16

* Lock the outputs together
* The couplers hold clk_e and clk_o complementary, so each net falls as the other rises and keeps its high time.
Nx_e_n clk_o clk_e vss vss nmos_slvt l=20n nfin=4 ; 4 fins, a quarter of the driver: 8 and 12 fins spread the odd edge more under mismatch
Nx_e_p clk_o clk_e vdd vdd pmos_slvt l=20n nfin=4
Nx_o_n clk_e clk_o vss vss nmos_slvt l=20n nfin=4
Nx_o_p clk_e clk_o vdd vdd pmos_slvt l=20n nfin=4

* Balance the odd net
* clk_e clocks three slicers and clk_o two, so clk_o carries one slicer's clock devices as a dummy.
Ndum_n vss clk_o vss vss nmos_slvt l=20n nfin=12 ; the slicer's 12-fin tail
Ndum_p vdd clk_o vdd vdd pmos_slvt l=20n nfin=8 ; its four 2-fin precharge devices

* Load the internal nets
Cw_mid_e mid_e vss {0.15f*cfac}
Cw_mid_o mid_o vss {0.15f*cfac}

.ends clkbuf
