* StrongARM slicer with threshold ladders

.include spice/wire_loads.sp

.subckt slicer in_p in_n clk th8 th7 th6 th5 th4 th3 th2 th1 th0 q qb vdd vss params: wlf=1

* Integrate the input difference
* Each side and each tail is six 1-fin devices, so the pair and the threshold
* pair average their mismatch and the step of one slicer stays within a few
* percent of the next. Six fins put about 0.3 fF on each summer output (cgg
* 45 aF per fin), and the tail equals one side, like the shared 12-fin tail of
* both pairs that it replaces.
Nin_p1 integ_p in_p tail vss nmos_slvt l=20n nfin=1
Nin_p2 integ_p in_p tail vss nmos_slvt l=20n nfin=1
Nin_p3 integ_p in_p tail vss nmos_slvt l=20n nfin=1
Nin_p4 integ_p in_p tail vss nmos_slvt l=20n nfin=1
Nin_p5 integ_p in_p tail vss nmos_slvt l=20n nfin=1
Nin_p6 integ_p in_p tail vss nmos_slvt l=20n nfin=1
Nin_n1 integ_n in_n tail vss nmos_slvt l=20n nfin=1
Nin_n2 integ_n in_n tail vss nmos_slvt l=20n nfin=1
Nin_n3 integ_n in_n tail vss nmos_slvt l=20n nfin=1
Nin_n4 integ_n in_n tail vss nmos_slvt l=20n nfin=1
Nin_n5 integ_n in_n tail vss nmos_slvt l=20n nfin=1
Nin_n6 integ_n in_n tail vss nmos_slvt l=20n nfin=1
Ntail1 tail clk vss vss nmos_slvt l=20n nfin=1
Ntail2 tail clk vss vss nmos_slvt l=20n nfin=1
Ntail3 tail clk vss vss nmos_slvt l=20n nfin=1
Ntail4 tail clk vss vss nmos_slvt l=20n nfin=1
Ntail5 tail clk vss vss nmos_slvt l=20n nfin=1
Ntail6 tail clk vss vss nmos_slvt l=20n nfin=1

* Regenerate the latch
* Six fins a side give a latch tau of about 1.9 ps at ss, between the 4 and
* 8 fin rows of delay_ss, and cut 5 ps from clk to q. They are six 1-fin
* units, because this pair sets most of the offset and a large offset works
* the threshold pair away from balance, where its step is no longer the
* ladder's.
Nlat_p1 latch_p latch_n integ_p vss nmos_slvt l=20n nfin=1
Nlat_p2 latch_p latch_n integ_p vss nmos_slvt l=20n nfin=1
Nlat_p3 latch_p latch_n integ_p vss nmos_slvt l=20n nfin=1
Nlat_p4 latch_p latch_n integ_p vss nmos_slvt l=20n nfin=1
Nlat_p5 latch_p latch_n integ_p vss nmos_slvt l=20n nfin=1
Nlat_p6 latch_p latch_n integ_p vss nmos_slvt l=20n nfin=1
Nlat_n1 latch_n latch_p integ_n vss nmos_slvt l=20n nfin=1
Nlat_n2 latch_n latch_p integ_n vss nmos_slvt l=20n nfin=1
Nlat_n3 latch_n latch_p integ_n vss nmos_slvt l=20n nfin=1
Nlat_n4 latch_n latch_p integ_n vss nmos_slvt l=20n nfin=1
Nlat_n5 latch_n latch_p integ_n vss nmos_slvt l=20n nfin=1
Nlat_n6 latch_n latch_p integ_n vss nmos_slvt l=20n nfin=1
Nlatp_p latch_p latch_n vdd vdd pmos_slvt l=20n nfin=4 ; 4 fins pull the losing node back to vdd for the buffer
Nlatp_n latch_n latch_p vdd vdd pmos_slvt l=20n nfin=4 ; matches Nlatp_p

