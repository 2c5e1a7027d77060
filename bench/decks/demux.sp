* Demux bench

.include spice/demux.sp
.include spice/wire_loads.sp
* Scale the wire loads of the slice's table, 2 for the doubled-load runs
.param wlf=1

* Set the supplies
Vdd vdd 0 {vdd}
Vdd_demux vdd_demux 0 {vdd}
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

* Decision stand-in
* A flop launches each input on the clock edge that moves it in the lane, about 25 ps after the edge.
.subckt decision_q d clk clkb q vdd vss
Nmt_n d clkb master vss nmos_slvt l=20n nfin=2
Nmt_p d clk master vdd pmos_slvt l=20n nfin=2
Nmi_n master_b master vss vss nmos_slvt l=20n nfin=2
Nmi_p master_b master vdd vdd pmos_slvt l=20n nfin=2
Nst_n master_b clk slave vss nmos_slvt l=20n nfin=2
Nst_p master_b clkb slave vdd pmos_slvt l=20n nfin=2
Nd1_n delay1 slave vss vss nmos_slvt l=20n nfin=1
Nd1_p delay1 slave vdd vdd pmos_slvt l=20n nfin=2
Nd2_n delay2 delay1 vss vss nmos_slvt l=20n nfin=1
Nd2_p delay2 delay1 vdd vdd pmos_slvt l=20n nfin=2
Nq_n q delay2 vss vss nmos_slvt l=20n nfin=3
Nq_p q delay2 vdd vdd pmos_slvt l=20n nfin=4
Cw_delay1 delay1 vss {1.0f*cfac}
Cw_delay2 delay2 vss {1.0f*cfac}
.ends decision_q

* Generate the bit patterns
* The data are PRBS7 (x^7 + x^6 + 1, seed 0x41), even bits first. The error bits are PRBS7 from seed 0x1D, skipping 17 bits.
Veven_bit even_bit 0 PWL(
+ 0.0p {vdd} 180.0p {vdd} 190.0p 0 805.0p 0 815.0p {vdd} 1055.0p {vdd}
+ 1065.0p 0 1555.0p 0 1565.0p {vdd} 1680.0p {vdd} 1690.0p 0 1805.0p 0
+ 1815.0p {vdd} 1930.0p {vdd} 1940.0p 0 2305.0p 0 2315.0p {vdd} 2805.0p {vdd}
+ 2815.0p 0 3055.0p 0 3065.0p {vdd} 3180.0p {vdd} 3190.0p 0 3555.0p 0
+ 3565.0p {vdd} 3680.0p {vdd} 3690.0p 0 3805.0p 0 3815.0p {vdd} 4055.0p {vdd}
+ 4065.0p 0 4305.0p 0 4315.0p {vdd} 4680.0p {vdd} 4690.0p 0 4805.0p 0
+ 4815.0p {vdd} 4930.0p {vdd} 4940.0p 0 5055.0p 0 5065.0p {vdd} 5180.0p {vdd}
+ 5190.0p 0 5430.0p 0 5440.0p {vdd} 6055.0p {vdd} 6065.0p 0 6180.0p 0
+ 6190.0p {vdd} 6305.0p {vdd} 6315.0p 0)
Vodd_bit odd_bit 0 PWL(
+ 0.0p 0 367.5p 0 377.5p {vdd} 617.5p {vdd} 627.5p 0 742.5p 0
+ 752.5p {vdd} 992.5p {vdd} 1002.5p 0 1117.5p 0 1127.5p {vdd} 1242.5p {vdd}
+ 1252.5p 0 1367.5p 0 1377.5p {vdd} 1617.5p {vdd} 1627.5p 0 1742.5p 0
+ 1752.5p {vdd} 2242.5p {vdd} 2252.5p 0 2367.5p 0 2377.5p {vdd} 2617.5p {vdd}
+ 2627.5p 0 2992.5p 0 3002.5p {vdd} 3242.5p {vdd} 3252.5p 0 3367.5p 0
+ 3377.5p {vdd} 3492.5p {vdd} 3502.5p 0 3742.5p 0 3752.5p {vdd} 3867.5p {vdd}
+ 3877.5p 0 3992.5p 0 4002.5p {vdd} 4367.5p {vdd} 4377.5p 0 4492.5p 0
+ 4502.5p {vdd} 4867.5p {vdd} 4877.5p 0 5117.5p 0 5127.5p {vdd} 5367.5p {vdd}
+ 5377.5p 0 5617.5p 0 5627.5p {vdd} 5742.5p {vdd} 5752.5p 0 5867.5p 0
+ 5877.5p {vdd} 5992.5p {vdd} 6002.5p 0 6117.5p 0 6127.5p {vdd} 6242.5p {vdd}
+ 6252.5p 0 6367.5p 0 6377.5p {vdd})
Verr_bit err_bit 0 PWL(
+ 0.0p {vdd} 117.5p {vdd} 127.5p 0 492.5p 0 502.5p {vdd} 617.5p {vdd}
+ 627.5p 0 867.5p 0 877.5p {vdd} 992.5p {vdd} 1002.5p 0 1242.5p 0
+ 1252.5p {vdd} 1492.5p {vdd} 1502.5p 0 1617.5p 0 1627.5p {vdd} 1867.5p {vdd}
+ 1877.5p 0 1992.5p 0 2002.5p {vdd} 2117.5p {vdd} 2127.5p 0 2242.5p 0
+ 2252.5p {vdd} 2492.5p {vdd} 2502.5p 0 2617.5p 0 2627.5p {vdd} 3117.5p {vdd}
+ 3127.5p 0 3242.5p 0 3252.5p {vdd} 3492.5p {vdd} 3502.5p 0 3867.5p 0
+ 3877.5p {vdd} 4117.5p {vdd} 4127.5p 0 4242.5p 0 4252.5p {vdd} 4367.5p {vdd}
+ 4377.5p 0 4617.5p 0 4627.5p {vdd} 4742.5p {vdd} 4752.5p 0 4867.5p 0
+ 4877.5p {vdd} 5242.5p {vdd} 5252.5p 0 5367.5p 0 5377.5p {vdd} 5742.5p {vdd}
+ 5752.5p 0 5992.5p 0 6002.5p {vdd} 6242.5p {vdd} 6252.5p 0)

