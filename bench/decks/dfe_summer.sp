* DFE summer bench

.include spice/dfe_summer.sp
.include spice/rx_bias.sp
.include spice/slicer.sp
.include spice/wire_loads.sp
* Scale the wire loads of the slice's table, 2 for the doubled-load runs
.param wlf=1

* Give each block its own supply
Vref vdd_ref 0 {vdd}
Veven vdd_even 0 {vdd}
Vodd vdd_odd 0 {vdd}
Vquiet vdd_quiet 0 {vdd}
Vladder vdd_ladder 0 {vdd}

* Bias the summers from rx_bias
Iref vdd_ref iref 20u
Xbias iref vbn_ctle vbn vbt vdd_ref 0 rx_bias

* Model the CTLE output as a Thevenin source
* The CTLE's current tracks its load, so its output common mode is a fixed
* fraction of the supply (0.476 V at tt). Bin_p and Bin_n below add the DC
* input of the step table.
Vcm cm 0 {0.68*vdd}
Vin_p src_p offset_p dc 0 ac 0.5
Vin_n src_n offset_n dc 0 ac 0.5 180
Rsrc_p src_p in_p {150*rfac}
Rsrc_n src_n in_n {150*rfac}
Rquiet_p src_p in_quiet_p {150*rfac} noisy=0
Rquiet_n src_n in_quiet_n {150*rfac} noisy=0
Cwire_quiet_p in_quiet_p 0 {wire_ctle_p*cfac*wlf}
Cwire_quiet_n in_quiet_n 0 {wire_ctle_n*cfac*wlf}
Cwire_in_p in_p 0 {wire_ctle_p*cfac*wlf}
Cwire_in_n in_n 0 {wire_ctle_n*cfac*wlf}

* Step the tap states along one DC sweep
* Every tap state that the bench reads lies on the path of Vstep, so one sweep
* measures them all. The controls ramp between integer steps, and the sweep
* takes quarter steps, so each point starts close to the last solution. A sign
* or data bit takes two steps to change. Codes and signs never ramp down,
* because Newton often fails where they fall. Where a sweep of codes must start
* again at 0, the table jumps there in one quarter step, and that point gets
* its operating point from scratch. The integer steps hold these states:
*   -2          taps off, 100 mV at the inputs
*   0 to 31     tap 2 codes 0 to 31, d2 low
*   33          tap 2 negative at full scale, d2 low
*   34 to 65    tap 2 codes 0 to 31, d2 high
*   67          tap 2 negative at full scale, d2 high
*   68 to 99    tap 3 codes 0 to 31, d3 low, tap 2 at full scale, d2 low
*   101         d2 high on both taps at full scale
*   105, 107    tap 3 negative, then tap 2 negative as well, d3 low
*   108 to 139  tap 3 codes 0 to 31, d3 high
*   141         tap 3 negative at full scale, d3 high
* Newton can still fail where the small sign inverters switch (at ss_cold, a
* point of each sign ramp), and ngspice then solves that point from scratch.
Vstep step 0 0
Bmag2 mag2 0 v = pwl(v(step), -2,0, 0,0, 31,31, 33,31, 33.25,0, 34,0, 65,31, 141,31)
Bmag3 mag3 0 v = pwl(v(step), -2,0, 0,0, 68,0, 99,31, 107,31, 107.25,0, 108,0, 139,31, 141,31)
Bsign2 t2_5 0 v = {vdd}*pwl(v(step), -2,0, 0,0, 31,0, 33,1, 33.25,0, 65,0, 67,1, 67.25,0, 105,0, 107,1, 107.25,0, 141,0)
Bsign3 t3_5 0 v = {vdd}*pwl(v(step), -2,0, 0,0, 103,0, 105,1, 107,1, 107.25,0, 139,0, 141,1)
Bdata2 d2_level 0 v = {vdd}*pwl(v(step), -2,0, 0,0, 33,0, 33.25,1, 67,1, 67.25,0, 99,0, 101,1, 103,0, 141,0)
Bdata3 d3_drive 0 v = {vdd}*pwl(v(step), -2,0, 0,0, 107,0, 107.25,1, 141,1)
Bin_p offset_p cm v = 0.05*pwl(v(step), -2,1, 0,0, 141,0)
Bin_n offset_n cm v = -0.05*pwl(v(step), -2,1, 0,0, 141,0)

