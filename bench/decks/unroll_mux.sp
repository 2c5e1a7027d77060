* Unrolled mux pair bench

.include spice/unroll_mux.sp
.include spice/slicer.sp
.include spice/wire_loads.sp
* Scale the wire loads of the slice's table, 2 for the doubled-load runs
.param wlf=1

* Give the muxes their own supplies
Vdd vdd 0 {vdd}
Vdd_e vdd_e 0 {vdd}
Vdd_o vdd_o 0 {vdd}
Vss vss 0 0

* Drive the clocks through 100 ohm
Vck_e ck_e_src 0 PULSE(0 {vdd} 50p 20p 20p 42.5p 125p)
Vck_o ck_o_src 0 PULSE({vdd} 0 50p 20p 20p 42.5p 125p)
Rck_e ck_e_src ck_e_in 100
Rck_o ck_o_src ck_o_in 100

* Buffer clk_e and clk_o
Nbe1_n ck_e_mid ck_e_in vss vss nmos_slvt l=20n nfin=3
Nbe1_p ck_e_mid ck_e_in vdd vdd pmos_slvt l=20n nfin=3
Nbe2_n clk_e ck_e_mid vss vss nmos_slvt l=20n nfin=8
Nbe2_p clk_e ck_e_mid vdd vdd pmos_slvt l=20n nfin=8
Nbo1_n ck_o_mid ck_o_in vss vss nmos_slvt l=20n nfin=3
Nbo1_p ck_o_mid ck_o_in vdd vdd pmos_slvt l=20n nfin=3
Nbo2_n clk_o ck_o_mid vss vss nmos_slvt l=20n nfin=8
Nbo2_p clk_o ck_o_mid vdd vdd pmos_slvt l=20n nfin=8
Cw_clk_e clk_e vss {wire_clk_e*cfac*wlf}
Cw_clk_o clk_o vss {wire_clk_o*cfac*wlf}

