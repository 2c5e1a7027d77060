* CTLE testbench
.include spice/rx_term.sp
.include spice/rx_bias.sp
.include spice/ctle.sp
.include spice/dfe_summer.sp

.param vcm=0.46
.param vdiff=0
.param code=0
.param calmode=0

* Power the blocks and the bias
Vsup vsup 0 {vdd}
Vsup_ctle vsup_ctle 0 {vdd}
Iref vsup iref 20u
Xbias iref vbn_ctle vbn_sum vbn_tap vsup 0 rx_bias

* Drive the pads through 50 ohm per leg
* Scale the source so the pads see exactly vdiff.
Vcm vcm 0 {vcm}
Vsrc_p src_p 0 dc {vcm+vdiff/2*(1+rfac)/rfac} ac 0.5
Vsrc_n src_n 0 dc {vcm-vdiff/2*(1+rfac)/rfac} ac 0.5 180
Rsrc_p src_p pad_p 50
Rsrc_n src_n pad_n 50
Xterm pad_p pad_n vcm vsup 0 rx_term

* Load the pads with the wire to the ctle
Cwire_in_p pad_p 0 {5f*cfac}
Cwire_in_n pad_n 0 {5f*cfac}

* Set the code pins from the bits of the code parameter
Vc4 ctle4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 ctle3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 ctle2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 ctle1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 ctle0 0 {vdd*(code-2*floor(code/2))}
Vcal cal 0 {vdd*calmode}

Xctle pad_p pad_n out_p out_n ctle4 ctle3 ctle2 ctle1 ctle0 cal vbn_ctle vsup_ctle 0 ctle

* Load the outputs with the wire to the summers
Cwire_out_p out_p 0 {4f*cfac}
Cwire_out_n out_n 0 {4f*cfac}

* Load with both summers, taps at zero
Xsum_e out_p out_n sum_e_p sum_e_n 0 vsup 0 vsup 0 0 0 0 0 0 0 0 0 0 0 0 vbn_sum vbn_tap vsup 0 dfe_summer
Xsum_o out_p out_n sum_o_p sum_o_n 0 vsup 0 vsup 0 0 0 0 0 0 0 0 0 0 0 0 vbn_sum vbn_tap vsup 0 dfe_summer

* Start Newton near the operating point
* Without the nodesets ngspice has returned a diverged solution (nodes near
* 1e45 V) with no error at some codes, so every code's point is also checked
* below. Going straight to source stepping takes a third of the time of the
* default gmin stepping on this deck. keepopinfo keeps the operating point of
* each AC run as a plot of its own, so no code needs a separate op.
.nodeset v(vbn_ctle)=0.33 v(out_p)=0.47 v(out_n)=0.47 v(xctle.src_p)=0.24 v(xctle.src_n)=0.24
.options noopiter gminsteps=0 keepopinfo

.control
set width=200

* Keep results in the constant plot across analyses
* Every check starts failed and passes only if its expression evaluates,
* because ngspice skips a let whose vectors are missing.
let failures = 0
let ok = 0
let peaks = vector(32)
let gains = vector(32)
let margins_in = vector(32)
let margins_tail = vector(32)
let out_cm = 0
let supply_ma = 0
let margin_in = 0
let margin_tail = 0

* Sweep the codes
* The code pins are set with alter, which needs no reset of the circuit. Each
* code's AC run finds its own operating point, which is checked in the plot
* that keepopinfo leaves before the AC plot. The load drop checks that the
* bias current tracks the load resistors.
let vdd_level = @vsup[dc]
let level = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = vdd_level*(floor($c/2^$bit) - 2*floor($c/2^($bit + 1)))
    alter Vc$bit dc = level
  end
  ac lin 3 1e6 8e9
  let ok = 0
  let ok = (abs(frequency[0]-1e6) lt 1) and (abs(frequency[2]-8e9) lt 1)
  if ok eq 0
    echo "ERROR: the AC run of code $c is not at 1 MHz and 8 GHz"
    let failures = failures + 1
  end
  let gain = db((v(out_p)-v(out_n))/(v(pad_p)-v(pad_n)))
  let gains[$c] = gain[0]
  let peaks[$c] = gain[2]-gain[0]
  let g_dc = gains[$c]
  let g_pk = peaks[$c]
  echo "ctle_dc_db_c$c = $&g_dc"
  echo "ctle_peak_8g_db_c$c = $&g_pk"
  setplot previous
  let ok = 0
  let half = v(vsup)/2
  let ok = (length(v(out_p)) eq 1) and (((v(ctle4) gt half)*16 + (v(ctle3) gt half)*8 + (v(ctle2) gt half)*4 + (v(ctle1) gt half)*2 + (v(ctle0) gt half)) eq $c)
  if ok eq 0
    echo "ERROR: the operating point of code $c is missing or its pins do not carry the code"
    let failures = failures + 1
  end
  let drop = v(vsup) - (v(out_p)+v(out_n))/2
  let ok = 0
  let ok = (drop gt 0.17) and (drop lt 0.28)
  if ok eq 0
    echo "ERROR: code $c has no valid operating point (load drop $&drop V)"
    let failures = failures + 1
  end
  let m_in_p = (v(out_n)-v(xctle.src_p)-@n.xctle.nin_p[vdssat])*1e3
  let m_in_n = (v(out_p)-v(xctle.src_n)-@n.xctle.nin_n[vdssat])*1e3
  let m_tail_p = (v(xctle.src_p)-@n.xctle.ntail_p[vdssat])*1e3
  let m_tail_n = (v(xctle.src_n)-@n.xctle.ntail_n[vdssat])*1e3
  let margins_in[$c] = (m_in_p+m_in_n-abs(m_in_p-m_in_n))/2
  let margins_tail[$c] = (m_tail_p+m_tail_n-abs(m_tail_p-m_tail_n))/2
  destroy all
