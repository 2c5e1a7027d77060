* Slicer block bench

.include spice/slicer.sp
.include spice/wire_loads.sp
* Scale the wire loads of the slice's table, 2 for the doubled-load runs
.param wlf=1

* Set the supplies, and the input common mode at the ladders' level for code 0
.param vcm={807/1121*vdd}
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vsup_toggle vdd_toggle 0 {vdd}
Vsup_still vdd_still 0 {vdd}
Vsup_top vdd_top 0 {vdd}
Vsup_bottom vdd_bottom 0 {vdd}
Vhalf half 0 {vdd/2}

* Drive an 8 GHz clock with 20 ps edges through a CMOS buffer
Vck ck_src 0 pulse(0 {vdd} 90p 20p 20p 42.5p 125p)
Rck ck_src ck_in 100
Nck1_p ck_mid ck_in vdd vdd pmos_slvt l=20n nfin=4
Nck1_n ck_mid ck_in 0 0 nmos_slvt l=20n nfin=4
Nck2_p clk ck_mid vdd vdd pmos_slvt l=20n nfin=12
Nck2_n clk ck_mid 0 0 nmos_slvt l=20n nfin=12
Cck clk 0 {wire_clk_e*cfac*wlf}

* Alternate the inputs at 1, 5 and 50 mV overdrive, code 0
* The input flips 50 ps before each rising clk edge, so q toggles every cycle.
Vod1_p od1_p 0 pulse({vcm-0.0005} {vcm+0.0005} 58p 5p 5p 120p 250p)
Vod1_n od1_n 0 pulse({vcm+0.0005} {vcm-0.0005} 58p 5p 5p 120p 250p)
Vod5_p od5_p 0 pulse({vcm-0.0025} {vcm+0.0025} 58p 5p 5p 120p 250p)
Vod5_n od5_n 0 pulse({vcm+0.0025} {vcm-0.0025} 58p 5p 5p 120p 250p)
Vod50_p od50_p 0 pulse({vcm-0.025} {vcm+0.025} 58p 5p 5p 120p 250p)
Vod50_n od50_n 0 pulse({vcm+0.025} {vcm-0.025} 58p 5p 5p 120p 250p)
Xod1 od1_p od1_n clk 0 0 0 0 0 0 0 0 0 q1 qb1 vdd 0 slicer wlf={wlf}
Xod5 od5_p od5_n clk 0 0 0 0 0 0 0 0 0 q5 qb5 vdd 0 slicer wlf={wlf}
Xod50 od50_p od50_n clk 0 0 0 0 0 0 0 0 0 q50 qb50 vdd_toggle 0 slicer wlf={wlf}
Cq1 q1 0 {(1.5f + wire_dpe*wlf)*cfac}
Cq5 q5 0 {(1.5f + wire_dpe*wlf)*cfac}
Cq50 q50 0 {(1.5f + wire_dpe*wlf)*cfac}
Cqb1 qb1 0 {wire_dpeb*cfac*wlf}
Cqb5 qb5 0 {wire_dpeb*cfac*wlf}
Cqb50 qb50 0 {wire_dpeb*cfac*wlf}

* Hold the clock low for the ladder current at code 0 and both ends
Xstill vcm_node vcm_node 0 0 0 0 0 0 0 0 0 0 qs qbs vdd_still 0 slicer wlf={wlf}
Xtop vcm_node vcm_node 0 0 high high high high high high high high qt qbt vdd_top 0 slicer wlf={wlf}
Xbottom vcm_node vcm_node 0 high 0 0 0 0 0 0 0 0 qbot qbbot vdd_bottom 0 slicer wlf={wlf}
Vcm_node vcm_node 0 {vcm}

* Ramp the inputs through the threshold
* Each input rises by 20 mV over 6 ns, 0.4 mV per cycle, from 10 mV below the
* nominal threshold, so the first rising q marks the threshold.
Vr0 r0_p 0 pwl(0 {vcm-0.01} 6.1n {vcm+0.01})
Vr0n r0_n 0 {vcm}
Vr16 r16_p 0 pwl(0 {vcm+0.01-0.01} 6.1n {vcm+0.01+0.01})
Vr16n r16_n 0 {vcm-0.01}
Vrm16 rm16_p 0 pwl(0 {vcm-0.01-0.01} 6.1n {vcm-0.01+0.01})
Vrm16n rm16_n 0 {vcm+0.01}
Vr64 r64_p 0 pwl(0 {vcm+0.04-0.01} 6.1n {vcm+0.04+0.01})
Vr64n r64_n 0 {vcm-0.04}
Vrm64 rm64_p 0 pwl(0 {vcm-0.04-0.01} 6.1n {vcm-0.04+0.01})
Vrm64n rm64_n 0 {vcm+0.04}
Xr0 r0_p r0_n clk 0 0 0 0 0 0 0 0 0 qr0 qbr0 vdd 0 slicer wlf={wlf}
Xr16 r16_p r16_n clk 0 0 0 0 high 0 0 0 0 qr16 qbr16 vdd 0 slicer wlf={wlf}
Xrm16 rm16_p rm16_n clk high high high high high 0 0 0 0 qrm16 qbrm16 vdd 0 slicer wlf={wlf}
Xr64 r64_p r64_n clk 0 0 high 0 0 0 0 0 0 qr64 qbr64 vdd 0 slicer wlf={wlf}
Xrm64 rm64_p rm64_n clk high high high 0 0 0 0 0 0 qrm64 qbrm64 vdd 0 slicer wlf={wlf}

