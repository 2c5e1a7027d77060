* CTLE
.subckt ctle in_p in_n out_p out_n ctle4 ctle3 ctle2 ctle1 ctle0 cal vbn vdd vss

* Load the pair
Rload_p vdd out_p {150*rfac} ; 1.5 mA sets the output common mode 0.225 V below vdd
Rload_n vdd out_n {150*rfac} ; matches Rload_p

* Amplify the input
Nin_p out_n in_p src_p vss nmos_slvt l=20n nfin=4 nf=256 ; 1024 fins at 1.5 uA/fin keep the sources high enough for the tails at ss_fast_rc
Nin_n out_p in_n src_n vss nmos_slvt l=20n nfin=4 nf=256 ; matches Nin_p

* Bias the pair
Ntail_p src_p gate_main vss vss nmos_slvt l=20n nfin=156 ; 15x the 10-fin vbn diode, plus 6 fins for the lower drain
Ntail_n src_n gate_main vss vss nmos_slvt l=20n nfin=156 ; matches Ntail_p

* Degenerate at DC
Rdeg src_p src_n {840*rfac} ; the DC path that code 31 leaves, DC gain near -7.2 dB at tt

* Degenerate at high frequency
* Every RC branch below has the same 34 ps time constant, so the whole network
* stays one zero and one pole whatever the code.
Rbase_p src_p base_p {170*rfac} ; sets about 3 dB of peaking at code 0
Rbase_n src_n base_n {170*rfac} ; matches Rbase_p
Cbase base_p base_n {100f*cfac} ; 34 ps with the 340 ohm of the branch

* Switch the degeneration
* Each bit removes the DC path of its dc branch, which lowers the DC gain, and
* connects its hf branch, which raises the gain at high frequency. Doing both
* keeps the peaking steps nearly even in dB over the code.
* The dc switch shorts its branch capacitor while the bit is low.
* The hf switch sits at the differential virtual ground between split plates,
* and its hold devices only set the plates to vss while the bit is high.
* Switch fins scale with the branch, so every bit keeps its binary weight.
* Bits 1 to 4 repeat bit 0 at 2, 4, 8 and 16 times its conductance.
* The bit inverters are minimum size because their control is static.
Rdc0_p src_p dc0_p {10.9k*rfac} ; 21.8 kohm branch, one unit of DC conductance
Rdc0_n src_n dc0_n {10.9k*rfac} ; matches Rdc0_p
Cdc0 dc0_p dc0_n {1.56f*cfac} ; 34 ps with the branch
Ndc0 dc0_p ctle0_b dc0_n vss nmos_slvt l=20n nfin=4 ; about 7% of the branch at tt
Rhf0_p src_p hf0_p {1.04k*rfac} ; 2.08 kohm branch, one unit of high-frequency conductance
Rhf0_n src_n hf0_n {1.04k*rfac} ; matches Rhf0_p
Chf0_p hf0_p plate0_p {32.7f*cfac} ; 34 ps with the branch
Chf0_n hf0_n plate0_n {32.7f*cfac} ; matches Chf0_p
Nsw0 plate0_p ctle0 plate0_n vss nmos_slvt l=20n nfin=20 ; about 12% of the branch at tt
Nhold0_p plate0_p ctle0 vss vss nmos_slvt l=20n nfin=1 ; only sets the plate DC level
Nhold0_n plate0_n ctle0 vss vss nmos_slvt l=20n nfin=1 ; matches Nhold0_p
Ninv0_n ctle0_b ctle0 vss vss nmos_slvt l=20n nfin=2
Ninv0_p ctle0_b ctle0 vdd vdd pmos_slvt l=20n nfin=2

Rdc1_p src_p dc1_p {5.45k*rfac}
Rdc1_n src_n dc1_n {5.45k*rfac}
Cdc1 dc1_p dc1_n {3.12f*cfac}
Ndc1 dc1_p ctle1_b dc1_n vss nmos_slvt l=20n nfin=8
Rhf1_p src_p hf1_p {520*rfac}
Rhf1_n src_n hf1_n {520*rfac}
Chf1_p hf1_p plate1_p {65.4f*cfac}
Chf1_n hf1_n plate1_n {65.4f*cfac}
Nsw1 plate1_p ctle1 plate1_n vss nmos_slvt l=20n nfin=40
Nhold1_p plate1_p ctle1 vss vss nmos_slvt l=20n nfin=1
Nhold1_n plate1_n ctle1 vss vss nmos_slvt l=20n nfin=1
Ninv1_n ctle1_b ctle1 vss vss nmos_slvt l=20n nfin=2
Ninv1_p ctle1_b ctle1 vdd vdd pmos_slvt l=20n nfin=2