* Precharge latch and integration nodes
Npre_p latch_p clk vdd vdd pmos_slvt l=20n nfin=2 ; resets a latch node well within the 62.5 ps low phase
Npre_n latch_n clk vdd vdd pmos_slvt l=20n nfin=2 ; matches Npre_p
Npri_p integ_p clk vdd vdd pmos_slvt l=20n nfin=2 ; resets the integration node within the low phase
Npri_n integ_n clk vdd vdd pmos_slvt l=20n nfin=2 ; matches Npri_p

* Buffer the latch nodes
* Only inverters load the latch nodes, so the held output cannot add
* hysteresis. The 3-fin first stage drives the 8 fins of the second near FO3
* (7 ps at ss), and the 4-fin second stage drives the 6-fin output PMOS.
Nbuf_pp set_p latch_p vdd vdd pmos_slvt l=20n nfin=3
Nbuf_pn set_p latch_p vss vss nmos_slvt l=20n nfin=3
Nbuf_np set_n latch_n vdd vdd pmos_slvt l=20n nfin=3
Nbuf_nn set_n latch_n vss vss nmos_slvt l=20n nfin=3
Npull_pp pull_p set_p vdd vdd pmos_slvt l=20n nfin=4
Npull_pn pull_p set_p vss vss nmos_slvt l=20n nfin=4
Npull_np pull_n set_n vdd vdd pmos_slvt l=20n nfin=4
Npull_nn pull_n set_n vss vss nmos_slvt l=20n nfin=4

* Drive q and qb
Ndrv_qp q pull_p vdd vdd pmos_slvt l=20n nfin=6 ; drives the 2.5 fF mux load and the keeper in about 6 ps at ss
Ndrv_qn q set_n vss vss nmos_slvt l=20n nfin=4 ; 4 NMOS fins match 6 PMOS fins
Ndrv_qbp qb pull_n vdd vdd pmos_slvt l=20n nfin=6 ; matches Ndrv_qp
Ndrv_qbn qb set_p vss vss nmos_slvt l=20n nfin=4 ; matches Ndrv_qn

* Hold q and qb
* The 1-fin keepers hold the outputs through precharge and are weak enough
* for the drivers to win at once.
Nkeep_qp q qb vdd vdd pmos_slvt l=20n nfin=1
Nkeep_qn q qb vss vss nmos_slvt l=20n nfin=1
Nkeep_qbp qb q vdd vdd pmos_slvt l=20n nfin=1
Nkeep_qbn qb q vss vss nmos_slvt l=20n nfin=1

* Subtract the threshold
* Equal to the input pair, unit for unit, so the threshold equals
* v(dac_n) - v(dac_p) at any swing. The pair has its own clocked tail. On a
* shared tail the two pairs split its current by their common modes, which
* moved a 60 mV threshold by 5% for 10 mV between the summer's level and the
* ladders'. With its own tail it moves by 0.3%, but the threshold now scales
* with the ratio of the two tails, 4% for 10 mV on one device, which the six
* units bring down.
Ntail_dac1 tail_dac clk vss vss nmos_slvt l=20n nfin=1
Ntail_dac2 tail_dac clk vss vss nmos_slvt l=20n nfin=1
Ntail_dac3 tail_dac clk vss vss nmos_slvt l=20n nfin=1
Ntail_dac4 tail_dac clk vss vss nmos_slvt l=20n nfin=1
Ntail_dac5 tail_dac clk vss vss nmos_slvt l=20n nfin=1
Ntail_dac6 tail_dac clk vss vss nmos_slvt l=20n nfin=1
Ndac_p1 integ_p dac_p tail_dac vss nmos_slvt l=20n nfin=1
Ndac_p2 integ_p dac_p tail_dac vss nmos_slvt l=20n nfin=1
Ndac_p3 integ_p dac_p tail_dac vss nmos_slvt l=20n nfin=1
Ndac_p4 integ_p dac_p tail_dac vss nmos_slvt l=20n nfin=1
Ndac_p5 integ_p dac_p tail_dac vss nmos_slvt l=20n nfin=1
Ndac_p6 integ_p dac_p tail_dac vss nmos_slvt l=20n nfin=1
Ndac_n1 integ_n dac_n tail_dac vss nmos_slvt l=20n nfin=1
Ndac_n2 integ_n dac_n tail_dac vss nmos_slvt l=20n nfin=1
Ndac_n3 integ_n dac_n tail_dac vss nmos_slvt l=20n nfin=1
Ndac_n4 integ_n dac_n tail_dac vss nmos_slvt l=20n nfin=1
Ndac_n5 integ_n dac_n tail_dac vss nmos_slvt l=20n nfin=1
Ndac_n6 integ_n dac_n tail_dac vss nmos_slvt l=20n nfin=1

