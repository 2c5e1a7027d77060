* Slicer block bench

.include spice/slicer.sp

* Supplies and the input common mode, at the ladders' own 0.786 vdd
.param vcm={0.7857*vdd}
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vsup_toggle vdd_toggle 0 {vdd}
Vhalf half 0 {vdd/2}

* Clock, 8 GHz with 20 ps edges through a CMOS buffer
Vck ck_src 0 pulse(0 {vdd} 90p 20p 20p 42.5p 125p)
Rck ck_src ck_in 100
Nck1_p ck_mid ck_in vdd vdd pmos_slvt l=20n nfin=4
Nck1_n ck_mid ck_in 0 0 nmos_slvt l=20n nfin=4
Nck2_p clk ck_mid vdd vdd pmos_slvt l=20n nfin=12
Nck2_n clk ck_mid 0 0 nmos_slvt l=20n nfin=12
Cck clk 0 {8f*cfac}

* Bias line as rx_bias drives it, although the slicer leaves vbd unconnected
Ibias vdd vbd 44u
Nbias vbd vbd 0 0 nmos_slvt l=20n nfin=16
Cbias vbd 0 {1p*cfac}

* Alternating inputs at 1, 5 and 50 mV overdrive, code 0
* The input flips 50 ps before each rising clk edge, so q toggles every cycle.
Vod1_p od1_p 0 pulse({vcm-0.0005} {vcm+0.0005} 58p 5p 5p 120p 250p)
Vod1_n od1_n 0 pulse({vcm+0.0005} {vcm-0.0005} 58p 5p 5p 120p 250p)
Vod5_p od5_p 0 pulse({vcm-0.0025} {vcm+0.0025} 58p 5p 5p 120p 250p)
Vod5_n od5_n 0 pulse({vcm+0.0025} {vcm-0.0025} 58p 5p 5p 120p 250p)
Vod50_p od50_p 0 pulse({vcm-0.025} {vcm+0.025} 58p 5p 5p 120p 250p)
Vod50_n od50_n 0 pulse({vcm+0.025} {vcm-0.025} 58p 5p 5p 120p 250p)
Xod1 od1_p od1_n clk 0 0 0 0 0 0 0 0 0 q1 qb1 vbd vdd 0 slicer
Xod5 od5_p od5_n clk 0 0 0 0 0 0 0 0 0 q5 qb5 vbd vdd 0 slicer
Xod50 od50_p od50_n clk 0 0 0 0 0 0 0 0 0 q50 qb50 vbd vdd_toggle 0 slicer
Cq1 q1 0 {2.5f*cfac}
Cq5 q5 0 {2.5f*cfac}
Cq50 q50 0 {2.5f*cfac}
Cqb1 qb1 0 {2.5f*cfac}
Cqb5 qb5 0 {2.5f*cfac}
Cqb50 qb50 0 {2.5f*cfac}

* Threshold ramps
* Each input rises by 20 mV over 6 ns, 0.4 mV per cycle, from 10 mV below the
* nominal threshold, so the first rising q marks the threshold.
Vr0 r0_p 0 pwl(0 {vcm-0.01} 6.1n {vcm+0.01})
Vr0n r0_n 0 {vcm}
Vr16 r16_p 0 pwl(0 {vcm+0.0094-0.01} 6.1n {vcm+0.0094+0.01})
Vr16n r16_n 0 {vcm-0.0094}
Vrm16 rm16_p 0 pwl(0 {vcm-0.0094-0.01} 6.1n {vcm-0.0094+0.01})
Vrm16n rm16_n 0 {vcm+0.0094}
Vr64 r64_p 0 pwl(0 {vcm+0.0376-0.01} 6.1n {vcm+0.0376+0.01})
Vr64n r64_n 0 {vcm-0.0376}
Vrm64 rm64_p 0 pwl(0 {vcm-0.0376-0.01} 6.1n {vcm-0.0376+0.01})
Vrm64n rm64_n 0 {vcm+0.0376}
Xr0 r0_p r0_n clk 0 0 0 0 0 0 0 0 0 qr0 qbr0 vbd vdd 0 slicer
Xr16 r16_p r16_n clk 0 0 0 0 high 0 0 0 0 qr16 qbr16 vbd vdd 0 slicer
Xrm16 rm16_p rm16_n clk high high high high high 0 0 0 0 qrm16 qbrm16 vbd vdd 0 slicer
Xr64 r64_p r64_n clk 0 0 high 0 0 0 0 0 0 qr64 qbr64 vbd vdd 0 slicer
Xrm64 rm64_p rm64_n clk high high high 0 0 0 0 0 0 qrm64 qbrm64 vbd vdd 0 slicer

.option method=gear maxstep=1p
.tran 1p 6.2n

.control
run
let half = v(half)[0]

* Clock to q, the later of the rising and falling outputs
meas tran tq1_rise trig v(clk) val=$&half rise=11 targ v(q1) val=$&half rise=1 td=1.33n
meas tran tq1_fall trig v(clk) val=$&half rise=10 targ v(q1) val=$&half fall=1 td=1.2n
meas tran tq5_rise trig v(clk) val=$&half rise=11 targ v(q5) val=$&half rise=1 td=1.33n
meas tran tq5_fall trig v(clk) val=$&half rise=10 targ v(q5) val=$&half fall=1 td=1.2n
meas tran tq50_rise trig v(clk) val=$&half rise=11 targ v(q50) val=$&half rise=1 td=1.33n
meas tran tq50_fall trig v(clk) val=$&half rise=10 targ v(q50) val=$&half fall=1 td=1.2n

* Supply current
meas tran i_toggle avg i(vsup_toggle) from=1.09n to=3.09n

* Thresholds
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

let clk_to_q_1mv_ps = 1e12*(tq1_rise + tq1_fall + abs(tq1_rise - tq1_fall))/2
let clk_to_q_5mv_ps = 1e12*(tq5_rise + tq5_fall + abs(tq5_rise - tq5_fall))/2
let clk_to_q_50mv_ps = 1e12*(tq50_rise + tq50_fall + abs(tq50_rise - tq50_fall))/2
let supply_ua_8ghz = -1e6*i_toggle
let threshold_0_mv = 1e3*(th0 - ref0)
let threshold_16_mv = 1e3*(th16 - ref16)
let threshold_m16_mv = 1e3*(thm16 - refm16)
let threshold_64_mv = 1e3*(th64 - ref64)
let threshold_m64_mv = 1e3*(thm64 - refm64)
let lsb_mv = (threshold_64_mv - threshold_m64_mv)/128
echo "clk_to_q_1mv_ps = $&clk_to_q_1mv_ps"
echo "clk_to_q_5mv_ps = $&clk_to_q_5mv_ps"
echo "clk_to_q_50mv_ps = $&clk_to_q_50mv_ps"
echo "supply_ua_8ghz = $&supply_ua_8ghz"
echo "threshold_0_mv = $&threshold_0_mv"
echo "threshold_16_mv = $&threshold_16_mv"
echo "threshold_m16_mv = $&threshold_m16_mv"
echo "threshold_64_mv = $&threshold_64_mv"
echo "threshold_m64_mv = $&threshold_m64_mv"
echo "lsb_mv = $&lsb_mv"
.endc

.end