* Launch the inputs with lane timing
Xm_e even_bit clk_o clk_e m_e vdd vss decision_q
Xm_o odd_bit clk_e clk_o m_o vdd vss decision_q
Xerr_e err_bit clk_e clk_o err_e vdd vss decision_q
Cw_m_e m_e vss {3f*cfac}
Cw_m_o m_o vss {3f*cfac}
Cw_err_e err_e vss {2f*cfac}

* Place the demux
Xdemux m_e m_o err_e clk_e clk_o q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 clk2g clk1g vdd_demux vss demux

* Load the outputs and clocks
Cq7 q7 vss {1f*cfac}
Cq6 q6 vss {1f*cfac}
Cq5 q5 vss {1f*cfac}
Cq4 q4 vss {1f*cfac}
Cq3 q3 vss {1f*cfac}
Cq2 q2 vss {1f*cfac}
Cq1 q1 vss {1f*cfac}
Cq0 q0 vss {1f*cfac}
Ce3 e3 vss {1f*cfac}
Ce2 e2 vss {1f*cfac}
Ce1 e1 vss {1f*cfac}
Ce0 e0 vss {1f*cfac}
* Logic clock loads as rx_slice carries them: the root buffer's pin and the routed wire
Cclk2g_pins clk2g vss 2.832f
Cclk2g_wire clk2g vss {0.885f*cfac}
Cclk1g_pins clk1g vss 2.832f
Cclk1g_wire clk1g vss {5.622f*cfac}

.control
echo "running the transient"
save clk_e clk2g clk1g q7 q6 q5 q4 q3 q2 q1 q0 e3 e2 e1 e0 vdd i(vdd_demux)
tran 2p 6.5n 0 1p uic
linearize
compose even_bits values 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0
compose odd_bits values 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1
compose err_bits values 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0
let vh = v(vdd)[0] / 2
let n = length(time)
let t0 = time[0]
let dt = time[1] - time[0]
let tcheck = 1.6n

* Find the rising edges of the clocks
echo "reading the words"
foreach sig clk_e clk2g clk1g
  let s = v($sig)
  let up = s gt vh
  let r = vector(100) * 0
  let jr = 0
  let i = 1
  while i < n
    if up[i] gt up[i-1]
      let r[jr] = time[i-1] + (vh - s[i-1]) * dt / (s[i] - s[i-1])
      let jr = jr + 1
    end
    let i = i + 1
  end
  let r_$sig = r
  let nr_$sig = jr
end

* Fail when a divider has stopped
if (nr_clk2g lt 8) | (nr_clk1g lt 4)
  echo "ERROR: clk2g or clk1g is not running"
  quit 1
end

* Read every word at the rising edge of clk2g
let first = 0
while r_clk2g[first] lt tcheck
  let first = first + 1
end
let words = nr_clk2g - first
foreach sig q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3
  let s = v($sig)
  let w = vector(words) * 0
  let k = 0
  while k < words
    let idx = floor((r_clk2g[first + k] - t0) / dt)
    let w[k] = s[idx] gt vh
    let k = k + 1
  end
  let w_$sig = w
