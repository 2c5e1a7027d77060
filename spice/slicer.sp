* StrongARM slicer with threshold DAC

.subckt slicer in_p in_n clk th8 th7 th6 th5 th4 th3 th2 th1 th0 q qb vbd vdd vss

* Input pair and clocked tail
Nin_p integ_p in_p tail vss nmos_slvt l=20n nfin=6 ; 6 fins put about 0.3 fF on each summer output (cgg 45 aF per fin, gmid_tt)
Nin_n integ_n in_n tail vss nmos_slvt l=20n nfin=6 ; matches Nin_p
Ntail tail clk vss vss nmos_slvt l=20n nfin=12 ; equal to one side's 12 fins, integration ends 3 ps after the edge and the decision lands by 12 ps at ss

* Regenerative pair
Nlat_p latch_p latch_n integ_p vss nmos_slvt l=20n nfin=6 ; latch tau about 1.9 ps at ss between the 4 and 8 fin rows of delay_ss, 6 fins cut 5 ps from clk to q
Nlat_n latch_n latch_p integ_n vss nmos_slvt l=20n nfin=6 ; matches Nlat_p
Nlatp_p latch_p latch_n vdd vdd pmos_slvt l=20n nfin=4 ; 4 fins pull the losing node back to vdd for the buffer
Nlatp_n latch_n latch_p vdd vdd pmos_slvt l=20n nfin=4 ; matches Nlatp_p

* Precharge
Npre_p latch_p clk vdd vdd pmos_slvt l=20n nfin=2 ; resets a latch node well within the 62.5 ps low phase
Npre_n latch_n clk vdd vdd pmos_slvt l=20n nfin=2 ; matches Npre_p
Npri_p integ_p clk vdd vdd pmos_slvt l=20n nfin=2 ; resets the integration node within the low phase
Npri_n integ_n clk vdd vdd pmos_slvt l=20n nfin=2 ; matches Npri_p

* Latch node buffers
Nbuf_pp set_p latch_p vdd vdd pmos_slvt l=20n nfin=3 ; only inverters load the latch nodes, so the held output cannot add hysteresis
Nbuf_pn set_p latch_p vss vss nmos_slvt l=20n nfin=3 ; 3 fins drive the 8 fins of the next stage near FO3, 7 ps at ss
Nbuf_np set_n latch_n vdd vdd pmos_slvt l=20n nfin=3 ; matches Nbuf_pp
Nbuf_nn set_n latch_n vss vss nmos_slvt l=20n nfin=3 ; matches Nbuf_pn
Npull_pp pull_p set_p vdd vdd pmos_slvt l=20n nfin=4 ; second stage, drives the 6-fin output PMOS
Npull_pn pull_p set_p vss vss nmos_slvt l=20n nfin=4 ; matches Npull_pp
Npull_np pull_n set_n vdd vdd pmos_slvt l=20n nfin=4 ; matches Npull_pp
Npull_nn pull_n set_n vss vss nmos_slvt l=20n nfin=4 ; matches Npull_pp

* Output drivers
Ndrv_qp q pull_p vdd vdd pmos_slvt l=20n nfin=6 ; drives the 2.5 fF mux load and the keeper in about 6 ps at ss
Ndrv_qn q set_n vss vss nmos_slvt l=20n nfin=4 ; 4 NMOS fins match 6 PMOS fins
Ndrv_qbp qb pull_n vdd vdd pmos_slvt l=20n nfin=6 ; matches Ndrv_qp
Ndrv_qbn qb set_p vss vss nmos_slvt l=20n nfin=4 ; matches Ndrv_qn

* Output keeper
Nkeep_qp q qb vdd vdd pmos_slvt l=20n nfin=1 ; holds q through precharge, weak so the drivers win at once
Nkeep_qn q qb vss vss nmos_slvt l=20n nfin=1 ; matches Nkeep_qp
Nkeep_qbp qb q vdd vdd pmos_slvt l=20n nfin=1 ; matches Nkeep_qp
Nkeep_qbn qb q vss vss nmos_slvt l=20n nfin=1 ; matches Nkeep_qp

* Threshold pair
Ndac_p integ_p dac_p tail vss nmos_slvt l=20n nfin=6 ; equal to Nin_p, so the threshold equals dac_n - dac_p at any swing
Ndac_n integ_n dac_n tail vss nmos_slvt l=20n nfin=6 ; matches Ndac_p

* Code complements
Ninv_p8 th8_b th8 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n8 th8_b th8 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p8
Ninv_p7 th7_b th7 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n7 th7_b th7 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p7
Ninv_p6 th6_b th6 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n6 th6_b th6 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p6
Ninv_p5 th5_b th5 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n5 th5_b th5 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p5
Ninv_p4 th4_b th4 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n4 th4_b th4 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p4
Ninv_p3 th3_b th3 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n3 th3_b th3 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p3
Ninv_p2 th2_b th2 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n2 th2_b th2 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p2
Ninv_p1 th1_b th1 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n1 th1_b th1 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p1
Ninv_p0 th0_b th0 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the ladder weight error near 0.3 %
Ninv_n0 th0_b th0 vss vss nmos_slvt l=20n nfin=2 ; matches Ninv_p0

