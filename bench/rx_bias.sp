* rx_bias testbench
.include spice/rx_bias.sp

* Supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vbn_ctle vbn_sum vbn_tap vbn_dac vdd 0 rx_bias

* Mirror each line into a copy of its reference device
Vprobe_ctle probe_ctle 0 {vdd/2}
Nmirror_ctle probe_ctle vbn_ctle 0 0 nmos_slvt l=20n nfin=10
Vprobe_sum probe_sum 0 {vdd/2}
Nmirror_sum probe_sum vbn_sum 0 0 nmos_slvt l=20n nfin=10
Vprobe_tap probe_tap 0 {vdd/2}
Nmirror_tap probe_tap vbn_tap 0 0 nmos_slvt l=20n nfin=10
Vprobe_dac probe_dac 0 {vdd/2}
Nmirror_dac probe_dac vbn_dac 0 0 nmos_slvt l=20n nfin=16

.control
op
echo "bias_vbn_ctle_v = $&v(vbn_ctle)"
echo "bias_vbn_sum_v = $&v(vbn_sum)"
echo "bias_vbn_tap_v = $&v(vbn_tap)"
echo "bias_vbn_dac_v = $&v(vbn_dac)"

* Report the mirrored currents at half the supply
let mirror_ctle = -i(Vprobe_ctle)*1e6
let mirror_sum = -i(Vprobe_sum)*1e6
let mirror_tap = -i(Vprobe_tap)*1e6
let mirror_dac = -i(Vprobe_dac)*1e6
echo "bias_mirror_ctle_ua = $&mirror_ctle"
echo "bias_mirror_sum_ua = $&mirror_sum"
echo "bias_mirror_tap_ua = $&mirror_tap"
echo "bias_mirror_dac_ua = $&mirror_dac"

* Check saturation of the mirrors
let m_feed = (v(xbias.pgate)-@n.xbias.nfeed[vdssat])*1e3
let m_pctle = (v(vdd)-v(vbn_ctle)-@n.xbias.npctle[vdssat])*1e3
let m_pdac = (v(vdd)-v(vbn_dac)-@n.xbias.npdac[vdssat])*1e3
echo "bias_sat_margin_feed_mv = $&m_feed"
echo "bias_sat_margin_pmirror_mv = $&m_pctle"
echo "bias_sat_margin_pdac_mv = $&m_pdac"

* Report the block's own supply current, reference included
let supply = (-i(Vdd) - 20e-6)*1e6
echo "bias_supply_ua = $&supply"
.endc
.end
