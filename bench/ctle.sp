* ctle testbench
.include spice/rx_term.sp
.include spice/rx_bias.sp
.include spice/ctle.sp

.param vcm=0.46
.param vdiff=0
.param code=0
.param calmode=0
.param sum_fins=160

* Supplies and reference
Vdd vdd 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Iref vdd iref 20u
Xbias iref vbn_ctle vbn_sum vbn_tap vbn_dac vdd 0 rx_bias

* Differential source through 50 ohm per leg
Vcm vcm 0 {vcm}
* Scale the source so the pads see exactly vdiff
Vsrc_p src_p 0 dc {vcm+vdiff/2*(1+rfac)/rfac} ac 0.5
Vsrc_n src_n 0 dc {vcm-vdiff/2*(1+rfac)/rfac} ac 0.5 180
Rsrc_p src_p pad_p 50
Rsrc_n src_n pad_n 50
Xterm pad_p pad_n vcm vdd 0 rx_term

* Wire from pad to ctle
Cwire_in_p pad_p 0 {5f*cfac}
Cwire_in_n pad_n 0 {5f*cfac}

* Code pins from the bit of the code parameter
Vc3 ctle3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 ctle2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 ctle1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 ctle0 0 {vdd*(code-2*floor(code/2))}
Vcal cal 0 {vdd*calmode}

Xctle pad_p pad_n out_p out_n ctle3 ctle2 ctle1 ctle0 cal vbn_ctle vdd_ctle 0 ctle

* Wire to the summers
Cwire_out_p out_p 0 {4f*cfac}
Cwire_out_n out_n 0 {4f*cfac}

* Stand-in for the input pairs of the two summers, 160 fins a side at 4.9 uA/fin
Vdd_load vdd_load 0 {vdd}
Nsum_e_p vdd_load out_p tail_e 0 nmos_slvt l=20n nfin={sum_fins}
Nsum_e_n vdd_load out_n tail_e 0 nmos_slvt l=20n nfin={sum_fins}
Isum_e tail_e 0 {9.8u*sum_fins}
Nsum_o_p vdd_load out_p tail_o 0 nmos_slvt l=20n nfin={sum_fins}
Nsum_o_n vdd_load out_n tail_o 0 nmos_slvt l=20n nfin={sum_fins}
Isum_o tail_o 0 {9.8u*sum_fins}

.control
set width=200

* Print the operating point
op
let in_cm = (v(pad_p)+v(pad_n))/2
let out_cm = (v(out_p)+v(out_n))/2
let ctle_ma = -i(Vdd_ctle)*1e3
let bias_ma = (-i(Vdd)-20e-6)*1e3
echo "ctle_in_cm_v = $&in_cm"
echo "ctle_out_cm_v = $&out_cm"
echo "ctle_supply_ma = $&ctle_ma"
echo "bias_supply_ma = $&bias_ma"
let src_cm = v(xctle.src_p)
echo "ctle_source_v = $&src_cm"

* Check saturation of the signal path
let m_in = (v(out_n)-v(xctle.src_p)-@n.xctle.nin_p[vdssat])*1e3
let m_tail = (v(xctle.src_p)-@n.xctle.ntail_p[vdssat])*1e3
echo "ctle_sat_margin_in_mv = $&m_in"
echo "ctle_sat_margin_tail_mv = $&m_tail"

* Sweep the codes at DC and at 8 GHz
* Each gain comes from a one-point analysis rather than .meas, because a failed .meas keeps its old value.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  ac lin 1 1e6 1e6
  let g_dc = db((v(out_p)-v(out_n))/(v(pad_p)-v(pad_n)))
  ac lin 1 8e9 8e9
  let g_8g = db((v(out_p)-v(out_n))/(v(pad_p)-v(pad_n)))
  let peak = g_8g - ac1.g_dc
  echo "ctle_dc_db_c$c = $&ac1.g_dc"
  echo "ctle_peak_8g_db_c$c = $&peak"
  destroy all
end

* Check compression with a large DC input
alterparam code = 0
alterparam vdiff = 0.2
reset
op
let large_mv = (v(out_p)-v(out_n))*1e3
echo "ctle_out_at_200mv_mv = $&large_mv"

* Compare normal and cal modes with 100 mV at the pads
alterparam vdiff = 0.1
reset
op
let pad_mv = (v(pad_p)-v(pad_n))*1e3
let norm_mv = (v(out_p)-v(out_n))*1e3
echo "ctle_dc_in_mv = $&pad_mv"
echo "ctle_norm_out_mv = $&norm_mv"
alterparam calmode = 1
reset
op
let cal_mv = (v(out_p)-v(out_n))*1e3
let cal_cm = (v(out_p)+v(out_n))/2
let m_dum = (v(out_n)-v(xctle.src_dummy)-@n.xctle.ndum_p[vdssat])*1e3
let m_dtail = (v(xctle.src_dummy)-@n.xctle.ntail_dummy[vdssat])*1e3
echo "ctle_cal_out_mv = $&cal_mv"
echo "ctle_cal_out_cm_v = $&cal_cm"
echo "ctle_sat_margin_dummy_mv = $&m_dum"
echo "ctle_sat_margin_dummy_tail_mv = $&m_dtail"
.endc
.end
