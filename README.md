# ennis-tap

ennis-tap is a 16 Gb/s NRZ receiver slice in ASAP7 FinFETs at 0.7 V. It takes the signal from the pads through a 100 Ω termination and one source-degenerated CTLE into two current-mode summers that subtract DFE taps 2 and 3, one summer for each half-rate clock phase. Four StrongARM data slicers carry the first tap unrolled as thresholds of +h1 and −h1, and a fifth slicer on the even phase is the error slicer that adaptation and clock recovery will use. A CMOS phase interpolator turns the bench's 8 GHz quadrature clocks into the sampling clock. The decisions are selected and held by the project's own latches at 8 GHz and demultiplexed to 8 data and 4 error bits at 2 GHz. SystemVerilog logic in rtl/ trims the slicers, adapts the taps and thresholds, recovers the clock and holds the registers, and is routed by the kit's stock OpenROAD flow. A Python link model in model/ predicts the eye, the budgets and tracking through supply and temperature drift. It is a pre-layout design on the kit's predictive models, with ideal resistors and capacitors scaled by the corner.

```
pad_p/n ─ rx_term ─ ctle ─┬─ dfe_summer E ─┬─ slicer D+E ┐
        (2×50 Ω to vcm,   │  taps 2, 3     ├─ slicer D−E ┴─ unroll_mux E ── l_e, m_e ─┐
         200 fF per leg)  │                └─ slicer ERR ─────────────── err_e ──────┤
                          └─ dfe_summer O ─┬─ slicer D+O ┐                          ├─ demux ─ q[7:0], e[3:0],
                             taps 2, 3     └─ slicer D−O ┴─ unroll_mux O ── l_o, m_o ─┘          clk2g, clk1g
ck_i, ck_q, ck_ib, ck_qb (8 GHz) ─ pi ─ clkbuf ─ clk_e, clk_o
```

## Results

The figures below come from the sign-off run of commit 459fe67 (`bash .ci/run` on a clean clone, pinned to six cores), on the schematic with the kit's models, and doc/datasheet.md gives the same run in full. Lane figures are measured on transistors in ngspice, with the codes that the logic found by training on the model at the same corner. Model figures come from the link model with the logic closed around it, and its rates are estimates. The last column names the sign-off bench, which you run alone with the command in the Getting started section.

| Figure | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| PRBS7 bit errors (bits compared) | 0 | 0 (266) | 0 (264) | 0 (266) | schematic | lane |
| Vertical margin at the slicer input, worse side (mV) | ≥ 30 at ss | 150.5 | 106.0 | 160.6 | schematic | lane |
| Energy (pJ/bit) | ≤ 1.1 at tt | 0.505 | 0.378 | 0.689 | schematic | lane |
| Mean differential at the pads (mV) | | −0.42 | −1.32 | −0.45 | schematic | lane |
| Model against lane margin (%) | ≤ 20 | 2.5 | 2.7 | 3.4 | model and schematic | lane |
| Model's sampling phase against the lane's (ps) | | −0.95 | −2.50 | −0.63 | model and schematic | lane |
| Codes found by the logic (CTLE, PI) | | 22, 26 | 12, 19 | 31, 32 | logic on the model | lane |
| Lane CPU time (s a bit) | ≤ 3 (design review) | 2.77 | 2.57 | 2.82 | schematic | lane, with the other benches on the machine |
| Vertical margin with the wire loads doubled, worse side (mV) | ≥ 20 (stretch) | 140.5 | 115.9 | 157.9 | schematic | lane_wl2 |
| Slicer offset after trim, worst of 20 seeds (mV) | ≤ 12 | 0.94 | 0.88 | 0.70 | schematic | slicer |
| Threshold range (mV) / largest step (mV) | ≥ 80 / ≤ 2.5 at ss | 318.3 / 1.269 | 302.2 / 1.206 | 335.7 / 1.331 | schematic | slicer |
| Even/odd path difference over 20 seeds (mV) / gain ratio | | 5.13 / 1.019 | 3.50 / 1.030 | 3.86 / 1.016 | schematic | slicer |
| PI INL (ps) / reversals | ≤ 5.5 / 0 | 2.63 / 0 | 1.44 / 0 | 3.84 / 0 | schematic | pi |
| Odd-edge error, every code (ps) | ≤ 0.5 (design review) | 0.069 | 0.182 | 0.029 | schematic | pi |
| Odd-edge error, worst of 20 seeds (ps) | | 1.37 | 2.58 | 0.88 | schematic | pi |
| Timing margin at 1e-12 along the ramp (UI) | ≥ 0.15 | 0.245 | 0.255 | 0.302 | model | model |
| Jitter tolerance at 80 MHz (UIpp) | ≥ 0.1 (stretch) | 0.59 | 0.53 | 0.59 | model | model |
| Tracking lag along the ramp (UI) / worst margin with the CDR frozen, the pulse and clock path ramping (UI) | | 0.035 / 0.282 | 0.035 / 0.260 | 0.015 / 0.313 | model | model |
| Vertical margin at 1e-12, statistical eye (mV) | | 139.8 | 106.3 | 146.8 | model | model |
| Error burst after a forced wrong decision (bits) | stretch | 1 | 1 | 1 | model | model |
| Channel loss at 8 GHz (dB) / pulse against the FFT of S21 (%) | 15 to 16 / ≤ 5 | 15.33 / 1.99 | | | channel model | channel |
| Logic bench cases failed / unknown outputs after reset | 0 / 0 | 0 / 0 | | | RTL in Icarus | logic |
| Routed logic, setup / hold slack at the slow corner (ps) | ≥ 0 / ≥ 0 | 70.5 / 37.5 | | | layout, stock OpenROAD flow | flow |
| Routed logic, setup / hold slack at the fast corner (ps) | ≥ 0 / ≥ 0 | 221.8 / 20.2 | | | layout, stock OpenROAD flow | flow |
| Router violations / derate applied (%) | 0 / ≥ 5 | 0 / 5.0 | | | layout, stock OpenROAD flow | flow |