end

* Reduce the sweep
let steps = peaks[1,31] - peaks[0,30]
let reversals = mean(steps lt 0)*length(steps)
let step_max = vecmax(steps)
let peak_min = peaks[0]
let peak_max = peaks[31]
let dc_min = vecmin(gains)
let dc_max = vecmax(gains)
let margin_in = vecmin(margins_in)
let margin_tail = vecmin(margins_tail)
echo "ctle_peaking_min_db = $&peak_min"
echo "ctle_peaking_max_db = $&peak_max"
echo "ctle_peaking_step_max_db = $&step_max"
echo "ctle_peaking_reversals = $&reversals"
echo "ctle_dc_gain_min_db = $&dc_min"
echo "ctle_dc_gain_max_db = $&dc_max"
echo "ctle_sat_margin_in_mv = $&margin_in"
echo "ctle_sat_margin_tail_mv = $&margin_tail"

* Read the operating point at code 0
* Allow an off tail 1% of the supply current, because the big slvt tails leak
* up to 5.4 uA at 105 C.
alterparam code = 0
reset
op
let out_cm = (v(out_p)+v(out_n))/2
let supply_ma = -i(Vsup_ctle)*1e3
let dummy_ua = @n.xctle.ntail_dummy[ids]*1e6
echo "ctle_out_cm_v = $&out_cm"
echo "ctle_supply_ma = $&supply_ma"
echo "ctle_dummy_off_ua = $&dummy_ua"
let ok = 0
let ok = dummy_ua lt 10*supply_ma
if ok eq 0
  echo "ERROR: the dummy tail conducts in normal mode"
  let failures = failures + 1
end
destroy all

* Apply 100 mV at the pads in normal mode
alterparam vdiff = 0.1
reset
op
let pad_mv = (v(pad_p)-v(pad_n))*1e3
let norm_mv = (v(out_p)-v(out_n))*1e3
echo "ctle_dc_in_mv = $&pad_mv"
echo "ctle_norm_out_mv = $&norm_mv"
destroy all

* Apply the same in cal
alterparam calmode = 1
reset
op
let cal_mv = (v(out_p)-v(out_n))*1e3
let cal_cm = (v(out_p)+v(out_n))/2
let cal_cm_shift_mv = (cal_cm-out_cm)*1e3
let main_ua = (@n.xctle.ntail_p[ids]+@n.xctle.ntail_n[ids])*1e6
let m_dum_p = (v(out_n)-v(xctle.src_dummy)-@n.xctle.ndum_p[vdssat])*1e3
let m_dum_n = (v(out_p)-v(xctle.src_dummy)-@n.xctle.ndum_n[vdssat])*1e3
let margin_dummy = (m_dum_p+m_dum_n-abs(m_dum_p-m_dum_n))/2
let margin_dummy_tail = (v(xctle.src_dummy)-@n.xctle.ntail_dummy[vdssat])*1e3
echo "ctle_cal_out_mv = $&cal_mv"
echo "ctle_cal_out_cm_v = $&cal_cm"
echo "ctle_cal_cm_shift_mv = $&cal_cm_shift_mv"
echo "ctle_main_off_ua = $&main_ua"
echo "ctle_sat_margin_dummy_mv = $&margin_dummy"
echo "ctle_sat_margin_dummy_tail_mv = $&margin_dummy_tail"
let ok = 0
let ok = main_ua lt 10*supply_ma
if ok eq 0
  echo "ERROR: the main tails conduct in cal"
  let failures = failures + 1
end
let margins = vector(4)
let margins[0] = margin_in
let margins[1] = margin_tail
let margins[2] = margin_dummy
let margins[3] = margin_dummy_tail
let margin_min = vecmin(margins)
echo "ctle_sat_margin_min_mv = $&margin_min"
let ok = 0
let ok = margin_min gt 0
if ok eq 0
  echo "ERROR: a device of the signal path or the dummies leaves saturation"
  let failures = failures + 1
end
destroy all

* Fail the run on any broken state
echo "ctle_failures = $&failures"
if failures gt 0
  quit 1
end
.endc
.end
