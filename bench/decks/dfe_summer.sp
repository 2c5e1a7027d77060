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
* fraction of the supply (0.476 V at tt).
Vcm cm 0 {0.68*vdd}
Vin_p src_p cm dc 0 ac 0.5
Vin_n src_n cm dc 0 ac 0.5 180
Rsrc_p src_p in_p {150*rfac}
Rsrc_n src_n in_n {150*rfac}
Rquiet_p src_p in_quiet_p {150*rfac} noisy=0
Rquiet_n src_n in_quiet_n {150*rfac} noisy=0
Cwire_quiet_p in_quiet_p 0 {wire_ctle_p*cfac*wlf}
Cwire_quiet_n in_quiet_n 0 {wire_ctle_n*cfac*wlf}
Cwire_in_p in_p 0 {wire_ctle_p*cfac*wlf}
Cwire_in_n in_n 0 {wire_ctle_n*cfac*wlf}

* Share the tap codes
* Each magnitude source is split into bit levels, so one DC sweep steps all 32
* codes and starts every point from the last solution.
Vmag2 mag2 0 0
Vmag3 mag3 0 0
Vt2_5 t2_5 0 0
Bt2_4 t2_4 0 v = {vdd}*(floor((v(mag2)+0.5)/16) - 2*floor((v(mag2)+0.5)/32))
Bt2_3 t2_3 0 v = {vdd}*(floor((v(mag2)+0.5)/8) - 2*floor((v(mag2)+0.5)/16))
Bt2_2 t2_2 0 v = {vdd}*(floor((v(mag2)+0.5)/4) - 2*floor((v(mag2)+0.5)/8))
Bt2_1 t2_1 0 v = {vdd}*(floor((v(mag2)+0.5)/2) - 2*floor((v(mag2)+0.5)/4))
Bt2_0 t2_0 0 v = {vdd}*(floor(v(mag2)+0.5) - 2*floor((v(mag2)+0.5)/2))
Vt3_5 t3_5 0 0
Bt3_4 t3_4 0 v = {vdd}*(floor((v(mag3)+0.5)/16) - 2*floor((v(mag3)+0.5)/32))
Bt3_3 t3_3 0 v = {vdd}*(floor((v(mag3)+0.5)/8) - 2*floor((v(mag3)+0.5)/16))
Bt3_2 t3_2 0 v = {vdd}*(floor((v(mag3)+0.5)/4) - 2*floor((v(mag3)+0.5)/8))
Bt3_1 t3_1 0 v = {vdd}*(floor((v(mag3)+0.5)/2) - 2*floor((v(mag3)+0.5)/4))
Bt3_0 t3_0 0 v = {vdd}*(floor(v(mag3)+0.5) - 2*floor((v(mag3)+0.5)/2))

* Drive the even tap data
* Complementary PWL edges of 15 ps drive one inverter per net, so d2 and d2b
* cross together, and each net carries its wire from the slice's table.
Vd2_drive d2_drive 0 dc 0 pwl(0 0 100p 0 115p {vdd})
Vd2b_drive d2b_drive 0 dc {vdd} pwl(0 {vdd} 100p {vdd} 115p 0)
Vd3_drive d3_drive 0 dc 0
Vd3b_drive d3b_drive 0 dc {vdd}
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
* gmin and source stepping without it. The tap sweeps get 200 iterations a
* point, because the default 50 stopped the tap 3 sweep at code 24 at ss.
.option method=gear rshunt=1e9 itl2=200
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
let high = 0
let low = 0
let b2 = 0
let b3 = 0
let idd_full = 0
let cm_full = 0
let cm_error_full = 0

* Check the operating point with taps off
op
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
end
if tail_margin < 0
  echo "Error: the summer tail is out of saturation"
end

* Measure the small-signal response
ac dec 50 1meg 200g
let gain = db(v(out_ep) - v(out_en))
let gain_dc = gain[0]
let target = gain_dc - 3
meas ac bw_hz when gain = $&target fall=1
meas ac gain_8g find gain at=8g
let bw = bw_hz/1e9
echo "sum_gain_db = $&gain_dc"
echo "sum_bw_ghz = $&bw"
echo "sum_gain_8g_db = $&gain_8g"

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

* Compare a 100 mV input with the small-signal gain
alter Vin_p dc = 0.05
alter Vin_n dc = -0.05
op
let swing = v(out_ep) - v(out_en)
let linear = 0.1*10^(gain_dc/20)
let compression = (1 - swing/linear)*100
echo "sum_compression_100mv_pct = $&compression"
alter Vin_p dc = 0
alter Vin_n dc = 0

* Integrate the output noise past the pole
noise v(out_ep, out_en) Vin_p dec 20 1meg 300g
let noise_uv = onoise_total*1e6
echo "sum_noise_with_source_uv_rms = $&noise_uv"
noise v(out_qp, out_qn) Vin_p dec 20 1meg 300g
let noise_uv = onoise_total*1e6
echo "sum_noise_uv_rms = $&noise_uv"

