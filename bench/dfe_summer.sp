* DFE summer bench

.include spice/dfe_summer.sp

* Supplies, one source per summer
Vref vdd_ref 0 {vdd}
Veven vdd_even 0 {vdd}
Vodd vdd_odd 0 {vdd}
Vquiet vdd_quiet 0 {vdd}

* Bias references
* Diodes at 10 uA/fin with 1 pF of decoupling stand for vbn_sum and vbn_tap.
Iref_sum vdd_ref vbn 20u
Nref_sum vbn vbn 0 0 nmos_slvt l=20n nfin=2 ; 20 uA at 10 uA/fin
Iref_tap vdd_ref vbt 20u
Nref_tap vbt vbt 0 0 nmos_slvt l=20n nfin=2 ; 20 uA at 10 uA/fin
Cbias_sum vbn 0 {1p*cfac}
Cbias_tap vbt 0 {1p*cfac}

* CTLE output as a Thevenin source
Vcm cm 0 0.47
Vin_p src_p cm dc 0 ac 0.5
Vin_n src_n cm dc 0 ac 0.5 180
Rsrc_p src_p in_p {150*rfac}
Rsrc_n src_n in_n {150*rfac}
Rquiet_p src_p in_quiet_p {150*rfac} noisy=0
Rquiet_n src_n in_quiet_n {150*rfac} noisy=0
Cwire_quiet_p in_quiet_p 0 {4f*cfac}
Cwire_quiet_n in_quiet_n 0 {4f*cfac}
Cwire_in_p in_p 0 {4f*cfac}
Cwire_in_n in_n 0 {4f*cfac}

* Tap codes, shared by every summer
Vt2_5 t2_5 0 0
Vt2_4 t2_4 0 0
Vt2_3 t2_3 0 0
Vt2_2 t2_2 0 0
Vt2_1 t2_1 0 0
Vt2_0 t2_0 0 0
Vt3_5 t3_5 0 0
Vt3_4 t3_4 0 0
Vt3_3 t3_3 0 0
Vt3_2 t3_2 0 0
Vt3_1 t3_1 0 0
Vt3_0 t3_0 0 0

* Tap data for the even summer
* Complementary PWL edges of 15 ps drive one inverter per net, so d2 and d2b
* cross together, and each net carries 3 fF of wire.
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
Cwire_d2 d2 0 {3f*cfac}
Cwire_d2b d2b 0 {3f*cfac}
Cwire_d3 d3 0 {3f*cfac}
Cwire_d3b d3b 0 {3f*cfac}

* Static tap data for the other summers
Vstatic_low static_low 0 0
Vstatic_high static_high 0 {vdd}

* Summers
Xeven in_p in_n out_ep out_en d2 d2b d3 d3b t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd_even 0 dfe_summer
Xodd in_p in_n out_op out_on static_low static_high static_low static_high t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd_odd 0 dfe_summer

* Copy of the even summer behind noiseless source resistors
Xquiet in_quiet_p in_quiet_n out_qp out_qn static_low static_high static_low static_high t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 vbn vbt vdd_quiet 0 dfe_summer

* Slicer inputs and wire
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
Cwire_ep out_ep 0 {3f*cfac}
Cwire_en out_en 0 {3f*cfac}
Cwire_op out_op 0 {3f*cfac}
Cwire_on out_on 0 {3f*cfac}
Nload_qp1 slicer_drain out_qp 0 0 nmos_slvt l=20n nfin=6
Nload_qp2 slicer_drain out_qp 0 0 nmos_slvt l=20n nfin=6
Nload_qp3 slicer_drain out_qp 0 0 nmos_slvt l=20n nfin=6
Nload_qn1 slicer_drain out_qn 0 0 nmos_slvt l=20n nfin=6
Nload_qn2 slicer_drain out_qn 0 0 nmos_slvt l=20n nfin=6
Nload_qn3 slicer_drain out_qn 0 0 nmos_slvt l=20n nfin=6
Cwire_qp out_qp 0 {3f*cfac}
Cwire_qn out_qn 0 {3f*cfac}

.option method=gear
.control
* Keep loop state in the const plot
* Every analysis opens a new plot, and only const vectors stay visible.
setplot const
let vddv = 0
let mag = 0
let prev = 0
let step = 0
let step_max = 0
let step_min = 0
let reversals = 0
let high = 0
let low = 0
let b2 = 0
let b3 = 0
let lsb = 0
let half = 0
let gain_dc = 0
let low_edge = 0
let high_edge = 0

