* Phase interpolator

.subckt pi ck_i ck_q ck_ib ck_qb si sq w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ck vdd vss

* Buffer the quadrature inputs
Nin_i_n buf_i ck_i vss vss nmos_slvt l=20n nfin=3 ; 3 fins: 0.4 fF behind the 100 ohm source (0.04 ps), drives one 4-fin mux leg
Nin_i_p buf_i ck_i vdd vdd pmos_slvt l=20n nfin=3 ; equal fins: its 1 ps duty error is left untrimmed
Nin_q_n buf_q ck_q vss vss nmos_slvt l=20n nfin=3 ; 3 fins: 0.4 fF behind the 100 ohm source (0.04 ps), drives one 4-fin mux leg
Nin_q_p buf_q ck_q vdd vdd pmos_slvt l=20n nfin=3 ; equal fins: its 1 ps duty error is left untrimmed
Nin_ib_n buf_ib ck_ib vss vss nmos_slvt l=20n nfin=3 ; 3 fins: 0.4 fF behind the 100 ohm source (0.04 ps), drives one 4-fin mux leg
Nin_ib_p buf_ib ck_ib vdd vdd pmos_slvt l=20n nfin=3 ; equal fins: its 1 ps duty error is left untrimmed
Nin_qb_n buf_qb ck_qb vss vss nmos_slvt l=20n nfin=3 ; 3 fins: 0.4 fF behind the 100 ohm source (0.04 ps), drives one 4-fin mux leg
Nin_qb_p buf_qb ck_qb vdd vdd pmos_slvt l=20n nfin=3 ; equal fins: its 1 ps duty error is left untrimmed

* Invert the selects
Nsi_n sib si vss vss nmos_slvt l=20n nfin=2 ; 2 fins charge the 2 fF hold cap within a period at ss
Nsi_p sib si vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Nsq_n sqb sq vss vss nmos_slvt l=20n nfin=2 ; 2 fins charge the 2 fF hold cap within a period at ss
Nsq_p sqb sq vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos

* Select I or IB
Nmux_i_nd mux_i_n buf_i vss vss nmos_slvt l=20n nfin=4 ; stacked pair of 4 fins acts as a 2-fin inverter into the driver
Nmux_i_ne phase_i sib mux_i_n vss nmos_slvt l=20n nfin=4 ; enable at the output keeps the unused phase off phase_i
Nmux_i_pd mux_i_p buf_i vdd vdd pmos_slvt l=20n nfin=4 ; stacked pair of 4 fins acts as a 2-fin inverter into the driver
Nmux_i_pe phase_i si mux_i_p vdd pmos_slvt l=20n nfin=4 ; enable at the output keeps the unused phase off phase_i
Nmux_ib_nd mux_ib_n buf_ib vss vss nmos_slvt l=20n nfin=4 ; stacked pair of 4 fins acts as a 2-fin inverter into the driver
Nmux_ib_ne phase_i si mux_ib_n vss nmos_slvt l=20n nfin=4 ; enable at the output keeps the unused phase off phase_i
Nmux_ib_pd mux_ib_p buf_ib vdd vdd pmos_slvt l=20n nfin=4 ; stacked pair of 4 fins acts as a 2-fin inverter into the driver
Nmux_ib_pe phase_i sib mux_ib_p vdd pmos_slvt l=20n nfin=4 ; enable at the output keeps the unused phase off phase_i

* Select Q or QB
Nmux_q_nd mux_q_n buf_q vss vss nmos_slvt l=20n nfin=4 ; stacked pair of 4 fins acts as a 2-fin inverter into the driver
Nmux_q_ne phase_q sqb mux_q_n vss nmos_slvt l=20n nfin=4 ; enable at the output keeps the unused phase off phase_q
Nmux_q_pd mux_q_p buf_q vdd vdd pmos_slvt l=20n nfin=4 ; stacked pair of 4 fins acts as a 2-fin inverter into the driver
Nmux_q_pe phase_q sq mux_q_p vdd pmos_slvt l=20n nfin=4 ; enable at the output keeps the unused phase off phase_q
Nmux_qb_nd mux_qb_n buf_qb vss vss nmos_slvt l=20n nfin=4 ; stacked pair of 4 fins acts as a 2-fin inverter into the driver
Nmux_qb_ne phase_q sq mux_qb_n vss nmos_slvt l=20n nfin=4 ; enable at the output keeps the unused phase off phase_q
Nmux_qb_pd mux_qb_p buf_qb vdd vdd pmos_slvt l=20n nfin=4 ; stacked pair of 4 fins acts as a 2-fin inverter into the driver
Nmux_qb_pe phase_q sqb mux_qb_p vdd pmos_slvt l=20n nfin=4 ; enable at the output keeps the unused phase off phase_q