Rdc2_p src_p dc2_p {2.72k*rfac}
Rdc2_n src_n dc2_n {2.72k*rfac}
Cdc2 dc2_p dc2_n {6.24f*cfac}
Ndc2 dc2_p ctle2_b dc2_n vss nmos_slvt l=20n nfin=16
Rhf2_p src_p hf2_p {260*rfac}
Rhf2_n src_n hf2_n {260*rfac}
Chf2_p hf2_p plate2_p {131f*cfac}
Chf2_n hf2_n plate2_n {131f*cfac}
Nsw2 plate2_p ctle2 plate2_n vss nmos_slvt l=20n nfin=80
Nhold2_p plate2_p ctle2 vss vss nmos_slvt l=20n nfin=1
Nhold2_n plate2_n ctle2 vss vss nmos_slvt l=20n nfin=1
Ninv2_n ctle2_b ctle2 vss vss nmos_slvt l=20n nfin=2
Ninv2_p ctle2_b ctle2 vdd vdd pmos_slvt l=20n nfin=2

Rdc3_p src_p dc3_p {1.36k*rfac}
Rdc3_n src_n dc3_n {1.36k*rfac}
Cdc3 dc3_p dc3_n {12.5f*cfac}
Ndc3 dc3_p ctle3_b dc3_n vss nmos_slvt l=20n nfin=32
Rhf3_p src_p hf3_p {130*rfac}
Rhf3_n src_n hf3_n {130*rfac}
Chf3_p hf3_p plate3_p {262f*cfac}
Chf3_n hf3_n plate3_n {262f*cfac}
Nsw3 plate3_p ctle3 plate3_n vss nmos_slvt l=20n nfin=160
Nhold3_p plate3_p ctle3 vss vss nmos_slvt l=20n nfin=1
Nhold3_n plate3_n ctle3 vss vss nmos_slvt l=20n nfin=1
Ninv3_n ctle3_b ctle3 vss vss nmos_slvt l=20n nfin=2
Ninv3_p ctle3_b ctle3 vdd vdd pmos_slvt l=20n nfin=2

Rdc4_p src_p dc4_p {681*rfac}
Rdc4_n src_n dc4_n {681*rfac}
Cdc4 dc4_p dc4_n {25f*cfac}
Ndc4 dc4_p ctle4_b dc4_n vss nmos_slvt l=20n nfin=64
Rhf4_p src_p hf4_p {65*rfac}
Rhf4_n src_n hf4_n {65*rfac}
Chf4_p hf4_p plate4_p {523f*cfac}
Chf4_n hf4_n plate4_n {523f*cfac}
Nsw4 plate4_p ctle4 plate4_n vss nmos_slvt l=20n nfin=320
Nhold4_p plate4_p ctle4 vss vss nmos_slvt l=20n nfin=1
Nhold4_n plate4_n ctle4 vss vss nmos_slvt l=20n nfin=1
Ninv4_n ctle4_b ctle4 vss vss nmos_slvt l=20n nfin=2
Ninv4_p ctle4_b ctle4 vdd vdd pmos_slvt l=20n nfin=2

* Sense the input common mode
Rcm_p in_p cm_sense {20k*rfac} ; 40 kohm across the pads is negligible beside the 100 ohm termination
Rcm_n in_n cm_sense {20k*rfac} ; matches Rcm_p

* Copy the input pair for cal
* The dummies copy the input pair at its own gate level and current density,
* so in cal the outputs sit at the operating common mode and both the dummies
* and their tail keep the saturation margins of the signal path.
Ndum_p out_n gate_pair src_dummy vss nmos_slvt l=20n nfin=4 nf=256 ; equal to Nin_p
Ndum_n out_p gate_pair src_dummy vss nmos_slvt l=20n nfin=4 nf=256 ; equal to Nin_n
Ntail_dummy src_dummy gate_dummy vss vss nmos_slvt l=20n nfin=312 ; both main tails

* Invert cal
* The inverter is minimum size because cal is static.
Ninv_n calb cal vss vss nmos_slvt l=20n nfin=2
Ninv_p calb cal vdd vdd pmos_slvt l=20n nfin=2