* Step the code full scale for the ladder settling
* One flop-level inverter drives every code pin, from -256 (th8 alone high) to
* +255 at 1.2 ns and back at 3.7 ns, while the slicer keeps deciding at 8 GHz.
Vcode_rise code_rise_src 0 pwl(0 {vdd} 1.2n {vdd} 1.215n 0 3.7n 0 3.715n {vdd})
Vcode_fall code_fall_src 0 pwl(0 0 1.2n 0 1.215n {vdd} 3.7n {vdd} 3.715n 0)
Ncode_rise_n code_low code_rise_src 0 0 nmos_slvt l=20n nfin=4
Ncode_rise_p code_low code_rise_src vdd vdd pmos_slvt l=20n nfin=4
Ncode_fall_n code_high code_fall_src 0 0 nmos_slvt l=20n nfin=4
Ncode_fall_p code_high code_fall_src vdd vdd pmos_slvt l=20n nfin=4
Cw_code_low code_low 0 {wire_thpe0*cfac*wlf}
Cw_code_high code_high 0 {wire_thpe8*cfac*wlf}
Xstep vcm_node vcm_node clk code_high code_low code_low code_low code_low code_low code_low code_low code_low qst qbst vdd 0 slicer wlf={wlf}
Cqst qst 0 {(1.5f + wire_dpe*wlf)*cfac}
Cqbst qbst 0 {wire_dpeb*cfac*wlf}

.option method=gear maxstep=1p
.tran 1p 6.2n

.control
run
let half = v(half)[0]

* Measure clock to q, the later of the rising and falling outputs
meas tran tq1_rise trig v(clk) val=$&half rise=11 targ v(q1) val=$&half rise=1 td=1.33n
meas tran tq1_fall trig v(clk) val=$&half rise=10 targ v(q1) val=$&half fall=1 td=1.2n
meas tran tq5_rise trig v(clk) val=$&half rise=11 targ v(q5) val=$&half rise=1 td=1.33n
meas tran tq5_fall trig v(clk) val=$&half rise=10 targ v(q5) val=$&half fall=1 td=1.2n
meas tran tq50_rise trig v(clk) val=$&half rise=11 targ v(q50) val=$&half rise=1 td=1.33n
meas tran tq50_fall trig v(clk) val=$&half rise=10 targ v(q50) val=$&half fall=1 td=1.2n

* Measure the supply and ladder currents
meas tran i_toggle avg i(vsup_toggle) from=1.09n to=3.09n
meas tran i_still avg i(vsup_still) from=1.09n to=3.09n
meas tran i_top avg i(vsup_top) from=1.09n to=3.09n
meas tran i_bottom avg i(vsup_bottom) from=1.09n to=3.09n

* Read the thresholds from the ramps
meas tran th0 find v(r0_p) when v(qr0)=$&half rise=1 td=0.5n
meas tran ref0 find v(r0_n) when v(qr0)=$&half rise=1 td=0.5n
meas tran th16 find v(r16_p) when v(qr16)=$&half rise=1 td=0.5n
meas tran ref16 find v(r16_n) when v(qr16)=$&half rise=1 td=0.5n
meas tran thm16 find v(rm16_p) when v(qrm16)=$&half rise=1 td=0.5n
meas tran refm16 find v(rm16_n) when v(qrm16)=$&half rise=1 td=0.5n
meas tran th64 find v(r64_p) when v(qr64)=$&half rise=1 td=0.5n
meas tran ref64 find v(r64_n) when v(qr64)=$&half rise=1 td=0.5n
meas tran thm64 find v(rm64_p) when v(qrm64)=$&half rise=1 td=0.5n
meas tran refm64 find v(rm64_n) when v(qrm64)=$&half rise=1 td=0.5n