* Split each magnitude into bit levels
* Between integer codes each bit ramps from its level at one code to its level
* at the next, so no bit steps between sweep points.
.func code_bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
.func ramp_bit(value, weight) {code_bit(floor(value), weight) + (value - floor(value))*(code_bit(floor(value) + 1, weight) - code_bit(floor(value), weight))}
Bt2_4 t2_4 0 v = {vdd}*ramp_bit(v(mag2), 16)
Bt2_3 t2_3 0 v = {vdd}*ramp_bit(v(mag2), 8)
Bt2_2 t2_2 0 v = {vdd}*ramp_bit(v(mag2), 4)
Bt2_1 t2_1 0 v = {vdd}*ramp_bit(v(mag2), 2)
Bt2_0 t2_0 0 v = {vdd}*ramp_bit(v(mag2), 1)
Bt3_4 t3_4 0 v = {vdd}*ramp_bit(v(mag3), 16)
Bt3_3 t3_3 0 v = {vdd}*ramp_bit(v(mag3), 8)
Bt3_2 t3_2 0 v = {vdd}*ramp_bit(v(mag3), 4)
Bt3_1 t3_1 0 v = {vdd}*ramp_bit(v(mag3), 2)
Bt3_0 t3_0 0 v = {vdd}*ramp_bit(v(mag3), 1)

* Drive the even tap data
* d2 and d3 take their DC levels from the step table. In the transient
* Vd2_edge adds a 15 ps rise to d2_drive, and each complement follows its
* drive, so d2 and d2b cross together. One inverter drives each net, and each
* net carries its wire from the slice's table.
Vd2_edge d2_drive d2_level dc 0 pwl(0 0 20p 0 35p {vdd})
Bd2b_drive d2b_drive 0 v = {vdd} - v(d2_drive)
Bd3b_drive d3b_drive 0 v = {vdd} - v(d3_drive)
Nd2b_n d2b d2_drive 0 0 nmos_slvt l=20n nfin=8
Nd2b_p d2b d2_drive vdd_ref vdd_ref pmos_slvt l=20n nfin=8
Nd2_n d2 d2b_drive 0 0 nmos_slvt l=20n nfin=8
Nd2_p d2 d2b_drive vdd_ref vdd_ref pmos_slvt l=20n nfin=8
Nd3b_n d3b d3_drive 0 0 nmos_slvt l=20n nfin=8
Nd3b_p d3b d3_drive vdd_ref vdd_ref pmos_slvt l=20n nfin=8
Nd3_n d3 d3b_drive 0 0 nmos_slvt l=20n nfin=8
Nd3_p d3 d3b_drive vdd_ref vdd_ref pmos_slvt l=20n nfin=8
Cwire_d2 d2 0 {wire_l_e*cfac*wlf}
Cwire_d2b d2b 0 {wire_lb_e*cfac*wlf}
Cwire_d3 d3 0 {wire_m_o*cfac*wlf}
Cwire_d3b d3b 0 {wire_mb_o*cfac*wlf}

* Hold the other taps static
Vstatic_low static_low 0 0
Vstatic_high static_high 0 {vdd}

* Place the summers
Xeven in_p in_n out_ep out_en d2 d2b d3 d3b t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd_even 0 dfe_summer wlf={wlf}
Xodd in_p in_n out_op out_on static_low static_high static_low static_high t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd_odd 0 dfe_summer wlf={wlf}

* Copy the even summer behind noiseless source resistors
* It also takes equal and opposite AC currents at its outputs in a second AC
* run, which gives the admittance of one side with its loads, and equal ones
* in a third, which shows any peaking of the common-mode loop.
Xquiet in_quiet_p in_quiet_n out_qp out_qn static_low static_high static_low static_high t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd_quiet 0 dfe_summer wlf={wlf}
Iport_p 0 out_qp dc 0 ac 0
Iport_n 0 out_qn dc 0 ac 0 180

* Take the level the summer must hold from a slicer's ladders
Xladder ladder_in ladder_in 0 0 0 0 0 0 0 0 0 0 ladder_q ladder_qb vdd_ladder 0 slicer wlf={wlf}
Vladder_in ladder_in 0 {0.72*vdd}

* Pass rfac to the control block as a node voltage
Vrfac rfac_probe 0 {rfac}