end

* Find the earliest output change on either side of each edge
let setup = 1n
let hold = 1n
foreach sig q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3
  let s = v($sig)
  let up = s gt vh
  let i = floor((r_clk2g[first] - 250p - t0) / dt)
  let k = first
  while i < n
    if up[i] ne up[i-1]
      let tc = time[i]
      while (k < nr_clk2g - 1) & (r_clk2g[k] lt tc)
        let k = k + 1
      end
      if (r_clk2g[k] - tc lt setup) & (r_clk2g[k] gt tc)
        let setup = r_clk2g[k] - tc
      end
      if (k gt 0) & (tc - r_clk2g[k-1] lt hold) & (tc gt r_clk2g[k-1])
        let hold = tc - r_clk2g[k-1]
      end
    end
    let i = i + 1
  end
end

* Align the words on an even bit and count the wrong ones
let even_count = length(even_bits)
let best = words + 1
let best_offset = -1
let offset = 0
while offset + 4 * words le even_count
  let wrong = 0
  let k = 0
  while k < words
    let bad = 0
    let b = offset + 4 * k
    if w_q0[k] ne even_bits[b]
      let bad = 1
    end
    if w_q1[k] ne odd_bits[b]
      let bad = 1
    end
    if w_q2[k] ne even_bits[b+1]
      let bad = 1
    end
    if w_q3[k] ne odd_bits[b+1]
      let bad = 1
    end
    if w_q4[k] ne even_bits[b+2]
      let bad = 1
    end
    if w_q5[k] ne odd_bits[b+2]
      let bad = 1
    end
    if w_q6[k] ne even_bits[b+3]
      let bad = 1
    end
    if w_q7[k] ne odd_bits[b+3]
      let bad = 1
    end
    if w_e0[k] ne err_bits[b]
      let bad = 1
    end
    if w_e1[k] ne err_bits[b+1]
      let bad = 1
    end
    if w_e2[k] ne err_bits[b+2]
      let bad = 1
    end
    if w_e3[k] ne err_bits[b+3]
      let bad = 1
    end
    let wrong = wrong + bad
    let k = k + 1
  end
  if wrong lt best
    let best = wrong
    let best_offset = offset
  end
  let offset = offset + 1
end

* Fail when no alignment fits
if best_offset lt 0
  echo "ERROR: no word alignment found"
  quit 1
end

* Measure the latency from the sampling edge of q0 to the edge where its word is valid
let latency = r_clk2g[first] - r_clk_e[best_offset]

* Measure the clock frequencies and supply current
let clk2g_ghz = (nr_clk2g - first - 1) / (r_clk2g[nr_clk2g - 1] - r_clk2g[first]) / 1e9
let first1 = 0
while r_clk1g[first1] lt tcheck
  let first1 = first1 + 1
end
let clk1g_ghz = (nr_clk1g - first1 - 1) / (r_clk1g[nr_clk1g - 1] - r_clk1g[first1]) / 1e9
* Measure the lag of clk1g behind the clk2g edge it follows
let lag_min = 1n
let lag_max = -1n
let k1 = first1
let k2 = first
while k1 < nr_clk1g
  while (k2 < nr_clk2g - 1) & (r_clk2g[k2 + 1] le r_clk1g[k1])
    let k2 = k2 + 1
  end
  let lag = r_clk1g[k1] - r_clk2g[k2]
  if lag lt lag_min
    let lag_min = lag
  end
  if lag gt lag_max
    let lag_max = lag
  end
  let k1 = k1 + 1
end
let i0 = floor((r_clk2g[first] - t0) / dt)
let i1 = floor((r_clk2g[nr_clk2g - 1] - t0) / dt)
let demux_current_ma = -mean(i(vdd_demux)[i0,i1]) * 1e3

* Report the results
echo "results"
let word_setup_ps = setup * 1e12
let word_hold_ps = hold * 1e12
let latency_ps = latency * 1e12
echo "demux_words = $&words"
echo "demux_word_errors = $&best"
echo "demux_latency_ps = $&latency_ps"
echo "word_setup_ps = $&word_setup_ps"
echo "word_hold_ps = $&word_hold_ps"
echo "clk2g_ghz = $&clk2g_ghz"
echo "clk1g_ghz = $&clk1g_ghz"
let clk1g_lag_min_ps = lag_min * 1e12
let clk1g_lag_max_ps = lag_max * 1e12
echo "clk1g_lag_min_ps = $&clk1g_lag_min_ps"
echo "clk1g_lag_max_ps = $&clk1g_lag_max_ps"
echo "demux_current_ma = $&demux_current_ma"
.endc

.end
