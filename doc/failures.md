# Design failures

Each entry is a failure met while building the slice, with its cause and the fix that the design now carries.

## Channel

- A plain lumped LC ladder gave a pulse error of 53% against the FFT of S21 at 50 sections, and needed 800 sections to reach 1.65%, because lumped LC delay disperses over a 1.6 ns line. The ladder now carries only the loss branches, and lossless T lines carry L and C.
- With one T line per element and no `rel`, a 20 ns transient of the channel took 323 s, because pulse breakpoints multiplied through 128 lines. One T line per segment with rel=10 takes 12.9 s.
- A dielectric fit with three fixed corner frequencies left ±15% ripple in G and 0.4 dB too little loss at 8 GHz. The corner frequencies are now optimised, with five skin and four dielectric branches fitted from 50 MHz to 30 GHz.
- The ladder's 32 lossless sections of 49.9 ps left a 3.1 dB notch at 9.7 GHz, and the generator checked only 1, 4, 8 and 16 GHz. 64 sections still notched at 19.3 GHz, because the loss branches pull the section resonance down. The channel has 80 sections (first notch at 24.2 GHz, at most 0.6 dB from the analytic S21 on a dense grid to 16 GHz), and the generator refuses a netlist that fails that check.

## Termination, bias and CTLE

- PMOS instances named P... were not found by the BSIM-CMG OSDI model. Every device name starts with N.
- The cal dummies, with their gates at vdd and their tail off, connected the two CTLE outputs through their floating source and cost 0.8 dB of DC gain. The dummy gates now follow cal and are off in normal mode.
- With their gates at vdd, the dummies sat at the triode edge in cal (−12 mV of saturation margin at tt, −22 mV at ss). Their gates now sit at 0.82 vdd from a divider that cal switches on.
- A consumer tail whose drain sits lower than the reference device lost current through DIBL, so the CTLE tail needed 16 times the reference, not 15.

- Covering the R×C spread with plain binary degeneration capacitors gave a first step of about 1.7 dB with slow passives, because the peaking at 8 GHz is steepest at the low codes. Each of the five code bits now switches a pair of branches with one time constant of 34 ps: a DC branch that loses its DC path, lowering the DC gain, and a series R and split C that raises the high-frequency gain. The steps stay within 0.59 dB at every corner and crossing.
- With the load-tracking bias, a 512-fin input pair left 5.7 mV of tail saturation margin at ss_fast_rc. The pair has 1024 fins a side (59 mV).
- The dummies' gate divider at 0.82 vdd left them 3.7 mV out of saturation at ff_slow_rc. The dummies now copy the input pair, with one shared tail the size of both main tails and their gates on the input common mode sensed through 2 × 20 kΩ.
- At one code at ff_slow_rc ngspice returned an operating point with nodes near 1e45 V and no error, and the AC run then showed a flat gain. The CTLE bench gives `.nodeset` values and checks each code's own operating point before its AC run.
- The CTLE's gain at 8 GHz depends on the summer's input load, which moved the peaking by about 0.45 dB while the summer was resized. The CTLE bench loads the stage with both real summers.
- An off-state check of the tails at 1 µA failed at 105 °C, where leakage is 1.6 to 5.4 µA. The limit is 1% of the supply current.
- At ff the lane's CTLE choice takes code 31, the top of the range, because its eye still grows there. The choice scores each code by the peak-distortion eye of the small-signal pulse with taps 1 to 3 taken as exact (bench/blocks/front.py), which reads 175.9 mV at code 31 against 175.2 mV at 30, and a parabola through codes 20 to 31 peaks near code 35 at about 177.2 mV. With the passives 20% low the branches' pole sits at 7.3 GHz, so the top code still gives less boost than the ff pulse can use. The binary units make the first step the largest (0.587 dB at ff_slow_rc against 0.6) and code 0 may rise only to 4 dB, so the range cannot simply be stretched. Three attempts, each scored with the same functions at every code:
  1. Every branch capacitor scaled by 1.4 (47.6 ps) moved the ff peak to codes 27 and 28, but the chosen eye fell by 10.3 mV at tt and 7.3 mV at ss. Scaled by 1.2 it left ff at code 31.
  2. A larger DC degeneration resistor (1100 Ω) with larger DC units lowered the ff eye to 169.3 mV and left it rising at code 31. A larger base branch and high-frequency unit (137 Ω, 1.2 times the unit) raised every eye (186.9 mV at ff) and also left it rising.
  3. That change with a 39.1 ps time constant made `python3 bench/lane.py lane --corner ff` choose code 30 (159.2 mV of margin, no error in 266 bits), but the CTLE's first step at ff_slow_rc was 0.612 dB against 0.6 (`python3 bench/run_deck.py bench/decks/ctle.sp --corner ff_slow_rc`). Smaller DC units brought the step to 0.575 dB and put the ff choice back at code 31.
  None of them was kept, and the row stays open with code 31 at ff.

## Slicer

