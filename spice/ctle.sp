* ctle degenerated CML equalizer
.subckt ctle in_p in_n out_p out_n ctle3 ctle2 ctle1 ctle0 cal vbn vdd vss

* Loads
Rload_p vdd out_p {150*rfac} ; 1.5 mA x 150 ohm puts the output common mode at 0.475 V
Rload_n vdd out_n {150*rfac} ; matches Rload_p

* Input pair
Nin_p out_n in_p src_p vss nmos_slvt l=20n nfin=4 nf=128 ; 512 fins at 2.9 uA/fin, gm/ID 18.7 in gmid_tt, for 7.7 dB of undegenerated gain
Nin_n out_p in_n src_n vss nmos_slvt l=20n nfin=4 nf=128 ; matches Nin_p

* Degeneration
Rdeg src_p src_n {400*rfac} ; DC gain near -3 dB against 7.7 dB at high frequency
Cdeg src_p src_n {85f*cfac} ; code 0 peaks about 4 dB at 8 GHz

* Switched degeneration capacitors
* Each bit is split into two plates with its switch between them, so the switch sits at the differential virtual ground and counts at half its resistance.
* The small hold devices only set the plates to vss while the bit is on.
Cbit0_p src_p plate0_p {25f*cfac} ; one unit, 12.5 fF differential
Cbit0_n src_n plate0_n {25f*cfac} ; matches Cbit0_p
Nsw0 plate0_p ctle0 plate0_n vss nmos_slvt l=20n nfin=4 nf=6 ; 24 fins, 206 ohm, 2.6 ps with the plates
Nhold0_p plate0_p ctle0 vss vss nmos_slvt l=20n nfin=1 ; only sets the plate DC level
Nhold0_n plate0_n ctle0 vss vss nmos_slvt l=20n nfin=1 ; matches Nhold0_p

Cbit1_p src_p plate1_p {50f*cfac} ; two units
Cbit1_n src_n plate1_n {50f*cfac} ; matches Cbit1_p
Nsw1 plate1_p ctle1 plate1_n vss nmos_slvt l=20n nfin=4 nf=12 ; 48 fins, scaled with the capacitor
Nhold1_p plate1_p ctle1 vss vss nmos_slvt l=20n nfin=1 ; only sets the plate DC level
Nhold1_n plate1_n ctle1 vss vss nmos_slvt l=20n nfin=1 ; matches Nhold1_p

Cbit2_p src_p plate2_p {100f*cfac} ; four units
Cbit2_n src_n plate2_n {100f*cfac} ; matches Cbit2_p
Nsw2 plate2_p ctle2 plate2_n vss nmos_slvt l=20n nfin=4 nf=24 ; 96 fins, scaled with the capacitor
Nhold2_p plate2_p ctle2 vss vss nmos_slvt l=20n nfin=1 ; only sets the plate DC level
Nhold2_n plate2_n ctle2 vss vss nmos_slvt l=20n nfin=1 ; matches Nhold2_p

Cbit3_p src_p plate3_p {200f*cfac} ; eight units
Cbit3_n src_n plate3_n {200f*cfac} ; matches Cbit3_p
Nsw3 plate3_p ctle3 plate3_n vss nmos_slvt l=20n nfin=4 nf=48 ; 192 fins, scaled with the capacitor
Nhold3_p plate3_p ctle3 vss vss nmos_slvt l=20n nfin=1 ; only sets the plate DC level
Nhold3_n plate3_n ctle3 vss vss nmos_slvt l=20n nfin=1 ; matches Nhold3_p

* Tails
Ntail_p src_p gate_main vss vss nmos_slvt l=20n nfin=4 nf=40 ; 16x the 10-fin reference, the extra fins make up for 0.22 V of drain against its 0.335 V
Ntail_n src_n gate_main vss vss nmos_slvt l=20n nfin=4 nf=40 ; matches Ntail_p

* Calibration dummies
Ndum_p out_n gate_pair src_dummy vss nmos_slvt l=20n nfin=4 nf=48 ; 192 fins at 8 uA/fin leave both the dummy and its tail saturated at ss
Ndum_n out_p gate_pair src_dummy vss nmos_slvt l=20n nfin=4 nf=48 ; matches Ndum_p
Ntail_dummy src_dummy gate_dummy vss vss nmos_slvt l=20n nfin=4 nf=78 ; 312 fins, both main tails, same output common mode

* Bias the dummy gates in cal
* The shorted dummy gates sit at 0.82 vdd rather than vdd, because at vdd the dummies would sit at the triode edge. The divider draws 70 uA in cal only.
Nfeed_pair feed_pair calb vdd vdd pmos_slvt l=20n nfin=4 nf=2 ; 8 fins, about 0.85 kohm on, part of the top leg
Rpair_top feed_pair gate_pair {1k*rfac} ; with Nfeed_pair and Rpair_bottom sets 0.82 vdd
Rpair_bottom gate_pair vss {8.5k*rfac} ; also holds the dummies off in normal mode

* Invert cal
Ninv_n calb cal vss vss nmos_slvt l=20n nfin=2 ; static control, minimum drive
Ninv_p calb cal vdd vdd pmos_slvt l=20n nfin=2 ; static control, minimum drive

* Steer the main tail gate
Npass_main_n vbn calb gate_main vss nmos_slvt l=20n nfin=2 ; carries no DC current
Npass_main_p vbn cal gate_main vdd pmos_slvt l=20n nfin=2 ; carries no DC current
Noff_main gate_main cal vss vss nmos_slvt l=20n nfin=2 ; turns the main tails off in cal
Cgate_main gate_main vss {200f*cfac} ; holds the tail gate against source coupling behind the pass gate

* Steer the dummy tail gate
Npass_dummy_n vbn cal gate_dummy vss nmos_slvt l=20n nfin=2 ; carries no DC current
Npass_dummy_p vbn calb gate_dummy vdd pmos_slvt l=20n nfin=2 ; carries no DC current
Noff_dummy gate_dummy calb vss vss nmos_slvt l=20n nfin=2 ; turns the dummy tail off in normal mode
Cgate_dummy gate_dummy vss {200f*cfac} ; matches Cgate_main

* Internal net loads
Cw_src_p src_p vss {0.15f*cfac}
Cw_src_n src_n vss {0.15f*cfac}
Cw_plate0_p plate0_p vss {0.15f*cfac}
Cw_plate0_n plate0_n vss {0.15f*cfac}
Cw_plate1_p plate1_p vss {0.15f*cfac}
Cw_plate1_n plate1_n vss {0.15f*cfac}
Cw_plate2_p plate2_p vss {0.15f*cfac}
Cw_plate2_n plate2_n vss {0.15f*cfac}
Cw_plate3_p plate3_p vss {0.15f*cfac}
Cw_plate3_n plate3_n vss {0.15f*cfac}
Cw_src_dummy src_dummy vss {0.15f*cfac}
Cw_feed_pair feed_pair vss {0.15f*cfac}
Cw_gate_pair gate_pair vss {0.15f*cfac}
Cw_calb calb vss {0.15f*cfac}
Cw_gate_main gate_main vss {0.15f*cfac}
Cw_gate_dummy gate_dummy vss {0.15f*cfac}

.ends ctle