* Sweep tap 2 with positive sign
* b2 is half the output change when d2 goes from low to high.
alter Vd2_drive dc = vddv
alter Vd2b_drive dc = 0
dc Vmag2 0 31 1
let high = v(out_ep) - v(out_en)
alter Vd2_drive dc = 0
alter Vd2b_drive dc = vddv
dc Vmag2 0 31 1
let low = v(out_ep) - v(out_en)
let b2 = (low - high)/2*1000
let steps = b2[1,31] - b2[0,30]
let tap2_fs = b2[31]
let tap2_lsb = tap2_fs/31
let tap2_error = vecmax(abs(steps - tap2_lsb))/tap2_lsb
let tap2_reversals = mean(steps le 0)*31
echo "tap2_fs_mv = $&tap2_fs"
echo "tap2_lsb_mv = $&tap2_lsb"
echo "tap2_step_error_lsb = $&tap2_error"
echo "tap2_reversals = $&tap2_reversals"

* Flip the sign of tap 2 at full scale
alter Vmag2 dc = 31
alter Vt2_5 dc = vddv
alter Vd2_drive dc = vddv
alter Vd2b_drive dc = 0
op
let high = v(out_ep) - v(out_en)
alter Vd2_drive dc = 0
alter Vd2b_drive dc = vddv
op
let low = v(out_ep) - v(out_en)
let tap2_negative = (low - high)/2*1000
echo "tap2_fs_negative_mv = $&tap2_negative"
alter Vt2_5 dc = 0

* Sweep tap 3 with tap 2 at full scale
alter Vd3_drive dc = vddv
alter Vd3b_drive dc = 0
dc Vmag3 0 31 1
let high = v(out_ep) - v(out_en)
alter Vd3_drive dc = 0
alter Vd3b_drive dc = vddv
dc Vmag3 0 31 1
let low = v(out_ep) - v(out_en)
let idd_full = -i(Veven)*1000
let cm_full = (v(out_ep) + v(out_en))/2
let b3 = (low - high)/2*1000
let steps = b3[1,31] - b3[0,30]
let tap3_fs = b3[31]
let tap3_lsb = tap3_fs/31
let tap3_error = vecmax(abs(steps - tap3_lsb))/tap3_lsb
let tap3_reversals = mean(steps le 0)*31
let full_supply = idd_full[31]
let full_cm = cm_full[31]
let cm_error_full = (full_cm - ladder)*1000
echo "tap3_fs_mv = $&tap3_fs"
echo "tap3_lsb_mv = $&tap3_lsb"
echo "tap3_step_error_lsb = $&tap3_error"
echo "tap3_reversals = $&tap3_reversals"
echo "sum_out_cm_taps_full_v = $&full_cm"
echo "sum_cm_error_taps_full_mv = $&cm_error_full"
echo "sum_supply_ma = $&full_supply"

* Repeat tap 2 on top of tap 3 at full scale
* The outputs then sit tap 3 apart, so a full scale that holds here shows that
* the output stage is linear over the swing the taps add.
alter Vmag3 dc = 31
alter Vd2_drive dc = vddv
alter Vd2b_drive dc = 0
op
let high = v(out_ep) - v(out_en)
alter Vd2_drive dc = 0
alter Vd2b_drive dc = vddv
op
let low = v(out_ep) - v(out_en)
let tap2_on_tap3 = (low - high)/2*1000
echo "tap2_fs_on_tap3_mv = $&tap2_on_tap3"

* Flip the sign of tap 3 at full scale
alter Vmag3 dc = 31
alter Vt3_5 dc = vddv
alter Vd3_drive dc = vddv
alter Vd3b_drive dc = 0
op
let high = v(out_ep) - v(out_en)
alter Vd3_drive dc = 0
alter Vd3b_drive dc = vddv
op
let low = v(out_ep) - v(out_en)
let tap3_negative = (low - high)/2*1000
echo "tap3_fs_negative_mv = $&tap3_negative"

* Check the common mode with both taps at negative full scale
alter Vt2_5 dc = vddv
op
let cm_negative = (v(out_ep) + v(out_en))/2
let cm_error_negative = (cm_negative - ladder)*1000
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
alter Vt2_5 dc = 0
alter Vt3_5 dc = 0

* Time the tap 2 step from a latch edge
alter Vd3_drive dc = 0
alter Vd3b_drive dc = vddv
tran 0.5p 300p 0 0.5p
let diff = (v(out_ep) - v(out_en))*1000
meas tran diff_end find diff at=300p
meas tran d2_edge when v(d2) = $&half rise=1
meas tran d2_start when v(d2) = $&low_edge rise=1
meas tran d2_end when v(d2) = $&high_edge rise=1
let edge_ps = (d2_end - d2_start)*1e12
echo "tap_data_edge_ps = $&edge_ps"
let error = abs(diff - diff_end)
meas tran settle when error = 1 cross=last
let settle_ps = (settle - d2_edge)*1e12
echo "tap2_settle_ps = $&settle_ps"
.endc

.end
