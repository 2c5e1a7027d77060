* Twin phase interpolator

.subckt pi ck_i ck_q ck_ib ck_qb si sq w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ck_e ck_o vdd vss

* Invert the selects
Nsi_n sib si vss vss nmos_slvt l=20n nfin=2 ; 2 fins charge the 2 fF hold cap and both halves' enables within a period at ss
Nsi_p sib si vdd vdd pmos_slvt l=20n nfin=2
Nsq_n sqb sq vss vss nmos_slvt l=20n nfin=2
Nsq_p sqb sq vdd vdd pmos_slvt l=20n nfin=2

* Invert the weights
* One complement drives both halves, so the two see every weight change at the same instant. w15 is held low by
* the code map and drives nothing.
Nw0_n wb0 w0 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw0_p wb0 w0 vdd vdd pmos_slvt l=20n nfin=2
Nw1_n wb1 w1 vss vss nmos_slvt l=20n nfin=2
Nw1_p wb1 w1 vdd vdd pmos_slvt l=20n nfin=2
Nw2_n wb2 w2 vss vss nmos_slvt l=20n nfin=2
Nw2_p wb2 w2 vdd vdd pmos_slvt l=20n nfin=2
Nw3_n wb3 w3 vss vss nmos_slvt l=20n nfin=2
Nw3_p wb3 w3 vdd vdd pmos_slvt l=20n nfin=2
Nw4_n wb4 w4 vss vss nmos_slvt l=20n nfin=2
Nw4_p wb4 w4 vdd vdd pmos_slvt l=20n nfin=2
Nw5_n wb5 w5 vss vss nmos_slvt l=20n nfin=2
Nw5_p wb5 w5 vdd vdd pmos_slvt l=20n nfin=2
Nw6_n wb6 w6 vss vss nmos_slvt l=20n nfin=2
Nw6_p wb6 w6 vdd vdd pmos_slvt l=20n nfin=2
Nw7_n wb7 w7 vss vss nmos_slvt l=20n nfin=2
Nw7_p wb7 w7 vdd vdd pmos_slvt l=20n nfin=2
Nw8_n wb8 w8 vss vss nmos_slvt l=20n nfin=2
Nw8_p wb8 w8 vdd vdd pmos_slvt l=20n nfin=2
Nw9_n wb9 w9 vss vss nmos_slvt l=20n nfin=2
Nw9_p wb9 w9 vdd vdd pmos_slvt l=20n nfin=2
Nw10_n wb10 w10 vss vss nmos_slvt l=20n nfin=2
Nw10_p wb10 w10 vdd vdd pmos_slvt l=20n nfin=2
Nw11_n wb11 w11 vss vss nmos_slvt l=20n nfin=2
Nw11_p wb11 w11 vdd vdd pmos_slvt l=20n nfin=2
Nw12_n wb12 w12 vss vss nmos_slvt l=20n nfin=2
Nw12_p wb12 w12 vdd vdd pmos_slvt l=20n nfin=2
Nw13_n wb13 w13 vss vss nmos_slvt l=20n nfin=2
Nw13_p wb13 w13 vdd vdd pmos_slvt l=20n nfin=2
Nw14_n wb14 w14 vss vss nmos_slvt l=20n nfin=2
Nw14_p wb14 w14 vdd vdd pmos_slvt l=20n nfin=2

* Hold the static controls
* Each complement holds 2 fF because gate kicks from the enables would otherwise skew one side.
Cdec_sib sib vss {2f*cfac}
Cdec_sqb sqb vss {2f*cfac}
Cdec_wb0 wb0 vss {2f*cfac}
Cdec_wb1 wb1 vss {2f*cfac}
Cdec_wb2 wb2 vss {2f*cfac}
Cdec_wb3 wb3 vss {2f*cfac}
Cdec_wb4 wb4 vss {2f*cfac}
Cdec_wb5 wb5 vss {2f*cfac}
Cdec_wb6 wb6 vss {2f*cfac}
Cdec_wb7 wb7 vss {2f*cfac}
Cdec_wb8 wb8 vss {2f*cfac}
Cdec_wb9 wb9 vss {2f*cfac}
Cdec_wb10 wb10 vss {2f*cfac}
Cdec_wb11 wb11 vss {2f*cfac}
Cdec_wb12 wb12 vss {2f*cfac}
Cdec_wb13 wb13 vss {2f*cfac}
Cdec_wb14 wb14 vss {2f*cfac}

* Buffer the even half's inputs
Nbuf_i_e_n buf_i_e ck_i vss vss nmos_slvt l=20n nfin=6 ; 6 fins drive one 8-fin mux leg, and each clock pin carries two of them (1.5 fF) behind its 100 ohm
Nbuf_i_e_p buf_i_e ck_i vdd vdd pmos_slvt l=20n nfin=6
Nbuf_q_e_n buf_q_e ck_q vss vss nmos_slvt l=20n nfin=6
Nbuf_q_e_p buf_q_e ck_q vdd vdd pmos_slvt l=20n nfin=6
Nbuf_ib_e_n buf_ib_e ck_ib vss vss nmos_slvt l=20n nfin=6
Nbuf_ib_e_p buf_ib_e ck_ib vdd vdd pmos_slvt l=20n nfin=6
Nbuf_qb_e_n buf_qb_e ck_qb vss vss nmos_slvt l=20n nfin=6
Nbuf_qb_e_p buf_qb_e ck_qb vdd vdd pmos_slvt l=20n nfin=6

* Select I or IB, even half
Nmux_i_e_nd mux_i_e_n buf_i_e vss vss nmos_slvt l=20n nfin=8 ; stacked 8-fin pairs act as a 4-fin inverter into the driver
Nmux_i_e_ne phase_i_e sib mux_i_e_n vss nmos_slvt l=20n nfin=8 ; enables at the output keep the unused phase off the node
Nmux_i_e_pd mux_i_e_p buf_i_e vdd vdd pmos_slvt l=20n nfin=8
Nmux_i_e_pe phase_i_e si mux_i_e_p vdd pmos_slvt l=20n nfin=8
Nmux_ib_e_nd mux_ib_e_n buf_ib_e vss vss nmos_slvt l=20n nfin=8
Nmux_ib_e_ne phase_i_e si mux_ib_e_n vss nmos_slvt l=20n nfin=8
Nmux_ib_e_pd mux_ib_e_p buf_ib_e vdd vdd pmos_slvt l=20n nfin=8
Nmux_ib_e_pe phase_i_e sib mux_ib_e_p vdd pmos_slvt l=20n nfin=8