* Slice the data at 1 mV overdrive
* Every decision is made at 1 mV with the slice's loads on each output, as in the slicer bench, so dp and dn arrive
* a slicer's slowest clock-to-q after the edge. q carries the mux pin and its net's wire, qb only its wire. The bits are PRBS7
* (x^7 + x^6 + 1, seed 0x5A, from bit 30), even bits first. The first four go to D+ and D- alike so the loop starts
* on known selects. After that the unused slicer always disagrees, as it does with b1 inside the speculation band.
.param vcm={0.7857*vdd} vhigh={vcm+0.0005} vlow={vcm-0.0005}
Vdp_e_p dp_e_in_p 0 PWL(0.0p {vhigh} 117.5p {vhigh} 127.5p {vlow} 742.5p {vlow} 752.5p {vhigh} 1492.5p {vhigh}
+ 1502.5p {vlow} 1617.5p {vlow} 1627.5p {vhigh} 2242.5p {vhigh} 2252.5p {vlow} 2492.5p {vlow}
+ 2502.5p {vhigh} 2992.5p {vhigh} 3002.5p {vlow} 3117.5p {vlow} 3127.5p {vhigh})
Vdp_e_n dp_e_in_n 0 PWL(0.0p {vlow} 117.5p {vlow} 127.5p {vhigh} 742.5p {vhigh} 752.5p {vlow} 1492.5p {vlow}
+ 1502.5p {vhigh} 1617.5p {vhigh} 1627.5p {vlow} 2242.5p {vlow} 2252.5p {vhigh} 2492.5p {vhigh}
+ 2502.5p {vlow} 2992.5p {vlow} 3002.5p {vhigh} 3117.5p {vhigh} 3127.5p {vlow})
Vdn_e_p dn_e_in_p 0 PWL(0.0p {vhigh} 117.5p {vhigh} 127.5p {vlow} 242.5p {vlow} 252.5p {vhigh} 742.5p {vhigh}
+ 752.5p {vlow} 1492.5p {vlow} 1502.5p {vhigh} 1617.5p {vhigh} 1627.5p {vlow} 2242.5p {vlow}
+ 2252.5p {vhigh} 2492.5p {vhigh} 2502.5p {vlow} 2992.5p {vlow} 3002.5p {vhigh} 3117.5p {vhigh}
+ 3127.5p {vlow})
Vdn_e_n dn_e_in_n 0 PWL(0.0p {vlow} 117.5p {vlow} 127.5p {vhigh} 242.5p {vhigh} 252.5p {vlow} 742.5p {vlow}
+ 752.5p {vhigh} 1492.5p {vhigh} 1502.5p {vlow} 1617.5p {vlow} 1627.5p {vhigh} 2242.5p {vhigh}
+ 2252.5p {vlow} 2492.5p {vlow} 2502.5p {vhigh} 2992.5p {vhigh} 3002.5p {vlow} 3117.5p {vlow}
+ 3127.5p {vhigh})
Vdp_o_p dp_o_in_p 0 PWL(0.0p {vhigh} 180.0p {vhigh} 190.0p {vlow} 680.0p {vlow} 690.0p {vhigh} 1055.0p {vhigh}
+ 1065.0p {vlow} 1180.0p {vlow} 1190.0p {vhigh} 1430.0p {vhigh} 1440.0p {vlow} 1555.0p {vlow}
+ 1565.0p {vhigh} 1805.0p {vhigh} 1815.0p {vlow} 2055.0p {vlow} 2065.0p {vhigh} 2180.0p {vhigh}
+ 2190.0p {vlow} 2430.0p {vlow} 2440.0p {vhigh} 2555.0p {vhigh} 2565.0p {vlow} 2680.0p {vlow}
+ 2690.0p {vhigh} 2805.0p {vhigh} 2815.0p {vlow} 3055.0p {vlow} 3065.0p {vhigh} 3180.0p {vhigh}
+ 3190.0p {vlow})
Vdp_o_n dp_o_in_n 0 PWL(0.0p {vlow} 180.0p {vlow} 190.0p {vhigh} 680.0p {vhigh} 690.0p {vlow} 1055.0p {vlow}
+ 1065.0p {vhigh} 1180.0p {vhigh} 1190.0p {vlow} 1430.0p {vlow} 1440.0p {vhigh} 1555.0p {vhigh}
+ 1565.0p {vlow} 1805.0p {vlow} 1815.0p {vhigh} 2055.0p {vhigh} 2065.0p {vlow} 2180.0p {vlow}
+ 2190.0p {vhigh} 2430.0p {vhigh} 2440.0p {vlow} 2555.0p {vlow} 2565.0p {vhigh} 2680.0p {vhigh}
+ 2690.0p {vlow} 2805.0p {vlow} 2815.0p {vhigh} 3055.0p {vhigh} 3065.0p {vlow} 3180.0p {vlow}
+ 3190.0p {vhigh})
Vdn_o_p dn_o_in_p 0 PWL(0.0p {vhigh} 180.0p {vhigh} 190.0p {vlow} 305.0p {vlow} 315.0p {vhigh} 680.0p {vhigh}
+ 690.0p {vlow} 1055.0p {vlow} 1065.0p {vhigh} 1180.0p {vhigh} 1190.0p {vlow} 1430.0p {vlow}
+ 1440.0p {vhigh} 1555.0p {vhigh} 1565.0p {vlow} 1805.0p {vlow} 1815.0p {vhigh} 2055.0p {vhigh}
+ 2065.0p {vlow} 2180.0p {vlow} 2190.0p {vhigh} 2430.0p {vhigh} 2440.0p {vlow} 2555.0p {vlow}
+ 2565.0p {vhigh} 2680.0p {vhigh} 2690.0p {vlow} 2805.0p {vlow} 2815.0p {vhigh} 3055.0p {vhigh}
+ 3065.0p {vlow} 3180.0p {vlow} 3190.0p {vhigh})
Vdn_o_n dn_o_in_n 0 PWL(0.0p {vlow} 180.0p {vlow} 190.0p {vhigh} 305.0p {vhigh} 315.0p {vlow} 680.0p {vlow}
+ 690.0p {vhigh} 1055.0p {vhigh} 1065.0p {vlow} 1180.0p {vlow} 1190.0p {vhigh} 1430.0p {vhigh}
+ 1440.0p {vlow} 1555.0p {vlow} 1565.0p {vhigh} 1805.0p {vhigh} 1815.0p {vlow} 2055.0p {vlow}
+ 2065.0p {vhigh} 2180.0p {vhigh} 2190.0p {vlow} 2430.0p {vlow} 2440.0p {vhigh} 2555.0p {vhigh}
+ 2565.0p {vlow} 2680.0p {vlow} 2690.0p {vhigh} 2805.0p {vhigh} 2815.0p {vlow} 3055.0p {vlow}
+ 3065.0p {vhigh} 3180.0p {vhigh} 3190.0p {vlow})
Xdp_e dp_e_in_p dp_e_in_n clk_e vss vss vss vss vss vss vss vss vss dp_e dp_e_b vdd vss slicer wlf={wlf}
Xdn_e dn_e_in_p dn_e_in_n clk_e vss vss vss vss vss vss vss vss vss dn_e dn_e_b vdd vss slicer wlf={wlf}
Xdp_o dp_o_in_p dp_o_in_n clk_o vss vss vss vss vss vss vss vss vss dp_o dp_o_b vdd vss slicer wlf={wlf}
Xdn_o dn_o_in_p dn_o_in_n clk_o vss vss vss vss vss vss vss vss vss dn_o dn_o_b vdd vss slicer wlf={wlf}
Cw_dp_e dp_e vss {wire_dpe*cfac*wlf}
Cw_dn_e dn_e vss {wire_dne*cfac*wlf}
Cw_dp_o dp_o vss {wire_dpo*cfac*wlf}
Cw_dn_o dn_o vss {wire_dno*cfac*wlf}
Cw_dp_e_b dp_e_b vss {wire_dpeb*cfac*wlf}
Cw_dn_e_b dn_e_b vss {wire_dneb*cfac*wlf}
Cw_dp_o_b dp_o_b vss {wire_dpob*cfac*wlf}
Cw_dn_o_b dn_o_b vss {wire_dnob*cfac*wlf}