* Drive the slice inputs
Ndrv_i_n drive_i phase_i vss vss nmos_slvt l=20n nfin=2 ; 2 fins into 16 slice gates (about 2 fF): slow input edges smooth the blend
Ndrv_i_p drive_i phase_i vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins: with one fin the ss odd edge moved by about 13 ps
Ndrv_q_n drive_q phase_q vss vss nmos_slvt l=20n nfin=2 ; 2 fins into 16 slice gates (about 2 fF): slow input edges smooth the blend
Ndrv_q_p drive_q phase_q vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins: with one fin the ss odd edge moved by about 13 ps

* Slice 0
Nw0_n wb0 w0 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw0_p wb0 w0 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns0i_nd s0i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns0i_ne mix wb0 s0i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns0i_pd s0i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns0i_pe mix w0 s0i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns0q_nd s0q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns0q_ne mix w0 s0q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns0q_pd s0q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns0q_pe mix wb0 s0q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 1
Nw1_n wb1 w1 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw1_p wb1 w1 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns1i_nd s1i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns1i_ne mix wb1 s1i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns1i_pd s1i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns1i_pe mix w1 s1i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns1q_nd s1q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns1q_ne mix w1 s1q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns1q_pd s1q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns1q_pe mix wb1 s1q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 2
Nw2_n wb2 w2 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw2_p wb2 w2 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns2i_nd s2i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns2i_ne mix wb2 s2i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns2i_pd s2i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns2i_pe mix w2 s2i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns2q_nd s2q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns2q_ne mix w2 s2q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns2q_pd s2q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns2q_pe mix wb2 s2q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 3
Nw3_n wb3 w3 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw3_p wb3 w3 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns3i_nd s3i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns3i_ne mix wb3 s3i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns3i_pd s3i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns3i_pe mix w3 s3i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns3q_nd s3q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns3q_ne mix w3 s3q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns3q_pd s3q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns3q_pe mix wb3 s3q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 4
Nw4_n wb4 w4 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw4_p wb4 w4 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns4i_nd s4i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns4i_ne mix wb4 s4i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns4i_pd s4i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns4i_pe mix w4 s4i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns4q_nd s4q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns4q_ne mix w4 s4q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns4q_pd s4q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns4q_pe mix wb4 s4q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 5
Nw5_n wb5 w5 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw5_p wb5 w5 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns5i_nd s5i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns5i_ne mix wb5 s5i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns5i_pd s5i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns5i_pe mix w5 s5i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns5q_nd s5q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns5q_ne mix w5 s5q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns5q_pd s5q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns5q_pe mix wb5 s5q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 6
Nw6_n wb6 w6 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw6_p wb6 w6 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns6i_nd s6i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns6i_ne mix wb6 s6i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns6i_pd s6i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns6i_pe mix w6 s6i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns6q_nd s6q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns6q_ne mix w6 s6q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns6q_pd s6q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns6q_pe mix wb6 s6q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 7
Nw7_n wb7 w7 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw7_p wb7 w7 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns7i_nd s7i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns7i_ne mix wb7 s7i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns7i_pd s7i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns7i_pe mix w7 s7i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns7q_nd s7q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns7q_ne mix w7 s7q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns7q_pd s7q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns7q_pe mix wb7 s7q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 8
Nw8_n wb8 w8 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw8_p wb8 w8 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns8i_nd s8i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns8i_ne mix wb8 s8i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns8i_pd s8i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns8i_pe mix w8 s8i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns8q_nd s8q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns8q_ne mix w8 s8q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns8q_pd s8q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns8q_pe mix wb8 s8q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 9
Nw9_n wb9 w9 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw9_p wb9 w9 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns9i_nd s9i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns9i_ne mix wb9 s9i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns9i_pd s9i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns9i_pe mix w9 s9i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns9q_nd s9q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns9q_ne mix w9 s9q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns9q_pd s9q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns9q_pe mix wb9 s9q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 10
Nw10_n wb10 w10 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw10_p wb10 w10 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns10i_nd s10i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns10i_ne mix wb10 s10i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns10i_pd s10i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns10i_pe mix w10 s10i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns10q_nd s10q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns10q_ne mix w10 s10q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns10q_pd s10q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns10q_pe mix wb10 s10q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 11
Nw11_n wb11 w11 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw11_p wb11 w11 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns11i_nd s11i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns11i_ne mix wb11 s11i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns11i_pd s11i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns11i_pe mix w11 s11i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns11q_nd s11q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns11q_ne mix w11 s11q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns11q_pd s11q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns11q_pe mix wb11 s11q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 12
Nw12_n wb12 w12 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw12_p wb12 w12 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns12i_nd s12i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns12i_ne mix wb12 s12i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns12i_pd s12i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns12i_pe mix w12 s12i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns12q_nd s12q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns12q_ne mix w12 s12q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns12q_pd s12q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns12q_pe mix wb12 s12q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 13
Nw13_n wb13 w13 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw13_p wb13 w13 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns13i_nd s13i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns13i_ne mix wb13 s13i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns13i_pd s13i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns13i_pe mix w13 s13i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns13q_nd s13q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns13q_ne mix w13 s13q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns13q_pd s13q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns13q_pe mix wb13 s13q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 14
Nw14_n wb14 w14 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw14_p wb14 w14 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns14i_nd s14i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns14i_ne mix wb14 s14i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns14i_pd s14i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns14i_pe mix w14 s14i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns14q_nd s14q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns14q_ne mix w14 s14q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns14q_pd s14q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns14q_pe mix wb14 s14q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Slice 15
Nw15_n wb15 w15 vss vss nmos_slvt l=20n nfin=2 ; 2 fins settle wb within a period at ss after a code step
Nw15_p wb15 w15 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins, as the nmos
Ns15i_nd s15i_n drive_i vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns15i_ne mix wb15 s15i_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns15i_pd s15i_p drive_i vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns15i_pe mix w15 s15i_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix
Ns15q_nd s15q_n drive_q vss vss nmos_lvt l=20n nfin=1 ; unit weight: lvt against the slvt pmos keeps the drive ratio within 0.98 to 1.06 over corners
Ns15q_ne mix w15 s15q_n vss nmos_lvt l=20n nfin=1 ; unit weight, enable next to mix
Ns15q_pd s15q_p drive_q vdd vdd pmos_slvt l=20n nfin=1 ; unit weight, one fin
Ns15q_pe mix wb15 s15q_p vdd pmos_slvt l=20n nfin=1 ; unit weight, enable next to mix