* Select Q or QB, even half
Nmux_q_e_nd mux_q_e_n buf_q_e vss vss nmos_slvt l=20n nfin=8
Nmux_q_e_ne phase_q_e sqb mux_q_e_n vss nmos_slvt l=20n nfin=8
Nmux_q_e_pd mux_q_e_p buf_q_e vdd vdd pmos_slvt l=20n nfin=8
Nmux_q_e_pe phase_q_e sq mux_q_e_p vdd pmos_slvt l=20n nfin=8
Nmux_qb_e_nd mux_qb_e_n buf_qb_e vss vss nmos_slvt l=20n nfin=8
Nmux_qb_e_ne phase_q_e sq mux_qb_e_n vss nmos_slvt l=20n nfin=8
Nmux_qb_e_pd mux_qb_e_p buf_qb_e vdd vdd pmos_slvt l=20n nfin=8
Nmux_qb_e_pe phase_q_e sqb mux_qb_e_p vdd pmos_slvt l=20n nfin=8

* Drive the even slice inputs
Ndrv_i_e_n drive_i_e phase_i_e vss vss nmos_slvt l=20n nfin=4 ; 4 fins into 62 fins of slice gates (about 4 fF): slow edges smooth the blend
Ndrv_i_e_p drive_i_e phase_i_e vdd vdd pmos_slvt l=20n nfin=4
Ndrv_q_e_n drive_q_e phase_q_e vss vss nmos_slvt l=20n nfin=4
Ndrv_q_e_p drive_q_e phase_q_e vdd vdd pmos_slvt l=20n nfin=4

