Design review
=============

The plan was reviewed against the specification and its locked limits before design work started, and twelve faults were found, each with a worked failing case. A second reading of the plan added two more cases (13 and 14). Every fault is listed below with the fix that the design carries and the test or run that shows it. Where the part is not built yet, the case is held on the pending list (signoff/pending) under the key named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - The two unrolled muxes select on each other's raw outputs. An odd decision that resolves shortly before the next even edge re-selects the older even pair with a newer select, so tap 2 takes the wrong sign for the pattern (−1, +1, +1), which PRBS7 holds 16 times a period.
     - high
     - Each mux selects on the other phase's latch l, which is open only while its own clock is high. Tap 2 comes from latch l, tap 3 and the demux from a second latch m (spice/unroll_mux.sp, spice/rx_slice.sp).
     - bench/unroll_mux.sp drives that pattern with both muxes cross-coupled and prints tap2_wrong = 0 and tap3_wrong = 0 over 48 checks at tt, ss and ff. The lane carries 275 compared PRBS7 bits with no error at tt, ss and ff (rows prbs_tt and prbs_corners).
   * - 2
     - The kit's DFFHQNx1 takes about 70 ps from clock to output at its slow corner, so a tap-3 flop on the odd clock delivers d[n−3] after the even edge and 64 of 127 PRBS7 bits see 2·b3 of error.
     - high
     - The 8 GHz path uses the project's own latches, whose delays are measured.
     - bench/unroll_mux.sp prints l_delay_ps (28.8, 45.2 and 22.5 ps at tt, ss and ff), m_delay_ps and mux_delay_ps, and the tap hold margins (17.7 and 16.2 ps at ff, the tightest). The lane's vmargin_mv at ss is 123.8 mV (row vmargin_ss).
   * - 3
     - A plain Mueller-Muller lock (q1 = q−1) settles 0.30 UI late on a pulse with a long postcursor, which leaves 6.5 mV of margin.
     - high
     - The M-epoch threshold adds κ·dLev·d₋₁, so lock sits at q1 − q−1 = κ·q0, with κ a register chosen from the model's bathtub.
     - Pending (key ``logic``): the CDR logic and the model's κ scan are not built.
   * - 4
     - The timing budget did not close when taken from a 0.45 UI eye with random jitter, PI step, dither and duty-cycle error.
     - high
     - The budget is taken per side from a statistical eye at 1e-12 with the jitter inside, at least 0.55 UI wide, with the deductions listed.
     - Pending (row ``model_timing_margin``): the model's statistical eye and tracking are not built.
   * - 5
     - A bang-bang CDR that steps every word with a latency of three words or more cycles over seven codes.
     - high
     - The proportional path steps at most once every D + 1 words, with D counted from the RTL.
     - Pending (key ``logic``).
   * - 6
     - A binary PI code flips up to six bits at a quadrant boundary, so pin skew can present a code up to 1 UI away and the dividers can slip a word.
     - high
     - The PI is controlled by si, sq and a reflected thermometer w[15:0] (model/picode.py). Every code step toggles one control, and a select changes only where its phase has zero weight.
     - tests/test_picode.py checks the code map. The pi bench steps the code across every quadrant boundary both ways with pin skew and prints largest_step_ps (3.5, 3.7 and 4.1 ps at tt, ss and ff, no edge missed). At the four boundaries a w bit and a select still change on the same step, and stepping up wants the w bit first while stepping down wants the select first. The logic must order them, which is held under the key ``logic``.
   * - 7
     - The tracking row could not fail, because the block tables came from one supply and temperature.
     - high
     - The model bench reruns the blocks at 0.665 and 0.735 V by 0 and 105 °C and interpolates along the ramp.
     - Pending (key ``model-tracking``).
   * - 8
     - The odd slicers sample on the other edge of the PI output, which nothing bounded.
     - medium
     - The pi bench times both output edges at every corner.
     - The pi bench prints edge_error_ps: 2.7, 2.8 and 4.7 ps at tt, ss and ff, above the 1 ps of the timing budget. The trim is pending (key ``pi-duty-trim``), and so is the model's budget line (key ``model-tracking``).
   * - 9
     - The coupling capacitors hold the charge of the first bit for the whole run, so starting on a one puts a −200 mV baseline at the pads.
     - medium
     - The bench driver sits at 0 V differential through the operating point and the PRBS starts from there.
     - The lane prints pad_mean_mv, the mean differential at the pads over the compared bits: −1.97, −2.17 and −1.73 mV at tt, ss and ff.
   * - 10
     - The agreement row compared the lane's noise-free margin with a 1e-12 estimate that contains 11 mV of noise.
     - medium
     - The model gives the noise-free margin over the same PRBS7 bits, codes and sampling phases as the lane.
     - The lane prints model_vmargin_mv and model_error_pct at every corner (row model_agreement): 15.5, 17.4 and 17.4% at tt, ss and ff.
   * - 11
     - Codes learned on the even path also drive the odd path. Tail mismatch gives a 14% gain difference, and a binary DAC's carry step can miss the 2.5 mV step limit.
     - medium
     - The summer's tap DACs and tails are built from separate unit devices. The slicer threshold comes from a threshold pair driven by two R-2R ladders of ideal resistors, so the step carries no current-source mismatch and needs no thermometer bits.
     - The slicer bench prints threshold_step_mv over every carry and both ends (1.17, 1.11 and 1.23 mV at tt, ss and ff). The even and odd summer-and-slicer run over the 20 seeds (step_mismatch_mv, path_gain_ratio) is pending (key ``even-odd-mismatch``).
   * - 12
     - With no input during tracking, every pattern epoch pushes dLev and then b1 down, and the taps and CDR wander.
     - medium
     - A dLev floor register freezes b1, b2, b3, δ and the CDR below it and sets a loss-of-signal bit.
     - Pending (key ``logic``).
   * - 13
     - At lock (dLev 110 mV, b1 40, b2 15, b3 8) the input is cut. The unrolled thresholds at ±b1 make the decisions alternate, so one pattern fills every epoch and all five loops reduce the same error together. dLev settles near 95 mV, above a floor of 55 mV, so loss of signal is never flagged.
     - high
     - rx_adapt must also declare loss, and freeze the loops, when any of the four (d, d₋₁) patterns is missing over a window of words, and resume only when all four return. The logic bench must carry this case.
     - Pending (key ``logic``).
   * - 14
     - Device mismatch in the interpolator's mixing stage and the clock buffer moves the odd edge against the even one by about 1 ps at one sigma, against a 1 ps budget, and no loop corrects it because the error slicer is on the even phase.
     - medium
     - The pi bench runs pi with clkbuf over 20 mismatch seeds. A duty-cycle trim is added if the worst edge error exceeds the budget.
     - ``python3 bench/pi_bench.py --seeds 20`` at tt printed edge_error_seeds_ps = 4.99 ps, so the case holds. The duty-cycle trim is pending (key ``pi-duty-trim``).