Corners are tt (TT, 0.70 V, 25 °C), ss (SS, 0.665 V, 105 °C, resistors and capacitors +20%) and ff (FF, 0.735 V, 0 °C, −20%). The crossings are ss_cold (SS, 0.665 V, 0 °C, +20%), ff_hot_low (FF, 0.665 V, 105 °C, −20%), ss_fast_rc (SS, 0.665 V, 105 °C, −20%) and ff_slow_rc (FF, 0.735 V, 0 °C, +20%). The flow rows are timed on the kit's own slow and fast Liberty (SS at 0.63 V and 100 °C, FF at 0.77 V and 0 °C), each corner alone, with a 5% derate. The run ended with SIGNOFF PASS for both configurations, every row of the specification met and all four faults caught, and took 6250 s of wall time and 344.6 CPU minutes on six cores (`taskset -c 2-7`), while the run pinned to 2 cores below used the other two for its first 5 minutes. lane_wl2 trains on the small-signal pulse, so its model_error_pct (20.2, 1.31 and 9.6%) is printed but judged by no row. doc/wire_loads.md gives every margin with the wire loads and with them doubled. A lane run is a few hundred bits and shows no low error rate, and ngspice's devices are silent in transient, so the bit counts are given with every error figure. You will find what is not met, with the attempts made on it, in signoff/pending.

## Getting started

You need the tools that this machine's image carries: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, Python 3.11 with pip, and the project's sign-off command `signoff`. Two commands do the rest.

```
make lane      # installs the Python packages, trains the logic on the model and runs the lane at tt
make test      # installs the Python packages, lints the logic, runs the unit tests and both sign-off configurations
```

`make lane CORNER=ss` runs another corner and `make eye` writes the eye plot. `make logic` runs the logic bench, `make lint` lints the RTL and builds it in Icarus, `make synth` maps rx_top onto the kit's cells with Yosys, `make flow` routes it with the stock OpenROAD flow and prints its slacks and router violations, `make layout` draws doc/layout.png from the routed GDS, and `make model CORNER=tt` runs the model bench. You run one block bench with `python3 bench/run_deck.py bench/decks/ctle.sp --corner tt`, all of them with `make blocks CORNER=tt`, and all of them at every crossing with `make crossings`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/ennis.toml` runs every bench at every corner and holds each figure to the specification's limits, which signoff/ennis.limits.toml carries unchanged. `signoff run signoff/blocks.toml` runs the short block benches at the crossings and holds the project's own rows there. The last line of each run's output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. The configuration also lists the project's faults: each applies a patch from tests/faults/ to a copy of the project, a slip that a designer could make, and sign-off requires the named row to fail on that copy.