* Hold the static controls
Cdec_sib sib vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_sqb sqb vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb0 wb0 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb1 wb1 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb2 wb2 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb3 wb3 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb4 wb4 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb5 wb5 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb6 wb6 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb7 wb7 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb8 wb8 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb9 wb9 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb10 wb10 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb11 wb11 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb12 wb12 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb13 wb13 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb14 wb14 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff
Cdec_wb15 wb15 vss {2f*cfac} ; 2 fF: gate kicks from the enables would skew one side, the pins are stiff

* Restore the mixed edge
Nrest_n mix_b mix vss vss nmos_slvt l=20n nfin=3 ; 3 fins against a 2-fin pmos: at this ratio the ck duty error moves least across corners
Nrest_p mix_b mix vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins keep the gate load on mix small
Nout_n ck mix_b vss vss nmos_slvt l=20n nfin=6 ; 6 fins: sharp ck edges into the clkbuf and its wire
Nout_p ck mix_b vdd vdd pmos_slvt l=20n nfin=6 ; 6 fins: sharp ck edges into the clkbuf and its wire

* Set the mixing edge
Cmix mix vss {14f*cfac} ; 14 fF: near 40 ps edges at tt, more collapses the swing at ss and less bends the code steps at ff

* Wire load of internal nets
Cw_buf_i buf_i vss {0.15f*cfac}
Cw_buf_q buf_q vss {0.15f*cfac}
Cw_buf_ib buf_ib vss {0.15f*cfac}
Cw_buf_qb buf_qb vss {0.15f*cfac}
Cw_sib sib vss {0.15f*cfac}
Cw_sqb sqb vss {0.15f*cfac}
Cw_mux_i_n mux_i_n vss {0.15f*cfac}
Cw_mux_i_p mux_i_p vss {0.15f*cfac}
Cw_mux_ib_n mux_ib_n vss {0.15f*cfac}
Cw_mux_ib_p mux_ib_p vss {0.15f*cfac}
Cw_phase_i phase_i vss {0.15f*cfac}
Cw_drive_i drive_i vss {0.15f*cfac}
Cw_mux_q_n mux_q_n vss {0.15f*cfac}
Cw_mux_q_p mux_q_p vss {0.15f*cfac}
Cw_mux_qb_n mux_qb_n vss {0.15f*cfac}
Cw_mux_qb_p mux_qb_p vss {0.15f*cfac}
Cw_phase_q phase_q vss {0.15f*cfac}
Cw_drive_q drive_q vss {0.15f*cfac}
Cw_wb0 wb0 vss {0.15f*cfac}
Cw_s0i_n s0i_n vss {0.15f*cfac}
Cw_s0i_p s0i_p vss {0.15f*cfac}
Cw_s0q_n s0q_n vss {0.15f*cfac}
Cw_s0q_p s0q_p vss {0.15f*cfac}
Cw_wb1 wb1 vss {0.15f*cfac}
Cw_s1i_n s1i_n vss {0.15f*cfac}
Cw_s1i_p s1i_p vss {0.15f*cfac}
Cw_s1q_n s1q_n vss {0.15f*cfac}
Cw_s1q_p s1q_p vss {0.15f*cfac}
Cw_wb2 wb2 vss {0.15f*cfac}
Cw_s2i_n s2i_n vss {0.15f*cfac}
Cw_s2i_p s2i_p vss {0.15f*cfac}
Cw_s2q_n s2q_n vss {0.15f*cfac}
Cw_s2q_p s2q_p vss {0.15f*cfac}
Cw_wb3 wb3 vss {0.15f*cfac}
Cw_s3i_n s3i_n vss {0.15f*cfac}
Cw_s3i_p s3i_p vss {0.15f*cfac}
Cw_s3q_n s3q_n vss {0.15f*cfac}
Cw_s3q_p s3q_p vss {0.15f*cfac}
Cw_wb4 wb4 vss {0.15f*cfac}
Cw_s4i_n s4i_n vss {0.15f*cfac}
Cw_s4i_p s4i_p vss {0.15f*cfac}
Cw_s4q_n s4q_n vss {0.15f*cfac}
Cw_s4q_p s4q_p vss {0.15f*cfac}
Cw_wb5 wb5 vss {0.15f*cfac}
Cw_s5i_n s5i_n vss {0.15f*cfac}
Cw_s5i_p s5i_p vss {0.15f*cfac}
Cw_s5q_n s5q_n vss {0.15f*cfac}
Cw_s5q_p s5q_p vss {0.15f*cfac}
Cw_wb6 wb6 vss {0.15f*cfac}
Cw_s6i_n s6i_n vss {0.15f*cfac}
Cw_s6i_p s6i_p vss {0.15f*cfac}
Cw_s6q_n s6q_n vss {0.15f*cfac}
Cw_s6q_p s6q_p vss {0.15f*cfac}
Cw_wb7 wb7 vss {0.15f*cfac}
Cw_s7i_n s7i_n vss {0.15f*cfac}
Cw_s7i_p s7i_p vss {0.15f*cfac}
Cw_s7q_n s7q_n vss {0.15f*cfac}
Cw_s7q_p s7q_p vss {0.15f*cfac}
Cw_wb8 wb8 vss {0.15f*cfac}
Cw_s8i_n s8i_n vss {0.15f*cfac}
Cw_s8i_p s8i_p vss {0.15f*cfac}
Cw_s8q_n s8q_n vss {0.15f*cfac}
Cw_s8q_p s8q_p vss {0.15f*cfac}
Cw_wb9 wb9 vss {0.15f*cfac}
Cw_s9i_n s9i_n vss {0.15f*cfac}
Cw_s9i_p s9i_p vss {0.15f*cfac}
Cw_s9q_n s9q_n vss {0.15f*cfac}
Cw_s9q_p s9q_p vss {0.15f*cfac}
Cw_wb10 wb10 vss {0.15f*cfac}
Cw_s10i_n s10i_n vss {0.15f*cfac}
Cw_s10i_p s10i_p vss {0.15f*cfac}
Cw_s10q_n s10q_n vss {0.15f*cfac}
Cw_s10q_p s10q_p vss {0.15f*cfac}
Cw_wb11 wb11 vss {0.15f*cfac}
Cw_s11i_n s11i_n vss {0.15f*cfac}
Cw_s11i_p s11i_p vss {0.15f*cfac}
Cw_s11q_n s11q_n vss {0.15f*cfac}
Cw_s11q_p s11q_p vss {0.15f*cfac}
Cw_wb12 wb12 vss {0.15f*cfac}
Cw_s12i_n s12i_n vss {0.15f*cfac}
Cw_s12i_p s12i_p vss {0.15f*cfac}
Cw_s12q_n s12q_n vss {0.15f*cfac}
Cw_s12q_p s12q_p vss {0.15f*cfac}
Cw_wb13 wb13 vss {0.15f*cfac}
Cw_s13i_n s13i_n vss {0.15f*cfac}
Cw_s13i_p s13i_p vss {0.15f*cfac}
Cw_s13q_n s13q_n vss {0.15f*cfac}
Cw_s13q_p s13q_p vss {0.15f*cfac}
Cw_wb14 wb14 vss {0.15f*cfac}
Cw_s14i_n s14i_n vss {0.15f*cfac}
Cw_s14i_p s14i_p vss {0.15f*cfac}
Cw_s14q_n s14q_n vss {0.15f*cfac}
Cw_s14q_p s14q_p vss {0.15f*cfac}
Cw_wb15 wb15 vss {0.15f*cfac}
Cw_s15i_n s15i_n vss {0.15f*cfac}
Cw_s15i_p s15i_p vss {0.15f*cfac}
Cw_s15q_n s15q_n vss {0.15f*cfac}
Cw_s15q_p s15q_p vss {0.15f*cfac}
Cw_mix mix vss {0.15f*cfac}
Cw_mix_b mix_b vss {0.15f*cfac}

.ends pi