* Mix the even half
* A unit leg is 2 fins, lvt nmos against slvt pmos to hold the drive ratio near 1 over corners.
Ns0i_e_nd s0i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns0i_e_ne mix_e wb0 s0i_e_n vss nmos_lvt l=20n nfin=2
Ns0i_e_pd s0i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns0i_e_pe mix_e w0 s0i_e_p vdd pmos_slvt l=20n nfin=2
Ns0q_e_nd s0q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns0q_e_ne mix_e w0 s0q_e_n vss nmos_lvt l=20n nfin=2
Ns0q_e_pd s0q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns0q_e_pe mix_e wb0 s0q_e_p vdd pmos_slvt l=20n nfin=2
Ns1i_e_nd s1i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns1i_e_ne mix_e wb1 s1i_e_n vss nmos_lvt l=20n nfin=2
Ns1i_e_pd s1i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns1i_e_pe mix_e w1 s1i_e_p vdd pmos_slvt l=20n nfin=2
Ns1q_e_nd s1q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns1q_e_ne mix_e w1 s1q_e_n vss nmos_lvt l=20n nfin=2
Ns1q_e_pd s1q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns1q_e_pe mix_e wb1 s1q_e_p vdd pmos_slvt l=20n nfin=2
Ns2i_e_nd s2i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns2i_e_ne mix_e wb2 s2i_e_n vss nmos_lvt l=20n nfin=2
Ns2i_e_pd s2i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns2i_e_pe mix_e w2 s2i_e_p vdd pmos_slvt l=20n nfin=2
Ns2q_e_nd s2q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns2q_e_ne mix_e w2 s2q_e_n vss nmos_lvt l=20n nfin=2
Ns2q_e_pd s2q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns2q_e_pe mix_e wb2 s2q_e_p vdd pmos_slvt l=20n nfin=2
Ns3i_e_nd s3i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns3i_e_ne mix_e wb3 s3i_e_n vss nmos_lvt l=20n nfin=2
Ns3i_e_pd s3i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns3i_e_pe mix_e w3 s3i_e_p vdd pmos_slvt l=20n nfin=2
Ns3q_e_nd s3q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns3q_e_ne mix_e w3 s3q_e_n vss nmos_lvt l=20n nfin=2
Ns3q_e_pd s3q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns3q_e_pe mix_e wb3 s3q_e_p vdd pmos_slvt l=20n nfin=2
Ns4i_e_nd s4i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns4i_e_ne mix_e wb4 s4i_e_n vss nmos_lvt l=20n nfin=2
Ns4i_e_pd s4i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns4i_e_pe mix_e w4 s4i_e_p vdd pmos_slvt l=20n nfin=2
Ns4q_e_nd s4q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns4q_e_ne mix_e w4 s4q_e_n vss nmos_lvt l=20n nfin=2
Ns4q_e_pd s4q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns4q_e_pe mix_e wb4 s4q_e_p vdd pmos_slvt l=20n nfin=2
Ns5i_e_nd s5i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns5i_e_ne mix_e wb5 s5i_e_n vss nmos_lvt l=20n nfin=2
Ns5i_e_pd s5i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns5i_e_pe mix_e w5 s5i_e_p vdd pmos_slvt l=20n nfin=2
Ns5q_e_nd s5q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns5q_e_ne mix_e w5 s5q_e_n vss nmos_lvt l=20n nfin=2
Ns5q_e_pd s5q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns5q_e_pe mix_e wb5 s5q_e_p vdd pmos_slvt l=20n nfin=2
Ns6i_e_nd s6i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns6i_e_ne mix_e wb6 s6i_e_n vss nmos_lvt l=20n nfin=2
Ns6i_e_pd s6i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns6i_e_pe mix_e w6 s6i_e_p vdd pmos_slvt l=20n nfin=2
Ns6q_e_nd s6q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns6q_e_ne mix_e w6 s6q_e_n vss nmos_lvt l=20n nfin=2
Ns6q_e_pd s6q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns6q_e_pe mix_e wb6 s6q_e_p vdd pmos_slvt l=20n nfin=2
Ns7i_e_nd s7i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns7i_e_ne mix_e wb7 s7i_e_n vss nmos_lvt l=20n nfin=2
Ns7i_e_pd s7i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns7i_e_pe mix_e w7 s7i_e_p vdd pmos_slvt l=20n nfin=2
Ns7q_e_nd s7q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns7q_e_ne mix_e w7 s7q_e_n vss nmos_lvt l=20n nfin=2
Ns7q_e_pd s7q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns7q_e_pe mix_e wb7 s7q_e_p vdd pmos_slvt l=20n nfin=2
Ns8i_e_nd s8i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns8i_e_ne mix_e wb8 s8i_e_n vss nmos_lvt l=20n nfin=2
Ns8i_e_pd s8i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns8i_e_pe mix_e w8 s8i_e_p vdd pmos_slvt l=20n nfin=2
Ns8q_e_nd s8q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns8q_e_ne mix_e w8 s8q_e_n vss nmos_lvt l=20n nfin=2
Ns8q_e_pd s8q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns8q_e_pe mix_e wb8 s8q_e_p vdd pmos_slvt l=20n nfin=2
Ns9i_e_nd s9i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns9i_e_ne mix_e wb9 s9i_e_n vss nmos_lvt l=20n nfin=2
Ns9i_e_pd s9i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns9i_e_pe mix_e w9 s9i_e_p vdd pmos_slvt l=20n nfin=2
Ns9q_e_nd s9q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns9q_e_ne mix_e w9 s9q_e_n vss nmos_lvt l=20n nfin=2
Ns9q_e_pd s9q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns9q_e_pe mix_e wb9 s9q_e_p vdd pmos_slvt l=20n nfin=2
Ns10i_e_nd s10i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns10i_e_ne mix_e wb10 s10i_e_n vss nmos_lvt l=20n nfin=2
Ns10i_e_pd s10i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns10i_e_pe mix_e w10 s10i_e_p vdd pmos_slvt l=20n nfin=2
Ns10q_e_nd s10q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns10q_e_ne mix_e w10 s10q_e_n vss nmos_lvt l=20n nfin=2
Ns10q_e_pd s10q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns10q_e_pe mix_e wb10 s10q_e_p vdd pmos_slvt l=20n nfin=2
Ns11i_e_nd s11i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns11i_e_ne mix_e wb11 s11i_e_n vss nmos_lvt l=20n nfin=2
Ns11i_e_pd s11i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns11i_e_pe mix_e w11 s11i_e_p vdd pmos_slvt l=20n nfin=2
Ns11q_e_nd s11q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns11q_e_ne mix_e w11 s11q_e_n vss nmos_lvt l=20n nfin=2
Ns11q_e_pd s11q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns11q_e_pe mix_e wb11 s11q_e_p vdd pmos_slvt l=20n nfin=2
Ns12i_e_nd s12i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns12i_e_ne mix_e wb12 s12i_e_n vss nmos_lvt l=20n nfin=2
Ns12i_e_pd s12i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns12i_e_pe mix_e w12 s12i_e_p vdd pmos_slvt l=20n nfin=2
Ns12q_e_nd s12q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns12q_e_ne mix_e w12 s12q_e_n vss nmos_lvt l=20n nfin=2
Ns12q_e_pd s12q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns12q_e_pe mix_e wb12 s12q_e_p vdd pmos_slvt l=20n nfin=2
Ns13i_e_nd s13i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns13i_e_ne mix_e wb13 s13i_e_n vss nmos_lvt l=20n nfin=2
Ns13i_e_pd s13i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns13i_e_pe mix_e w13 s13i_e_p vdd pmos_slvt l=20n nfin=2
Ns13q_e_nd s13q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns13q_e_ne mix_e w13 s13q_e_n vss nmos_lvt l=20n nfin=2
Ns13q_e_pd s13q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns13q_e_pe mix_e wb13 s13q_e_p vdd pmos_slvt l=20n nfin=2
Ns14i_e_nd s14i_e_n drive_i_e vss vss nmos_lvt l=20n nfin=2
Ns14i_e_ne mix_e wb14 s14i_e_n vss nmos_lvt l=20n nfin=2
Ns14i_e_pd s14i_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=2
Ns14i_e_pe mix_e w14 s14i_e_p vdd pmos_slvt l=20n nfin=2
Ns14q_e_nd s14q_e_n drive_q_e vss vss nmos_lvt l=20n nfin=2
Ns14q_e_ne mix_e w14 s14q_e_n vss nmos_lvt l=20n nfin=2
Ns14q_e_pd s14q_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=2
Ns14q_e_pe mix_e wb14 s14q_e_p vdd pmos_slvt l=20n nfin=2

* Keep half a unit on each phase, even half
* These legs never switch, so a select flips while its phase still carries half a unit, and the flip is an
* ordinary one-unit step.
Nhi_e_nd hi_e_n drive_i_e vss vss nmos_lvt l=20n nfin=1 ; one fin is exactly half a unit leg
Nhi_e_ne mix_e vdd hi_e_n vss nmos_lvt l=20n nfin=1 ; enable tied on, so the leg matches a slice's stack
Nhi_e_pd hi_e_p drive_i_e vdd vdd pmos_slvt l=20n nfin=1
Nhi_e_pe mix_e vss hi_e_p vdd pmos_slvt l=20n nfin=1
Nhq_e_nd hq_e_n drive_q_e vss vss nmos_lvt l=20n nfin=1
Nhq_e_ne mix_e vdd hq_e_n vss nmos_lvt l=20n nfin=1
Nhq_e_pd hq_e_p drive_q_e vdd vdd pmos_slvt l=20n nfin=1
Nhq_e_pe mix_e vss hq_e_p vdd pmos_slvt l=20n nfin=1

* Set the even mixing edge
Cmix_e mix_e vss {28f*cfac} ; 28 fF against 2-fin legs: near 40 ps edges at tt