* Pass the input common mode to the dummy gates in cal
* The 2-fin pass gate carries no DC current.
Npass_pair_n cm_sense cal gate_pair vss nmos_slvt l=20n nfin=2
Npass_pair_p cm_sense calb gate_pair vdd pmos_slvt l=20n nfin=2
Noff_pair gate_pair calb vss vss nmos_slvt l=20n nfin=2 ; holds the dummies off in normal mode

* Steer the main tail gate
* The 2-fin pass gate carries no DC current.
Npass_main_n vbn calb gate_main vss nmos_slvt l=20n nfin=2
Npass_main_p vbn cal gate_main vdd pmos_slvt l=20n nfin=2
Noff_main gate_main cal vss vss nmos_slvt l=20n nfin=2 ; turns the main tails off in cal
Cgate_main gate_main vss {200f*cfac} ; holds the tail gate against source coupling behind the pass gate

* Steer the dummy tail gate
* The 2-fin pass gate carries no DC current.
Npass_dummy_n vbn cal gate_dummy vss nmos_slvt l=20n nfin=2
Npass_dummy_p vbn calb gate_dummy vdd pmos_slvt l=20n nfin=2
Noff_dummy gate_dummy calb vss vss nmos_slvt l=20n nfin=2 ; turns the dummy tail off in normal mode
Cgate_dummy gate_dummy vss {200f*cfac} ; matches Cgate_main

* Load the internal nets
Cw_src_p src_p vss {0.15f*cfac}
Cw_src_n src_n vss {0.15f*cfac}
Cw_base_p base_p vss {0.15f*cfac}
Cw_base_n base_n vss {0.15f*cfac}
Cw_dc0_p dc0_p vss {0.15f*cfac}
Cw_dc0_n dc0_n vss {0.15f*cfac}
Cw_hf0_p hf0_p vss {0.15f*cfac}
Cw_hf0_n hf0_n vss {0.15f*cfac}
Cw_plate0_p plate0_p vss {0.15f*cfac}
Cw_plate0_n plate0_n vss {0.15f*cfac}
Cw_ctle0_b ctle0_b vss {0.15f*cfac}
Cw_dc1_p dc1_p vss {0.15f*cfac}
Cw_dc1_n dc1_n vss {0.15f*cfac}
Cw_hf1_p hf1_p vss {0.15f*cfac}
Cw_hf1_n hf1_n vss {0.15f*cfac}
Cw_plate1_p plate1_p vss {0.15f*cfac}
Cw_plate1_n plate1_n vss {0.15f*cfac}
Cw_ctle1_b ctle1_b vss {0.15f*cfac}
Cw_dc2_p dc2_p vss {0.15f*cfac}
Cw_dc2_n dc2_n vss {0.15f*cfac}
Cw_hf2_p hf2_p vss {0.15f*cfac}
Cw_hf2_n hf2_n vss {0.15f*cfac}
Cw_plate2_p plate2_p vss {0.15f*cfac}
Cw_plate2_n plate2_n vss {0.15f*cfac}
Cw_ctle2_b ctle2_b vss {0.15f*cfac}
Cw_dc3_p dc3_p vss {0.15f*cfac}
Cw_dc3_n dc3_n vss {0.15f*cfac}
Cw_hf3_p hf3_p vss {0.15f*cfac}
Cw_hf3_n hf3_n vss {0.15f*cfac}
Cw_plate3_p plate3_p vss {0.15f*cfac}
Cw_plate3_n plate3_n vss {0.15f*cfac}
Cw_ctle3_b ctle3_b vss {0.15f*cfac}
Cw_dc4_p dc4_p vss {0.15f*cfac}
Cw_dc4_n dc4_n vss {0.15f*cfac}
Cw_hf4_p hf4_p vss {0.15f*cfac}
Cw_hf4_n hf4_n vss {0.15f*cfac}
Cw_plate4_p plate4_p vss {0.15f*cfac}
Cw_plate4_n plate4_n vss {0.15f*cfac}
Cw_ctle4_b ctle4_b vss {0.15f*cfac}
Cw_cm_sense cm_sense vss {0.15f*cfac}
Cw_gate_pair gate_pair vss {0.15f*cfac}
Cw_src_dummy src_dummy vss {0.15f*cfac}
Cw_calb calb vss {0.15f*cfac}
Cw_gate_main gate_main vss {0.15f*cfac}
Cw_gate_dummy gate_dummy vss {0.15f*cfac}

.ends ctle
