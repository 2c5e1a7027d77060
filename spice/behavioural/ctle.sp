* CTLE, behavioural view
.subckt ctle in_p in_n out_p out_n ctle3 ctle2 ctle1 ctle0 cal vbn vdd vss
* zero at 2 GHz, poles at 8 and 24 GHz, -6 dB at DC
Bin x vss V = v(in_p) - v(in_n)
Afilter x y ctle_shape
.model ctle_shape s_xfer(gain=0.5 num_coeff=[7.96e-11 1] den_coeff=[1.658e-22 2.653e-11 1])
Bp out_p vss V = 0.47 + 0.5 * v(y)
Bn out_n vss V = 0.47 - 0.5 * v(y)
.ends ctle
