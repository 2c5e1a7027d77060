* rx_bias load-tracking references
.subckt rx_bias iref vbn_ctle vbn_sum vbn_tap vdd vss

* Mirror the bench reference
Nref iref iref vss vss nmos_slvt l=20n nfin=8 ; 20 uA at 2.5 uA/fin, so the tail keeps its vdsat near 60 mV
Ntail_amp amp_tail iref vss vss nmos_slvt l=20n nfin=8 ; 20 uA, equal to Nref, slews the pgate capacitor in about 5 ns

* Set the replica drop at half the supply
* The divider uses the same ideal resistors as the loads, so the ratio is exact
* at every corner, and the replica current is 0.5 vdd / (17.5k x rfac).
Rset_top vdd vset {100k*rfac}
Rset_bottom vset vss {100k*rfac}

* Hold the replica node at vset
* Half the supply also puts Nrep's VSD within 50 mV of the copies' own at
* every corner. A rising rep drives the diode side of the mirror and lifts
* pgate, so Nrep pulls rep back down. pgate is the only slow node in the loop.
* The lower device of each stacked pair has the size of its top device.
Nrep_top rep_stack pgate vdd vdd pmos_slvt l=20n nfin=8 ; 20 uA at 5 uA/fin of the stacked pair, the copies' density
Nrep rep pgate rep_stack vdd pmos_slvt l=20n nfin=8
Rrep rep vss {17.5k*rfac}
Namp_rep amp_mirror rep amp_tail vss nmos_slvt l=20n nfin=8 ; 10 uA at 1.25 uA/fin, weak inversion keeps amp_tail above 0.12 V at ss
Namp_set pgate vset amp_tail vss nmos_slvt l=20n nfin=8 ; matches Namp_rep
Namp_mirror_top mirror_stack amp_mirror vdd vdd pmos_slvt l=20n nfin=4 ; 10 uA at Nrep's density, so the mirror balances at the pgate level
Namp_mirror amp_mirror amp_mirror mirror_stack vdd pmos_slvt l=20n nfin=4
Namp_load_top load_stack amp_mirror vdd vdd pmos_slvt l=20n nfin=4 ; matches Namp_mirror_top
Namp_load pgate amp_mirror load_stack vdd pmos_slvt l=20n nfin=4 ; matches Namp_mirror
Cdec_pgate pgate vdd {0.2p*cfac} ; dominant pole, and holds VSG of the copies against supply steps

* Copy the replica current to each line
* Every PMOS that sets a current is a stacked pair, which halves the error
* from the copies' VSD differing from Nrep's. Both halves of a pair have the
* same size. The CTLE and summer lines carry 100 uA at tt, and the tap line
* carries 125 uA, sized for the taps' full scale.
Npctle_top ctle_stack pgate vdd vdd pmos_slvt l=20n nfin=40
Npctle vbn_ctle pgate ctle_stack vdd pmos_slvt l=20n nfin=40
Nctle vbn_ctle vbn_ctle vss vss nmos_slvt l=20n nfin=10 ; 10 uA/fin, the CTLE tails mirror it
Cdec_ctle vbn_ctle vss {1p*cfac} ; with 1/gm near 1 kohm the line settles at 150 MHz, far below the tail switching
Npsum_top sum_stack pgate vdd vdd pmos_slvt l=20n nfin=40
Npsum vbn_sum pgate sum_stack vdd pmos_slvt l=20n nfin=40
Nsum vbn_sum vbn_sum vss vss nmos_slvt l=20n nfin=20 ; 5 uA/fin, so the summer tails keep their vdsat small at ss with fast passives
Cdec_sum vbn_sum vss {1p*cfac} ; matches Cdec_ctle
Nptap_top tap_stack pgate vdd vdd pmos_slvt l=20n nfin=50
Nptap vbn_tap pgate tap_stack vdd pmos_slvt l=20n nfin=50
Ntap vbn_tap vbn_tap vss vss nmos_slvt l=20n nfin=20 ; 6.25 uA/fin keeps the tap units' vdsat small at ss with fast passives
Cdec_tap vbn_tap vss {1p*cfac} ; tap tails switch every UI, so this line gets the same capacitor

* Load the internal nets
Cw_amp_tail amp_tail vss {0.15f*cfac}
Cw_vset vset vss {0.15f*cfac}
Cw_rep rep vss {0.15f*cfac}
Cw_amp_mirror amp_mirror vss {0.15f*cfac}
Cw_pgate pgate vss {0.15f*cfac}
Cw_rep_stack rep_stack vss {0.15f*cfac}
Cw_mirror_stack mirror_stack vss {0.15f*cfac}
Cw_load_stack load_stack vss {0.15f*cfac}
Cw_ctle_stack ctle_stack vss {0.15f*cfac}
Cw_sum_stack sum_stack vss {0.15f*cfac}
Cw_tap_stack tap_stack vss {0.15f*cfac}

.ends rx_bias
