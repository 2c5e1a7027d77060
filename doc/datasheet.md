# ennis-tap datasheet

ennis-tap is a half-rate receiver slice for 16 Gb/s NRZ in ASAP7 FinFETs at 0.7 V. The line is terminated in 100 Ω and equalised by a single source-degenerated CTLE stage, which feeds an even and an odd current-mode summer that each subtract DFE taps 2 and 3. Four StrongARM data slicers carry the first tap unrolled in their thresholds (+h1 and −h1), and a fifth slicer on the even phase is the error slicer that every adaptation loop and the clock recovery use. A twin CMOS phase interpolator makes the sampling clocks from 8 GHz quadrature clocks, the project's own latches select and hold the decisions at 8 GHz, and a flop demux hands 8 data and 4 error bits to the logic at 2 GHz. The logic (rx_top) joins them into 16-bit words at 1 GHz, trims the slicers, adapts the taps and thresholds, recovers the clock and holds the registers.

The slice is a pre-layout design on the kit's predictive models. Resistors and capacitors are ideal and scaled by the corner, and every net carries its wire load from an estimated floorplan.

```
pad_p/n ─ rx_term ─ ctle ─┬─ dfe_summer E ─┬─ slicer D+E ┐
                          │  taps 2, 3     ├─ slicer D−E ┴─ unroll_mux E ── l_e, m_e ─┐
                          │                └─ slicer ERR ─────────────── err_e ──────┤
                          └─ dfe_summer O ─┬─ slicer D+O ┐                          ├─ demux ─ q[7:0], e[3:0], clk2g, clk1g ─ rx_top
                             taps 2, 3     └─ slicer D−O ┴─ unroll_mux O ── l_o, m_o ─┘
ck_i, ck_q, ck_ib, ck_qb (8 GHz) ─ pi ─ clkbuf ─ clk_e, clk_o
```

## Training

The logic trains the slice from the error slicer alone. Its sequencer steps through IDLE, TRIM, ADAPT, LOCK and TRACK, and each state has a time-out in words (one word is 16 bits, 1 ns). The CTLE code and the Mueller-Muller lock point are not adapted. You choose them from the link model at your corner and write them to the CTLE and KAPPA registers before training starts. The model picks the CTLE code with the best peak-distortion eye and sets kappa to (q1 − q−1)/q0 at the centre of its statistical eye, in steps of 1/32.

A typical start-up is as follows:

1. Assert rst_n. It is taken asynchronously and released through a two-flop synchroniser in each clock domain, and every flop behind the outputs is set to a known value by reset.
2. Write CTLE and KAPPA, then write CTRL with enable and restart set (0x0003). The logic returns to IDLE and starts TRIM after IDLE_TIMEOUT words.
3. Wait for lock (state 4, TRACK). Read the trained codes from the status registers if you need them.

Because enable is set by reset, the logic also trains on its own after reset, with the reset values of CTLE and KAPPA. You hold it in IDLE by writing enable low.

| State | Code | What the logic does | Leaves for |
|---|---|---|---|
| IDLE | 0 | waits | TRIM after IDLE_TIMEOUT words, if enabled |
| TRIM | 1 | sets cal, holds both taps at zero, forces the muxes to D+ and then D− and trims each slicer toward equal ones and zeros, with the error slicer trimmed throughout | ADAPT when every slicer is trimmed, FAIL after TRIM_TIMEOUT or when a trim code reaches ±TRIM_LIMIT |
| ADAPT | 2 | scans eight PI codes 8 apart and keeps the one with the largest dLev, then adapts dLev, the path offset δ, b1, b2 and b3 by sign-sign LMS at that code | LOCK when dLev and b1 settle and dLev is at least its minimum, FAIL after ADAPT_TIMEOUT |
| LOCK | 3 | turns the clock recovery on | TRACK when the CDR code, dLev and b1 stay within their spans for one window, FAIL after LOCK_TIMEOUT |
| TRACK | 4 | asserts lock, tracks with lower loop gains and keeps dLev at lock | ADAPT after a loss of signal that lasts LOS_TIMEOUT words |
| FAIL | 5 | holds fail_step and fail_slicer | IDLE after FAIL_TIMEOUT words (never with 0) or when you write restart |