* Load the outputs with slicer inputs and wire
* Each slicer leg is a 6-fin SLVT input device held in saturation.
Vslicer_drain slicer_drain 0 0.35
Nload_ep1 slicer_drain out_ep 0 0 nmos_slvt l=20n nfin=6
Nload_ep2 slicer_drain out_ep 0 0 nmos_slvt l=20n nfin=6
Nload_ep3 slicer_drain out_ep 0 0 nmos_slvt l=20n nfin=6
Nload_en1 slicer_drain out_en 0 0 nmos_slvt l=20n nfin=6
Nload_en2 slicer_drain out_en 0 0 nmos_slvt l=20n nfin=6
Nload_en3 slicer_drain out_en 0 0 nmos_slvt l=20n nfin=6
Nload_op1 slicer_drain out_op 0 0 nmos_slvt l=20n nfin=6
Nload_op2 slicer_drain out_op 0 0 nmos_slvt l=20n nfin=6
Nload_on1 slicer_drain out_on 0 0 nmos_slvt l=20n nfin=6
Nload_on2 slicer_drain out_on 0 0 nmos_slvt l=20n nfin=6
Cwire_ep out_ep 0 {(wire_sum_e_p + 3*wire_slicer_in_p)*cfac*wlf}
Cwire_en out_en 0 {(wire_sum_e_n + 3*wire_slicer_in_n)*cfac*wlf}
Cwire_op out_op 0 {(wire_sum_o_p + 2*wire_slicer_in_p)*cfac*wlf}
Cwire_on out_on 0 {(wire_sum_o_n + 2*wire_slicer_in_n)*cfac*wlf}
Nload_qp1 slicer_drain out_qp 0 0 nmos_slvt l=20n nfin=6
Nload_qp2 slicer_drain out_qp 0 0 nmos_slvt l=20n nfin=6
Nload_qp3 slicer_drain out_qp 0 0 nmos_slvt l=20n nfin=6
Nload_qn1 slicer_drain out_qn 0 0 nmos_slvt l=20n nfin=6
Nload_qn2 slicer_drain out_qn 0 0 nmos_slvt l=20n nfin=6
Nload_qn3 slicer_drain out_qn 0 0 nmos_slvt l=20n nfin=6
Cwire_qp out_qp 0 {(wire_sum_e_p + 3*wire_slicer_in_p)*cfac*wlf}
Cwire_qn out_qn 0 {(wire_sum_e_n + 3*wire_slicer_in_n)*cfac*wlf}

* Shunt every node by 1 Gohm, because the operating points at ff failed both
* gmin and source stepping without it.
* Go straight to gmin stepping for every operating point from scratch. Newton
* alone does not converge on this deck in 1000 iterations. Source stepping
* converges, but the sweep points after it then fail. gmin stepping with the
* default 50 iterations a step takes a third of the iterations it took with
* 200.
.option method=gear rshunt=1e9 noopiter keepopinfo
.control
* Keep results in the const plot
* Every analysis opens a new plot, and only const vectors stay visible.
setplot const
let vddv = 0
let rf = 0
let ladder = 0
let gain_dc = 0
let half = 0
let low_edge = 0
let high_edge = 0
let cm_error = 0
let failures = 0

* Measure the small-signal response
ac dec 20 1meg 200g
let gain = db(v(out_ep) - v(out_en))
let gain_dc = gain[0]
let target = gain_dc - 3
meas ac bw_hz when gain = $&target fall=1
meas ac gain_8g find gain at=8g
let bw = bw_hz/1e9
echo "sum_gain_db = $&gain_dc"
echo "sum_bw_ghz = $&bw"
echo "sum_gain_8g_db = $&gain_8g"

* Check the operating point with taps off
* keepopinfo leaves the operating point of the AC run in the plot before it.
setplot previous
if length(v(out_ep)) ne 1
  echo "Error: the AC run left no operating point"
  let failures = failures + 1
end
let vddv = v(vdd_even)
let rf = v(rfac_probe)
let ladder = (v(xladder.dac_n) + v(xladder.dac_p))/2
let half = vddv/2
let low_edge = 0.1*vddv
let high_edge = 0.9*vddv
let cm_off = (v(out_ep) + v(out_en))/2
let cm_error = (cm_off - ladder)*1000
let idd0 = -i(Veven)*1000
let tail0 = v(xeven.tail_p)
echo "sum_ladder_level_v = $&ladder"
echo "sum_out_cm_v = $&cm_off"
echo "sum_cm_error_taps_off_mv = $&cm_error"
echo "sum_tail_node_v = $&tail0"
echo "sum_injector_gate_v = $&v(xeven.cm_out)"
echo "sum_supply_taps_off_ma = $&idd0"

* Check saturation of the input pair and the main tail
let pair_margin = (cm_off - tail0 - @n.xeven.nin_p1[vdssat])*1000
let tail_margin = (tail0 - @n.xeven.ntail_p1[vdssat])*1000
echo "sum_sat_margin_pair_mv = $&pair_margin"
echo "sum_sat_margin_tail_mv = $&tail_margin"
if pair_margin < 0
  echo "Error: the summer input pair is out of saturation"
  let failures = failures + 1
