* rx_bias reference mirrors
.subckt rx_bias iref vbn_ctle vbn_sum vbn_tap vbn_dac vdd vss

* Reference and PMOS feed
Nref iref iref vss vss nmos_slvt l=20n nfin=2 ; 20 uA at 10 uA/fin, VGS 0.335 V and gm/ID 9 in gmid_tt
Nfeed pgate iref vss vss nmos_slvt l=20n nfin=4 ; twice Nref, 40 uA into the PMOS diode
Npfeed pgate pgate vdd vdd pmos_slvt l=20n nfin=4 ; 10 uA/fin, VSG 0.38 V and gm/ID 7.4 in gmid_tt

* CTLE tail reference
Npctle vbn_ctle pgate vdd vdd pmos_slvt l=20n nfin=10 ; 2.5x Npfeed for 100 uA
Nctle vbn_ctle vbn_ctle vss vss nmos_slvt l=20n nfin=10 ; 10 uA/fin, same density as Nref
Cdec_ctle vbn_ctle vss {1p*cfac} ; with 1/gm near 1 kohm the line settles at 150 MHz, far below the tail switching

* Summer main tail reference
Npsum vbn_sum pgate vdd vdd pmos_slvt l=20n nfin=10 ; 2.5x Npfeed for 100 uA
Nsum vbn_sum vbn_sum vss vss nmos_slvt l=20n nfin=10 ; 10 uA/fin, same density as Nref
Cdec_sum vbn_sum vss {1p*cfac} ; matches Cdec_ctle

* Summer tap DAC reference
Nptap vbn_tap pgate vdd vdd pmos_slvt l=20n nfin=10 ; 2.5x Npfeed for 100 uA
Ntap vbn_tap vbn_tap vss vss nmos_slvt l=20n nfin=10 ; 10 uA/fin, same density as Nref
Cdec_tap vbn_tap vss {1p*cfac} ; tap tails switch every UI, so this line gets the same capacitor

* Slicer threshold DAC reference
Npdac vbn_dac pgate vdd vdd pmos_slvt l=20n nfin=4 ; equal to Npfeed, about 44 uA with the larger VSD
Ndac vbn_dac vbn_dac vss vss nmos_slvt l=20n nfin=16 ; 2.8 uA/fin, gm/ID 18, lets one fin make a small DAC unit
Cdec_dac vbn_dac vss {1p*cfac} ; slicer DACs draw charge at every clock edge

* Internal net loads
Cw_pgate pgate vss {0.15f*cfac}

.ends rx_bias