The data slicers take trim + δ + b1 (D+) and trim + δ − b1 (D−) as their thresholds, and tap 1 is never subtracted at the summer. The error slicer's threshold steps through the epochs A+, M, A−, M, B+, M, B−, M. The A and B epochs adapt the loops, and epoch M carries the timing detector, which locks where q1 − q−1 = kappa·q0 whatever b1 is, so the first tap and the clock recovery do not chase each other. The [receiver logic and register map](registers.md) describes the epochs, the threshold wait and dither, and the CDR's proportional and integral paths.

![Codes against words while the logic trains on the tt case](training_trace.png)

The training trace above comes from `python3 bench/logic_bench.py train --case tests/cases/slice_tt.json --trace doc/training_trace.png` on a fixed tt case, and was made before the wire-load table.

### Loss of signal

In TRACK the logic declares loss of signal (los high, STATUS bit 10) when dLev falls below its floor or when one of the four (d, d−1) patterns is missing for a whole pattern window. A floor of 0 in the LOS register means half of dLev at lock. While los is high, δ, b1, b2, b3 and the CDR are frozen and dLev goes on adapting. The loops resume at the end of the first window that holds every pattern with dLev above the floor. If loss of signal lasts LOS_TIMEOUT words, the sequencer returns to ADAPT and trains again without a new trim. In the logic bench (case 1 of `python3 bench/logic_bench.py run` in the sign-off run of commit 459fe67) a cut input raised los after 49 words with a 32-word pattern window, and los cleared 11 words after the input returned. A long cut sent the logic to ADAPT after 1070 words, and it reached TRACK again 1537 words after the input returned.

### Failure

The logic enters FAIL when TRIM, ADAPT or LOCK outlasts its time-out, or when a slicer's trim code reaches the trim limit. fail_step gives the state that failed and fail_slicer the slicer (0 to 4 for pe, ne, po, no and er, 7 for none). With FAIL_TIMEOUT at its reset value of 0 the logic stays in FAIL until you write restart. fail_step and fail_slicer are kept through FAIL and IDLE, so you can read them after a restart, and are cleared on entry to TRIM. In the logic bench (case 2, same run) a D−O slicer offset of −110 mV, beyond the 74 mV that 63 trim codes cover, ended in FAIL after 234 words in TRIM with fail_step at TRIM and fail_slicer naming D−O. Case 9 fails the trim, restarts with no wait in IDLE and locks with a clear status.

## Ports

### Analog slice (rx_slice)

rx_slice in spice/rx_slice.sp is the top subcircuit of the analog slice. Its one parameter, wlf, scales every wire capacitance of the floorplan table and is 1 in normal use. Each multi-bit code is a bus of single pins, most significant bit first.

| Pin | Direction | Meaning |
|---|---|---|
| pad_p, pad_n | in | line input, 50 Ω × rfac a leg to vcm behind 200 fF × cfac of pad and ESD a leg |
| vcm | in | termination centre tap (0.46 V in the benches) |
| iref | in | bias reference current, 20 µA into the pin |
| ck_i, ck_q, ck_ib, ck_qb | in | 8 GHz quadrature clocks at CMOS levels |
| ctle4 to ctle0 | in | CTLE code, higher codes give more peaking |
| cal | in | CTLE calibration, which steers the input pair's current into matched dummies |
| t2_5 to t2_0, t3_5 to t3_0 | in | tap 2 and tap 3 codes, sign and magnitude |
| thpe8 to thpe0, thne, thpo, thno, ther | in | thresholds of the D+E, D−E, D+O, D−O and error slicers, two's complement |
| fe1, fe0, fo1, fo0 | in | even and odd mux forces (bit 1 selects D+, bit 0 selects D−) |
| si, sq, w15 to w0 | in | interpolator quadrant selects and thermometer weights |
| q7 to q0 | out | data half word at 2 GHz, q0 earliest |
| e3 to e0 | out | error slicer decisions, e[k] taken with q[2k] |
| clk2g, clk1g | out | half-word and word clocks from the demux dividers |
| vdd, vss | supply | 0.7 V supply and ground |

rx_top drives every code pin from a flop. The demux changes q and e on the falling edge of clk2g.

### Logic (rx_top)