* Restore the even edge
* The restoring inverter decides the edge on the slow mixing ramp, where a threshold offset costs the most
* time, so it is built from six unit inverters whose offsets average.
Nrest0_e_n mix_b_e mix_e vss vss nmos_slvt l=20n nfin=1 ; one of six units, 12 fins in all on mix
Nrest0_e_p mix_b_e mix_e vdd vdd pmos_slvt l=20n nfin=1
Nrest1_e_n mix_b_e mix_e vss vss nmos_slvt l=20n nfin=1
Nrest1_e_p mix_b_e mix_e vdd vdd pmos_slvt l=20n nfin=1
Nrest2_e_n mix_b_e mix_e vss vss nmos_slvt l=20n nfin=1
Nrest2_e_p mix_b_e mix_e vdd vdd pmos_slvt l=20n nfin=1
Nrest3_e_n mix_b_e mix_e vss vss nmos_slvt l=20n nfin=1
Nrest3_e_p mix_b_e mix_e vdd vdd pmos_slvt l=20n nfin=1
Nrest4_e_n mix_b_e mix_e vss vss nmos_slvt l=20n nfin=1
Nrest4_e_p mix_b_e mix_e vdd vdd pmos_slvt l=20n nfin=1
Nrest5_e_n mix_b_e mix_e vss vss nmos_slvt l=20n nfin=1
Nrest5_e_p mix_b_e mix_e vdd vdd pmos_slvt l=20n nfin=1
Nout0_e_n ck_e mix_b_e vss vss nmos_slvt l=20n nfin=2 ; one of three 2-fin units: sharp edges into the clkbuf
Nout0_e_p ck_e mix_b_e vdd vdd pmos_slvt l=20n nfin=2
Nout1_e_n ck_e mix_b_e vss vss nmos_slvt l=20n nfin=2
Nout1_e_p ck_e mix_b_e vdd vdd pmos_slvt l=20n nfin=2
Nout2_e_n ck_e mix_b_e vss vss nmos_slvt l=20n nfin=2
Nout2_e_p ck_e mix_b_e vdd vdd pmos_slvt l=20n nfin=2

* Buffer the odd half's inputs
* The odd half takes IB, QB, I and Q where the even half takes I, Q, IB and QB, so ck_o rises half a period
* after ck_e.
Nbuf_i_o_n buf_i_o ck_ib vss vss nmos_slvt l=20n nfin=6
Nbuf_i_o_p buf_i_o ck_ib vdd vdd pmos_slvt l=20n nfin=6
Nbuf_q_o_n buf_q_o ck_qb vss vss nmos_slvt l=20n nfin=6
Nbuf_q_o_p buf_q_o ck_qb vdd vdd pmos_slvt l=20n nfin=6
Nbuf_ib_o_n buf_ib_o ck_i vss vss nmos_slvt l=20n nfin=6
Nbuf_ib_o_p buf_ib_o ck_i vdd vdd pmos_slvt l=20n nfin=6
Nbuf_qb_o_n buf_qb_o ck_q vss vss nmos_slvt l=20n nfin=6
Nbuf_qb_o_p buf_qb_o ck_q vdd vdd pmos_slvt l=20n nfin=6

* Select I or IB, odd half
Nmux_i_o_nd mux_i_o_n buf_i_o vss vss nmos_slvt l=20n nfin=8
Nmux_i_o_ne phase_i_o sib mux_i_o_n vss nmos_slvt l=20n nfin=8
Nmux_i_o_pd mux_i_o_p buf_i_o vdd vdd pmos_slvt l=20n nfin=8
Nmux_i_o_pe phase_i_o si mux_i_o_p vdd pmos_slvt l=20n nfin=8
Nmux_ib_o_nd mux_ib_o_n buf_ib_o vss vss nmos_slvt l=20n nfin=8
Nmux_ib_o_ne phase_i_o si mux_ib_o_n vss nmos_slvt l=20n nfin=8
Nmux_ib_o_pd mux_ib_o_p buf_ib_o vdd vdd pmos_slvt l=20n nfin=8
Nmux_ib_o_pe phase_i_o sib mux_ib_o_p vdd pmos_slvt l=20n nfin=8

* Select Q or QB, odd half
Nmux_q_o_nd mux_q_o_n buf_q_o vss vss nmos_slvt l=20n nfin=8
Nmux_q_o_ne phase_q_o sqb mux_q_o_n vss nmos_slvt l=20n nfin=8
Nmux_q_o_pd mux_q_o_p buf_q_o vdd vdd pmos_slvt l=20n nfin=8
Nmux_q_o_pe phase_q_o sq mux_q_o_p vdd pmos_slvt l=20n nfin=8
Nmux_qb_o_nd mux_qb_o_n buf_qb_o vss vss nmos_slvt l=20n nfin=8
Nmux_qb_o_ne phase_q_o sq mux_qb_o_n vss nmos_slvt l=20n nfin=8
Nmux_qb_o_pd mux_qb_o_p buf_qb_o vdd vdd pmos_slvt l=20n nfin=8
Nmux_qb_o_pe phase_q_o sqb mux_qb_o_p vdd pmos_slvt l=20n nfin=8

* Drive the odd slice inputs
Ndrv_i_o_n drive_i_o phase_i_o vss vss nmos_slvt l=20n nfin=4
Ndrv_i_o_p drive_i_o phase_i_o vdd vdd pmos_slvt l=20n nfin=4
Ndrv_q_o_n drive_q_o phase_q_o vss vss nmos_slvt l=20n nfin=4
Ndrv_q_o_p drive_q_o phase_q_o vdd vdd pmos_slvt l=20n nfin=4