* Threshold ladders
* Two R-2R ladders take the offset-binary code and its complement, so the
* pair sees a differential step at a fixed common mode. Terminating the
* complement ladder at vdd removes the half step at code 0. The 375 kohm
* pull-ups scale each swing to 0.43 vdd around 0.786 vdd, the summer's output
* common mode, for a step of 1.17 mV at tt. The ladders need no bias current,
* so vbd is left unconnected.
Rdacn_end vss laddern0 {1meg*rfac}
Rdacn_b0 th0 laddern0 {1meg*rfac}
Rdacn_s1 laddern0 laddern1 {500k*rfac}
Rdacn_b1 th1 laddern1 {1meg*rfac}
Rdacn_s2 laddern1 laddern2 {500k*rfac}
Rdacn_b2 th2 laddern2 {1meg*rfac}
Rdacn_s3 laddern2 laddern3 {500k*rfac}
Rdacn_b3 th3 laddern3 {1meg*rfac}
Rdacn_s4 laddern3 laddern4 {500k*rfac}
Rdacn_b4 th4 laddern4 {1meg*rfac}
Rdacn_s5 laddern4 laddern5 {500k*rfac}
Rdacn_b5 th5 laddern5 {1meg*rfac}
Rdacn_s6 laddern5 laddern6 {500k*rfac}
Rdacn_b6 th6 laddern6 {1meg*rfac}
Rdacn_s7 laddern6 laddern7 {500k*rfac}
Rdacn_b7 th7 laddern7 {1meg*rfac}
Rdacn_s8 laddern7 dac_n {500k*rfac}
Rdacn_b8 th8_b dac_n {1meg*rfac}
Rdacn_top vdd dac_n {375k*rfac}
Cdac_n dac_n vss {100f*cfac}

Rdacp_end vdd ladderp0 {1meg*rfac}
Rdacp_b0 th0_b ladderp0 {1meg*rfac}
Rdacp_s1 ladderp0 ladderp1 {500k*rfac}
Rdacp_b1 th1_b ladderp1 {1meg*rfac}
Rdacp_s2 ladderp1 ladderp2 {500k*rfac}
Rdacp_b2 th2_b ladderp2 {1meg*rfac}
Rdacp_s3 ladderp2 ladderp3 {500k*rfac}
Rdacp_b3 th3_b ladderp3 {1meg*rfac}
Rdacp_s4 ladderp3 ladderp4 {500k*rfac}
Rdacp_b4 th4_b ladderp4 {1meg*rfac}
Rdacp_s5 ladderp4 ladderp5 {500k*rfac}
Rdacp_b5 th5_b ladderp5 {1meg*rfac}
Rdacp_s6 ladderp5 ladderp6 {500k*rfac}
Rdacp_b6 th6_b ladderp6 {1meg*rfac}
Rdacp_s7 ladderp6 ladderp7 {500k*rfac}
Rdacp_b7 th7_b ladderp7 {1meg*rfac}
Rdacp_s8 ladderp7 dac_p {500k*rfac}
Rdacp_b8 th8 dac_p {1meg*rfac}
Rdacp_top vdd dac_p {375k*rfac}
Cdac_p dac_p vss {100f*cfac}

* Internal net loads
Cw_tail tail vss {0.15f*cfac}
Cw_integ_p integ_p vss {0.15f*cfac}
Cw_integ_n integ_n vss {0.15f*cfac}
Cw_latch_p latch_p vss {0.15f*cfac}
Cw_latch_n latch_n vss {0.15f*cfac}
Cw_set_p set_p vss {0.15f*cfac}
Cw_set_n set_n vss {0.15f*cfac}
Cw_pull_p pull_p vss {0.15f*cfac}
Cw_pull_n pull_n vss {0.15f*cfac}
Cw_th8_b th8_b vss {0.15f*cfac}
Cw_th7_b th7_b vss {0.15f*cfac}
Cw_th6_b th6_b vss {0.15f*cfac}
Cw_th5_b th5_b vss {0.15f*cfac}
Cw_th4_b th4_b vss {0.15f*cfac}
Cw_th3_b th3_b vss {0.15f*cfac}
Cw_th2_b th2_b vss {0.15f*cfac}
Cw_th1_b th1_b vss {0.15f*cfac}
Cw_th0_b th0_b vss {0.15f*cfac}
Cw_laddern0 laddern0 vss {0.15f*cfac}
Cw_laddern1 laddern1 vss {0.15f*cfac}
Cw_laddern2 laddern2 vss {0.15f*cfac}
Cw_laddern3 laddern3 vss {0.15f*cfac}
Cw_laddern4 laddern4 vss {0.15f*cfac}
Cw_laddern5 laddern5 vss {0.15f*cfac}
Cw_laddern6 laddern6 vss {0.15f*cfac}
Cw_laddern7 laddern7 vss {0.15f*cfac}
Cw_ladderp0 ladderp0 vss {0.15f*cfac}
Cw_ladderp1 ladderp1 vss {0.15f*cfac}
Cw_ladderp2 ladderp2 vss {0.15f*cfac}
Cw_ladderp3 ladderp3 vss {0.15f*cfac}
Cw_ladderp4 ladderp4 vss {0.15f*cfac}
Cw_ladderp5 ladderp5 vss {0.15f*cfac}
Cw_ladderp6 ladderp6 vss {0.15f*cfac}
Cw_ladderp7 ladderp7 vss {0.15f*cfac}
Cw_dac_n dac_n vss {0.15f*cfac}
Cw_dac_p dac_p vss {0.15f*cfac}

.ends slicer
