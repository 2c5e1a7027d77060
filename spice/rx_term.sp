* rx_term receiver termination
.subckt rx_term pad_p pad_n vcm vdd vss

* Terminate to the centre tap
Rterm_p pad_p vcm {50*rfac} ; half of the 100 ohm differential line
Rterm_n pad_n vcm {50*rfac} ; matches Rterm_p

* Model the pad and ESD
Cpad_p pad_p vss {200f*cfac} ; pad and ESD load per leg
Cpad_n pad_n vss {200f*cfac} ; matches Cpad_p

.ends rx_term