end
if tail_margin < 0
  echo "Error: the summer tail is out of saturation"
  let failures = failures + 1
end

* Read the output capacitance of one side at 10 GHz
alter @vin_p[acmag] = 0
alter @vin_n[acmag] = 0
alter @iport_p[acmag] = 1m
alter @iport_n[acmag] = 1m
ac lin 3 9.9g 10.1g
let susceptance = imag(1e-3/v(out_qp))
let cap_ff = susceptance[1]/(2*pi*10e9)*1e15
echo "sum_out_cap_ff = $&cap_ff"

* Drive the outputs in common mode and look for peaking
alter @iport_n[acphase] = 0
ac dec 20 1meg 100g
let zcm = mag(v(out_qp))/1e-3
meas ac zcm_peak max zcm
meas ac zcm_low find zcm at=1meg
let cm_peak_ratio = zcm_peak/(170*rf)
echo "sum_cm_impedance_peak_ratio = $&cm_peak_ratio"
echo "sum_cm_impedance_dc_ohm = $&zcm_low"
alter @iport_n[acphase] = 180
alter @iport_p[acmag] = 0
alter @iport_n[acmag] = 0
alter @vin_p[acmag] = 0.5
alter @vin_n[acmag] = 0.5

* Integrate the output noise past the pole
noise v(out_ep, out_en) Vin_p dec 20 1meg 300g
let noise_uv = onoise_total*1e6
echo "sum_noise_with_source_uv_rms = $&noise_uv"
noise v(out_qp, out_qn) Vin_p dec 20 1meg 300g
let noise_uv = onoise_total*1e6
echo "sum_noise_uv_rms = $&noise_uv"

* Sweep the tap states
dc Vstep -2 141 0.25

* Compare a 100 mV input with the small-signal gain
let swing = v(out_ep)[0] - v(out_en)[0]
let linear = 0.1*10^(gain_dc/20)
let compression = (1 - swing/linear)*100
echo "sum_compression_100mv_pct = $&compression"

* Drop the points before step 0, so that index 4 x holds step x
let diff = (v(out_ep) - v(out_en))*1000
let diff = diff[8, length(diff) - 1]
let level = (v(out_ep) + v(out_en))/2
let level = level[8, length(level) - 1]
let supply = -i(Veven)*1000
let supply = supply[8, length(supply) - 1]

* Decode the state that the summers saw at every point
* The state packs both codes, both signs and both data bits as code2 +
* 32 code3 + 1024 (sign2 + 2 d2 + 4 sign3 + 8 d3). rail is the largest
* distance of a code, sign or data net from its nearer rail.
let state = 0*v(out_ep)
let rail = 0*v(out_ep)
foreach bit 0 1 2 3 4
  let weight = 2^$bit
  let state = state + weight*(v(t2_$bit) gt half) + 32*weight*(v(t3_$bit) gt half)
end
let state = state + 1024*((v(t2_5) gt half) + 2*(v(d2) gt v(d2b)) + 4*(v(t3_5) gt half) + 8*(v(d3) gt v(d3b)))
foreach node t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 d2 d2b d3 d3b
  let gap = abs(v($node) - vddv*(v($node) gt half))
  let rail = (rail + gap + abs(rail - gap))/2
end
if (state[0] ne 0) | (rail[0] gt 1e-3)
  echo "Error: step -2 does not have the taps off"
  let failures = failures + 1
end
let state = state[8, length(state) - 1]
let rail = rail[8, length(rail) - 1]

* Read the codes of both taps
* b2 and b3 are half the output change when the tap data go from low to high.
let b2 = vector(32)
let b3 = vector(32)
let points = vector(4)
let wanted = vector(4)
let c = 0
while c < 32
  let points[0] = 4*c
  let points[1] = 4*(34 + c)
  let points[2] = 4*(68 + c)
  let points[3] = 4*(108 + c)
  let wanted[0] = c
  let wanted[1] = c + 2048
  let wanted[2] = 31 + 32*c
  let wanted[3] = 31 + 32*c + 8192
  let k = 0
  while k < 4
    let i = points[k]
    if (state[i] ne wanted[k]) | (rail[i] gt 1e-3)
      let at = i/4
      let want = wanted[k]
      echo "Error: step $&at does not hold state $&want"
      let failures = failures + 1
    end
    let k = k + 1
  end
  let b2[c] = (diff[4*c] - diff[4*(34 + c)])/2
  let b3[c] = (diff[4*(68 + c)] - diff[4*(108 + c)])/2
  let c = c + 1
