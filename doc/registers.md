# Receiver logic and register map

The logic in rtl/ takes the demux's half words at 2 GHz, joins them into 16-bit words at 1 GHz and runs every loop of the slice from the error slicer alone. It trims the five slicers, adapts dLev, the path offset δ and the taps b1, b2 and b3 by sign-sign LMS, recovers the clock with a Mueller-Muller detector and drives every analog code pin from a flop. A register port on clk1g holds the settings, the overrides and the status.

Everything after the 8:16 step runs on clk1g, so one clock is one word of 16 bits. clk1g is clk2g divided by two and rises with every second rising edge of clk2g, and the two clocks must be balanced as one clock tree. rst_n is asserted asynchronously and released through a two-flop synchroniser in each clock domain.

| Module | Function |
|---|---|
| rx_deser16 | samples q[7:0] and e[3:0] on the rising edge of clk2g and joins two half words into data[15:0] and eight error bits on clk1g, data[0] earliest |
| rx_seq | runs IDLE, TRIM, ADAPT, LOCK, TRACK and FAIL with a time-out in words for each, the scan of eight PI codes and loss of signal |
| rx_trim | forces the muxes and steps each slicer's trim code toward equal ones and zeros with the CTLE in cal mode |
| rx_adapt | steps through the pattern epochs, adapts dLev, δ, b1, b2 and b3 and forms the five threshold codes and both tap codes |
| rx_cdr | adds up the timing votes of epoch M, steps the CDR code and walks the PI controls one code per clock |
| rx_regs | holds the registers below |
| rx_top | connects the modules and synchronises the reset |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk2g | in | 1 | half-word clock from the demux |
| clk1g | in | 1 | word clock from the demux |
| rst_n | in | 1 | reset, low active |
| q | in | 8 | half word, q[0] earliest, q0 q2 q4 q6 from the even phase |
| e | in | 4 | error slicer decisions, e[k] taken at bit q[2k] |
| data | out | 16 | received word, data[0] earliest |
| ctle | out | 5 | CTLE code, from the CTLE register |
| cal | out | 1 | CTLE calibration, high while the slicers are trimmed |
| t2, t3 | out | 6 each | tap codes in sign and magnitude, bit 5 the sign. With the sign low the summer output moves by -b d. |
| th_pe, th_ne | out | 9 each | even D+ and D- slicer thresholds, two's complement |
| th_po, th_no | out | 9 each | odd D+ and D- slicer thresholds, two's complement |
| th_er | out | 9 | error slicer threshold, two's complement |
| force_e, force_o | out | 2 each | mux forces. Bit 1 selects D+ and bit 0 selects D-, and with both low the other phase selects. |
| si, sq | out | 1 each | PI quadrant selects |
| w | out | 16 | PI weights, a thermometer filled from w[0], with w[15] always low |
| state | out | 3 | sequencer state (codes in the status table) |
| fail_step | out | 3 | state in which the logic failed, 0 from each entry to TRIM until a failure |
| fail_slicer | out | 3 | slicer that failed trim, 7 for none |
| lock | out | 1 | high in TRACK |
| los | out | 1 | loss of signal in TRACK |
| reg_we | in | 1 | register write strobe |
| reg_addr | in | 7 | register address |
| reg_wdata | in | 16 | register write data |
| reg_rdata | out | 16 | data of the register addressed at the previous clock |

Every output except los comes straight from a flop, and los is decoded from the state, the pattern check and the dLev floor compare. A write takes effect at the clock edge that samples reg_we, and a read returns on reg_rdata one clock after reg_addr is set.

## Link-up

After reset the sequencer waits in IDLE for the IDLE time-out and then trims the slicers. With cal high and both taps at zero the even and odd muxes are first forced to D+, so that the even bits show D+E and the odd bits D+O. Each trim code moves by one after 2^trim shift net ones or zeros, and a slicer counts as trimmed after four reversals. The muxes then switch to D- for D-E and D-O, while the error slicer is trimmed throughout. A trim code that reaches plus or minus the trim limit sends the logic to FAIL and names the slicer.

ADAPT first tries eight PI codes 8 apart. At each it restarts the loops from dLev init, δ = 0 and zero taps, runs for the scan words and keeps the code with the largest dLev. It then restarts the loops at that code and leaves for LOCK when dLev and b1 have each moved by no more than the tap span over one settle window and dLev is at least the dLev minimum. LOCK turns the CDR on and leaves for TRACK when the CDR code and both dLev and b1 stay within their spans over one window. The value of dLev on entry to TRACK is kept as dLev at lock.