* Cross-couple the muxes as in the lane
Xmux_e dp_e dn_e l_o vss vss clk_e clk_o l_e lb_e m_e mb_e vdd_e vss unroll_mux
Xmux_o dp_o dn_o l_e vss vss clk_o clk_e l_o lb_o m_o mb_o vdd_o vss unroll_mux

* Load the taps with the summers' own switches
* summer_taps copies the summer's sign selects and tap switches device for device, and
* tests/test_unroll_mux_deck.py holds the copy to spice/dfe_summer.sp. Each switch pair
* steers the full-scale current of all 62 units into outputs held at the ladders' level.
* The units of a tap are one device of their total fins, so a source node that both
* switches leave dips only until the units leave saturation, as in the summer.
.subckt summer_taps d2 d2b d3 d3b out_p out_n t2_5 t3_5 vbt vdd vss params: wlf=1

* Select the tap 2 sign
Nsign2_n sign2_bar t2_5 vss vss nmos_slvt l=20n nfin=2
Nsign2_p sign2_bar t2_5 vdd vdd pmos_slvt l=20n nfin=2
Nmux2_p_direct_n d2 sign2_bar tap2_gate_p vss nmos_slvt l=20n nfin=4
Nmux2_p_direct_p d2 t2_5 tap2_gate_p vdd pmos_slvt l=20n nfin=4
Nmux2_p_cross_n d2b t2_5 tap2_gate_p vss nmos_slvt l=20n nfin=4
Nmux2_p_cross_p d2b sign2_bar tap2_gate_p vdd pmos_slvt l=20n nfin=4
Nmux2_n_direct_n d2b sign2_bar tap2_gate_n vss nmos_slvt l=20n nfin=4
Nmux2_n_direct_p d2b t2_5 tap2_gate_n vdd pmos_slvt l=20n nfin=4
Nmux2_n_cross_n d2 t2_5 tap2_gate_n vss nmos_slvt l=20n nfin=4
Nmux2_n_cross_p d2 sign2_bar tap2_gate_n vdd pmos_slvt l=20n nfin=4

* Switch the tap 2 current
Nsw2_p out_p tap2_gate_p tap2_source vss nmos_slvt l=20n nfin=40
Nsw2_n out_n tap2_gate_n tap2_source vss nmos_slvt l=20n nfin=40

* Select the tap 3 sign
Nsign3_n sign3_bar t3_5 vss vss nmos_slvt l=20n nfin=2
Nsign3_p sign3_bar t3_5 vdd vdd pmos_slvt l=20n nfin=2
Nmux3_p_direct_n d3 sign3_bar tap3_gate_p vss nmos_slvt l=20n nfin=3
Nmux3_p_direct_p d3 t3_5 tap3_gate_p vdd pmos_slvt l=20n nfin=3
Nmux3_p_cross_n d3b t3_5 tap3_gate_p vss nmos_slvt l=20n nfin=3
Nmux3_p_cross_p d3b sign3_bar tap3_gate_p vdd pmos_slvt l=20n nfin=3
Nmux3_n_direct_n d3b sign3_bar tap3_gate_n vss nmos_slvt l=20n nfin=3
Nmux3_n_direct_p d3b t3_5 tap3_gate_n vdd pmos_slvt l=20n nfin=3
Nmux3_n_cross_n d3 t3_5 tap3_gate_n vss nmos_slvt l=20n nfin=3
Nmux3_n_cross_p d3 sign3_bar tap3_gate_n vdd pmos_slvt l=20n nfin=3

