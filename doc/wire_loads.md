# Wire loads

No analog block of the slice is drawn, so its wires come from an estimated floorplan. `python3 sizing/wire_loads.py` builds the floorplan from the netlists in spice/, routes every net between the blocks and every net inside the summer and the slicers, and writes three files: the net-by-net table doc/wire_loads.csv, the include spice/wire_loads.sp that the netlists and benches read, and the picture doc/floorplan.png. You rerun it after any change to a netlist, and `python3 sizing/wire_loads.py --check` (also a unit test) fails when the committed table no longer matches the netlists.

![Floorplan estimate](floorplan.png)

## Floorplan

Each block's footprint is its devices, resistors and capacitors at the kit's fin pitch of 27 nm and gate pitch of 54 nm. A device folds into fingers of at most 8 fins and carries two fin rows and one gate pitch of diffusion break, and devices fill 30% of a block, the rest being guard rings, dummies and local routing. The kit has no resistor or capacitor device, so a resistor takes 0.25 µm², a capacitor between two signals is a lateral-flux stack at 2 fF/µm² and one to a supply a MOS capacitor at 10 fF/µm². The pad capacitors stand for the pad and its ESD under the bump, outside the slice.

The blocks are placed in columns along the signal: termination, CTLE with the bias block below it, the two summers, the slicer column, the two muxes and the demux. The slicer column holds the even slicers above the clock buffer and interpolator and the odd slicers below, so both clock nets leave the buffer at the middle of the column. The CTLE is the largest block (34.3 µm square, most of it the 2.2 pF of degeneration capacitors), and the slice measures 64.6 × 56.8 µm. Pads, the bias reference and the common mode enter at the left edge, the quadrature clocks at the bottom below the interpolator, and the codes, words and logic clocks at the right edge, where the logic sits.

Inside the summer and the slicer, the device groups of the netlist (one comment label each) are packed in netlist order into the block's width. A net runs between the centres of the groups that it touches and, within each group, over the side of the square that its own devices would fill, so a node between two stacked devices stays short.

## Routing and the table

A net between blocks is the rectilinear minimum spanning tree over its pins, where each pin is the point of its block's edge nearest to the net's other blocks. Horizontal runs use the lower layer of a pair and vertical runs the upper one:

| Nets | Layers | Tracks |
|---|---|---|
| data, summer outputs, taps, decisions | M4, M5 | 1 |
| clocks | M6, M7 | 2 (half the resistance, twice the capacitance) |
| bias lines | M4, M5 | 1 |
| static code lines | M2, M3 | 1 |
| inside the summer and slicers | M2, M3 | 1 |

Capacitance and resistance per µm and the via resistances come from the flow's RC settings for the kit ($FLOW_HOME/platforms/asap7/setRC.tcl), and the pitches from its technology LEF. Each pin adds the via stack from M1 to the route's layer. A net's resistance is that of its longest path from the driver. A net of 20 µm or more that switches is a pi section in the decks (half the capacitance at each end), and any other net is a capacitor of at least the 0.15 fF of a local net.

| Block | Nets | Wire load (fF) | Longest nets |
|---|---|---|---|
| rx_slice, data, tap and decision nets | 38 | 39.8 | pad 1.5 fF, summer outputs 1.3 to 1.6 fF, m taps 2.8 fF, dpe and dno 2.2 fF |
| rx_slice, clocks | 10 | 42.5 | clk_e 7.3 fF and 163 Ω, clk_o 7.4 fF and 207 Ω, each quadrature input 6.5 fF and 221 Ω |
| rx_slice, bias lines | 5 | 9.8 | vbn_sum and vbn_tap 3.5 fF |
| rx_slice, static code lines | 85 | 224.9 | CTLE code 5.4 fF, tap codes 4.8 fF |
| dfe_summer, every instance | 144 | 32.3 | out_p and out_n 2.6 fF inside the block, tails 0.6 fF |
| slicer, every instance | 44 | 16.6 | dac_n and dac_p 0.8 fF, integ_p and integ_n 0.6 fF, clock 0.6 fF, latch nodes 0.25 fF |

rx_slice.sp, slicer.sp and dfe_summer.sp include spice/wire_loads.sp and load each net with its parameter (wire_NET between blocks, wire_BLOCK_NET inside a block). The block decks in bench/decks/, the front end that the model's case is built from (bench/blocks/front.py) and the interpolator and clock-buffer decks (bench/blocks/clock.py) take the same parameters, so every bench sees the loads that the slice carries. The wire-load factor wlf scales every capacitance of the table: rx_slice passes it to its summers and slicers, the block decks carry `.param wlf=1`, and `--wlf 2` doubles the loads in `bench/lane.py`, `bench/model_bench.py`, `bench/pi_bench.py` and `bench/run_deck.py`. The wires' resistance is not scaled.

## Margins with the loads doubled