end

* Check the single states
compose points values 132 268 396 404 420 428 564
compose wanted values 1055 3103 1023 3071 5119 6143 13311
let k = 0
while k < 7
  let i = points[k]
  if (state[i] ne wanted[k]) | (rail[i] gt 1e-3)
    let at = i/4
    let want = wanted[k]
    echo "Error: step $&at does not hold state $&want"
    let failures = failures + 1
  end
  let k = k + 1
end

* Reduce tap 2
let steps = b2[1,31] - b2[0,30]
let tap2_fs = b2[31]
let tap2_lsb = tap2_fs/31
let tap2_error = vecmax(abs(steps - tap2_lsb))/tap2_lsb
let tap2_reversals = mean(steps le 0)*31
let tap2_negative = (diff[132] - diff[268])/2
echo "tap2_fs_mv = $&tap2_fs"
echo "tap2_lsb_mv = $&tap2_lsb"
echo "tap2_step_error_lsb = $&tap2_error"
echo "tap2_reversals = $&tap2_reversals"
echo "tap2_fs_negative_mv = $&tap2_negative"

* Reduce tap 3
let steps = b3[1,31] - b3[0,30]
let tap3_fs = b3[31]
let tap3_lsb = tap3_fs/31
let tap3_error = vecmax(abs(steps - tap3_lsb))/tap3_lsb
let tap3_reversals = mean(steps le 0)*31
let tap3_negative = (diff[420] - diff[564])/2
echo "tap3_fs_mv = $&tap3_fs"
echo "tap3_lsb_mv = $&tap3_lsb"
echo "tap3_step_error_lsb = $&tap3_error"
echo "tap3_reversals = $&tap3_reversals"
echo "tap3_fs_negative_mv = $&tap3_negative"

* Read both taps at full scale
* Tap 2 is read again on top of tap 3, where the outputs sit tap 3 apart, so
* a full scale that holds here shows that the output stage is linear over the
* swing the taps add.
let tap2_on_tap3 = (diff[396] - diff[404])/2
let full_cm = level[396]
let full_supply = supply[396]
let cm_error_full = (full_cm - ladder)*1000
let cm_negative = level[428]
let cm_error_negative = (cm_negative - ladder)*1000
echo "tap2_fs_on_tap3_mv = $&tap2_on_tap3"
echo "sum_out_cm_taps_full_v = $&full_cm"
echo "sum_cm_error_taps_full_mv = $&cm_error_full"
echo "sum_supply_ma = $&full_supply"
echo "sum_out_cm_taps_negative_v = $&cm_negative"
echo "sum_cm_error_taps_negative_mv = $&cm_error_negative"
let cm_worst = abs(cm_error)
if abs(cm_error_full) > cm_worst
  let cm_worst = abs(cm_error_full)
end
if abs(cm_error_negative) > cm_worst
  let cm_worst = abs(cm_error_negative)
end
echo "sum_cm_error_worst_mv = $&cm_worst"

* Time the tap 2 step from a latch edge
* Step 99 holds both taps at positive full scale with d2 and d3 low, and
* Vd2_edge raises d2 at 20 ps.
alter Vstep dc = 99
tran 0.5p 220p 0 0.5p
let state = 0*time
foreach bit 0 1 2 3 4
  let weight = 2^$bit
  let state = state + weight*(v(t2_$bit) gt half) + 32*weight*(v(t3_$bit) gt half)
end
let state = state + 1024*((v(t2_5) gt half) + 2*(v(d2) gt v(d2b)) + 4*(v(t3_5) gt half) + 8*(v(d3) gt v(d3b)))
if (state[0] ne 1023) | (state[length(state) - 1] ne 3071)
  echo "Error: the transient does not take d2 high on both taps at full scale"
  let failures = failures + 1
end
let diff = (v(out_ep) - v(out_en))*1000
meas tran diff_end find diff at=220p
meas tran d2_edge when v(d2) = $&half rise=1
meas tran d2_start when v(d2) = $&low_edge rise=1
meas tran d2_end when v(d2) = $&high_edge rise=1
let edge_ps = (d2_end - d2_start)*1e12
echo "tap_data_edge_ps = $&edge_ps"
let error = abs(diff - diff_end)
meas tran settle when error = 1 cross=last
let settle_ps = (settle - d2_edge)*1e12
echo "tap2_settle_ps = $&settle_ps"

* Fail the run on any broken state
echo "sum_failures = $&failures"
if failures gt 0
  quit 1
end
.endc

.end