* Switch the tap 3 current
Nsw3_p out_p tap3_gate_p tap3_source vss nmos_slvt l=20n nfin=24
Nsw3_n out_n tap3_gate_n tap3_source vss nmos_slvt l=20n nfin=24

* Sink both taps at full scale
Nen2 tap2_source vdd tap2_bit vss nmos_slvt l=20n nfin=62
Nunit2 tap2_bit vbt vss vss nmos_slvt l=20n nfin=62
Nen3 tap3_source vdd tap3_bit vss nmos_slvt l=20n nfin=62
Nunit3_top tap3_bit vbt tap3_stack vss nmos_slvt l=20n nfin=124
Nunit3_bottom tap3_stack vbt vss vss nmos_slvt l=20n nfin=62

* Load the summer's own nets
Cw_d2 d2 vss {wire_dfe_summer_d2*cfac*wlf}
Cw_d2b d2b vss {wire_dfe_summer_d2b*cfac*wlf}
Cw_d3 d3 vss {wire_dfe_summer_d3*cfac*wlf}
Cw_d3b d3b vss {wire_dfe_summer_d3b*cfac*wlf}
Cw_sign2_bar sign2_bar vss {wire_dfe_summer_sign2_bar*cfac*wlf}
Cw_tap2_gate_p tap2_gate_p vss {wire_dfe_summer_tap2_gate_p*cfac*wlf}
Cw_tap2_gate_n tap2_gate_n vss {wire_dfe_summer_tap2_gate_n*cfac*wlf}
Cw_tap2_source tap2_source vss {wire_dfe_summer_tap2_source*cfac*wlf}
Cw_sign3_bar sign3_bar vss {wire_dfe_summer_sign3_bar*cfac*wlf}
Cw_tap3_gate_p tap3_gate_p vss {wire_dfe_summer_tap3_gate_p*cfac*wlf}
Cw_tap3_gate_n tap3_gate_n vss {wire_dfe_summer_tap3_gate_n*cfac*wlf}
Cw_tap3_source tap3_source vss {wire_dfe_summer_tap3_source*cfac*wlf}
.ends summer_taps

* Wire the taps as in the slice
* The even summer takes tap 2 from l_e and tap 3 from m_o, the odd one the mirror. Both sign bits are low.
Xsum_e l_e lb_e m_o mb_o sum_e_p sum_e_n vss vss vbt vdd vss summer_taps wlf={wlf}
Xsum_o l_o lb_o m_e mb_e sum_o_p sum_o_n vss vss vbt vdd vss summer_taps wlf={wlf}
Vsum_e_p sum_e_p 0 {vcm}
Vsum_e_n sum_e_n 0 {vcm}
Vsum_o_p sum_o_p 0 {vcm}
Vsum_o_n sum_o_n 0 {vcm}

* Bias the tap units at 6.25 uA a fin at tt
* The summer's tap reference follows its load resistor, so the unit current scales with 1/rfac.
Ivbt vdd vbt {6.25u/rfac}
Nvbt vbt vbt vss vss nmos_slvt l=20n nfin=1

* Load m with the demux inputs
Ndx_e_n dx_e m_e vss vss nmos_slvt l=20n nfin=2
Ndx_e_p dx_e m_e vdd vdd pmos_slvt l=20n nfin=2
Ndx_o_n dx_o m_o vss vss nmos_slvt l=20n nfin=2
Ndx_o_p dx_o m_o vdd vdd pmos_slvt l=20n nfin=2

* Add the table's wire to every tap net
Cw_l_e l_e vss {wire_l_e*cfac*wlf}
Cw_lb_e lb_e vss {wire_lb_e*cfac*wlf}
Cw_l_o l_o vss {wire_l_o*cfac*wlf}
Cw_lb_o lb_o vss {wire_lb_o*cfac*wlf}
Cw_m_e m_e vss {wire_m_e*cfac*wlf}
Cw_mb_e mb_e vss {wire_mb_e*cfac*wlf}
Cw_m_o m_o vss {wire_m_o*cfac*wlf}
Cw_mb_o mb_o vss {wire_mb_o*cfac*wlf}

