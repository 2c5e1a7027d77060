* rx_bias testbench
.include spice/rx_bias.sp

* Set the supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vbn_ctle vbn_sum vbn_tap vdd 0 rx_bias

* Load the bias lines
* Each line sees its consumers' gates and wire, which the decoupling
* capacitors inside the block dwarf, so only the wire is added here.
Cw_ctle vbn_ctle 0 {0.15f*cfac}
Cw_sum vbn_sum 0 {0.15f*cfac}
Cw_tap vbn_tap 0 {0.15f*cfac}

* Pass rfac to the control block as a node voltage
Vrfac rfac_probe 0 {rfac}

.control
op
let rf = v(rfac_probe)
let vddv = v(vdd)

* Check that the loop holds the replica at vset
let loop_error = (v(xbias.rep) - v(xbias.vset))*1e3
echo "bias_vset_v = $&v(xbias.vset)"
echo "bias_loop_error_mv = $&loop_error"
if abs(loop_error) > 10
  echo "Error: the replica loop is out of regulation"
end

* Report each mirror current, and the current times rfac that must hold
let i_rep = -@n.xbias.nrep[ids]*1e6
let i_ctle = -@n.xbias.npctle[ids]*1e6
let i_sum = -@n.xbias.npsum[ids]*1e6
let i_tap = -@n.xbias.nptap[ids]*1e6
let i_amp = @n.xbias.ntail_amp[ids]*1e6
let i_ctle_rfac = i_ctle*rf
let i_sum_rfac = i_sum*rf
let i_tap_rfac = i_tap*rf
echo "bias_rep_ua = $&i_rep"
echo "bias_amp_tail_ua = $&i_amp"
echo "bias_mirror_ctle_ua = $&i_ctle"
echo "bias_mirror_sum_ua = $&i_sum"
echo "bias_mirror_tap_ua = $&i_tap"
echo "bias_mirror_ctle_rfac_ua = $&i_ctle_rfac"
echo "bias_mirror_sum_rfac_ua = $&i_sum_rfac"
echo "bias_mirror_tap_rfac_ua = $&i_tap_rfac"
echo "bias_vbn_ctle_v = $&v(vbn_ctle)"
echo "bias_vbn_sum_v = $&v(vbn_sum)"
echo "bias_vbn_tap_v = $&v(vbn_tap)"

* Check saturation, drain-source voltage above vdsat
* In a stacked PMOS pair the upper device sits in triode by design, so the
* lower one is checked.
let m_amp_tail = (v(xbias.amp_tail) - @n.xbias.ntail_amp[vdssat])*1e3
let m_amp_rep = (v(xbias.amp_mirror) - v(xbias.amp_tail) - @n.xbias.namp_rep[vdssat])*1e3
let m_amp_set = (v(xbias.pgate) - v(xbias.amp_tail) - @n.xbias.namp_set[vdssat])*1e3
let m_amp_load = (v(xbias.load_stack) - v(xbias.pgate) - @n.xbias.namp_load[vdssat])*1e3
let m_rep = (v(xbias.rep_stack) - v(xbias.rep) - @n.xbias.nrep[vdssat])*1e3
let m_pctle = (v(xbias.ctle_stack) - v(vbn_ctle) - @n.xbias.npctle[vdssat])*1e3
let m_psum = (v(xbias.sum_stack) - v(vbn_sum) - @n.xbias.npsum[vdssat])*1e3
let m_ptap = (v(xbias.tap_stack) - v(vbn_tap) - @n.xbias.nptap[vdssat])*1e3
echo "bias_sat_margin_amp_tail_mv = $&m_amp_tail"
echo "bias_sat_margin_amp_rep_mv = $&m_amp_rep"
echo "bias_sat_margin_amp_set_mv = $&m_amp_set"
echo "bias_sat_margin_amp_load_mv = $&m_amp_load"
echo "bias_sat_margin_rep_mv = $&m_rep"
echo "bias_sat_margin_pctle_mv = $&m_pctle"
echo "bias_sat_margin_psum_mv = $&m_psum"
echo "bias_sat_margin_ptap_mv = $&m_ptap"
let m_min = m_amp_tail
foreach margin m_amp_rep m_amp_set m_amp_load m_rep m_pctle m_psum m_ptap
  if $margin < m_min
    let m_min = $margin
  end
end
echo "bias_sat_margin_min_mv = $&m_min"
if m_min < 0
  echo "Error: a bias device is out of saturation"
end

* Report the block's own supply current, reference included
let supply = (-i(Vdd) - 20e-6)*1e6
echo "bias_supply_ua = $&supply"
.endc
.end