* Drive the ladder legs
* Each pin drives the first inverter of its bit and that inverter drives the
* second, so both ladders get their own driver of the same size. Drivers scale
* with the leg conductance down to one fin, which holds the on-resistance near
* 0.7% of the leg from bit 4 up. Offset binary is the code with th8 inverted,
* so th8 reaches dac_n through one inverter and dac_p through two. The four
* devices of a bit have the same size. Bit 8 has 16 fins for its 43.75 kohm
* leg, the fins halve with each bit down to one at bit 4 (700 kohm), and bits
* 3 to 0 keep one fin.
Nfirst_n8 leg_n8 th8 vss vss nmos_slvt l=20n nfin=16
Nfirst_p8 leg_n8 th8 vdd vdd pmos_slvt l=20n nfin=16
Nsecond_n8 leg_p8 leg_n8 vss vss nmos_slvt l=20n nfin=16
Nsecond_p8 leg_p8 leg_n8 vdd vdd pmos_slvt l=20n nfin=16
Nfirst_n7 leg_p7 th7 vss vss nmos_slvt l=20n nfin=8
Nfirst_p7 leg_p7 th7 vdd vdd pmos_slvt l=20n nfin=8
Nsecond_n7 leg_n7 leg_p7 vss vss nmos_slvt l=20n nfin=8
Nsecond_p7 leg_n7 leg_p7 vdd vdd pmos_slvt l=20n nfin=8
Nfirst_n6 leg_p6 th6 vss vss nmos_slvt l=20n nfin=4
Nfirst_p6 leg_p6 th6 vdd vdd pmos_slvt l=20n nfin=4
Nsecond_n6 leg_n6 leg_p6 vss vss nmos_slvt l=20n nfin=4
Nsecond_p6 leg_n6 leg_p6 vdd vdd pmos_slvt l=20n nfin=4
Nfirst_n5 leg_p5 th5 vss vss nmos_slvt l=20n nfin=2
Nfirst_p5 leg_p5 th5 vdd vdd pmos_slvt l=20n nfin=2
Nsecond_n5 leg_n5 leg_p5 vss vss nmos_slvt l=20n nfin=2
Nsecond_p5 leg_n5 leg_p5 vdd vdd pmos_slvt l=20n nfin=2
Nfirst_n4 leg_p4 th4 vss vss nmos_slvt l=20n nfin=1
Nfirst_p4 leg_p4 th4 vdd vdd pmos_slvt l=20n nfin=1
Nsecond_n4 leg_n4 leg_p4 vss vss nmos_slvt l=20n nfin=1
Nsecond_p4 leg_n4 leg_p4 vdd vdd pmos_slvt l=20n nfin=1
Nfirst_n3 leg_p3 th3 vss vss nmos_slvt l=20n nfin=1
Nfirst_p3 leg_p3 th3 vdd vdd pmos_slvt l=20n nfin=1
Nsecond_n3 leg_n3 leg_p3 vss vss nmos_slvt l=20n nfin=1
Nsecond_p3 leg_n3 leg_p3 vdd vdd pmos_slvt l=20n nfin=1
Nfirst_n2 leg_p2 th2 vss vss nmos_slvt l=20n nfin=1
Nfirst_p2 leg_p2 th2 vdd vdd pmos_slvt l=20n nfin=1
Nsecond_n2 leg_n2 leg_p2 vss vss nmos_slvt l=20n nfin=1
Nsecond_p2 leg_n2 leg_p2 vdd vdd pmos_slvt l=20n nfin=1
Nfirst_n1 leg_p1 th1 vss vss nmos_slvt l=20n nfin=1
Nfirst_p1 leg_p1 th1 vdd vdd pmos_slvt l=20n nfin=1
Nsecond_n1 leg_n1 leg_p1 vss vss nmos_slvt l=20n nfin=1
Nsecond_p1 leg_n1 leg_p1 vdd vdd pmos_slvt l=20n nfin=1
Nfirst_n0 leg_p0 th0 vss vss nmos_slvt l=20n nfin=1
Nfirst_p0 leg_p0 th0 vdd vdd pmos_slvt l=20n nfin=1
Nsecond_n0 leg_n0 leg_p0 vss vss nmos_slvt l=20n nfin=1
Nsecond_p0 leg_n0 leg_p0 vdd vdd pmos_slvt l=20n nfin=1