* Shunt every node to ground with 1 Tohm
* The shunts started the deck at ss_cold before the latches below were held.
* 1 Tohm draws at most 0.74 pA from a node.
.option rshunt=1e12

* Hold every latch at its t=0 state for the operating point
* Unheld, the slicers' latches and keepers sit metastable in the operating point, and at ff Newton finds
* no solution. clk_e starts low and clk_o high, so the even slicers are in reset and the odd ones hold the
* first bit (1 on D+ and D- alike), as do latch l of mux_e and latch m of mux_o. The transient releases
* these nodes, and the ladders and every other node come from the operating point.
.ic v(dp_e)={vdd} v(dp_e_b)=0 v(dn_e)={vdd} v(dn_e_b)=0
.ic v(dp_o)={vdd} v(dp_o_b)=0 v(dn_o)={vdd} v(dn_o_b)=0
.ic v(xdp_o.latch_p)=0 v(xdp_o.latch_n)={vdd} v(xdn_o.latch_p)=0 v(xdn_o.latch_n)={vdd}
.ic v(l_e)={vdd} v(lb_e)=0 v(xmux_e.l_store)=0
.ic v(m_o)={vdd} v(mb_o)=0 v(xmux_o.m_store)=0

.control
echo "running the transient"
* Limit the step to 1.5 ps. Against 1 ps no delay, slack or hold moves by more
* than 0.13 ps at tt or ss_cold, and the run takes a quarter fewer iterations.
save clk_e clk_o l_e l_o lb_e lb_o m_e m_o dp_e dn_e dp_o dn_o vdd i(vdd_e) i(vdd_o)
tran 0.5p 3.45n 0 1.5p
linearize
compose even_bits values 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
compose odd_bits values 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
echo "finding the crossings"
let vh = v(vdd)[0] / 2
let n = length(time)
let t0 = time[0]
let dt = time[1] - time[0]
let ui = 62.5p

* Find every crossing of the half-supply level
foreach sig clk_e clk_o l_e l_o m_e m_o dp_e dn_e dp_o dn_o
  let s = v($sig)
  let up = s gt vh
  let x = vector(200) * 0
  let r = vector(200) * 0
  let j = 0
  let jr = 0
  let i = 1
  while i < n
    if up[i] ne up[i-1]
      let tc = time[i-1] + (vh - s[i-1]) * dt / (s[i] - s[i-1])
      let x[j] = tc
      let j = j + 1
      if up[i] gt 0
        let r[jr] = tc
        let jr = jr + 1
      end
    end
    let i = i + 1
  end
  let x_$sig = x
  let nx_$sig = j
  let r_$sig = r
  let nr_$sig = jr
end