- A threshold DAC that injected current into the integration nodes through series switches left code-dependent capacitance (about 1.8 fF) on one node, which flipped decisions at 5 mV of input. Moving the switches below the sources left floating nodes that differed between the sides (+16.5 mV at code 0), and switching the gates through a weak bus gave −22.7 mV at code 0 from unequal Miller loading.
- A current-steering version behind NMOS switches had a dead zone, because the switch sources floated to vdd during precharge, so codes 1 and 16 gave the threshold of code 0. Its sign switches hung the DAC nodes on one integration node (+13 mV at code 0, +87 mV at code −1), and an unclocked DAC of about 180 µA held the integration nodes at 0.47 to 0.52 V during precharge.
- Slicers sharing one bias line with 1 pF changed each other's thresholds by more than 5 mV, because the DAC devices' Cgd kicks the line every cycle.
- The fix for all three is a threshold pair equal to the input pair on the same tail, driven by two R-2R ladders of ideal resistors. The threshold is the ladder difference, the loading does not depend on the code, and no bias line is needed. A single ladder against a fixed reference moved the pair's common mode with the code (1.9 mV a code up, 1.25 mV a code down), so a second ladder takes the complement code.
- A NAND SR latch on the latch nodes gave ±45 mV of hysteresis from state-dependent gate load, and an output PMOS gated straight from a latch node made decisions alternate within ±1.5 mV. The latch nodes now drive two inverter stages before the output drivers.
- With the bench's inputs at 0.55 V the step was 0.92 mV at ss. The step depends on how close the input common mode sits to the ladders' own (0.786 vdd), and the bench now uses that.
- The threshold ladders settled with a time constant of about 18 ns at tt and the first lane started them at 0 V, so over its 21 ns the unrolled first tap and the error threshold were never in force. The ladders now settle within 1.40 ns at ss_cold (`python3 bench/run_deck.py bench/decks/slicer.sp --corner ss_cold`), every ladder node starts at its code's value, and the lane checks each slicer's threshold on its ladder nodes (within 1.2 mV of its code at tt, ss and ff).
- The slicer bench found each offset on a coarse staircase and then a 3.6 mV one, picked the trim code with the nominal step and read the residual on a 0.5 mV grid, so offset_trimmed_mv read 1.75 mV at tt, ss and ff (design-review finding 30). The bench now finds each offset by successive approximation, picks the trim code with the step measured at the corner from codes +48 and −48 of its own map, and reads the residual to a bracket of at most 0.1 mV. `python3 bench/slicer_bench.py --corner C` gave 0.939, 0.875 and 0.696 mV at tt, ss and ff, and took 147.6, 159.9 and 144.0 CPU s against 1056.9, 279.3 and 288.5 s before (tt also lost the odd slicers' offsets and the even/odd paths, which moved to the model bench).
- The offset search at ss bracketed one offset to 0.103 mV against the 0.094 mV that 11 decisions over ±96 mV give, because the levels read at the input nodes move about a tenth more than the moves applied. The bench accepts 0.15 mV for the offsets and keeps 0.1 mV for the residuals (0.063 mV at ss).
- The first model bench run at ss with the seed runs stopped on "a zero at 25.100 mV lies above a one at 25.075 mV" in a first-tap search, because successive approximation brings the last decisions within a few tens of microvolts of the threshold, where the slicer's decision is not monotonic. A zero above a one is now taken as the threshold's spread while it stays within the last bracket (0.125 mV there).

## Unrolled mux and demux

- The first mux took 24 ps from data to latch l at tt. The clock gating moved into the tri-state enables, two series stages were removed and the stages were upsized (15 ps at tt, 20 ps at ss).
- The demux's operating point did not converge (gmin and source stepping failed, and the pseudo-transient ran for over 10 minutes), because its flops and dividers are bistable. Its bench starts with `uic`, and the dividers start in any state. The lane met the same fault for the whole slice and starts the same way, with the coupling capacitors and bias lines set to their operating point.
- With the fast-ladder slicers, the unroll_mux bench found no transient operating point at the slow, cold crossing ("timestep too small" at ck_e_in), because the four latching slicers leave the operating point without a unique solution. Gmin and source stepping, more iterations, node sets on the clock nodes and the transient operating point (`optran`) did not help. A 1 TΩ shunt on every node (`.option rshunt=1e12`) starts it at tt, ss and the four crossings but not at ff, and shunts of 1 to 300 GΩ start it at ff but not at ss_cold. The deck kept 1 TΩ, and its run at ff stayed open.
- That run at ff still stopped with 1 TΩ shunts, its solution NaN at every node after gmin and source stepping. At tt the operating point had settled on metastable points of the latches (the odd slicers' latch nodes at 0.34 V, their outputs at 0.29 V), whose Jacobian is nearly singular, so whether Newton reached one depended on the corner and the shunt. The deck now holds each slicer's outputs, the odd slicers' latch nodes and the muxes' first latches at their t=0 state with `.ic` and no `uic`, so ngspice releases them when the transient starts and the ladders and bias still come from the operating point. It runs at ff (l_slack_ps 31.0 ps, no wrong tap over 48 checks), and at tt, ss and the four crossings every figure stays within 0.04 ps of the earlier runs (`python3 bench/run_deck.py bench/decks/unroll_mux.sp --corner C`).
- The unroll_mux deck loaded each tap net with a 4-fin TG into a 24-fin (tap 2) or 12-fin (tap 3) switch whose source and drain sat on one 0.25 V source, and with 3 fF of wire that `--wlf 2` did not scale. It gave 3.475 ps of latch l slack at ss. The deck now loads the tap nets with a copy of the summer's sign selects and 40- and 24-fin switches, which steer the full-scale current of 62 unit fins (biased at 6.25 uA a fin at tt, over 1/rfac) into outputs held at the ladders' level, and with the table's wire × cfac × wlf. tests/test_unroll_mux_deck.py holds the copy to spice/dfe_summer.sp and its wiring to spice/rx_slice.sp. With that load the old mux gave 4.41 ps at ss and a tap-2 hold of 17.78 ps at ff, because the table's l wire (2.0 fF) is lighter than the 3 fF that the deck had carried.
- A first version of that load sank the tap current with an ideal current source, which pulled the switches' common source to −0.16 V at ss whenever l fell before lb rose. The units are now one device of their total fins on a mirrored bias, so the node stops where the units leave saturation. Latch l slack at ss moved from 7.45 to 7.39 ps with the new mux.
- In the old mux the worst event at ss was l falling on the odd side. The tri-state's rising output took 11.5 ps from the data crossing (a 12-fin PMOS data device under a 12-fin enable, with 48 fins of data drains on l_store), and the 14-fin l driver took 8.0 ps more. The enables settled 15 ps before the data.
- A TG latch was tried in place of the tri-state: the slicer's own driver passed D+ or D− through a TG into two inverters. The slicer decided 1.3 ps sooner with the lighter pin, but its 6-fin driver charged l_store too slowly through the TG, and the slack at ss fell to 3.33 ps (6-fin TG and first inverter) and 4.78 ps (8-fin TG, 10-fin inverter). The tri-state was kept.
- Upsizing only the tri-state's enables gave most of the gain, because they are on before the data arrives. With 13/11-fin data devices at ss, enables of 24, 32/28 and 40/36 fins gave 6.54, 6.94 and 7.07 ps (20-fin l driver), 48/40 fins with 3/6-fin NORs and an 18-fin l driver gave 7.28 ps, and 56/48 fins gave 7.42 ps against 7.39 ps on the regenerated table, for 9 uA more a mux. Splitting the data pin's 24 fins 13/11 gave 0.60 ps over 12/12, 14/10 lost 0.09 ps against 13/11, and l drivers of 22/24 and 16/20 fins lost 0.40 and 0.63 ps against 20/20 and 18/18, because their gates load l_store. The mux keeps 13/11-fin data devices, 48/40-fin enables with 8-fin enable inverters and 3/6-fin NORs, an 18-fin l driver, and 4-fin clock and 3-fin select inverters for the added fan-out.
- With the doubled table (`--wlf 2`) at ss the deck still stops with "a latch never switched": the even slicers switch once (282 and 287 ps) and the odd ones never, so no data reaches latch l. The no-decision comes from the slicer at 1 mV overdrive, not from the mux (signoff/pending, no-decision-wl2).
- With the margin taken against the ladder nodes of the slicer that each mux selected, the lane's margin moved by less than 0.6 mV from the margin against code × step at tt, ss and ff. The difference is the ladders' own deviation from their codes (38.39 mV read against 38.72 mV at code 31 at tt).

## Phase interpolator and clock buffer

- A 24 fF mixing capacitor collapsed the mixing node's swing at ss and gave code reversals, and 12 fF bent the ff steps into a 6.5 ps bow within a quadrant. The mixing node carries 14 fF.
- The odd-edge error differed by 4 ps between code 0 and code 32 at ss, because switching kicked the weak internal complements of the select and weight lines. Each complement holds 2 fF, driven by 2-fin SLVT inverters (3 fF on 1-fin RVT inverters settled too slowly at ss and gave one false reversal).
- With equal restoring-inverter sizes the odd-edge error reached 5.8 ps at ss, and a clock buffer that made clk_o by inverting the interpolator's output left the odd edge 2.7 to 4.7 ps off half a period, following the mixer's duty cycle. Twin interpolators, the second fed the inverted phases, now give both edges as rising edges through identical chains (at most 0.07 ps at every corner).
- Sixteen unit slices cannot give 64 codes with one control moving a step, because a select may change only at zero weight, which costs a step of its own at each quadrant boundary. Each phase now has 15 moving slices and a fixed half-weight leg, so a select flip is an ordinary one-unit step. w15 is held low and drives nothing, and code 0 sits half a step after the I edge.
- After the twin interpolator, three slicers on clk_e against two on clk_o put the odd edge 0.55 ps early at tt. clk_o carries a dummy copy of one slicer's clock devices.
- The mixing node does not reach the rail within half a period at ss, so an edge needs about two periods to settle after a code step. Two-period windows showed false edge errors of 0.3 to 0.6 ps, and a jump of 21 codes left about 1 ps after three periods. The pi bench holds each code for three periods, pairs the odd edge within the same window and holds five periods after a jump.
- Over 20 mismatch seeds the threshold of one 3N/2P restoring inverter on the slow mixing ramp dominated the odd edge's spread (2.3 ps worst at tt). Six unit inverters in parallel bring it to 1.3 ps worst at tt, and stronger output couplers made it worse. The spread at ss is still 2.7 ps against the 1 ps budget line, because every stage of each chain adds to it, the input buffers most.
- The old boundary-step deck found no operating point with slow transistors at 0 °C, because every clock-load drain shared one resistor-loaded node. The pi bench starts its decks under uic and its clock loads share no node.
- The unrolled mux's 1.2 ps of latch slack at ss came from the mux bench's stand-in for the slicer, a flop about 10 ps slower than the StrongARM at 1 mV. The bench now drives the mux from four real slicers and prints l_slack_ps (12.4 ps at ss).
- An odd-edge deck that holds one code from the start and stops after four and a half periods settled at tt (the third and fourth periods agreed within 0.001 ps), but at ss seed 1 at code 0 read 3.48, 1.28, 1.034, 1.006 and 1.003 ps at its second to sixth periods, so the settle check failed. Setting the control complements with `.ic` only moved the fourth period to 1.010 ps. The deck now runs five and a half periods and takes the last period when it agrees with the one before within 0.05 ps, because the error shrinks about tenfold a period.
- The first short odd-edge run held each seed at one of codes 0, 21 and 42 in turn and read 0.758 ps at tt, against 1.377 ps from the pi bench's walk of all three codes over the same 20 seeds (the old `seed_runs` on 9762920, 662 CPU s). Running seeds 1, 9 and 11 at their other two codes found nothing larger. In the long run's table the worst (seed 20, −1.38 ps) and the next (seed 8, +1.19 ps) are at code 0, and code 0 also held the worst at tt, ss, ff and ss_cold in the runs in the design review's table. The seed runs now hold every seed at code 0 and the two worst there also at codes 21 and 42. The model bench then read 1.377 ps at tt and 2.568 ps at ss (seed 8 at code 0), against 1.377 and 2.565 ps typed into model/budget.py before.
- A 2 ps step limit on the odd-edge deck cut its CPU by about 30% but moved the odd edge of seed 8 at ss by +0.025 ps and of seed 20 at tt by +0.030 ps (toward zero), and reltol 2e-3 saved 20% at ss and nothing at tt. The deck keeps the 1 ps limit and the default tolerances.

## DFE summer

- One shared d2 driver loading three summers gave 60 ps edges and 52 ps of tap settling at ss in the summer bench. Each tap net is driven by its own inverter with 15 ps edges, as the latches in the slice do.
- The summer's tail current was fixed while its load is 170 Ω × rfac, so its gain and taps followed the passives: 2.5 dB of gain and taps of 35.9 and 19.9 mV with slow transistors and fast passives, and tap 3 at 20.2 mV at ff. The summer and the CTLE are now biased from a reference that tracks their load resistor, and the bench gave 6.40 dB with taps of 55.2 and 35.2 mV at ss_cold (`python3 bench/run_deck.py bench/decks/dfe_summer.sp --corner ss_cold`).
- The slicers' threshold pair shares the tail with the input pair, so the threshold step followed the summer's output common mode, and full-scale taps moved that level by 32 to 39 mV. The summer's output common mode is now regulated to the slicers' ladder level, taps included (0.10 mV worst at ss_cold in the same run).

## Wire loads

- With the floorplan's wire loads in the summer, the dfe_summer bench stopped at ss in its tap 3 sweep at code 24 ("trouble with node iref"), which the same deck had passed with the stated loads. The sweeps now take up to 200 iterations a point (`itl2=200`).
- With the wire loads in the slicer, the slicer bench stopped at ss with "threshold falls with code": gmin stepping had settled the ladder's operating point at code 32 on a wrong state (−254 mV against +37.7 mV). The ladder deck now goes straight to source stepping, which gave all 35 codes in order.
- With every wire of the table doubled, a slicer decision at 1 mV overdrive no longer completes within the 62.5 ps evaluation phase at ss (`python3 bench/run_deck.py bench/decks/slicer.sp --corner ss --wlf 2`). Runs with one group of wires doubled at a time put it on the slicer's latch and buffer nets. It is not fixed: the lane makes no error with doubled loads, and doc/wire_loads.md reports it.
- A first run of the floorplan generator placed the bias block beside the termination, which put the pads' route across it (51 µm and 9.5 fF a leg). The bias block now sits under the CTLE, and the pads' route is 8.6 µm.
- The mux footprint grows from 3.18 to 4.40 µm² (2.10 µm square), so `python3 sizing/wire_loads.py` moves the demux and changes the table: clk_e 7.288 to 7.492 fF, clk_o 7.400 to 7.604 fF, l 1.997 to 1.970 fF, lb 1.689 to 1.716 fF, m 2.775 to 2.821 fF, dpe and dno 2.227 to 2.173 fF, dne and dpo 1.352 to 1.298 fF, and every code line to the right edge by about 0.06 fF. doc/wire_loads.csv, spice/wire_loads.sp and doc/floorplan.png are regenerated with the new netlist. They are regenerated with the new mux.

## Logic and adaptation

- PRBS15 biased the tap loops: its bits satisfy d(n)·d(n−14)·d(n−15) = −1, which pushed b1 and b3 about 1.5 codes off the postcursors. The logic bench trains on PRBS31.
- With a 12.5 mV precursor the residual ISI has a gap of about ±5.5 mV around zero, where sign-sign LMS has no restoring force, and b1 and b3 wandered by ±4 codes. A pseudo-random dither of −8 to +7 codes rides on the error threshold in the A and B epochs, and the threshold wait leaves it out.
- The scan of eight PI codes at the start of ADAPT carried the loops from one code to the next, so the comparison of dLev was unfair, and on one case it chose a code 0.43 UI late and adaptation diverged. The loops restart at every scanned code and again at the best one.
- LOCK went to TRACK before the CDR had moved, carrying tap values from the wrong phase. LOCK now also waits for dLev and b1 to settle.
- Fast tracking gains left ±4 codes of wander, and very slow ones never converged. The loop gain steps down by state (step shifts +1 in LOCK and +3 in TRACK) with the dither, and the proportional vote threshold is 15, which holds the PI code within ±1 code.
- The trim stepped a slicer's code after 8 net votes, about one word, while a new code reaches the decisions it counts several words later. The code swung two to three codes around its target and stopped at its fourth reversal on a swing. At ss the four data slicers stopped 1.3 to 2 codes short, which put the first tap in force 2.1 mV above q1, and the model's threshold INL and h1 line read 4.17 mV against 3. The trim now steps after 16 net votes (GEAR reset 0x0431). On the logic before the timing restructure every trim ended within 1 mV and the line read 2.76, 1.36 and 2.15 mV at tt, ss and ff (`python3 bench/model_bench.py --corner C`), and in the sign-off run of the restructured logic it read 3.26, 1.69 and 1.78 mV, so tt is again just over 3.
- The first pass of the stock flow over rx_top on RVT cells left −2.05 ns of setup slack on clk1g at the slow corner after floorplan and −1.75 ns after placement repair (`python3 flow/flow.py`), with 1439 endpoints negative before repair. The longest paths ran from the epoch flops through the four-term error-threshold sum, its saturation, the step length and the wait count in rx_adapt, from dLev through the settle spans into the next state and every register it enables in rx_seq, and through the count of ones into the trim codes. SLVT cells alone left −816 ps. The sequencer now judges each settle window one word after it closes from registered verdicts and drives its controls from flops, the error threshold is staged over two clocks with the word in flight blocked from voting, kappa × dLev takes two clocks, the trim decides its step against the ones still needed in parallel with the count, and the CDR's phase and integral sums are carry-save. Every module then had at least 145 ps of slack at the floorplan on SLVT, and the logic bench still passed every case (`python3 bench/logic_bench.py run`). The blocked word costs about a tenth of the A and B vote words.
- The routed logic's clock ports were read from the routed layout of commit 9762920 that its CI run left (`python3 flow/flow.py --reuse` on a copy of its results, reports and logs, with every flow row unchanged: 117.31, 37.16, 222.19 and 19.92 ps, 0 violations, 5% derate). Each clock enters one BUFx16f root buffer, whose A pin is 2.338 fF in the slow Liberty and 2.832 fF in the fast one, and the routed wire is 0.885 fF on clk2g and 5.622 fF on clk1g (its port sits 27 µm from the buffer), so the logic takes 3.22 to 3.72 fF on clk2g and 7.96 to 8.45 fF on clk1g, against the 0.53 fF that rx_slice carried and the 5 fF of the demux bench and the demux's sizing. spice/rx_slice.sp now carries them.
- With those loads in the demux deck (`bench/decks/demux.sp` with Cclk2g and Cclk1g set to the slice wire plus the logic's load, `python3 bench/run_deck.py` on that copy), clk1g lags clk2g by 30.3 to 30.8 ps at ss (21.2 to 21.7 ps with 5 fF) and by 16.7 to 17.1 ps at ff (13.6 to 14.0 ps), with no word error and word setup and hold of 238.8 and 256.6 ps at ss. flow/constraint.sdc timed clk1g with 10 to 30 ps of source latency, so its maximum is now 35 ps, and the demux deck carries the same loads as rx_slice.
- The error-threshold dither was an arithmetic shift of five LFSR bits, −8 to +7 codes at the reset WAIT value, with a mean of −0.5 code, and δ settled half a code high to make up for it. On 9762920, case 1 of `python3 bench/logic_bench.py run --cases 1 [--seed N]` read δ minus the model's value at +0.56 (case seed) and +0.60, +0.02, +0.45, −0.05, +1.05, +0.69 codes at seeds 1 to 6 (mean +0.47 over the seven runs). On the lane's ss case (path and slicer offsets 0), six 16000-word means of δ that start 3000 words into TRACK read +0.97, +0.73, +0.46, +0.41, +0.34 and +0.11 codes (mean +0.50), from the bench's train scenario with a longer stay in TRACK (a script outside the project). The dither is now six LFSR bits shifted and rounded half up, −8 to +8 codes with the two ends half as likely, registered ahead of th_er, and the LFSR moves six places a word. With it the same runs read a mean of +0.01 codes over the case seed and seeds 1 to 11 (σ 0.49 codes) and 0.00 codes on the ss case (−0.17 to +0.34).
- fail_step and fail_slicer were cleared only in a word that stayed in IDLE outside FAIL, so with IDLE_TIMEOUT at 0 a restart from FAIL went straight to TRIM and reached TRACK still naming the old failure (new case 9 on 9762920: STATUS 0xc2cc in TRACK, fail step TRIM, slicer no, set in all 2089 words from TRIM on). The status is now kept through FAIL and IDLE and cleared on entry to TRIM. Case 9 then read STATUS 0xc3c4 in TRACK (`python3 bench/logic_bench.py run --cases 1,9`).
- The new check of case 1, δ within 1 code of the model's value over words 3000 to 5000 of TRACK, failed at seed 10 (δ 2.28 codes against 3.60, `python3 bench/logic_bench.py run --seed 10`), while the case seed and seeds 1 to 9 and 11 passed with misses of −0.31 to +0.66 codes. δ in TRACK steps after 32 net votes and wanders about ±1 code over a few thousand words, so a 2000-word mean has a spread of about 0.5 codes. The miss is listed in doc/registers.md and the check is unchanged.

## Model

- The statistical eye first ignored the cursors after 12 UI, whose peak sum still counts at 1e-12 (1.7 mV of contour). It takes cursors from −4 to 40 UI, and builds the ISI distribution on a 10 µV grid, which also brought one eye from 3.5 s to under 1 s.
- The model bench's PI sweep paired the last clk_e edge of a code with a clk_o edge that came after the next code change, which read as 4.7 ps of odd-edge error at tt. It takes the clk_o edge before it in that case.
- The ramp tables were first taken at the model's predicted lock code, while the logic locked one UI away (code 51 against 19 at ss). The model bench trains first, takes the tables at the trained code, and fails if the second training settles elsewhere.
- The frozen-CDR known-answer case read 0.0472 UI against a delay change of 0.0544 UI at tt, because each checkpoint took its own taps and tap adaptation moved the eye edge. The taps are held at the run's median, and the two agree within 1e-4 UI.
- The bang-bang loop's own wander is as large as its lag behind the ramp. The lag is averaged over 257 words against a settled reference, and the bench prints the steady wander beside it.
- With the thresholds in force, the lane's model_error_pct read 30.2% at tt, because the model's pulse came from the small-signal response while the summer compresses at the driver's swing (q1 of 38 mV in the lane against 55 mV in the model, and about 12 mV rms of pattern residual). The lane's case now takes a pulse fitted to a 200-bit PRBS7 run of the front end (207.5 mV peak against 226.1 mV small-signal at tt, 4.19 mV rms fit residual), and the model agrees within 4.3% at tt, 2.7% at ss and 3.5% at ff (`python3 bench/lane.py lane`).

- The model's timing budget took the odd edge only from the pi bench's 20 seeds, typed into model/budget.py, and not from the corner's own PI sweep. A clock buffer whose odd driver had 6 fins in place of 16 put 15.4 ps between the edges at ss, yet moved the timing margin only through the loop. The budget now takes the larger of the seeds' worst and the case's nominal odd edge (`python3 bench/model_bench.py --corner ss` on that netlist gave 0.070 UI, 0.153 at tt and 0.181 at ff).

- The budget-lines row stays open after three attempts. The tracking lag at ss (0.039 UI against 0.02) is the bang-bang loop's slow wander, not lag behind the ramp. Its largest value falls at 7.3 µs on the temperature ramp, and the steady wander without a ramp is 0.030 UI. Seven proportional votes in place of 15 gave 0.029 UI but cut the timing margin along the ramp to 0.241 UI and the jitter tolerance to 0.47 UIpp, and the integral path at shift 10 gave 0.040 UI (`python3 bench/model_bench.py --corner ss`). Neither was kept. Over noise seeds 7 to 9 the logic gives 0.021 to 0.035 UI at tt and 0.025 to 0.039 UI at ss. The third attempt, the slower trim above, met the threshold INL and h1 line at ss, where it had been furthest over. The residual ISI line is set by the tail after tap 3 (41.3 mV at tt, q4 −17.9 mV) and the precursor (16.5 mV), not by the taps' range. Lower CTLE codes meet 40 mV only by losing more main cursor than ISI, and a fourth tap would give 37.6 mV at tt and 35.2 mV at ss. The noise line is set by the summer (1.36 mV rms) and the CTLE (1.11 mV rms) at ss, with 0.32 mV rms from the channel, termination and driver, so 11 mV needs 44% less front-end noise power. The even and odd mismatch has no loop to correct it, because the error slicer sits on the even path only, and the odd edge has no duty-cycle trim.
- The model bench's seed runs took 602, 532 and 501 CPU s at tt, ss and ff (at ss: 24 odd-edge decks about 260 s, 80 first-tap searches 220 s, 20 summer sweeps 51 s), and the whole bench 1078.6, 1007.9 and 849.5 s against 451.3, 475.2 and 432.3 s in the sign-off run without them (`python3 bench/model_bench.py --corner C`). This is well over the few minutes a corner that was aimed at. The odd-edge decks must settle from zero for five periods at ss, and each first-tap threshold needs a wide search from an unknown offset before a narrow one.
- The first-tap search at −48 was first centred 96 measured steps below the one at +48 with a reach of 4 mV, and 9 of 40 thresholds at tt lay outside it, because h1 spread from 56.6 to 63.3 mV over the seeds. The reach is now 8 mV.
- The model bench now builds the lane's large-signal case with the lane's own call (`build(corner, LANE_START, corner.wlf, large_signal=True, own_offsets=True)`), and its ramp tables hold a 200-bit PRBS7 fit at each of the four ramp points at the corner's CTLE code. The case peaks at 208.0, 165.2 and 199.5 mV with kappa 0.0938, 0.1875 and 0.0312 at tt, ss and ff, where the small-signal case had 226.7, 184.0 and 210.7 mV with 0.1562, 0.2812 and 0.0312. At tt the tables blended at 0.70 V and 25 °C land 0.24 mV under the case's peak and 0.0005 over its kappa, with 0.49 mV of largest pulse difference. At ss and ff the case's fit is the corner's own ramp point, and the two match exactly (`python3 bench/model_bench.py --corner tt`, `ss` and `ff` on 9762920 with model's files).
- Over the four ramp points, kappa at each pulse's own eye centre runs from 0.091 to 0.116 at tt, 0.194 to 0.213 at ss and 0.019 to 0.040 at ff, while the logic holds the case's kappa along the whole ramp. At 0.735 V and 105 °C the pulse wants one 1/32 step more than the case at tt and ss.
- With the pulse and step ramping as well as the clock path, a frozen CDR loses little margin along the ramp, because the data path's delay moves with the clock path's. The clock path moves +1.41, +1.59 and +1.14 ps between the ramp's end points at tt, ss and ff (−3.37, −5.12 and −3.49 ps at 1 µs). The rule "tracked margin above the frozen one" fails at tt (0.2914 against 0.3008 UI) and ff (0.3013 against 0.3074 UI) and holds at ss (0.2817 against 0.2760 UI), so the bench exits 1 at tt and ff. Over the ramp the frozen run loses 0.001, 0.036 and 0.025 UI from its own start, and the tracking loop loses 0.013, 0.007 and 0.021 UI and pays its dither (1, 2 and 1 codes) on top. On the small-signal tables of 9762920 the same rule would already have failed at ff (0.2939 against 0.2979 UI). The delay checks that let the frozen case fail pass at every corner (tables, frozen run and end points agree to 0.001 ps, floors 1.270, 1.427 and 1.026 ps). Not fixed: the rule needs a loop that costs less than the relative drift it follows, or a ramp that moves the clock path against the data path.

## Tools and benches

- A loop counter kept in a `let` vector was lost after `reset` or `ac` in an ngspice control block. Loops use `foreach`.
- An `@dev[param]` probe in a .dc sweep, and a trip-point vector after `op`, returned nothing or the last value unless the vector was saved. The decks save what they read.
- Device currents (`@N...[id]`) cannot be read from OSDI devices. Benches measure current through series voltage sources.
- A vector named `ne` was read as the not-equal operator in an ngspice control block and broke the demux bench's word alignment without an error. It was renamed.
- A pi bench window of two periods sometimes held one clk_e edge, and code 0 at ss had not settled two periods after the start. The bench takes the last edge at least 100 ps after each code change and settles for three periods.
- `max(a,b)` in expressions, `.meas find v(a,b)` and `.meas` results read from a control block do not work in ngspice 45. The slicer bench measures in control mode. A `reltol` of 1e-5 aborts the slicer runs with "timestep too small".
- Vectors made with `let` belong to the current plot, so they are gone after the next `op`. The lane's tap measurement echoes each value straight after its own operating point.
- In the first whole-slice deck, every block inside rx_slice drew nothing from the supply: ngspice's expanded netlist showed the supply node passed into the slice as the literal `{vdd}`, because the top-level net had the same name as the `vdd` parameter. The lane's decks name the top-level supply net `vsup`, and the cause inside ngspice was not pinned down.
- The lane's first pulse run drove the single bit without returning the driver to 0 V, so the pulse became a step. The pulse now comes from the small-signal response of the whole front end (one run for all CTLE codes), which also cut the pulse stage from about 200 s a code to about 15 s.
- Under `uic` ngspice takes each capacitor's starting voltage from the `.ic` values, with 0 V at any node that has none, the supply included. rx_bias's 0.2 pF capacitor from its PMOS gate to vdd therefore started 0.39 V above the supply, the bias lines sagged for about 8 ns, and one lane showed 32 mV and then −27 mV of margin with no bit error. The lane sets `.ic` on the supply, vcm and every code pin, and starts every front-end node from the operating point at its codes.
- Starting only the bias lines and the ladders left the new bias and summer loops settling for about 6 ns of the run. Every front-end node now starts from the operating point at the chosen codes.
- A 3 ps step limit stopped the first-lane deck with "timestep too small" at iref. The lane runs with a 2 ps limit, which gave 134.2 mV against 134.7 mV at 1 ps at tt and cut the CPU from 4.36 to 2.71 s a bit.
- `ngspice.run` rewrote `.spiceinit` at every launch, so seed runs started in parallel in one folder sometimes read a half-written file and stopped with "incomplete or empty netlist". The file is now replaced atomically and only when it differs.
- In ngspice's control language `<` inside `let` is read as a redirection, a vector named `c` is the speed of light, there is no `min()` (use `vecmin`), a `let` whose vectors are missing is skipped without an error, and `ac lin 2` gives one point. The CTLE bench starts every check as failed, so a skipped `let` cannot pass, and going straight to source stepping (`.options noopiter gminsteps=0`) cut its run from 51 to 14 s.
- The lane's driver and quadrature clocks were PWL and PULSE sources, whose corners are breakpoints that ngspice must step on, two a bit and four a clock period. As B sources that follow the same points they set no breakpoints. With them, a 2.5 ps step limit and looser tolerances (reltol 5e-3, vntol 0.1 mV, abstol 1 nA), a 320-bit lane at tt on the same codes took 2.78 CPU s a bit against 4.33 with the old deck on the same day, with 148.1 mV of margin against 149.3 mV and 34864 Newton iterations against 59251 (matrix load, the BSIM-CMG evaluation, was 89% of the run). Before the wire-load table, the same set stopped with "timestep too small" at ff.
- `ngspice.read` needs two data rows, so the sizing tables' one-row trip points are read from the log.
- The lane-cost row stood open after three attempts on the lane deck, each recorded above: the 2 ps and then 2.5 ps step limit (4.36 to 2.71 CPU s a bit on the first lane), the driver and clocks as B sources without breakpoints, and looser tolerances (2.78 against 4.33 CPU s a bit on the same codes). Matrix load, the BSIM-CMG evaluation, is 89% of what is left. A single run at tt now takes 2.38 CPU s a bit, but the sign-off run's lanes took 2.62, 2.57 and 3.05 at tt, ss and ff while the other benches shared the cores, and the whole run needs more than 120 minutes on 2 cores. In the sign-off run of commit 8ac2693, with the trapezoidal rule, the lanes took 2.23, 2.03 and 2.38 CPU s a bit, under 3, and the row was removed. The whole run's cost is the ci-time row.
- The lane's first decision check read each slicer's input at the clock's mid-supply crossing and judged every decision more than 5 mV from its threshold. It failed at every corner on the error slicer alone, with 7, 3 and 4 decisions against inputs up to 28.96, 12.41 and 7.66 mV from the threshold at tt, ss and ff (`python3 bench/lane.py lane --corner <corner> --method trap --max-step 2.5 --reltol 5e-3 --vntol 1e-4 --abstol 1e-9` on 9762920 with the new bench/lane.py). The StrongARM integrates after the crossing, and the error slicer's samples sit where the input moves by 3 to 4 mV a ps. Shifting the read instant showed the decisions fit the input 4 to 5 ps after the crossing at ss, about 2 ps at ff and up to 8 ps at tt. The check now takes the input's lowest and highest value over a 10 ps aperture from the crossing and judges a decision only where both are more than 5 mV on one side of the threshold. The same waveforms then gave no disagreement at any corner, and an aperture of 6 ps still left 2 at tt.
- A D+/D− swap at a mux's data pins cannot be seen in the lane's waveforms while the eye is open, because both slicers of a pair give the same bit on every sample (the nearest data-slicer input at tt was 79 mV from its threshold). The lane therefore reads each mux's D+ and D− slicers and its latch l from rx_slice in the netlist it simulates, and takes the select from the mux's own decoded select (sel_t).
- The case's threshold step equals the ladder's designed step (2/1121 of the supply) to the fifth digit at tt, ss and ff (1.24888, 1.18644 and 1.31133 mV), and the slicer offsets read 0.0 mV, both from the staircase in bench/blocks/slicer.py. The input-referred gain that the lane applies to the ladder nodes is therefore 1.0000 at every corner. This looks like the staircase grid of finding 30 rather than a measurement that agrees to 0.001%, so the gain cannot yet show a step error smaller than one grid step.
- The ASAP7 cards set the outer fringe capacitances to zero. A copy of the tt card with cfs = cfd = 1.318e-10 F/m (the BSIM4 manual's calculated default for CF, 2·εox/π·ln(1 + 4e-7/TOXE), at the card's EOT of 1 nm) adds 9.3 aF per fin on each side (one nmos_slvt fin at Vgs = Vds = 0.35 V reads Cgg 46.7 aF without and 65.3 aF with it). The lane at tt on the same case and codes (`SIGNOFF_HEADER=<that header> python3 bench/lane.py lane --corner tt --method trap --max-step 2.5 --reltol 5e-3 --vntol 1e-4 --abstol 1e-9 --reuse <the tt lane folder>` on 9762920 with the new bench/lane.py) gave 0.5176 pJ/bit against 0.5043 (+2.6%), 0 errors in 266 bits, and 124.7 mV of margin against 153.8 mV. The case and codes were those trained without the fringe, so the model's margin disagreed by 24.8%. The whole bench with the fringe card (its own case and training, `SIGNOFF_DIR=<folder> SIGNOFF_HEADER=<that header> python3 bench/lane.py lane --corner tt` with the same options) chose CTLE code 20 and PI code 22 and gave 0.5092 pJ/bit (+1.0%), 133.5 mV of margin, 0 errors in 266 bits and 1.47% model agreement. The cgsl and cgdl overlaps were left at zero. cgsl/cgdl and the gate height behind the 4e-7 constant are assumptions, so the figures are an estimate of the effect, not a corner.
- The path deck of the even and odd summers solved six operating points by gmin stepping, about 2 CPU s each (13.1 s a seed at tt). One DC sweep of a single source that walks the tap and input states, from one operating point found by source stepping, took 3.9 s and gave every output within 2 µV of the old deck.
- A successive-approximation run with four lead cycles cost 9.8 CPU s for two thresholds at tt against 4.5 s with one lead cycle, and both gave the same brackets (61.4376 and −60.3128 mV at codes +48 and −48 of seed 1). The seed runs use one lead cycle, and the slicer bench keeps four.
- The lane takes the logic's codes 600 words into TRACK (`bench.logic_bench.train`), and at ss δ and b1 have not settled by then. `python3 bench/logic_bench.py train --case build/lane/ss/case.json` on 9762920 reproduced the sign-off codes (th_pe 32, th_ne −24, th_er 158, PI 19) with δ at 3.37 codes on average over those 600 words and 4 at the last word, and b1 at 28 codes against 36.5 codes for the model's q1 at PI 19. The case carries no offset (path offset 0.000 mV, every slicer offset 0), so δ should be 0. Between words 3000 and 5000 of TRACK it read −0.82 to +1.03 codes on the old logic and −1.10 to +0.77 codes on the new one at the case seed and seeds 1 to 5 (`LOGIC_CASE=build/lane/ss/case.json python3 bench/logic_bench.py run --cases 1 [--seed N]`), and b1 38.0 to 40.1 codes. At 600 words into TRACK δ read −3 to +4 codes and b1 28 to 42 codes over twelve trainings of the same case on both logics at six seeds (a script outside the project), so the lane's ss thresholds depend on where the loops happen to be at that word. Taking the codes 3000 words into TRACK would cost about 2400 words (3 CPU s) a corner.
- The logic bench's tap checks cannot judge a lane case: Bench.main_phase moves the phase by at most two UIs, and the lane cases put the pulse about 24 UI from the PI's phase, so case 1 on build/lane/ss/case.json compares the taps with postcursors of 0.0 and fails. The δ figures of those runs are unaffected.

## Sign-off cost

- The layout fault (early derate written as 1.05) reran the whole flow, about 45 CPU minutes, because only the routed timing read the derate. flow/flow.py now reads the clock periods and derates of the SDC before synthesis, and stops with `derate_pct`, `clk2g_period_ps` and `clk1g_period_ps` printed when a derate is missing or on the wrong side of 1 or a period is not 8 or 16 UI. The fault now costs about 1.4 CPU s.
- The lane's transient with gear at a 2.5 ps step limit failed `make lane_accuracy` at tt, ss and ff. Against a gear run at 1 ps and reltol 1e-3 on the same case and codes, both margins agreed within 1.2 mV and every decision was the same, but the slicer inputs at the sampling edges differed by up to 3.00, 2.14 and 3.46 mV against 2 mV, because the sampling edges came about 0.6 ps late. The tolerances were not the cause: gear at 2.5 ps with reltol 1e-3 read 3.07 mV at tt, and gear at 1 ps with reltol 5e-3 read 0.03 mV. The lane now integrates with the trapezoidal rule at 2.5 ps, which read 1.37, 0.77 and 1.75 mV on the same comparison (`python3 bench/lane.py lane --corner C --reuse build/lane_accuracy/C --method trap` against the reference run) and took 2.37, 2.43 and 2.61 CPU s a bit against 2.65, 2.50 and 2.93 with gear.
- The front end's 200-bit PRBS fit was tried with the trapezoidal rule at a 4 ps step limit and the lane's tolerances, which took 141 to 164 CPU s against 243 to 314 s. At ff the fitted peak fell by 0.277 mV and the main cursor by 0.334 mV against the gear run at 2 ps, beyond the 0.1 mV that the fit is held to, so the fit keeps gear at 2 ps and the default tolerances.
- Detailed routing was three quarters of the flow's CPU, although global routing used 10.9% of the capacity with no overflow. The router re-routes every net in its first three passes (2382, 235 and 125 violations after them in the stock run, mostly end-of-line keep-out, spacing and shorts on M2 and M3), and it repeated the 5.5 minutes of pin access that the global-route stage had done. Other utilisations and densities made the flow slower at one thread (total CPU s against 4414 at 30% and 0.50): 50% and 0.60 took 4734, 65% and 0.75 about 5359 (stopped by the time-out at the GDS merge), 30% and 0.40 took 4699, and 40% and 0.45 took 5038. Density 0.60 with one free site beside every cell took 3974 CPU s in the flow's stages against 3858 s at 0.50, and left 106.06 ps of slow setup slack. The flow now keeps 30% and 0.50, pads every cell by one site and passes -no_pin_access to the router, which took 3925 CPU s (`python3 flow/flow.py --cores 1`) against about 4940 s for the stock settings on the same loaded machine, the latter from a stock run with -no_pin_access (4556 s) and the 339 s of router pin access that a stock run spent before it was stopped, with slacks of 117.31, 37.16, 222.19 and 19.92 ps and no violation. About 40 minutes of its CPU are still the router's first two passes. 1088 of the flops are DFFASRHQNx1 with their set and reset pins on M2, each with its own tie cell, so flops without an asynchronous reset on the data path would be the next step, in the logic.
- Synchronous reset in the logic was tried to shorten detailed routing. Every flop except the two reset synchronisers reset from the synchronised reset on its clock edge, so synthesis mapped 1087 flops to DFFHQx4 and dropped 1084 tie cells. The router's first pass still ended with 2232 violations (2237 before), the router took 2457 CPU s against about 2580 and the flow 3119 CPU s against 3310 (`taskset -c 6,7 python3 flow/flow.py`, two threads, on commit a988e15 with the change, against four threads in the sign-off run of b8cd425), and the slow setup slack fell from 117.31 to 38.60 ps, because a reset gate now sat in front of every register input. The saving did not pay for the lost slack, so the logic keeps its asynchronous resets.
- The front end's PRBS fit was run again at tt, ss and ff with other step limits and bit counts (`front_transient` and `link.fit_pulse` on commit a988e15, one run a corner and setting). Gear at 2.5 ps took 173 to 175 CPU s against 227 to 233 s at 2 ps, and moved the fitted pulse by up to 0.33, 0.25 and 0.38 mV (the peak by −0.16, −0.07 and −0.22 mV). Gear at 3 ps took 159 to 167 s and moved it by up to 1.65 mV, the trapezoidal rule at 2 ps cost the same as gear and moved it by up to 0.62 mV, and 150 bits took 168 to 175 s and moved it by up to 1.08 mV. reltol 2e-3 changed nothing, because the 2 ps step limit holds the run (6968 time points). A gear run at 1 ps, meant as the reference, stopped with a time step too small at 8.1375 ns at every corner. The fit keeps gear at 2 ps and 200 bits.
- One 200-bit PRBS7 fit of the front end costs 266 to 324 CPU s (gear, 2 ps step limit, 13 fits over the three corners). The model bench now runs five fits at tt (the case and four ramp points) and four at ss and ff, where the case's fit is the corner's own point. Its CPU went from 503.5, 530.4 and 478.3 s to 2017.9, 1609.7 and 1636.6 s at tt, ss and ff, about 3750 CPU s more for the model row and as much again for the clock-buffer fault's rerun at three corners. Dropping the AC run at each ramp point and reusing the case's threshold step at the corner's own point saved about 60 s a corner.
- A 4 ps step limit with gear halved one fit (145.5 against 250.3 CPU s at tt, 0.735 V, 105 °C) but lowered the fitted peak by 0.70 mV and moved the pulse by up to 1.72 mV, so it was not kept.