* Sum the ladder legs
* Each ladder sums binary-weighted legs of the 11.2 Mohm unit onto its node.
* dac_n takes the offset-binary code and dac_p its complement. With the fixed
* legs of 551 units up and 59 down on dac_n, and 552 up and 58 down on dac_p,
* both nodes sit at 807/1121 vdd (0.72 vdd) at code 0, and the threshold
* v(dac_n) - v(dac_p) moves by 2 vdd/1121 a code (1.249 mV at tt). The node
* resistance is 10 kohm, so with Cdac the ladder settles with a 0.15 ns time
* constant at tt. Cdac_n and Cdac_p share the kickback of the threshold pair
* and still settle within 2 ns at ss.
Rdacn_b8 leg_n8 dac_n {11.2meg/256*rfac}
Rdacn_b7 leg_n7 dac_n {11.2meg/128*rfac}
Rdacn_b6 leg_n6 dac_n {11.2meg/64*rfac}
Rdacn_b5 leg_n5 dac_n {11.2meg/32*rfac}
Rdacn_b4 leg_n4 dac_n {11.2meg/16*rfac}
Rdacn_b3 leg_n3 dac_n {11.2meg/8*rfac}
Rdacn_b2 leg_n2 dac_n {11.2meg/4*rfac}
Rdacn_b1 leg_n1 dac_n {11.2meg/2*rfac}
Rdacn_b0 leg_n0 dac_n {11.2meg*rfac}
Rdacn_up vdd dac_n {11.2meg/551*rfac}
Rdacn_down vss dac_n {11.2meg/59*rfac}
Cdac_n dac_n vss {15f*cfac}

Rdacp_b8 leg_p8 dac_p {11.2meg/256*rfac}
Rdacp_b7 leg_p7 dac_p {11.2meg/128*rfac}
Rdacp_b6 leg_p6 dac_p {11.2meg/64*rfac}
Rdacp_b5 leg_p5 dac_p {11.2meg/32*rfac}
Rdacp_b4 leg_p4 dac_p {11.2meg/16*rfac}
Rdacp_b3 leg_p3 dac_p {11.2meg/8*rfac}
Rdacp_b2 leg_p2 dac_p {11.2meg/4*rfac}
Rdacp_b1 leg_p1 dac_p {11.2meg/2*rfac}
Rdacp_b0 leg_p0 dac_p {11.2meg*rfac}
Rdacp_up vdd dac_p {11.2meg/552*rfac}
Rdacp_down vss dac_p {11.2meg/58*rfac}
Cdac_p dac_p vss {15f*cfac}

