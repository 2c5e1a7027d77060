* Bias, behavioural view
.subckt rx_bias iref vbn_ctle vbn_sum vbn_tap vbn_dac vdd vss
Rref iref vss 10k
V1 vbn_ctle vss 0.3
V2 vbn_sum vss 0.3
V3 vbn_tap vss 0.3
V4 vbn_dac vss 0.3
.ends rx_bias
