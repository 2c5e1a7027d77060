# Design failures

Each entry is a failure met while building the slice, with its cause and the fix that the design now carries.

## Channel

- A plain lumped LC ladder gave a pulse error of 53% against the FFT of S21 at 50 sections, and needed 800 sections to reach 1.65%, because lumped LC delay disperses over a 1.6 ns line. The ladder now carries only the loss branches, and lossless T lines carry L and C.
- With one T line per element and no `rel`, a 20 ns transient of the channel took 323 s, because pulse breakpoints multiplied through 128 lines. One T line per segment with rel=10 takes 12.9 s.
- A dielectric fit with three fixed corner frequencies left ±15% ripple in G and 0.4 dB too little loss at 8 GHz. The corner frequencies are now optimised, with five skin and four dielectric branches fitted from 50 MHz to 30 GHz.

## Termination, bias and CTLE

- PMOS instances named P... were not found by the BSIM-CMG OSDI model. Every device name starts with N.
- The cal dummies, with their gates at vdd and their tail off, connected the two CTLE outputs through their floating source and cost 0.8 dB of DC gain. The dummy gates now follow cal and are off in normal mode.
- With their gates at vdd, the dummies sat at the triode edge in cal (−12 mV of saturation margin at tt, −22 mV at ss). Their gates now sit at 0.82 vdd from a divider that cal switches on.
- A consumer tail whose drain sits lower than the reference device lost current through DIBL, so the CTLE tail needed 16 times the reference, not 15.

## Slicer

- A threshold DAC that injected current into the integration nodes through series switches left code-dependent capacitance (about 1.8 fF) on one node, which flipped decisions at 5 mV of input. Moving the switches below the sources left floating nodes that differed between the sides (+16.5 mV at code 0), and switching the gates through a weak bus gave −22.7 mV at code 0 from unequal Miller loading.
- A current-steering version behind NMOS switches had a dead zone, because the switch sources floated to vdd during precharge, so codes 1 and 16 gave the threshold of code 0. Its sign switches hung the DAC nodes on one integration node (+13 mV at code 0, +87 mV at code −1), and an unclocked DAC of about 180 µA held the integration nodes at 0.47 to 0.52 V during precharge.
- Slicers sharing one bias line with 1 pF changed each other's thresholds by more than 5 mV, because the DAC devices' Cgd kicks the line every cycle.
- The fix for all three is a threshold pair equal to the input pair on the same tail, driven by two R-2R ladders of ideal resistors. The threshold is the ladder difference, the loading does not depend on the code, and no bias line is needed. A single ladder against a fixed reference moved the pair's common mode with the code (1.9 mV a code up, 1.25 mV a code down), so a second ladder takes the complement code.
- A NAND SR latch on the latch nodes gave ±45 mV of hysteresis from state-dependent gate load, and an output PMOS gated straight from a latch node made decisions alternate within ±1.5 mV. The latch nodes now drive two inverter stages before the output drivers.
- With the bench's inputs at 0.55 V the step was 0.92 mV at ss. The step depends on how close the input common mode sits to the ladders' own (0.786 vdd), and the bench now uses that.

## Unrolled mux and demux

- The first mux took 24 ps from data to latch l at tt. The clock gating moved into the tri-state enables, two series stages were removed and the stages were upsized (15 ps at tt, 20 ps at ss).
- The demux's operating point did not converge (gmin and source stepping failed, and the pseudo-transient ran for over 10 minutes), because its flops and dividers are bistable. Its bench starts with `uic`, and the dividers start in any state. The lane met the same fault for the whole slice and starts the same way, with the coupling capacitors and bias lines set to their operating point.

## Phase interpolator and clock buffer

- A 24 fF mixing capacitor collapsed the mixing node's swing at ss and gave code reversals, and 12 fF bent the ff steps into a 6.5 ps bow within a quadrant. The mixing node carries 14 fF.
- The odd-edge error differed by 4 ps between code 0 and code 32 at ss, because switching kicked the weak internal complements of the select and weight lines. Each complement holds 2 fF, driven by 2-fin SLVT inverters (3 fF on 1-fin RVT inverters settled too slowly at ss and gave one false reversal).
- With equal restoring-inverter sizes the odd-edge error reached 5.8 ps at ss. The restoring inverter is 3N/2P and the clock buffer carries a small offset (a 1-fin pass gate and a 4-fin odd PMOS). The error is still 2.7 to 4.7 ps against the 1 ps of the timing budget, and a duty-cycle trim is still to come.

## DFE summer

- One shared d2 driver loading three summers gave 60 ps edges and 52 ps of tap settling at ss in the summer bench. Each tap net is driven by its own inverter with 15 ps edges, as the latches in the slice do.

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