* Load every net with its wire from the floorplan estimate
Cw_tail tail vss {wire_slicer_tail*cfac*wlf}
Cw_tail_dac tail_dac vss {wire_slicer_tail_dac*cfac*wlf}
Cw_integ_p integ_p vss {wire_slicer_integ_p*cfac*wlf}
Cw_integ_n integ_n vss {wire_slicer_integ_n*cfac*wlf}
Cw_latch_p latch_p vss {wire_slicer_latch_p*cfac*wlf}
Cw_latch_n latch_n vss {wire_slicer_latch_n*cfac*wlf}
Cw_set_p set_p vss {wire_slicer_set_p*cfac*wlf}
Cw_set_n set_n vss {wire_slicer_set_n*cfac*wlf}
Cw_pull_p pull_p vss {wire_slicer_pull_p*cfac*wlf}
Cw_pull_n pull_n vss {wire_slicer_pull_n*cfac*wlf}
Cw_leg_n8 leg_n8 vss {wire_slicer_leg_n8*cfac*wlf}
Cw_leg_n7 leg_n7 vss {wire_slicer_leg_n7*cfac*wlf}
Cw_leg_n6 leg_n6 vss {wire_slicer_leg_n6*cfac*wlf}
Cw_leg_n5 leg_n5 vss {wire_slicer_leg_n5*cfac*wlf}
Cw_leg_n4 leg_n4 vss {wire_slicer_leg_n4*cfac*wlf}
Cw_leg_n3 leg_n3 vss {wire_slicer_leg_n3*cfac*wlf}
Cw_leg_n2 leg_n2 vss {wire_slicer_leg_n2*cfac*wlf}
Cw_leg_n1 leg_n1 vss {wire_slicer_leg_n1*cfac*wlf}
Cw_leg_n0 leg_n0 vss {wire_slicer_leg_n0*cfac*wlf}
Cw_leg_p8 leg_p8 vss {wire_slicer_leg_p8*cfac*wlf}
Cw_leg_p7 leg_p7 vss {wire_slicer_leg_p7*cfac*wlf}
Cw_leg_p6 leg_p6 vss {wire_slicer_leg_p6*cfac*wlf}
Cw_leg_p5 leg_p5 vss {wire_slicer_leg_p5*cfac*wlf}
Cw_leg_p4 leg_p4 vss {wire_slicer_leg_p4*cfac*wlf}
Cw_leg_p3 leg_p3 vss {wire_slicer_leg_p3*cfac*wlf}
Cw_leg_p2 leg_p2 vss {wire_slicer_leg_p2*cfac*wlf}
Cw_leg_p1 leg_p1 vss {wire_slicer_leg_p1*cfac*wlf}
Cw_leg_p0 leg_p0 vss {wire_slicer_leg_p0*cfac*wlf}
Cw_dac_n dac_n vss {wire_slicer_dac_n*cfac*wlf}
Cw_dac_p dac_p vss {wire_slicer_dac_p*cfac*wlf}
Cw_clk clk vss {wire_slicer_clk*cfac*wlf}
Cw_in_n in_n vss {wire_slicer_in_n*cfac*wlf}
Cw_in_p in_p vss {wire_slicer_in_p*cfac*wlf}
Cw_q q vss {wire_slicer_q*cfac*wlf}
Cw_qb qb vss {wire_slicer_qb*cfac*wlf}
Cw_th0 th0 vss {wire_slicer_th0*cfac*wlf}
Cw_th1 th1 vss {wire_slicer_th1*cfac*wlf}
Cw_th2 th2 vss {wire_slicer_th2*cfac*wlf}
Cw_th3 th3 vss {wire_slicer_th3*cfac*wlf}
Cw_th4 th4 vss {wire_slicer_th4*cfac*wlf}
Cw_th5 th5 vss {wire_slicer_th5*cfac*wlf}
Cw_th6 th6 vss {wire_slicer_th6*cfac*wlf}
Cw_th7 th7 vss {wire_slicer_th7*cfac*wlf}
Cw_th8 th8 vss {wire_slicer_th8*cfac*wlf}

.ends slicer