* Sample the threshold at every rising clk edge
* The threshold is v(dac_n) - v(dac_p) at the instant the slicer decides. The
* kickback of each decision is gone by the next edge, so the samples carry
* none of the ripple between edges.
let ladder = (v(xstep.dac_n) - v(xstep.dac_p))*1000
let ladder_cm = (v(xstep.dac_n) + v(xstep.dac_p))/2
let samples = vector(48)
let stamps = vector(48)
foreach edge 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48
  meas tran edge_time when v(clk)=$&half rise=$edge
  meas tran edge_value find ladder when v(clk)=$&half rise=$edge
  let stamps[$edge - 1] = edge_time
  let samples[$edge - 1] = edge_value
end
if vecmin(stamps[1,47] - stamps[0,46]) < 120p
  echo "Error: clock edges missing from the threshold samples"
end
meas tran code_up when v(code_low)=$&half rise=1
meas tran code_down when v(code_low)=$&half fall=1
meas tran cm_low find ladder_cm at=1.19n
meas tran cm_high find ladder_cm at=3.69n

* Time the settling after each full-scale step
* The final value is the last sample before the next step, and the settling
* time runs from the code pins' crossing to the first edge from which every
* sample stays within one code step of it.
let before_up = samples[8]
let top_index = 28
let bottom_index = 47
let ladder_high = samples[top_index]
let ladder_low = samples[bottom_index]
if stamps[top_index] > 3.7n
  echo "Error: the last sample before the step down comes after it"
end
let code_step_mv = (ladder_high - ladder_low)/511
let index = top_index
while abs(samples[index] - ladder_high) <= code_step_mv
  let index = index - 1
end
let settle_rise_ns = (stamps[index + 1] - code_up)*1e9
let index = bottom_index
while abs(samples[index] - ladder_low) <= code_step_mv
  let index = index - 1
end
let settle_fall_ns = (stamps[index + 1] - code_down)*1e9
let start_error = abs(before_up - ladder_low)/code_step_mv

let clk_to_q_1mv_ps = 1e12*(tq1_rise + tq1_fall + abs(tq1_rise - tq1_fall))/2
let clk_to_q_5mv_ps = 1e12*(tq5_rise + tq5_fall + abs(tq5_rise - tq5_fall))/2
let clk_to_q_50mv_ps = 1e12*(tq50_rise + tq50_fall + abs(tq50_rise - tq50_fall))/2
let supply_ua_8ghz = -1e6*i_toggle
let ladder_ua_code0 = -1e6*i_still
let ladder_ua_top = -1e6*i_top
let ladder_ua_bottom = -1e6*i_bottom
let threshold_0_mv = 1e3*(th0 - ref0)
let threshold_16_mv = 1e3*(th16 - ref16)
let threshold_m16_mv = 1e3*(thm16 - refm16)
let threshold_64_mv = 1e3*(th64 - ref64)
let threshold_m64_mv = 1e3*(thm64 - refm64)
let lsb_mv = (threshold_64_mv - threshold_m64_mv)/128
let ladder_cm_ratio = cm_low/v(vdd)[0]
let ladder_cm_shift_mv = (cm_high - cm_low)*1000
echo "clk_to_q_1mv_ps = $&clk_to_q_1mv_ps"
echo "clk_to_q_5mv_ps = $&clk_to_q_5mv_ps"
echo "clk_to_q_50mv_ps = $&clk_to_q_50mv_ps"
echo "supply_ua_8ghz = $&supply_ua_8ghz"
echo "ladder_ua_code0 = $&ladder_ua_code0"
echo "ladder_ua_code255 = $&ladder_ua_top"
echo "ladder_ua_code_m256 = $&ladder_ua_bottom"
echo "threshold_0_mv = $&threshold_0_mv"
echo "threshold_16_mv = $&threshold_16_mv"
echo "threshold_m16_mv = $&threshold_m16_mv"
echo "threshold_64_mv = $&threshold_64_mv"
echo "threshold_m64_mv = $&threshold_m64_mv"
echo "lsb_mv = $&lsb_mv"
echo "ladder_threshold_m256_mv = $&ladder_low"
echo "ladder_threshold_255_mv = $&ladder_high"
echo "ladder_code_step_mv = $&code_step_mv"
echo "ladder_cm_ratio = $&ladder_cm_ratio"
echo "ladder_cm_shift_mv = $&ladder_cm_shift_mv"
echo "ladder_start_error_lsb = $&start_error"
echo "ladder_settle_rise_ns = $&settle_rise_ns"
echo "ladder_settle_fall_ns = $&settle_fall_ns"
.endc

.end