* Check both phases edge by edge
echo "checking the taps at every edge"
let nb = length(even_bits)
let checks = 0
let tap2_wrong = 0
let tap3_wrong = 0
let pattern_edges = 0
let tap2_hold = ui
let tap3_hold = ui
let l_delay = 0
let l_events = 0
let m_events = 0
let mux_events = 0
let m_delay = 0
let mux_delay = 0
let l_valid = 0
let arrival_sum = 0
let arrivals = 0
let arrival_max = 0
let ph = 0
while ph < 2
  if ph eq 0
    let rc = r_clk_e
    let nrc = nr_clk_e
    let xl = x_l_e
    let nxl = nx_l_e
    let xm = x_m_o
    let nxm = nx_m_o
    let xdp = x_dp_e
    let nxdp = nx_dp_e
    let xdn = x_dn_e
    let nxdn = nx_dn_e
    let sl = v(l_e)
    let sm = v(m_o)
    let own = even_bits
    let other = odd_bits
    let lag3 = 2
  else
    let rc = r_clk_o
    let nrc = nr_clk_o
    let xl = x_l_o
    let nxl = nx_l_o
    let xm = x_m_e
    let nxm = nx_m_e
    let xdp = x_dp_o
    let nxdp = nx_dp_o
    let xdn = x_dn_o
    let nxdn = nx_dn_o
    let sl = v(l_o)
    let sm = v(m_e)
    let own = odd_bits
    let other = even_bits
    let lag3 = 1
  end
  let k = 2
  while k < nb
    if k ge nrc
      echo "ERROR: clock edge $&k of phase $&ph missing"
      quit 1
    end
    let te = rc[k]
    let idx = floor((te - t0) / dt)

    * Compare the tap values seen at the edge
    let lv = sl[idx] gt vh
    let mv = sm[idx] gt vh
    let checks = checks + 1
    if lv ne own[k-1]
      let tap2_wrong = tap2_wrong + 1
    end
    if mv ne other[k-lag3]
      let tap3_wrong = tap3_wrong + 1
    end
    if (other[k-lag3] eq 0) & (own[k-1] eq 1) & (other[k-lag3+1] eq 1)
      let pattern_edges = pattern_edges + 1
    end

    * Find the first crossings after the edge
    let tl1 = te + 2 * ui
    let i = 0
    while i < nxl
      if xl[i] gt te
        let tl1 = xl[i]
        break
      end
      let i = i + 1
    end
    let tm1 = te + 2 * ui
    let i = 0
    while i < nxm
      if xm[i] gt te
        let tm1 = xm[i]
        break
      end
      let i = i + 1
    end
    let tdata = te + 2 * ui
    let i = 0
    while i < nxdp
      if xdp[i] gt te
        let tdata = xdp[i]
        break
      end
      let i = i + 1
    end
    let i = 0
    while i < nxdn
      if xdn[i] gt te
        if xdn[i] lt tdata
          let tdata = xdn[i]
        end
        break
      end
      let i = i + 1
    end

    * Hold margins and latch delays
    if tl1 - te lt tap2_hold
      let tap2_hold = tl1 - te
    end
    if tm1 - te lt tap3_hold
      let tap3_hold = tm1 - te
    end
    if (tl1 lt tdata) & (tl1 - te lt ui)
      let l_events = l_events + 1
      if tl1 - te gt l_delay
        let l_delay = tl1 - te
      end
    end
    if tm1 - te lt ui
      let m_events = m_events + 1
      if tm1 - te gt m_delay
        let m_delay = tm1 - te
      end
    end

    * Data path through the mux while latch l is open
    if tdata - te lt ui
      let arrival_sum = arrival_sum + tdata - te
      let arrivals = arrivals + 1
      if tdata - te gt arrival_max
        let arrival_max = tdata - te
      end
      let tl2 = te + 2 * ui
      let i = 0
      while i < nxl
        if xl[i] gt tdata
          let tl2 = xl[i]
          break
        end
        let i = i + 1
      end
      if tl2 - tdata lt ui
        let mux_events = mux_events + 1
        if tl2 - tdata gt mux_delay
          let mux_delay = tl2 - tdata
        end
        if tl2 - te gt l_valid
          let l_valid = tl2 - te
        end
      end
    end
    let k = k + 1
  end
  let ph = ph + 1
end

* Fail when a delay had nothing to measure
if (arrivals eq 0) | (l_events eq 0) | (m_events eq 0) | (mux_events eq 0)
  echo "ERROR: a latch never switched, so its delay is unknown"
  quit 1
end

* Measure the supply current of each mux
let i0 = floor((rc[2] - t0) / dt)
let i1 = floor((rc[nb - 2] - t0) / dt)
let current_e = -mean(i(vdd_e)[i0,i1])
let current_o = -mean(i(vdd_o)[i0,i1])

* Report the results
echo "results"
let l_delay_ps = l_delay * 1e12
let m_delay_ps = m_delay * 1e12
let mux_delay_ps = mux_delay * 1e12
let l_valid_ps = l_valid * 1e12
let l_slack_ps = (ui - l_valid) * 1e12
let m_slack_ps = (ui - m_delay) * 1e12
let data_arrival_ps = arrival_sum / arrivals * 1e12
let data_arrival_max_ps = arrival_max * 1e12
let tap2_hold_ps = tap2_hold * 1e12
let tap3_hold_ps = tap3_hold * 1e12
let mux_current_ua = max(current_e, current_o) * 1e6
echo "data_arrival_ps = $&data_arrival_ps"
echo "data_arrival_max_ps = $&data_arrival_max_ps"
echo "l_delay_ps = $&l_delay_ps"
echo "m_delay_ps = $&m_delay_ps"
echo "mux_delay_ps = $&mux_delay_ps"
echo "l_valid_ps = $&l_valid_ps"
echo "l_slack_ps = $&l_slack_ps"
echo "m_slack_ps = $&m_slack_ps"
echo "tap2_hold_ps = $&tap2_hold_ps"
echo "tap3_hold_ps = $&tap3_hold_ps"
echo "tap_checks = $&checks"
echo "pattern_edges = $&pattern_edges"
echo "tap2_wrong = $&tap2_wrong"
echo "tap3_wrong = $&tap3_wrong"
echo "mux_current_ua = $&mux_current_ua"
.endc

.end
