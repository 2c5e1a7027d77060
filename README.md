# ennis-tap

ennis-tap is a 16 Gb/s NRZ receiver slice in ASAP7 FinFETs at 0.7 V. It takes the signal from the pads through a 100 Ω termination and one source-degenerated CTLE into two current-mode summers that subtract DFE taps 2 and 3, one summer for each half-rate clock phase. Four StrongARM data slicers carry the first tap unrolled as thresholds of +h1 and −h1, and a fifth slicer on the even phase is the error slicer that adaptation and clock recovery will use. A CMOS phase interpolator turns the bench's 8 GHz quadrature clocks into the sampling clock. The decisions are selected and held by the project's own latches at 8 GHz and demultiplexed to 8 data and 4 error bits at 2 GHz. It is a pre-layout design on the kit's predictive models, with ideal resistors and capacitors scaled by the corner.

```
pad_p/n ─ rx_term ─ ctle ─┬─ dfe_summer E ─┬─ slicer D+E ┐
        (2×50 Ω to vcm,   │  taps 2, 3     ├─ slicer D−E ┴─ unroll_mux E ── l_e, m_e ─┐
         200 fF per leg)  │                └─ slicer ERR ─────────────── err_e ──────┤
                          └─ dfe_summer O ─┬─ slicer D+O ┐                          ├─ demux ─ q[7:0], e[3:0],
                             taps 2, 3     └─ slicer D−O ┴─ unroll_mux O ── l_o, m_o ─┘          clk2g, clk1g
ck_i, ck_q, ck_ib, ck_qb (8 GHz) ─ pi ─ clkbuf ─ clk_e, clk_o
```

## Results

Every figure below comes from one whole `signoff run signoff/ennis.toml` on this tree (verdict SIGNOFF OPEN), on the schematic with the kit's models. Lane figures are measured on transistors in ngspice, and model figures come from the link model in model/.

| Figure | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors (bits compared) | 0 | 0 (275) | 0 (275) | 0 (275) | schematic | lane |
| Vertical margin at the slicer input (mV) | ≥ 30 at ss | 150.5 | 123.8 | 105.7 | schematic | lane |
| Energy (pJ/bit) | ≤ 1.1 at tt | 0.327 | 0.279 | 0.386 | schematic | lane |
| Mean differential at the pads (mV) | | −1.97 | −2.17 | −1.73 | schematic | lane |
| Model against lane margin (%) | ≤ 20 | 15.5 | 17.4 | 17.4 | model and schematic | lane |
| Vertical margin, wire loads doubled (mV) | ≥ 20 (stretch) | 143.7 | 135.2 | 102.5 | schematic | lane_wl2 |
| Slicer offset after trim, worst of 20 seeds (mV) | ≤ 12 | 3.75 | 2.75 | 3.75 | schematic | slicer |
| Threshold range (mV) | ≥ 80 at ss | 300.7 | 285.3 | 316.8 | schematic | slicer |
| Largest threshold step (mV) | ≤ 2.5 at ss | 1.172 | 1.113 | 1.231 | schematic | slicer |
| PI INL (ps) | ≤ 5.5 | 2.517 | 1.863 | 3.733 | schematic | pi |
| PI reversals | 0 | 0 | 0 | 0 | schematic | pi |
| Odd-edge error (ps) | 1 (budget) | 2.739 | 2.835 | 4.685 | schematic | pi |
| Main cursor at the slicer input (mV) | | 208.3 | 208.6 | 150.5 | model | model |
| Noise-free margin over PRBS7 at the model's phase (mV) | | 179.2 | 184.8 | 124.6 | model | model |
| Error burst after a forced wrong decision (bits) | stretch | 1 | 1 | 1 | model | model |
| Channel loss at 8 GHz (dB) | 15 to 16 | 15.552 | | | channel model | channel |
| Channel pulse against the FFT of S21 (%) | ≤ 5 | 1.958 | | | channel model | channel |

The behavioural lane (`make lane-behavioural`, spice/behavioural/ for every active block) carried 273 PRBS7 bits with no error and a margin of 90.4 mV before the first transistor block went in. One lane run at tt took 2072 CPU seconds in that run, ngspice included.

Corners are tt (TT, 0.70 V, 25 °C), ss (SS, 0.665 V, 105 °C, resistors and capacitors +20%) and ff (FF, 0.735 V, 0 °C, −20%). A lane run is a few hundred bits and shows no low error rate, and ngspice's devices are silent in transient, so the bit counts are given with every error figure. What is not met yet, and every part not built yet, is listed in signoff/pending with its reason.

## Getting started

You need the tools that this machine's image carries: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with pip, and the project's sign-off command `signoff`. Two commands do the rest.

```
make lane      # installs the Python packages, runs the lane at tt and prints bits, errors, margin and energy
make test      # installs the Python packages, runs the unit tests and the whole sign-off run
```

`make lane CORNER=ss` runs another corner, `make lane-behavioural` runs the same lane on the behavioural views in spice/behavioural/, and `make eye` writes the eye plot. Block benches run one at a time with `python3 bench/run_deck.py bench/ctle.sp --corner tt`, or all of them with `make blocks CORNER=tt`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/ennis.toml` runs every bench at every corner and holds each figure to the specification's limits, which signoff/ennis.limits.toml carries unchanged. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, with the reason for every size beside the device; rx_slice.sp wires them with the stated long-net loads |
| spice/behavioural/ | behavioural views with the same ports, for the first lane only; they never appear in a sign-off deck |
| bench/ | block benches (plain ngspice decks), the slicer and PI sign-off benches, and the corner runner |
| channel/ | the channel generator, the generated ladder and the channel bench |
| model/ | the link model, the lane and model benches, the PRBS source and the lane's measurements |
| sizing/ | the gm/ID and delay table generator and its generated tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, design failures and plots |
| tests/ | unit tests of the project's own measurement code; tests/cases/ for inputs the project writes, tests/fixtures/ for outside files |

## How the lane bench works

`model/lane.py` serves as the `model` and `lane` benches. At the corner it first runs the blocks: a small-signal sweep of the front end from the driver through channel, termination, CTLE and summers to the slicer inputs for every second CTLE code, the summer's tap steps at full code, the slicers' threshold step, and the PI and clock buffer at a few codes. It forms the pulse response at the slicer input from the small-signal response and the driver's bit, picks the CTLE code and sampling phase that open the peak-distortion eye most, sets taps 2 and 3 and ±h1 to the postcursors, and chooses the PI code whose clk_e edge lands on that phase. These codes come from a reference computation, not yet from the logic.

The lane then runs the whole slice on transistors with the channel and the bench driver: 350 bits of PRBS7 at 16 Gb/s, 0.8 Vppd open-circuit, 50 Ω a leg, 15 ps edges, with the driver held at 0 V differential until the data starts. The coupling capacitors start at the common mode and the bias lines at their operating point, because the latches and dividers keep the whole slice's operating point from converging. It reads the demux words, aligns them with the bits sent and counts the errors, and it measures the margin at the slicer inputs at the clock edges, the energy from the mean vdd current, and the mean differential at the pads. The model's noise-free margin over the same bits, codes and sampling phases gives model_error_pct.