The table gives every margin with the table's loads (×1) and with every capacitance doubled (×2), each from one run at the corner of its column on commit d86b02d, before the logic was restructured for timing. The lane and model rows of the sign-off run of the current logic are in the [datasheet](datasheet.md). The circuits have not changed since, except the unroll mux, which was resized for latch l slack, and the logic's clock loads on rx_slice and the demux. The lane's ×1 figures come from `python3 bench/lane.py lane --corner C` (320 bits, trained on the large-signal case) and its ×2 figures from `python3 bench/lane.py lane --corner C --wlf 2` (200 bits, trained on its own small-signal case), so the two columns of a corner differ in codes and bit count as well as in load. The model figures come from `python3 bench/model_bench.py --corner C` with and without `--wlf 2`, which reruns every block of the case and of the ramp tables with the doubled loads. The block figures come from `python3 bench/run_deck.py bench/NAME.sp --corner C --wlf 2` and from `python3 bench/pi_bench.py --corner C --seeds 0 --wlf 2`.

| Margin | Limit | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 | Bench |
|---|---|---|---|---|---|---|---|---|
| Bit errors (bits compared) | 0 | 0 (266) | 0 (146) | 0 (265) | 0 (145) | 0 (266) | 0 (146) | lane |
| Vertical margin, even side (mV) | ≥ 30 at ss, ≥ 20 with ×2 | 155.2 | 155.2 | 104.9 | 108.2 | 158.7 | 157.5 | lane |
| Vertical margin, odd side (mV) | ≥ 30 at ss, ≥ 20 with ×2 | 156.7 | 140.0 | 106.9 | 113.3 | 158.8 | 139.1 | lane |
| Energy (pJ/bit) | ≤ 1.1 at tt | 0.505 | 0.521 | 0.375 | 0.387 | 0.685 | 0.710 | lane |
| Timing margin at 1e-12 along the ramp (UI) | ≥ 0.15 | 0.291 | 0.257 | 0.274 | 0.267 | 0.275 | 0.281 | model |
| Slicer clock-to-q at 1 mV overdrive (ps) | | 29.2 | 38.7 | 44.2 | no decision | 21.4 | 26.9 | slicer.sp |
| Latch l slack (ps) | ≥ 5 at every corner (project row) | 24.4 | 12.8 | 7.4 | no decision | 33.2 | 26.5 | unroll_mux.sp |
| Latch m slack (ps) | | 38.5 | | 26.8 | no decision | 45.0 | | unroll_mux.sp |
| Tap 2 settling from its data edge (ps) | | 17.3 | 26.1 | 17.3 | 37.8 | 14.9 | 19.3 | dfe_summer.sp |
| Summer bandwidth (GHz) | | 17.9 | 16.6 | 16.3 | 14.8 | 20.9 | 19.7 | dfe_summer.sp |
| Summer output capacitance (fF) / noise (µV rms) | | 26.6 / 1059 | 31.2 / 978 | 24.9 / 1149 | 30.5 / 1037 | 27.8 / 1021 | 31.5 / 964 | dfe_summer.sp |
| Odd edge error, every code (ps) | ≤ 0.5 (design review) | 0.072 | 0.161 | 0.187 | 0.417 | 0.031 | 0.083 | pi bench |
| Clock buffer supply current (mA) | | 0.208 | 0.314 | 0.208 | 0.312 | 0.215 | 0.305 | pi bench |

The latch rows come from the unroll_mux deck with the resized mux and the summers' own tap switches on its tap nets (`python3 bench/run_deck.py bench/decks/unroll_mux.sp --corner C`, with `--wlf 2` for ×2, on commit 9762920 with that change). Latch m was not read with the loads doubled in those runs. The other rows come from the runs on the revision before the resize, as their sources say.

Every row of the specification that the lane and the model judge holds with the loads doubled, and the lane's smallest margin with them is 108.2 mV at ss against the stretch row's 20 mV. The slicer bench's offset and threshold rows were not run with doubled loads. The margins that the doubled loads take away are the slicer's and the first tap's timing at small overdrive. At ss a decision at 1 mV overdrive no longer completes within the 62.5 ps evaluation phase, so the slicer bench reads no clock-to-q and the unroll_mux bench, whose slicers decide at 1 mV, sees no latch switch. Four runs of the slicer bench at ss with one group of wires doubled at a time show which nets drive it: the clock net gave 44.0 ps (44.2 ps with none doubled), the outputs 49.7 ps, the integration nodes integ_p and integ_n 46.5 ps, and the latch and buffer nets (latch_p, latch_n, set_p, set_n, pull_p, pull_n, q and qb inside the slicer) no decision, as with every wire doubled. The lane itself makes no error there, because its decisions come at tens of mV of overdrive. The latch figures at ff come from the unroll_mux deck, which starts its latches from held states (doc/failures.md).