* Check the operating point with taps off
op
let vddv = v(vdd_even)
let half = vddv/2
let low_edge = 0.1*vddv
let high_edge = 0.9*vddv
let cm0 = (v(out_ep) + v(out_en))/2
let idd0 = -i(Veven)*1000
let tail0 = v(xeven.tail)
echo "sum_out_cm_v = $&cm0"
echo "sum_tail_node_v = $&tail0"
echo "sum_supply_taps_off_ma = $&idd0"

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
alter Vt3_5 dc = 0
let mag = 0
let prev = 0
let step_max = -1e9
let step_min = 1e9
let reversals = 0
let b2 = 0
while mag < 32
  alter Vt2_0 dc = (mag - 2*floor(mag/2))*vddv
  alter Vt2_1 dc = (floor(mag/2) - 2*floor(mag/4))*vddv
  alter Vt2_2 dc = (floor(mag/4) - 2*floor(mag/8))*vddv
  alter Vt2_3 dc = (floor(mag/8) - 2*floor(mag/16))*vddv
  alter Vt2_4 dc = floor(mag/16)*vddv
  alter Vd2_drive dc = vddv
  alter Vd2b_drive dc = 0
  op
  let high = v(out_ep) - v(out_en)
  alter Vd2_drive dc = 0
  alter Vd2b_drive dc = vddv
  op
  let low = v(out_ep) - v(out_en)
  let b2 = (low - high)/2*1000
  if mag > 0
    let step = b2 - prev
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
    if step <= 0
      let reversals = reversals + 1
    end
  end
  let prev = b2
  let mag = mag + 1
end
let lsb = b2/31
let error_high = (step_max - lsb)/lsb
let error_low = (lsb - step_min)/lsb
let step_error = error_high
if error_low > error_high
  let step_error = error_low
end
echo "tap2_fs_mv = $&b2"
echo "tap2_lsb_mv = $&lsb"
echo "tap2_step_error_lsb = $&step_error"
echo "tap2_reversals = $&reversals"

* Flip the sign of tap 2 at full scale
alter Vt2_5 dc = vddv
alter Vd2_drive dc = vddv
alter Vd2b_drive dc = 0
op
let high = v(out_ep) - v(out_en)
alter Vd2_drive dc = 0
alter Vd2b_drive dc = vddv
op
let low = v(out_ep) - v(out_en)
let b2_negative = (low - high)/2*1000
echo "tap2_fs_negative_mv = $&b2_negative"
alter Vt2_5 dc = 0

* Sweep tap 3 with tap 2 at full scale
let mag = 0
let prev = 0
let step_max = -1e9
let step_min = 1e9
let reversals = 0
let b3 = 0
while mag < 32
  alter Vt3_0 dc = (mag - 2*floor(mag/2))*vddv
  alter Vt3_1 dc = (floor(mag/2) - 2*floor(mag/4))*vddv
  alter Vt3_2 dc = (floor(mag/4) - 2*floor(mag/8))*vddv
  alter Vt3_3 dc = (floor(mag/8) - 2*floor(mag/16))*vddv
  alter Vt3_4 dc = floor(mag/16)*vddv
  alter Vd3_drive dc = vddv
  alter Vd3b_drive dc = 0
  op
  let high = v(out_ep) - v(out_en)
  alter Vd3_drive dc = 0
  alter Vd3b_drive dc = vddv
  op
  let low = v(out_ep) - v(out_en)
  let b3 = (low - high)/2*1000
  if mag > 0
    let step = b3 - prev
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
    if step <= 0
      let reversals = reversals + 1
    end
  end
  let prev = b3
  let mag = mag + 1
end
let lsb = b3/31
let error_high = (step_max - lsb)/lsb
let error_low = (lsb - step_min)/lsb
let step_error = error_high
if error_low > error_high
  let step_error = error_low
end
let idd_full = -i(Veven)*1000
let cm_full = (v(out_ep) + v(out_en))/2
echo "tap3_fs_mv = $&b3"
echo "tap3_lsb_mv = $&lsb"
echo "tap3_step_error_lsb = $&step_error"
echo "tap3_reversals = $&reversals"
echo "sum_out_cm_taps_full_v = $&cm_full"
echo "sum_supply_ma = $&idd_full"

* Flip the sign of tap 3 at full scale
alter Vt3_5 dc = vddv
alter Vd3_drive dc = vddv
alter Vd3b_drive dc = 0
op
let high = v(out_ep) - v(out_en)
alter Vd3_drive dc = 0
alter Vd3b_drive dc = vddv
op
let low = v(out_ep) - v(out_en)
let b3_negative = (low - high)/2*1000
echo "tap3_fs_negative_mv = $&b3_negative"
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