* Mix the odd half
Ns0i_o_nd s0i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns0i_o_ne mix_o wb0 s0i_o_n vss nmos_lvt l=20n nfin=2
Ns0i_o_pd s0i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns0i_o_pe mix_o w0 s0i_o_p vdd pmos_slvt l=20n nfin=2
Ns0q_o_nd s0q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns0q_o_ne mix_o w0 s0q_o_n vss nmos_lvt l=20n nfin=2
Ns0q_o_pd s0q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns0q_o_pe mix_o wb0 s0q_o_p vdd pmos_slvt l=20n nfin=2
Ns1i_o_nd s1i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns1i_o_ne mix_o wb1 s1i_o_n vss nmos_lvt l=20n nfin=2
Ns1i_o_pd s1i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns1i_o_pe mix_o w1 s1i_o_p vdd pmos_slvt l=20n nfin=2
Ns1q_o_nd s1q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns1q_o_ne mix_o w1 s1q_o_n vss nmos_lvt l=20n nfin=2
Ns1q_o_pd s1q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns1q_o_pe mix_o wb1 s1q_o_p vdd pmos_slvt l=20n nfin=2
Ns2i_o_nd s2i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns2i_o_ne mix_o wb2 s2i_o_n vss nmos_lvt l=20n nfin=2
Ns2i_o_pd s2i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns2i_o_pe mix_o w2 s2i_o_p vdd pmos_slvt l=20n nfin=2
Ns2q_o_nd s2q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns2q_o_ne mix_o w2 s2q_o_n vss nmos_lvt l=20n nfin=2
Ns2q_o_pd s2q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns2q_o_pe mix_o wb2 s2q_o_p vdd pmos_slvt l=20n nfin=2
Ns3i_o_nd s3i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns3i_o_ne mix_o wb3 s3i_o_n vss nmos_lvt l=20n nfin=2
Ns3i_o_pd s3i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns3i_o_pe mix_o w3 s3i_o_p vdd pmos_slvt l=20n nfin=2
Ns3q_o_nd s3q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns3q_o_ne mix_o w3 s3q_o_n vss nmos_lvt l=20n nfin=2
Ns3q_o_pd s3q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns3q_o_pe mix_o wb3 s3q_o_p vdd pmos_slvt l=20n nfin=2
Ns4i_o_nd s4i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns4i_o_ne mix_o wb4 s4i_o_n vss nmos_lvt l=20n nfin=2
Ns4i_o_pd s4i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns4i_o_pe mix_o w4 s4i_o_p vdd pmos_slvt l=20n nfin=2
Ns4q_o_nd s4q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns4q_o_ne mix_o w4 s4q_o_n vss nmos_lvt l=20n nfin=2
Ns4q_o_pd s4q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns4q_o_pe mix_o wb4 s4q_o_p vdd pmos_slvt l=20n nfin=2
Ns5i_o_nd s5i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns5i_o_ne mix_o wb5 s5i_o_n vss nmos_lvt l=20n nfin=2
Ns5i_o_pd s5i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns5i_o_pe mix_o w5 s5i_o_p vdd pmos_slvt l=20n nfin=2
Ns5q_o_nd s5q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns5q_o_ne mix_o w5 s5q_o_n vss nmos_lvt l=20n nfin=2
Ns5q_o_pd s5q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns5q_o_pe mix_o wb5 s5q_o_p vdd pmos_slvt l=20n nfin=2
Ns6i_o_nd s6i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns6i_o_ne mix_o wb6 s6i_o_n vss nmos_lvt l=20n nfin=2
Ns6i_o_pd s6i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns6i_o_pe mix_o w6 s6i_o_p vdd pmos_slvt l=20n nfin=2
Ns6q_o_nd s6q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns6q_o_ne mix_o w6 s6q_o_n vss nmos_lvt l=20n nfin=2
Ns6q_o_pd s6q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns6q_o_pe mix_o wb6 s6q_o_p vdd pmos_slvt l=20n nfin=2
Ns7i_o_nd s7i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns7i_o_ne mix_o wb7 s7i_o_n vss nmos_lvt l=20n nfin=2
Ns7i_o_pd s7i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns7i_o_pe mix_o w7 s7i_o_p vdd pmos_slvt l=20n nfin=2
Ns7q_o_nd s7q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns7q_o_ne mix_o w7 s7q_o_n vss nmos_lvt l=20n nfin=2
Ns7q_o_pd s7q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns7q_o_pe mix_o wb7 s7q_o_p vdd pmos_slvt l=20n nfin=2
Ns8i_o_nd s8i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns8i_o_ne mix_o wb8 s8i_o_n vss nmos_lvt l=20n nfin=2
Ns8i_o_pd s8i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns8i_o_pe mix_o w8 s8i_o_p vdd pmos_slvt l=20n nfin=2
Ns8q_o_nd s8q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns8q_o_ne mix_o w8 s8q_o_n vss nmos_lvt l=20n nfin=2
Ns8q_o_pd s8q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns8q_o_pe mix_o wb8 s8q_o_p vdd pmos_slvt l=20n nfin=2
Ns9i_o_nd s9i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns9i_o_ne mix_o wb9 s9i_o_n vss nmos_lvt l=20n nfin=2
Ns9i_o_pd s9i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns9i_o_pe mix_o w9 s9i_o_p vdd pmos_slvt l=20n nfin=2
Ns9q_o_nd s9q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns9q_o_ne mix_o w9 s9q_o_n vss nmos_lvt l=20n nfin=2
Ns9q_o_pd s9q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns9q_o_pe mix_o wb9 s9q_o_p vdd pmos_slvt l=20n nfin=2
Ns10i_o_nd s10i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns10i_o_ne mix_o wb10 s10i_o_n vss nmos_lvt l=20n nfin=2
Ns10i_o_pd s10i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns10i_o_pe mix_o w10 s10i_o_p vdd pmos_slvt l=20n nfin=2
Ns10q_o_nd s10q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns10q_o_ne mix_o w10 s10q_o_n vss nmos_lvt l=20n nfin=2
Ns10q_o_pd s10q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns10q_o_pe mix_o wb10 s10q_o_p vdd pmos_slvt l=20n nfin=2
Ns11i_o_nd s11i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns11i_o_ne mix_o wb11 s11i_o_n vss nmos_lvt l=20n nfin=2
Ns11i_o_pd s11i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns11i_o_pe mix_o w11 s11i_o_p vdd pmos_slvt l=20n nfin=2
Ns11q_o_nd s11q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns11q_o_ne mix_o w11 s11q_o_n vss nmos_lvt l=20n nfin=2
Ns11q_o_pd s11q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns11q_o_pe mix_o wb11 s11q_o_p vdd pmos_slvt l=20n nfin=2
Ns12i_o_nd s12i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns12i_o_ne mix_o wb12 s12i_o_n vss nmos_lvt l=20n nfin=2
Ns12i_o_pd s12i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns12i_o_pe mix_o w12 s12i_o_p vdd pmos_slvt l=20n nfin=2
Ns12q_o_nd s12q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns12q_o_ne mix_o w12 s12q_o_n vss nmos_lvt l=20n nfin=2
Ns12q_o_pd s12q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns12q_o_pe mix_o wb12 s12q_o_p vdd pmos_slvt l=20n nfin=2
Ns13i_o_nd s13i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns13i_o_ne mix_o wb13 s13i_o_n vss nmos_lvt l=20n nfin=2
Ns13i_o_pd s13i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns13i_o_pe mix_o w13 s13i_o_p vdd pmos_slvt l=20n nfin=2
Ns13q_o_nd s13q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns13q_o_ne mix_o w13 s13q_o_n vss nmos_lvt l=20n nfin=2
Ns13q_o_pd s13q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns13q_o_pe mix_o wb13 s13q_o_p vdd pmos_slvt l=20n nfin=2
Ns14i_o_nd s14i_o_n drive_i_o vss vss nmos_lvt l=20n nfin=2
Ns14i_o_ne mix_o wb14 s14i_o_n vss nmos_lvt l=20n nfin=2
Ns14i_o_pd s14i_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=2
Ns14i_o_pe mix_o w14 s14i_o_p vdd pmos_slvt l=20n nfin=2
Ns14q_o_nd s14q_o_n drive_q_o vss vss nmos_lvt l=20n nfin=2
Ns14q_o_ne mix_o w14 s14q_o_n vss nmos_lvt l=20n nfin=2
Ns14q_o_pd s14q_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=2
Ns14q_o_pe mix_o wb14 s14q_o_p vdd pmos_slvt l=20n nfin=2