| State | Code | Leaves for | Time-out register, then |
|---|---|---|---|
| IDLE | 0 | TRIM when enabled | IDLE time-out starts TRIM |
| TRIM | 1 | ADAPT when every slicer is trimmed | TRIM time-out, FAIL |
| ADAPT | 2 | LOCK when dLev and b1 settle | ADAPT time-out, FAIL |
| LOCK | 3 | TRACK when the CDR code and the loops settle | LOCK time-out, FAIL |
| TRACK | 4 | ADAPT after loss of signal that outlasts its time-out | LOS time-out, ADAPT |
| FAIL | 5 | IDLE on restart | FAIL time-out, IDLE (0 never) |

You hold the logic in IDLE by writing enable low, and you send it to IDLE from any state by writing restart.

On entry to FAIL, fail_step and fail_slicer record the failure (STATUS bits [5:3] and [8:6]). They keep it through FAIL and IDLE, where you can still read it after a restart or the FAIL time-out, and they are cleared when the next attempt enters TRIM.

## Adaptation

The error slicer's threshold steps through the epochs A+, M, A-, M, B+, M, B-, M, each lasting the epoch words. In an A or B epoch it is trim + δ + d dLev + d-1 b1 for the epoch's pattern (d, d-1), with A+ = (1, 1), A- = (-1, -1), B+ = (1, -1) and B- = (-1, 1). Only error samples whose decided bits match that pattern are used. Each sample's sign s votes s d for dLev, s for δ, s d-1 for b1, s d-2 for b2 and s d-3 for b3, and a loop steps by one code after 2^N net votes. N is the loop's step shift in ADAPT, plus the LOCK or TRACK shift in those states. The data slicer thresholds are trim + δ + b1 for D+ and trim + δ - b1 for D-. Tap 1 is never subtracted at the summer. δ settles where the error slicer's threshold, its trim and its own offset included, lies on the mean of the signal at the slicer input. On the slice model that is (path offset - error slicer offset) / threshold step - trim er, in codes.

In epoch M the threshold is trim + δ + d dLev + kappa dLev d-1, and a sample counts only if d+1 = -d-1. Each such sample votes s d-1 for the CDR, which puts the lock where q1 - q-1 = kappa q0, whatever b1 is. The four M epochs of a round take the four patterns in turn. M epochs are left out while the CDR is off, during the scan and the rest of ADAPT.

After the error threshold moves by more than the free step, error samples are ignored for the wait base plus slope x L / 4 words, where L is the bit length of the step. The word after an epoch change is always ignored, and so is every word in which a new error threshold is still on its way to the pin, because the threshold takes two clocks from the loop codes to the pin. The wait base must cover the slice's own latency from a threshold pin to an error bit at the deserialiser output, which is about 3 words in the bench. Within an A or B epoch the threshold also carries a dither, a new pseudo-random number of codes every word. For dither bits n it runs from -2^(n-1) to +2^(n-1) with a mean of zero, and the two end values are half as likely as the others. Without it the loops wander inside the gap that a precursor leaves in the residual ISI, because sign-sign LMS has no restoring force there.

## Clock recovery

The CDR adds the M votes and steps its code by one when the sum reaches the proportional votes. After every step it ignores votes for D words, so it steps at most once every D + 1 words, where D = 4 is its latency from the clk2g edge that samples an error bit to the PI pins. With the integral shift n nonzero, each proportional step also moves an integral term by one, which is added to a phase accumulator every word, and the accumulator steps the code each time it passes 2^n. The PI code is the CDR code plus the phase offset. The control flops walk toward it one code per clock, and since every code step of the map in model/picode.py moves exactly one control, every clock edge moves at most one of si, sq and w.

## Loss of signal

In TRACK, loss of signal is declared when dLev is below its floor (half of dLev at lock when the floor register is 0) or when one of the four (d, d-1) patterns has been missing from a whole pattern window. It freezes δ, b1, b2, b3 and the CDR, while dLev goes on adapting. The loops resume at the end of the first window that holds all four patterns with dLev back above the floor. If loss of signal lasts for the LOS time-out, the sequencer returns to ADAPT.

## Register map