rx_top in rtl/rx_top.sv connects to rx_slice pin for pin (force_e to fe1 and fe0, th_pe to thpe8 to thpe0, and so on). clk2g and clk1g come from the slice and must be balanced as one clock tree, because clk1g rises on every second rising edge of clk2g.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk2g, clk1g | in | 1 each | half-word and word clocks |
| rst_n | in | 1 | reset, low active |
| q, e | in | 8, 4 | half word and error bits from the demux, sampled on the rising edge of clk2g |
| data | out | 16 | received word on clk1g, data[0] earliest |
| ctle, cal | out | 5, 1 | CTLE code from the CTLE register, and calibration during TRIM |
| t2, t3 | out | 6 each | tap codes, bit 5 the sign |
| th_pe, th_ne, th_po, th_no, th_er | out | 9 each | slicer thresholds, two's complement |
| force_e, force_o | out | 2 each | mux forces for trim |
| si, sq, w | out | 1, 1, 16 | interpolator controls, w[15] always low |
| state, fail_step, fail_slicer | out | 3 each | sequencer state and failure status |
| lock, los | out | 1 each | TRACK reached, and loss of signal in TRACK |
| reg_we, reg_addr, reg_wdata | in | 1, 7, 16 | register write port on clk1g |
| reg_rdata | out | 16 | data of the register addressed on the previous clock |

Every output except los comes straight from a flop, and los is decoded from the state, the pattern check and the dLev floor compare. The interpolator controls follow a reflected thermometer code, so every clock edge moves at most one of si, sq and w, and a code step cannot glitch the sampling clock or the dividers.

## Registers