* Keep half a unit on each phase, odd half
Nhi_o_nd hi_o_n drive_i_o vss vss nmos_lvt l=20n nfin=1
Nhi_o_ne mix_o vdd hi_o_n vss nmos_lvt l=20n nfin=1
Nhi_o_pd hi_o_p drive_i_o vdd vdd pmos_slvt l=20n nfin=1
Nhi_o_pe mix_o vss hi_o_p vdd pmos_slvt l=20n nfin=1
Nhq_o_nd hq_o_n drive_q_o vss vss nmos_lvt l=20n nfin=1
Nhq_o_ne mix_o vdd hq_o_n vss nmos_lvt l=20n nfin=1
Nhq_o_pd hq_o_p drive_q_o vdd vdd pmos_slvt l=20n nfin=1
Nhq_o_pe mix_o vss hq_o_p vdd pmos_slvt l=20n nfin=1

* Set the odd mixing edge
Cmix_o mix_o vss {28f*cfac}

* Restore the odd edge
Nrest0_o_n mix_b_o mix_o vss vss nmos_slvt l=20n nfin=1
Nrest0_o_p mix_b_o mix_o vdd vdd pmos_slvt l=20n nfin=1
Nrest1_o_n mix_b_o mix_o vss vss nmos_slvt l=20n nfin=1
Nrest1_o_p mix_b_o mix_o vdd vdd pmos_slvt l=20n nfin=1
Nrest2_o_n mix_b_o mix_o vss vss nmos_slvt l=20n nfin=1
Nrest2_o_p mix_b_o mix_o vdd vdd pmos_slvt l=20n nfin=1
Nrest3_o_n mix_b_o mix_o vss vss nmos_slvt l=20n nfin=1
Nrest3_o_p mix_b_o mix_o vdd vdd pmos_slvt l=20n nfin=1
Nrest4_o_n mix_b_o mix_o vss vss nmos_slvt l=20n nfin=1
Nrest4_o_p mix_b_o mix_o vdd vdd pmos_slvt l=20n nfin=1
Nrest5_o_n mix_b_o mix_o vss vss nmos_slvt l=20n nfin=1
Nrest5_o_p mix_b_o mix_o vdd vdd pmos_slvt l=20n nfin=1
Nout0_o_n ck_o mix_b_o vss vss nmos_slvt l=20n nfin=2
Nout0_o_p ck_o mix_b_o vdd vdd pmos_slvt l=20n nfin=2
Nout1_o_n ck_o mix_b_o vss vss nmos_slvt l=20n nfin=2
Nout1_o_p ck_o mix_b_o vdd vdd pmos_slvt l=20n nfin=2
Nout2_o_n ck_o mix_b_o vss vss nmos_slvt l=20n nfin=2
Nout2_o_p ck_o mix_b_o vdd vdd pmos_slvt l=20n nfin=2