Reset values are in hexadecimal where a register holds several fields. Codes in the override registers are two's complement.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [0] enable, [1] restart | 0x0001 | restart reads as 0 |
| 0x01 | CTLE | [4:0] | 16 | CTLE code |
| 0x02 | IDLE_TIMEOUT | [15:0] | 16 | words in IDLE |
| 0x03 | TRIM_TIMEOUT | [15:0] | 2048 | words before TRIM fails |
| 0x04 | ADAPT_TIMEOUT | [15:0] | 8192 | words before ADAPT fails |
| 0x05 | LOCK_TIMEOUT | [15:0] | 4096 | words before LOCK fails |
| 0x06 | LOS_TIMEOUT | [15:0] | 1024 | words of loss of signal before ADAPT |
| 0x07 | FAIL_TIMEOUT | [15:0] | 0 | words in FAIL before IDLE, 0 for never |
| 0x08 | EPOCH | [7:0] | 32 | words in each epoch |
| 0x09 | SCAN | [7:0] | 128 | words at each scanned PI code |
| 0x0A | SETTLE | [7:0] window words, [11:8] tap span, [15:12] PI span | 0x3680 | settling test of ADAPT and LOCK |
| 0x0B | WAIT | [3:0] base, [7:4] slope, [11:8] free step, [14:12] dither bits | 0x4224 | threshold wait and dither |
| 0x0C | STEP | [3:0] dLev, [7:4] δ, [11:8] b1, [15:12] b2 and b3 | 0x2121 | step shifts in ADAPT |
| 0x0D | GEAR | [3:0] LOCK shift, [7:4] TRACK shift, [11:8] trim shift | 0x0431 | shifts added in LOCK and TRACK, and trim's |
| 0x0E | CDR | [3:0] proportional votes, [7:4] integral shift | 0x00EF | integral shift 0 turns the integral path off |
| 0x0F | KAPPA | [6:0] | 0 | kappa in steps of 1/32, two's complement |
| 0x10 | PHASE_OFFSET | [5:0] | 0 | added to the CDR code |
| 0x11 | DLEV | [7:0] init, [15:8] minimum | 0x1840 | dLev at each restart, and the least dLev that leaves ADAPT |
| 0x12 | LOS | [7:0] floor, [15:8] pattern window | 0x2000 | floor 0 means half of dLev at lock |
| 0x13 | TRIM_LIMIT | [6:0] | 63 | end of the trim range |
| 0x14 | FREEZE | [0] trim, [1] dLev, [2] δ, [3] b1, [4] b2, [5] b3, [6] CDR | 0 | a frozen loop holds its code |
| 0x15 | OVERRIDE | bits as FREEZE | 0 | an overridden loop takes its override code |
| 0x16 to 0x1A | OV_TRIM_PE, NE, PO, NO, ER | [7:0] | 0 | trim codes under override |
| 0x1B | OV_DLEV | [7:0] | 0 | dLev under override |
| 0x1C | OV_DELTA | [7:0] | 0 | δ under override |
| 0x1D | OV_B1 | [7:0] | 0 | b1 under override |
| 0x1E, 0x1F | OV_B2, OV_B3 | [5:0] | 0 | b2 and b3 under override |
| 0x20 | OV_PI | [5:0] | 0 | PI code under override |

A loop that is released from an override goes on from the override code, and a loop released from a freeze goes on from the code it held. With trim frozen or overridden, TRIM passes at once, and a frozen trim keeps the codes it had.

| Address | Name | Bits | Meaning |
|---|---|---|---|
| 0x30 | STATUS | [2:0] state, [5:3] fail step, [8:6] fail slicer, [9] lock, [10] loss of signal, [11] pattern missing, [12] dLev below floor, [15:13] epoch | slicers 0 to 4 are pe, ne, po, no and er |
| 0x31 to 0x35 | TRIM_PE, NE, PO, NO, ER | [7:0] | trim codes |
| 0x36 | DLEV | [7:0] | dLev |
| 0x37 | DELTA | [7:0] | δ |
| 0x38 | B1 | [7:0] | b1 |
| 0x39, 0x3A | B2, B3 | [5:0] | b2 and b3, two's complement |
| 0x3B | PI | [5:0] PI code at the pins, [13:8] CDR code | |
| 0x3C to 0x40 | TH_PE, NE, PO, NO, ER | [8:0] | threshold codes at the pins |
| 0x41 | TAPS | [5:0] t2, [13:8] t3 | tap codes at the pins |
| 0x42 | DLEV_LOCK | [7:0] | dLev on entry to TRACK |
| 0x43 | INTEGRAL | [9:0] | integral term of the CDR |
| 0x44 | INFO | [3:0] D, [15:8] version | D = 4, version 1 |