`make test` starts both configurations together, and `.ci/run` ends with the CPU and wall time of every bench and fault, read from the sign-off run folders, and the CPU time of the whole run. On a clean clone of commit 9762920 with an empty HOME, `.ci/run` took 2850 s of wall time and 257.9 CPU minutes on 8 cores with nothing else running, and 10437 s and 321.1 CPU minutes pinned to 2 cores (`taskset -c 0,1 bash .ci/run`), while other runs used the other six cores. Both ended with SIGNOFF PASS for both configurations. The project aims at 30 minutes on 8 cores, 100 minutes on 2 cores and 170 CPU minutes, and none of these is met. The runs that no cut reaches without fewer bits, seeds, corners or faults take about 197 CPU minutes, so signoff/pending calls the aim out of reach as ci-time, with its three attempts. The run of commit 459fe67, with the model bench's own seed runs at every corner, took 6250 s and 344.6 CPU minutes on six cores.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, with the reason for every size beside its device or under its group's label. rx_slice.sp wires them, and wire_loads.sp (generated) holds the wire load of every net |
| rtl/ | the logic, one SystemVerilog module a file; doc/registers.md holds its ports and registers |
| flow/ | the stock OpenROAD flow's configuration and constraints for rx_top, the script that runs it and times the routed layout at each corner alone, and the layout picture's script |
| bench/ | the lane, model, slicer, PI and logic benches as thin scripts, the shared ngspice runner, bench/blocks/ with the characterisation that every bench calls (front end, slicer staircases, clock path, the model's case), and bench/decks/ with the block decks (plain ngspice decks) |
| channel/ | the channel generator, the generated ladder and the channel bench |
| model/ | the link model: pulse, peak distortion, statistical eye, budgets, tracking, the word-level slice model and the PRBS source |
| sizing/ | the gm/ID and delay table generator and its generated tables, and the floorplan estimate that writes the wire-load table |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, the design review table, design failures, the register map, the wire loads and their margin report, and plots |
| tests/ | unit tests of the project's own code; tests/cases/ for inputs the project writes, tests/fixtures/ for outside files |

## How the lane bench works

`bench/lane.py` first runs the blocks at the corner: a small-signal sweep of the front end from the driver through channel, termination, CTLE and summers for every CTLE code it needs, a 200-bit PRBS7 run of the front end to fit the large-signal pulse, the summer's tap steps, the slicers' threshold step, the front end's noise and the PI at every fourth code. From these it writes the model's case, and the logic (rx_top in Icarus) trains on the model from reset through TRIM, ADAPT and LOCK into TRACK. The lane takes the codes that the logic left (CTLE, taps, the five thresholds and the PI controls) and prints them.

The lane then runs the whole slice on transistors with the trapezoidal rule at a 2.5 ps step limit and reltol 5e-3 (the options stand in the lane commands of signoff/ennis.toml and in the Makefile's LANE_OPTIONS), with the channel and the bench driver: 320 bits of PRBS7 at 16 Gb/s, 0.8 Vppd open-circuit, 50 Ω a leg, 15 ps edges, with the driver held at 0 V differential until the data starts. Every front-end node starts from the operating point at the logic's codes, because the latches and dividers keep the whole slice's operating point from converging. The demux words are compared with the bits sent in the demux's bit order, at one lag searched within the start-up window, over at least 254 bits. The margin of each compared decision is its distance, at the clock edge, from the threshold of the slicer that the mux selected, read from that slicer's ladder nodes and scaled by the step and offset measured at the corner. The select is taken from the mux's own decoded select, and each mux's D+ and D− slicers are read from rx_slice in the simulated netlist. The lane fails when a slicer's decision disagrees with its input where the input stays more than 5 mV from that slicer's threshold over 10 ps from the clock crossing, when a mux passes another slicer than its select names, or when a select differs from the decision on the bit before. It also prints the margin against code × step (vmargin_by_code_mv). The model's noise-free margin over the same bits, thresholds, selects and sampling phases gives model_error_pct, and phase_error_ps is the model's sampling phase less the lane's.

`make lane_accuracy` runs the lane at tt, ss and ff and then the same case and codes with gear at a 1 ps step limit and reltol 1e-3, and fails unless the margins, every slicer input and threshold at the sampling edges agree within 2 mV and every decision is the same. It passed at all three corners on commit ee28884, with the slicer inputs within 1.75 mV (doc/design_review.rst, finding 31).

lane_wl2 (`--wlf 2`) doubles every capacitance of the wire-load table (doc/wire_loads.md), trains the logic on its own case from the small-signal pulse and sends 200 bits, enough to compare one PRBS7 period after start-up.

## The model

You can print the peak distortion of an RC pulse with `python3 -m model pda --rc 400 4.7e-12 --bit-rate 16e9`, and the noise variance at a signal power of 1 with `python3 -m model noise --snr-db 10`. `bench/model_bench.py` builds the case at a corner, trains the logic, reruns the blocks at 0.665 and 0.735 V by 0 and 105 °C, and closes the logic's CDR around the model while the supply ramps from 0.665 to 0.735 V in 1 µs and the temperature from 0 to 105 °C in 10 µs. It runs 20 mismatch seeds of its own at the corner (the odd edge, and the even and odd summer-and-slicer paths) for the budgets, and prints the voltage and timing budgets at 1e-12, timing_margin_ui (the smallest margin along the ramp), the frozen-CDR case (the pulse, threshold step and clock path all ramping, with the drift checked against the clock path's runs at the ramp's end points), the jitter tolerance at 80 MHz and the error burst after a forced wrong decision. Sign-off runs it on the small-signal case, and `make model CORNER=tt LARGE_SIGNAL=1` runs it on the lane's large-signal case with the pulse fitted at every ramp point, at about four times the CPU. doc/bathtub.png and doc/tracking.png are its plots, and doc/training_trace.png is the logic's training trace. These plots and doc/lane_eye_tt.png were made on the revision before the wire-load table and were not made again with it. doc/layout.png is the routed logic of the flow in the sign-off run of commit 8ac2693, drawn by flow/layout_png.py (`make layout` draws it from `make flow`).