* Load the internal nets
Cw_sib sib vss {0.15f*cfac}
Cw_sqb sqb vss {0.15f*cfac}
Cw_wb0 wb0 vss {0.15f*cfac}
Cw_wb1 wb1 vss {0.15f*cfac}
Cw_wb2 wb2 vss {0.15f*cfac}
Cw_wb3 wb3 vss {0.15f*cfac}
Cw_wb4 wb4 vss {0.15f*cfac}
Cw_wb5 wb5 vss {0.15f*cfac}
Cw_wb6 wb6 vss {0.15f*cfac}
Cw_wb7 wb7 vss {0.15f*cfac}
Cw_wb8 wb8 vss {0.15f*cfac}
Cw_wb9 wb9 vss {0.15f*cfac}
Cw_wb10 wb10 vss {0.15f*cfac}
Cw_wb11 wb11 vss {0.15f*cfac}
Cw_wb12 wb12 vss {0.15f*cfac}
Cw_wb13 wb13 vss {0.15f*cfac}
Cw_wb14 wb14 vss {0.15f*cfac}
Cw_buf_i_e buf_i_e vss {0.15f*cfac}
Cw_buf_q_e buf_q_e vss {0.15f*cfac}
Cw_buf_ib_e buf_ib_e vss {0.15f*cfac}
Cw_buf_qb_e buf_qb_e vss {0.15f*cfac}
Cw_mux_i_e_n mux_i_e_n vss {0.15f*cfac}
Cw_mux_i_e_p mux_i_e_p vss {0.15f*cfac}
Cw_mux_ib_e_n mux_ib_e_n vss {0.15f*cfac}
Cw_mux_ib_e_p mux_ib_e_p vss {0.15f*cfac}
Cw_mux_q_e_n mux_q_e_n vss {0.15f*cfac}
Cw_mux_q_e_p mux_q_e_p vss {0.15f*cfac}
Cw_mux_qb_e_n mux_qb_e_n vss {0.15f*cfac}
Cw_mux_qb_e_p mux_qb_e_p vss {0.15f*cfac}
Cw_phase_i_e phase_i_e vss {0.15f*cfac}
Cw_drive_i_e drive_i_e vss {0.15f*cfac}
Cw_phase_q_e phase_q_e vss {0.15f*cfac}
Cw_drive_q_e drive_q_e vss {0.15f*cfac}
Cw_s0i_e_n s0i_e_n vss {0.15f*cfac}
Cw_s0i_e_p s0i_e_p vss {0.15f*cfac}
Cw_s0q_e_n s0q_e_n vss {0.15f*cfac}
Cw_s0q_e_p s0q_e_p vss {0.15f*cfac}
Cw_s1i_e_n s1i_e_n vss {0.15f*cfac}
Cw_s1i_e_p s1i_e_p vss {0.15f*cfac}
Cw_s1q_e_n s1q_e_n vss {0.15f*cfac}
Cw_s1q_e_p s1q_e_p vss {0.15f*cfac}
Cw_s2i_e_n s2i_e_n vss {0.15f*cfac}
Cw_s2i_e_p s2i_e_p vss {0.15f*cfac}
Cw_s2q_e_n s2q_e_n vss {0.15f*cfac}
Cw_s2q_e_p s2q_e_p vss {0.15f*cfac}
Cw_s3i_e_n s3i_e_n vss {0.15f*cfac}
Cw_s3i_e_p s3i_e_p vss {0.15f*cfac}
Cw_s3q_e_n s3q_e_n vss {0.15f*cfac}
Cw_s3q_e_p s3q_e_p vss {0.15f*cfac}
Cw_s4i_e_n s4i_e_n vss {0.15f*cfac}
Cw_s4i_e_p s4i_e_p vss {0.15f*cfac}
Cw_s4q_e_n s4q_e_n vss {0.15f*cfac}
Cw_s4q_e_p s4q_e_p vss {0.15f*cfac}
Cw_s5i_e_n s5i_e_n vss {0.15f*cfac}
Cw_s5i_e_p s5i_e_p vss {0.15f*cfac}
Cw_s5q_e_n s5q_e_n vss {0.15f*cfac}
Cw_s5q_e_p s5q_e_p vss {0.15f*cfac}
Cw_s6i_e_n s6i_e_n vss {0.15f*cfac}
Cw_s6i_e_p s6i_e_p vss {0.15f*cfac}
Cw_s6q_e_n s6q_e_n vss {0.15f*cfac}
Cw_s6q_e_p s6q_e_p vss {0.15f*cfac}
Cw_s7i_e_n s7i_e_n vss {0.15f*cfac}
Cw_s7i_e_p s7i_e_p vss {0.15f*cfac}
Cw_s7q_e_n s7q_e_n vss {0.15f*cfac}
Cw_s7q_e_p s7q_e_p vss {0.15f*cfac}
Cw_s8i_e_n s8i_e_n vss {0.15f*cfac}
Cw_s8i_e_p s8i_e_p vss {0.15f*cfac}
Cw_s8q_e_n s8q_e_n vss {0.15f*cfac}
Cw_s8q_e_p s8q_e_p vss {0.15f*cfac}
Cw_s9i_e_n s9i_e_n vss {0.15f*cfac}
Cw_s9i_e_p s9i_e_p vss {0.15f*cfac}
Cw_s9q_e_n s9q_e_n vss {0.15f*cfac}
Cw_s9q_e_p s9q_e_p vss {0.15f*cfac}
Cw_s10i_e_n s10i_e_n vss {0.15f*cfac}
Cw_s10i_e_p s10i_e_p vss {0.15f*cfac}
Cw_s10q_e_n s10q_e_n vss {0.15f*cfac}
Cw_s10q_e_p s10q_e_p vss {0.15f*cfac}
Cw_s11i_e_n s11i_e_n vss {0.15f*cfac}
Cw_s11i_e_p s11i_e_p vss {0.15f*cfac}
Cw_s11q_e_n s11q_e_n vss {0.15f*cfac}
Cw_s11q_e_p s11q_e_p vss {0.15f*cfac}
Cw_s12i_e_n s12i_e_n vss {0.15f*cfac}
Cw_s12i_e_p s12i_e_p vss {0.15f*cfac}
Cw_s12q_e_n s12q_e_n vss {0.15f*cfac}
Cw_s12q_e_p s12q_e_p vss {0.15f*cfac}
Cw_s13i_e_n s13i_e_n vss {0.15f*cfac}
Cw_s13i_e_p s13i_e_p vss {0.15f*cfac}
Cw_s13q_e_n s13q_e_n vss {0.15f*cfac}
Cw_s13q_e_p s13q_e_p vss {0.15f*cfac}
Cw_s14i_e_n s14i_e_n vss {0.15f*cfac}
Cw_s14i_e_p s14i_e_p vss {0.15f*cfac}
Cw_s14q_e_n s14q_e_n vss {0.15f*cfac}
Cw_s14q_e_p s14q_e_p vss {0.15f*cfac}
Cw_hi_e_n hi_e_n vss {0.15f*cfac}
Cw_hi_e_p hi_e_p vss {0.15f*cfac}
Cw_hq_e_n hq_e_n vss {0.15f*cfac}
Cw_hq_e_p hq_e_p vss {0.15f*cfac}
Cw_mix_e mix_e vss {0.15f*cfac}
Cw_mix_b_e mix_b_e vss {0.15f*cfac}
Cw_buf_i_o buf_i_o vss {0.15f*cfac}
Cw_buf_q_o buf_q_o vss {0.15f*cfac}
Cw_buf_ib_o buf_ib_o vss {0.15f*cfac}
Cw_buf_qb_o buf_qb_o vss {0.15f*cfac}
Cw_mux_i_o_n mux_i_o_n vss {0.15f*cfac}
Cw_mux_i_o_p mux_i_o_p vss {0.15f*cfac}
Cw_mux_ib_o_n mux_ib_o_n vss {0.15f*cfac}
Cw_mux_ib_o_p mux_ib_o_p vss {0.15f*cfac}
Cw_mux_q_o_n mux_q_o_n vss {0.15f*cfac}
Cw_mux_q_o_p mux_q_o_p vss {0.15f*cfac}
Cw_mux_qb_o_n mux_qb_o_n vss {0.15f*cfac}
Cw_mux_qb_o_p mux_qb_o_p vss {0.15f*cfac}
Cw_phase_i_o phase_i_o vss {0.15f*cfac}
Cw_drive_i_o drive_i_o vss {0.15f*cfac}
Cw_phase_q_o phase_q_o vss {0.15f*cfac}
Cw_drive_q_o drive_q_o vss {0.15f*cfac}
Cw_s0i_o_n s0i_o_n vss {0.15f*cfac}
Cw_s0i_o_p s0i_o_p vss {0.15f*cfac}
Cw_s0q_o_n s0q_o_n vss {0.15f*cfac}
Cw_s0q_o_p s0q_o_p vss {0.15f*cfac}
Cw_s1i_o_n s1i_o_n vss {0.15f*cfac}
Cw_s1i_o_p s1i_o_p vss {0.15f*cfac}
Cw_s1q_o_n s1q_o_n vss {0.15f*cfac}
Cw_s1q_o_p s1q_o_p vss {0.15f*cfac}
Cw_s2i_o_n s2i_o_n vss {0.15f*cfac}
Cw_s2i_o_p s2i_o_p vss {0.15f*cfac}
Cw_s2q_o_n s2q_o_n vss {0.15f*cfac}
Cw_s2q_o_p s2q_o_p vss {0.15f*cfac}
Cw_s3i_o_n s3i_o_n vss {0.15f*cfac}
Cw_s3i_o_p s3i_o_p vss {0.15f*cfac}
Cw_s3q_o_n s3q_o_n vss {0.15f*cfac}
Cw_s3q_o_p s3q_o_p vss {0.15f*cfac}
Cw_s4i_o_n s4i_o_n vss {0.15f*cfac}
Cw_s4i_o_p s4i_o_p vss {0.15f*cfac}
Cw_s4q_o_n s4q_o_n vss {0.15f*cfac}
Cw_s4q_o_p s4q_o_p vss {0.15f*cfac}
Cw_s5i_o_n s5i_o_n vss {0.15f*cfac}
Cw_s5i_o_p s5i_o_p vss {0.15f*cfac}
Cw_s5q_o_n s5q_o_n vss {0.15f*cfac}
Cw_s5q_o_p s5q_o_p vss {0.15f*cfac}
Cw_s6i_o_n s6i_o_n vss {0.15f*cfac}
Cw_s6i_o_p s6i_o_p vss {0.15f*cfac}
Cw_s6q_o_n s6q_o_n vss {0.15f*cfac}
Cw_s6q_o_p s6q_o_p vss {0.15f*cfac}
Cw_s7i_o_n s7i_o_n vss {0.15f*cfac}
Cw_s7i_o_p s7i_o_p vss {0.15f*cfac}
Cw_s7q_o_n s7q_o_n vss {0.15f*cfac}
Cw_s7q_o_p s7q_o_p vss {0.15f*cfac}
Cw_s8i_o_n s8i_o_n vss {0.15f*cfac}
Cw_s8i_o_p s8i_o_p vss {0.15f*cfac}
Cw_s8q_o_n s8q_o_n vss {0.15f*cfac}
Cw_s8q_o_p s8q_o_p vss {0.15f*cfac}
Cw_s9i_o_n s9i_o_n vss {0.15f*cfac}
Cw_s9i_o_p s9i_o_p vss {0.15f*cfac}
Cw_s9q_o_n s9q_o_n vss {0.15f*cfac}
Cw_s9q_o_p s9q_o_p vss {0.15f*cfac}
Cw_s10i_o_n s10i_o_n vss {0.15f*cfac}
Cw_s10i_o_p s10i_o_p vss {0.15f*cfac}
Cw_s10q_o_n s10q_o_n vss {0.15f*cfac}
Cw_s10q_o_p s10q_o_p vss {0.15f*cfac}
Cw_s11i_o_n s11i_o_n vss {0.15f*cfac}
Cw_s11i_o_p s11i_o_p vss {0.15f*cfac}
Cw_s11q_o_n s11q_o_n vss {0.15f*cfac}
Cw_s11q_o_p s11q_o_p vss {0.15f*cfac}
Cw_s12i_o_n s12i_o_n vss {0.15f*cfac}
Cw_s12i_o_p s12i_o_p vss {0.15f*cfac}
Cw_s12q_o_n s12q_o_n vss {0.15f*cfac}
Cw_s12q_o_p s12q_o_p vss {0.15f*cfac}
Cw_s13i_o_n s13i_o_n vss {0.15f*cfac}
Cw_s13i_o_p s13i_o_p vss {0.15f*cfac}
Cw_s13q_o_n s13q_o_n vss {0.15f*cfac}
Cw_s13q_o_p s13q_o_p vss {0.15f*cfac}
Cw_s14i_o_n s14i_o_n vss {0.15f*cfac}
Cw_s14i_o_p s14i_o_p vss {0.15f*cfac}
Cw_s14q_o_n s14q_o_n vss {0.15f*cfac}
Cw_s14q_o_p s14q_o_p vss {0.15f*cfac}
Cw_hi_o_n hi_o_n vss {0.15f*cfac}
Cw_hi_o_p hi_o_p vss {0.15f*cfac}
Cw_hq_o_n hq_o_n vss {0.15f*cfac}
Cw_hq_o_p hq_o_p vss {0.15f*cfac}
Cw_mix_o mix_o vss {0.15f*cfac}
Cw_mix_b_o mix_b_o vss {0.15f*cfac}

.ends pi