Other addresses read as 0 and ignore writes.

## Training on a case

The lane bench trains the logic on a case file of the slice model (the fields are listed in model/slice_model.py) and reads the codes that it found. You can do the same from the command line:

```
python3 bench/logic_bench.py train --case tests/cases/slice_tt.json --out codes.json --trace trace.png
```

The command runs rx_top in Icarus from reset with the case's kappa (or --kappa), fails when TRACK is not reached and writes the pin codes 600 words into TRACK: ctle, t2, t3, the five threshold codes, si, sq, w and the PI code, together with the trace of every word. It also prints the mean δ of those 600 words against the value that the case's offsets call for, and the centre of the data thresholds against the path offset. From Python, you get the same codes from bench.logic_bench.train(case, out). The figure below was made by `python3 bench/logic_bench.py train --case tests/cases/slice_tt.json --trace doc/training_trace.png`, on the tt case.

![Codes against words while the logic trains on the tt case](training_trace.png)

## Verification

The logic bench (`make logic`, the sign-off bench `logic`) runs rx_top in Icarus with cocotb and closes every loop around model/slice_model.py. Each word the bench reads the pins, lets the model decide the next word and hands it to a wrapper that changes the half words on the falling edge of clk2g, as the demux does. Before the cases it holds reset from power-up, releases it and counts the output bits that are X or Z. It prints every case as it runs and ends with `failures = N` and `reset_unknown_outputs = N`. It exits non-zero when the simulation cannot run.

| Case | Checks | Result |
|---|---|---|
| 1 reset to TRACK | states in order, b1, b2 and b3 within 2 codes of the postcursors, PI code within 2 codes of the model's lock for the case's kappa (0.1875), δ within 1 code of the model's value, no bit error | pass, with b1, b2 and b3 at 26.7, 6.9 and 8.5 codes against 25.9, 7.0 and 8.9, the PI code at 58.8 against 26.6 + 32, δ at 3.78 codes against 3.60 and no error in 80000 bits |
| 2 failing calibration | D-O offset of -110 mV against 63 codes of trim range ends in FAIL within the TRIM time-out, naming TRIM and slicer no | pass, after 234 words in TRIM |
| 3 input cut | lock values of 110, 40, 15 and 8 mV, loss of signal within its window, δ, b1, b2, b3 and the CDR frozen, recovery in TRACK, loss of signal from the dLev floor, ADAPT after the time-out and TRACK again | pass, with loss of signal after 49 words while dLev fell from 111 to 94 mV |
| 4 first tap against timing | b1 set 20 mV high in TRACK, PI code within 1 code of its median while b1 returns | pass, with b1 back after 737 words |
| 5 steady state | PI code at most 3 codes peak to peak over 4000 words, steps at least D + 1 words apart, D measured from a lone vote | pass, with D = 4, 3 codes peak to peak and steps at least 68 words apart |
| 6 PI steps | every quadrant boundary crossed both ways, one control moved on each clock edge, every state a legal code | pass |
| 7 kappa lock | PI code within 2 codes of the model's lock for kappa 0.0625 | pass, at 63.4 against 31.4 + 32 |
| 8 registers | every register written and read back, reset values, each loop held by its freeze and forced by its override | pass |
| 9 failure status after a retrain | the failure of case 2, then a restart on the nominal model with the IDLE time-out at 0: the failure held in IDLE, fail_step 0 and fail_slicer 7 from the first word of TRIM, and STATUS in TRACK naming no failure | pass, with STATUS at 0x08c8 in FAIL and 0xc3c4 in TRACK |

The results are from `python3 bench/logic_bench.py run`, which took 118.9 CPU seconds for 75156 words with other simulations on the machine, and gave `failures = 0` and `reset_unknown_outputs = 0`. You can repeat the bench with other noise and data seeds with `python3 bench/logic_bench.py run --seed N`, and seeds 1 to 11 gave `failures = 0` except seed 10, where case 1 read δ at 2.28 codes against 3.60. Because the PI code repeats the sampling instant one UI later every 32 codes, a lock 32 codes from the model's point is the same lock.

`make lint` runs Verilator with -Wall and builds the logic in Icarus, and `make synth` maps rx_top onto the kit's RVT cells at TT with Yosys. It gave 8148 cells and 993.1 µm², with 1094 flops on the kit's DFFASRHQNx1 because every flop is reset asynchronously.