The register port runs on clk1g. A write takes effect on the edge that samples reg_we, and a read returns one clock after reg_addr is set. The table lists the control registers with their reset values. The [receiver logic and register map](registers.md) gives every field and the status registers at 0x30 to 0x44 (state, trim codes, dLev, δ, b1 to b3, PI and CDR codes, threshold and tap codes, dLev at lock, the CDR's integral term and the version).

| Address | Name | Reset | Use |
|---|---|---|---|
| 0x00 | CTRL | 0x0001 | [0] enable, [1] restart (reads as 0) |
| 0x01 | CTLE | 16 | CTLE code |
| 0x02 to 0x07 | IDLE, TRIM, ADAPT, LOCK, LOS and FAIL time-outs | 16, 2048, 8192, 4096, 1024, 0 | words in each state before it moves on or fails |
| 0x08, 0x09 | EPOCH, SCAN | 32, 128 | words in each epoch and at each scanned PI code |
| 0x0A | SETTLE | 0x3680 | settle window and the tap and PI spans of ADAPT and LOCK |
| 0x0B | WAIT | 0x4224 | wait after a threshold step, and the dither |
| 0x0C, 0x0D | STEP, GEAR | 0x2121, 0x0431 | loop step shifts in ADAPT, and the shifts added in LOCK and TRACK and for trim |
| 0x0E | CDR | 0x00EF | proportional votes and integral shift |
| 0x0F | KAPPA | 0 | lock point in steps of 1/32, two's complement |
| 0x10 | PHASE_OFFSET | 0 | added to the CDR code |
| 0x11, 0x12 | DLEV, LOS | 0x1840, 0x2000 | dLev start and minimum, and the loss-of-signal floor and pattern window |
| 0x13 | TRIM_LIMIT | 63 | end of the trim range |
| 0x14, 0x15 | FREEZE, OVERRIDE | 0 | hold or force trim, dLev, δ, b1, b2, b3 and the CDR |
| 0x16 to 0x20 | OV_TRIM_PE to OV_PI | 0 | codes used under OVERRIDE |

## Operating conditions

The slice runs from one 0.7 V supply (±5%) over 0 to 105 °C. Resistors and capacitors are ideal, and the corners scale them by rfac and cfac for their ±20% spread.

| Corner | Process | Supply (V) | Temperature (°C) | rfac, cfac |
|---|---|---|---|---|
| tt | TT | 0.70 | 25 | 1.0 |
| ss | SS | 0.665 | 105 | 1.2 |
| ff | FF | 0.735 | 0 | 0.8 |
| ss_cold | SS | 0.665 | 0 | 1.2 |
| ff_hot_low | FF | 0.665 | 105 | 0.8 |
| ss_fast_rc | SS | 0.665 | 105 | 0.8 |
| ff_slow_rc | FF | 0.735 | 0 | 1.2 |

The specification's limits are held at tt, ss and ff. The last four rows are crossings that the specification's ranges also allow, and the block benches are run there against the project's own limits.

The benches drive the slice through the project's own channel, an AC-coupled RLGC ladder that models board stripline, two vias and a package with skin and dielectric loss. The far-end driver sends 0.8 Vppd open-circuit from 50 Ω a leg with 15 ps edges, and its pad carries 200 fF a leg. The quadrature clocks have CMOS levels and 20 ps edges from a 100 Ω source, and the code pins are driven at 0 V or vdd. The slice claims compliance with no interface standard.

## Results

The figures in this section come from the sign-off run (`bash .ci/run` on a clean clone with an empty HOME, pinned to six cores with `taskset -c 2-7`) of commit 459fe67 on 21 December 2026, except where a row or paragraph names another run. Its lane integrates with the trapezoidal rule at a 2.5 ps step limit, which `make lane_accuracy` compares with a 1 ps run at tt, ss and ff, and its flow pads every cell by one site. It ran the lane, slicer, pi and model benches at tt, ss and ff, the channel, logic and flow benches once, and the block benches at tt, ss, ff and the four crossings. Schematic figures are measured on transistors in ngspice with the kit's models. Model figures come from the link model with the logic closed around it, so its rates and margins are estimates. A lane run compares a few hundred bits, which cannot show a low error rate, and ngspice adds no device noise in a transient run, so every error figure carries its bit count. Limits are the specification's unless marked.

| Figure | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s (bits compared) | 0, at least 254 bits | 0 (266) | 0 (264) | 0 (266) | schematic | lane |
| Vertical margin at the slicer input, worse side (mV) | ≥ 30 at ss | 150.5 | 106.0 | 160.6 | schematic | lane |
| Energy from vdd (pJ/bit) | ≤ 1.1 at tt | 0.5054 | 0.3781 | 0.6885 | schematic | lane |
| Model against lane margin (%) | ≤ 20 | 2.494 | 2.676 | 3.400 | model and schematic | lane |
| Model's sampling phase less the lane's (ps) | | −0.9465 | −2.503 | −0.6329 | model and schematic | lane |
| Mean differential at the pads (mV) | | −0.4245 | −1.321 | −0.4497 | schematic | lane |
| Vertical margin with every wire load doubled (mV) (bits compared) | ≥ 20 (stretch) | 140.5 (147) | 115.9 (145) | 157.9 (146) | schematic | lane_wl2 |
| Slicer offset after trim, worst of 20 seeds (mV) | ≤ 12 | 0.9391 | 0.8751 | 0.696 | schematic | slicer |
| First-tap threshold range either side of zero (mV) | ≥ 80 at ss | 318.3 | 302.2 | 335.7 | schematic | slicer |
| Largest threshold step (mV) | ≤ 2.5 at ss | 1.269 | 1.206 | 1.331 | schematic | slicer |
| Even and odd paths over 20 seeds, step mismatch (mV) / gain ratio | | 5.125 / 1.019 | 3.502 / 1.030 | 3.857 / 1.016 | schematic | slicer |
| Interpolator INL over 64 codes (ps) | ≤ 5.5 | 2.627 | 1.438 | 3.842 | schematic | pi |
| Interpolator steps that move the wrong way | 0 | 0 | 0 | 0 | schematic | pi |
| Odd edge from half a period, worst code (ps) | | 0.069 | 0.182 | 0.029 | schematic | pi |
| Odd edge, worst of 20 seeds (ps) | | 1.374 | 2.584 | 0.8824 | schematic | pi |
| Timing margin at 1e-12 along the supply and temperature ramp (UI) | ≥ 0.15 | 0.2450 | 0.2552 | 0.3020 | model | model |
| Sinusoidal jitter tolerance at 80 MHz (UIpp) | ≥ 0.1 (stretch) | 0.5938 | 0.5312 | 0.5938 | model | model |
| Vertical margin at 1e-12, statistical eye (mV) | | 139.8 | 106.3 | 146.8 | model | model |
| Tracking lag along the ramp (UI) | | 0.03491 | 0.03549 | 0.01528 | model | model |
| Worst margin with the CDR frozen, the pulse, step and clock path ramping (UI) | above the tracked margin (design review), not met | 0.2820 | 0.2596 | 0.3133 | model | model |
| Longest error burst after a forced wrong decision (bits) | none (stretch) | 1 | 1 | 1 | model | model |
| Words from the start of training to TRACK | | 2512 | 2384 | 2187 | logic on the model | lane |

Three rows do not depend on the corner. The channel's insertion loss at 8 GHz is 15.332 dB (limit 15 to 16 dB), and its pulse in ngspice is within 1.99% of the FFT of its S21 (limit 5%), both from the channel bench. The logic bench in Icarus failed 0 of its 9 cases, the failing-calibration and retrain cases included, and left 0 outputs unknown after reset (limit 0 for both).

The lane ran on the codes that the logic found by training on the model at the same corner. The CTLE code and kappa were the model's choice.

| Code | tt | ss | ff |
|---|---|---|---|
| CTLE | 22 | 12 | 31 |
| KAPPA (kappa) | 3 (0.09375) | 6 (0.1875) | 1 (0.03125) |
| t2, t3 | 45, 50 | 37, 43 | 50, 50 |
| th_pe, th_ne | 33, −27 | 33, −23 | 12, −12 |
| th_po, th_no | 33, −27 | 33, −23 | 12, −12 |
| th_er | 186 | 162 | 155 |
| PI | 26 | 19 | 32 |

### Block benches at every corner

These rows are the project's own (signoff/blocks.toml), from the same run. Every figure is from the schematic, measured by the block decks (bench/decks/rx_bias.sp, ctle.sp, dfe_summer.sp and unroll_mux.sp) and by the pi bench.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|---|---|---|
| Bias reference, smallest saturation margin (mV) | ≥ 0 | 55.59 | 29.27 | 86.35 | 15.24 | 68.58 | 20.90 | 87.16 |
| CTLE peaking at 8 GHz, lowest code (dB) | ≤ 4 | 2.888 | 2.995 | 2.480 | 2.929 | 2.700 | 2.563 | 2.686 |
| CTLE peaking at 8 GHz, highest code (dB) | ≥ 10 | 13.85 | 13.12 | 13.72 | 13.88 | 13.04 | 12.05 | 14.39 |
| CTLE, largest peaking step between codes (dB) | ≤ 0.6 | 0.5415 | 0.5052 | 0.5212 | 0.5528 | 0.4729 | 0.4485 | 0.5873 |
| CTLE, codes whose peaking falls | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| CTLE, smallest saturation margin (mV) | ≥ 0 | 101.1 | 84.13 | 97.57 | 93.93 | 68.57 | 59.06 | 134.8 |
| Summer, tap 2 and tap 3 full scale (mV) | ≥ 44, ≥ 27.5 | 58.22, 36.78 | 54.20, 34.89 | 61.26, 38.17 | 55.18, 35.19 | 53.66, 34.11 | 50.84, 34.12 | 63.28, 38.13 |
| Summer, output common mode from the ladders' level (mV) | ≤ 10 | 0.1067 | 0.3859 | 0.1706 | 0.1040 | 0.3518 | 0.5748 | 0.0629 |
| Latch l slack within one UI, the slicer's decision included (ps) | ≥ 5 | 24.43 | 7.390 | 33.18 | 13.60 | 26.78 | 14.65 | 29.79 |
| Tap 2 and tap 3 decisions in error (bits) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Interpolator INL (ps) / reversals / odd edge, worst code (ps) | ≤ 5.5 / 0 / ≤ 0.5 | | | | 1.51 / 0 / 0.132 | | | |

The interpolator rows run at the slow, cold crossing, where it once failed, and the pi bench of the specification covers tt, ss and ff. The unroll_mux deck loads the tap nets with the summers' own 40- and 24-fin tap switches and the table's wires.

## Energy

The lane measures the whole slice's energy from vdd over the compared bits, with the clock buffer and interpolator included. The run splits out only the clock path at the sign-off corners, from the pi bench's own supplies.

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| rx_slice | energy (pJ/bit) | 0.5054 | 0.3781 | 0.6885 | lane |
| pi | supply current (mA) | 0.7253 | 0.6141 | 0.8280 | pi |
| clkbuf | supply current (mA) | 0.2104 | 0.2110 | 0.2172 | pi |

The block benches at the crossings measure the other blocks one at a time. This table comes from the sign-off run of commit e0cc30a, whose block circuits this revision keeps, except the unroll_mux row, which comes from the block configuration of the sign-off run of commit 459fe67 with the resized mux.

| Block | Figure | ss_cold | ff_hot_low | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| ctle | supply current (mA) | 2.3485 | 3.644 | 3.365 | 2.733 |
| dfe_summer, even instance | supply current, taps off / full scale (mA) | | 3.516 / 4.284 | 3.277 / 3.996 | |
| unroll_mux, the larger of two | supply current (µA) | 92.89 | 116.9 | 93.17 | 131.2 |
| pi, clkbuf | supply current (mA) | 0.6126, 0.2029 | | | |

## Budgets

The model bench prints a voltage and a timing budget at 1e-12 at the codes and mean phase that the logic holds. The noise is 1.97 mV rms at tt and ss and 1.98 mV rms at ff (the front end's .noise integrated past the summer's pole, 1.80 to 1.81 mV, and a stated 0.80 mV for the slicer), with 0.30 ps rms of random jitter assumed for the off-slice PLL. The targets are the architecture's. The even and odd mismatch line comes from the model bench's own 20 mismatch seeds at each corner.

| Voltage at the slicer input (mV) | Target | tt | ss | ff |
|---|---|---|---|---|
| Main cursor q0 | ≥ 110 | 224.49 | 180.99 | 209.77 |
| Residual ISI (precursors, taps 4 and later, tap quantization) | ≤ 40 | 59.66 | 50.09 | 39.33 |
| Offset after trim and the path-offset loop (allowance) | ≤ 5 | 5.00 | 5.00 | 5.00 |
| Threshold INL and h1 quantization | ≤ 3 | 2.09 | 2.70 | 1.66 |
| Noise at 1e-12 (7.03 σ) | ≤ 11 | 13.83 | 13.84 | 13.94 |
| Even and odd paths' mismatch | ≤ 5 | 9.45 | 8.94 | 7.31 |
| Vertical margin, terms added at their worst | ≥ 45 | 134.45 | 100.41 | 142.52 |
| Vertical margin, statistical eye at 1e-12 | | 139.77 | 106.33 | 146.82 |

The timing budget is taken per side in a UI of 62.5 ps, and the table gives the left and right sides. The odd-edge line takes the worst of the model bench's own 20 seeds at its corner.

| Timing (UI) | Target | tt | ss | ff |
|---|---|---|---|---|
| Statistical eye at 1e-12, noise and jitter inside | ≥ 0.275 | +0.340 / +0.351 | +0.352 / +0.356 | +0.367 / +0.351 |
| PI step (one code of 125/64 ps) | 0.031 | −0.031 | −0.031 | −0.031 |
| CDR dither, measured on the logic | ≤ 0.031 | −0.019 | −0.027 | −0.040 |
| Odd edge against the even edge, worst of 20 seeds | ≤ 0.016 (1 ps) | −0.022 | −0.041 | −0.014 |
| Tracking lag along the ramp | ≤ 0.02 | −0.035 | −0.035 | −0.015 |
| Timing margin | ≥ 0.15 | +0.233 / +0.244 | +0.217 / +0.221 | +0.266 / +0.251 |

The timing margin of the results table is a different figure. It is the worst margin along a ramp of the supply from 0.665 to 0.735 V in 1 µs and of the temperature from 0 to 105 °C in 10 µs, taken over the phases that the running loop actually visits. Those phases already carry the PI step, the dither and the lag, so only the odd edge is deducted there, and the figure comes out larger than the static margin above.

## Jitter tolerance

The jitter tolerance is an estimate from the model with the logic's CDR closed around it. Sinusoidal jitter at 80 MHz is added to every bit's sampling instant, and the amplitude is searched between 0 and 1 UIpp. Each trial settles for 300 words and is judged over the next 1000. A trial passes when both sides keep a positive margin at 1e-12 over every phase the loop visited (less the odd edge) and the logic stays in TRACK. The margin assumes the noise and random jitter of the budgets above (1.97 mV rms at tt and ss, 1.98 mV rms at ff, and 0.30 ps rms). The largest passing amplitude was 0.5938 UIpp at tt, 0.5312 at ss and 0.5938 at ff, against the stretch target of 0.1 UIpp.

## Wire loads

No analog block is drawn, so the wires come from an estimated floorplan. `python3 sizing/wire_loads.py` places the blocks, routes every net between them and inside the summers and slicers, and writes the net-by-net table that the netlists and every bench include. The wire-load factor wlf scales every capacitance of that table, and lane_wl2 reruns the lane with it at 2. It trains on its own case and compares fewer bits, so its codes and bit counts differ from the lane's.

| Figure at wlf = 2 | Limit | tt | ss | ff |
|---|---|---|---|---|
| Bit errors (bits compared) | | 0 (147) | 0 (145) | 0 (146) |
| Vertical margin, even / odd side (mV) | ≥ 20 (stretch) | 140.5 / 155.3 | 116.5 / 115.9 | 161.9 / 157.9 |
| Energy (pJ/bit) | | 0.5230 | 0.3859 | 0.7090 |
| Model against lane margin, judged by no row (%) | | 20.24 | 1.306 | 9.597 |

The [wire loads](wire_loads.md) document gives the floorplan, the routing rules and the margin of every bench with the loads as estimated and doubled. What the doubled loads take away is the slicer's and the first tap's timing at small overdrive. At ss a slicer decision at 1 mV no longer completes within its evaluation phase, so the slicer and unroll_mux benches read no decision there. The lane makes no error, because its decisions have tens of millivolts of overdrive. The slicer bench's offset and threshold rows were not run with doubled loads.

## Plots

![Bathtub at the slicer input, tt, model estimate](bathtub.png)

![Even slicer input around the clk_e sampling edge, tt, schematic](lane_eye_tt.png)

![Timing margin and PI code along the ramp, tt, model estimate](tracking.png)

![Channel insertion loss](channel_loss.png)

The bathtub and the tracking plot come from the model bench at tt, and the eye from `python3 bench/lane.py lane --corner tt` (`make eye`). These three and the training trace were made on the revision before the wire-load table and were not made again with it, so their figures differ slightly from the tables above. The channel plot is the ngspice AC response of the channel netlist against its analytic S21.

## Logic layout

rx_top is routed by the kit's stock OpenROAD flow (`make flow`, the sign-off bench `flow`) from flow/config.mk and flow/constraint.sdc. It is synthesised on the slow corner's Liberty, placed at 30% core utilisation and 0.50 density on SLVT cells with one free site beside every cell, and repaired at the slow and fast corners together with 20 ps of hold margin. The script then times the routed layout with its extracted parasitics at each corner alone. The constraints are in ps and fF.

| Constraint | Value |
|---|---|
| clk2g, clk1g | 500 ps and 1000 ps, rising edges aligned, clk1g 10 to 35 ps behind clk2g (`python3 bench/run_deck.py bench/decks/demux.sp` with the routed logic's clock loads measures 16.7 to 30.9 ps from ff to ss) |
| Uncertainty | 10 ps setup, 5 ps hold |
| Derate | 0.95 early and 1.05 late, on cells and wires |
| q, e | launched 0 to 20 ps after the falling edge of clk2g by an INVx1 (the demux bench measures 3.2 to 7.7 ps) |
| Register port and status | 200 ps of the clk1g period outside the block, BUFx2 drivers, 5 fF loads |
| Code outputs | settled within 500 ps of clk1g into 8 fF (4.9 fF of wire at most, plus switch gates) |
| rst_n | asynchronous, at most 1000 ps to the synchronisers, no hold check |

| Figure | Limit | Value |
|---|---|---|
| Setup slack, slow corner (ps) | ≥ 0 | 70.51 |
| Hold slack, slow corner (ps) | ≥ 0 | 37.52 |
| Setup slack, fast corner (ps) | ≥ 0 | 221.83 |
| Hold slack, fast corner (ps) | ≥ 0 | 20.19 |
| Router violations after detailed routing | 0 | 0 |
| Derate applied, early and late (%) | ≥ 5 | 5.0 |
| Clock input capacitance, clk2g / clk1g, slow and fast Liberty (fF) | | 3.268 and 3.761 / 8.096 and 8.590 |

rx_slice and the demux deck load clk2g and clk1g with the figures of the routed layout of commit 9762920 (3.22 to 3.72 fF and 7.96 to 8.45 fF), the larger pin capacitance with the wire scaled by cfac. The layout of this run measures up to 0.14 fF more.

![Routed layout of rx_top, metals M1 to M7](layout.png)

## Known limits

The sign-off run ended with SIGNOFF PASS for the slice and for the block configuration. The limits below are the project's own targets, not rows of the specification. Every item is listed in signoff/pending with its figure, and doc/failures.md records the attempts made on each, three where an item is called out of reach.

- At ff the model chooses CTLE code 31, the top of the range, because its eye (175.9 mV) is still larger than at code 30 (175.2 mV), and a fit places the best code near 35. The best code is therefore not inside the range there. Stretching the range broke the CTLE's 0.6 dB step at ff_slow_rc.
- The sign-off run of commit 9762920 (`bash .ci/run` on a clean clone) took 2850 s of wall time and 257.9 CPU minutes on 8 cores, and 10437 s and 321.1 CPU minutes pinned to 2 cores with other runs on the other six, against the project's aim of 30 minutes on 8 cores, 100 minutes on 2 cores and 170 CPU minutes. The lane took 2.78, 2.62 and 2.98 CPU s a bit at tt, ss and ff in the 2-core run, within its target of 3. The run of commit 459fe67, which adds the model bench's own seed runs at every corner, took 6250 s and 344.6 CPU minutes on six cores.
- With every wire load doubled, a slicer decision at 1 mV overdrive at ss does not complete within its evaluation phase, so the unroll mux's deck reads no latch switch there.
- The model's three rows come from the small-signal case, which no row compares with transistors. `make model CORNER=tt LARGE_SIGNAL=1` runs the lane's large-signal case with the pulse fitted at every ramp point, and gave timing margins of 0.2914, 0.2817 and 0.3013 UI at tt, ss and ff on commit 9762920 with that option, but it costs about four times the CPU of the small-signal case, so sign-off does not run it.
- With the pulse, threshold step and clock path all ramping, a frozen CDR keeps nearly all of its margin, because the data path's delay moves with the clock path's. The tracked margin along the ramp therefore does not stay above the frozen one at tt and ff, and the model bench prints the shortfall.
- The lane takes the logic's codes 600 words into TRACK. At ss δ and b1 have not settled by then. In the sign-off run of commit 459fe67 δ stood at +3, +5 and −0.82 codes at tt, ss and ff when the lane took it, which centres the data thresholds +3.75, +5.93 and −1.08 mV from the path offset, where the case carries none, and costs the lane up to that much of its margin. The ss case that the logic trains on carries no offset and no baseline from the pads, so δ tracks neither the baseline nor an asymmetry of the front end. Between words 3000 and 5000 of TRACK δ came within about 1 code of zero on that case at six seeds (`LOGIC_CASE=<the lane's ss case> python3 bench/logic_bench.py run --cases 1 --seed N` on commit 9762920).
- The kit's model cards set the outer fringe capacitances (cfs, cfd, cgsl, cgdl) to zero, so energy and speed are optimistic. A copy of the tt card with cfs = cfd = 1.318e-10 F/m, the value of the planar BSIM4 default for CF, 2·εox/π·ln(1 + 4e-7/TOXE), at a 1 nm oxide (9.3 aF a fin on each side), gave the lane 0.5092 pJ/bit against 0.5043 (+1.0%) and 133.5 mV of margin against 153.8 mV, with its own case and training (`SIGNOFF_HEADER=<that card> python3 bench/lane.py lane --corner tt` with the sign-off options on commit 9762920). That figure is an estimate, not a corner.
- Several model budget lines exceed the architecture's targets, as the budget tables show: residual ISI at tt and ss, noise, even and odd mismatch, threshold INL and h1 quantization at tt, the CDR dither at ss and ff, the odd edge at tt and ss, and the tracking lag. The totals still leave at least 100.41 mV against 45 mV and a timing margin well above 0.15 UI. The residual ISI is set by the tail after tap 3, the noise by the summer and CTLE, the mismatch by the odd path, which no loop corrects, and the odd edge by mismatch along the clock chains, for which no duty-cycle trim is built.
