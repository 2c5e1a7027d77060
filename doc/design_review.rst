Design review
=============

ennis-tap is a half-rate 16 Gb/s NRZ receiver slice in ASAP7 at 0.7 V. The signal passes a 100 Ω termination and one CTLE into an even and an odd current-mode summer, which subtract DFE taps 2 and 3. Each summer drives two StrongARM data slicers that carry tap 1 unrolled in their thresholds, and the even summer also drives the error slicer. A twin CMOS phase interpolator makes the sampling clocks, the project's own latches select and hold the decisions at 8 GHz, and a flop demux hands 8 data and 4 error bits at 2 GHz to the logic in rtl/. The link model in model/ takes its tables from the block benches.

The design review records the faults that were shown, each with a worked failing case, in the plan (findings 1 to 12, in the design review's first table) and in the first transistor lane (findings 15 to 24, in the design review, section Review of the first lane). Findings 13 and 14 are not in the design review. They come from the previous revision of this table, and their failing cases are kept here as that revision stated them. The tables below give, for every finding, the fix as the project now carries it, the test or run that shows it, and the figure from that run. You can rerun any command from the repository root to get the figure again.

Every figure comes from a run log of the revision before the wire-load table (commit eb1f6dc), on the schematic with the kit's models, or from a pytest file run on that revision. The slice has since taken the wire loads of its floorplan estimate in place of the stated loads, and doc/wire_loads.md gives the margins with those loads and with them doubled. The findings' runs were not repeated with the wire loads. Three things have changed since that revision, and doc/failures.md records each: the unroll_mux deck now starts at ff as well, the logic was restructured to meet 1 GHz at the slow corner in the stock OpenROAD flow, and the trim steps after 16 net votes. The plan's estimate of about 900 ps of logic at 1 GHz on the slow Liberty did not hold for the first RTL, which needed 3.1 ns on RVT cells. A run that is not in this revision's record is named as such, and a figure beyond its target is marked as not met. Rows named here are the specification's (signoff/ennis.toml) or, for the block rows, the project's own (signoff/blocks.toml). Corners are tt, ss and ff as in the specification. ss_cold is slow transistors at 0.665 V and 0 °C with resistors and capacitors 20% high, ff_hot_low is fast transistors at 0.665 V and 105 °C with them 20% low, and ss_fast_rc and ff_slow_rc swap the passives of ss and ff.

Runs
----

Every run below was made while other simulations shared the machine's eight cores.

.. list-table::
   :header-rows: 1
   :widths: 46 20 34

   * - Command
     - Corners
     - State in this revision's record
   * - ``python3 bench/lane.py lane --corner <corner>``
     - tt, ss, ff
     - complete, no bit error at any of the three
   * - ``python3 bench/model_bench.py --corner <corner>``
     - tt, ss, ff
     - complete
   * - ``python3 bench/logic_bench.py run``
     - none
     - complete, ``failures`` = 0 and ``reset_unknown_outputs`` = 0 (71174 words, 83.9 CPU s)
   * - ``python3 bench/slicer_bench.py --corner <corner>``
     - tt, ss
     - complete
   * - ``python3 bench/pi_bench.py --corner <corner>``
     - tt, ss, ff, ss_cold
     - complete, 20 mismatch seeds each
   * - ``python3 bench/pi_bench.py --corner <corner> --seeds 0 --parallel 1``
     - ff_hot_low, ss_fast_rc, ff_slow_rc
     - complete
   * - ``python3 bench/run_deck.py bench/<deck>.sp --corner <corner>``
     - tt, ss and ff for ctle, dfe_summer, rx_bias and slicer, ss_cold for rx_bias and ctle, ss_cold and ff_slow_rc for dfe_summer, the four crossings for slicer and demux
     - complete
   * - ``python3 bench/run_deck.py bench/decks/unroll_mux.sp --corner <corner>``
     - tt, ss, ff, ss_cold
     - Without shunts the run at ss_cold stopped before its transient. With the deck's 1 TΩ shunts tt, ss and ss_cold are complete, and ff stops before its transient. A variant with 1 GΩ shunts ran at ff and the three other crossings but not at ss_cold.
   * - ``signoff run signoff/blocks.toml``
     - the four crossings
     - SIGNOFF PASS, 18 of 18 rows. Its figures are in the run's table (build/signoff/ennis-blocks/spec/table.md and spec/values.csv) and its decks' logs.
   * - ``bash .ci/run`` (``make test``: lint, pytest, ``signoff run signoff/blocks.toml`` and ``signoff run signoff/ennis.toml``)
     - tt, ss, ff and the four crossings
     - exit 0 in 3506 s of wall time and 370 CPU minutes. SIGNOFF PASS for the blocks, and SIGNOFF OPEN for the slice with only the six flow rows open. It ran the slicer bench at ff (``offset_trimmed_mv`` 2.25 to 2.75 mV over the corners), the lane with doubled wire loads (``vmargin_mv`` 132.8, 98.5 and 138.2 mV at tt, ss and ff) and the channel bench (15.332 dB at 8 GHz, 1.99% pulse error).
   * - ``python3 -m pytest -q`` on tests/test_lane.py, test_channel.py, test_picode.py, test_measure.py, test_model_tracking.py, test_model_bench.py, test_model_budget.py, test_pi_bench.py, test_slicer_bench.py and test_slice_model.py
     -
     - 190 passed

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 24 24 22

   * - No.
     - Failing case
     - Severity
     - Fix in the project
     - Test or run
     - Figure
   * - 1
     - The two unrolled muxes selected on each other's raw outputs. For bits (−1, +1, +1), which PRBS7 holds 16 times a period, tap 2 could take the wrong sign (an error of 2·b2).
     - high
     - Each mux selects on the other phase's latch l, which is open only while its own clock is high. Tap 2 is taken from latch l, and tap 3 and the demux from latch m (spice/unroll_mux.sp, spice/rx_slice.sp).
     - The unroll_mux bench drives the pattern from four real slicers with both muxes cross-coupled and prints ``tap2_wrong`` and ``tap3_wrong`` (block rows tap2_decisions and tap3_decisions, 0). The lane at ss and ff prints ``bit_errors`` and ``bits_compared`` (rows prbs_corners and prbs_bits).
     - ``python3 bench/lane.py lane --corner ss`` and ``ff``: ``bit_errors`` = 0 of 265 and of 266 compared bits (0 of 266 at tt). ``signoff run signoff/blocks.toml``: ``tap2_wrong`` = 0 and ``tap3_wrong`` = 0 at the four crossings. ``python3 bench/run_deck.py bench/decks/unroll_mux.sp --corner ss_cold`` first stopped before its transient ("Transient op failed, timestep too small" at ck_e_in). With the deck's 1 TΩ shunts it ran and gave ``tap2_wrong`` = 0 and ``tap3_wrong`` = 0 over 48 checks, 3 of them on the pattern, and so did the runs at tt and ss. At ff the deck stops before its transient, and the 1 GΩ variant gave 0 and 0 there (signoff/pending, unroll-mux-ff).
   * - 2
     - The kit's DFFHQNx1 takes 69 to 78 ps from clock to output at its slow Liberty corner, so a tap-3 flop on the odd clock delivers d[n−3] late and 64 of 127 PRBS7 bits are off by 2·b3.
     - high
     - No kit flop is placed in the 8 GHz path. Latches l and m in spice/unroll_mux.sp carry the taps and the demux inputs.
     - The unroll_mux bench prints ``l_delay_ps``, ``m_delay_ps``, ``mux_delay_ps``, ``tap2_hold_ps`` and ``tap3_hold_ps``. The lane at ss prints ``vmargin_mv`` (row vmargin_ss, at least 30 mV).
     - ``python3 bench/lane.py lane --corner ss``: ``vmargin_mv`` = 117.6 mV (even 117.6 mV, odd 119.2 mV). ``python3 bench/run_deck.py bench/decks/unroll_mux.sp --corner ss_cold``: ``l_delay_ps`` = 35.8 ps, ``m_delay_ps`` = 31.1 ps, ``mux_delay_ps`` = 15.1 ps, ``tap2_hold_ps`` = 29.1 ps and ``tap3_hold_ps`` = 29.5 ps. At tt and ss: ``l_delay_ps`` = 28.9 and 40.4 ps, ``m_delay_ps`` = 23.1 and 34.2 ps, ``mux_delay_ps`` = 12.2 and 16.4 ps. At ff only the 1 GΩ variant ran: 23.0, 16.8 and 9.8 ps.
   * - 3
     - The plain Mueller-Muller lock (q1 = q−1) sits 0.30 UI late on a pulse with a long postcursor and leaves 6.5 mV of margin.
     - high
     - In epoch M, rx_adapt sets the error threshold to trim + δ + d·dLev + κ·dLev·d₋₁, so the lock sits at q1 − q−1 = κ·q0 whatever b1 is. κ is the KAPPA register in steps of 1/32, and each case takes it as (q1 − q−1)/q0 at the centre of the model's statistical eye at 1e-12 (bench/blocks/case.py).
     - Logic bench case 7 locks at κ = 0.0625 against the case's 0.1875 and checks the PI code against the model's lock point. The model bench prints ``kappa`` and ``centre_offset_ps``, the eye centre less the logic's mean phase. The project has no plot of margin against κ, which the design review asks for.
     - ``python3 bench/logic_bench.py run``, case 7: the PI code settled at 63.5 against the model's lock of 31.4 for κ = 0.0625, the same lock one UI (32 codes) later, with q1 − q−1 − κ·q0 = −0.30 mV at the mean phase. Case 1 settled at 58.5 against 26.6 for κ = 0.1875. Both pass. ``python3 bench/model_bench.py --corner tt``, ``ss`` and ``ff``: ``kappa`` = 0.1562, 0.2812 and 0.0625, and ``centre_offset_ps`` = −0.091, −0.383 and +0.646 ps.
   * - 4
     - The timing budget did not close. Taken from a 0.45 UI eye, random jitter, PI step, dither and duty-cycle error left 0.07 to 0.13 UI instead of 0.16 UI.
     - high
     - The budget is taken per side from a statistical eye at 1e-12 with 0.3 ps rms of random jitter inside (model/stateye.py, model/budget.py). Each side must start from 0.275 UI and loses one PI code, the CDR dither, the odd edge and the tracking lag. With the plan's allowances 0.177 UI is left.
     - tests/test_model_budget.py, test_architecture_deductions_leave_0_177_ui. The model bench prints the voltage and timing budget tables at the logic's codes and phase, and ``timing_margin_ui`` over the ramp (row model_timing_margin, at least 0.15 UI).
     - The pytest file passes. ``python3 bench/model_bench.py --corner tt``, ``ss`` and ``ff``: the eye gave 0.347, 0.360 and 0.342 UI on the left and 0.344, 0.348 and 0.363 UI on the right, and after the deductions 0.237, 0.211 and 0.244 UI were left on the left and 0.235, 0.198 and 0.264 UI on the right. ``timing_margin_ui`` over the ramp = 0.291, 0.276 and 0.299 UI.
   * - 5
     - A bang-bang CDR that steps every word with a latency D of 3 words or more cycles over 2D + 1 = 7 codes (±0.11 UI).
     - high
     - The proportional path of rx_cdr steps at most once every D + 1 words.
     - Logic bench case 5 measures D from a lone timing vote, prints ``cdr_latency_words`` and ``pi_code_p2p`` over 4000 words (at most 3 codes) and checks the step spacing. The model bench takes its dither term from the logic on the model and prints ``cdr_dither_codes``.
     - ``python3 bench/logic_bench.py run``, case 5: D = 4 words measured (4 in the RTL), 3 codes peak to peak, 16 steps at least 58 words apart, pass. ``python3 bench/model_bench.py --corner tt``, ``ss`` and ``ff``: ``cdr_dither_codes`` = 2, 2 and 1, which the timing budget took as 0.028, 0.049 and 0.021 UI (1.74, 3.04 and 1.30 ps largest from the mean).
   * - 6
     - A binary PI code flips up to six bits at 15→16, 31→32 and 63→0. With pin skew the PI can see a code up to 1 UI away, and the clk2g and clk1g dividers can slip a word.
     - high
     - The logic drives si, sq and a reflected thermometer w[15:0] from one flop bank (model/picode.py, rx_cdr). Each phase has 15 moving slices and a fixed half-weight leg, so a select flips as an ordinary one-unit step and every code step moves exactly one control. w15 is held low.
     - tests/test_picode.py, test_every_step_moves_one_control and test_select_flip_is_a_full_step. Logic bench case 6 crosses every quadrant boundary both ways on the RTL. The pi bench steps across every boundary both ways with −2 to +3 ps of pin skew and prints ``largest_step_ps`` and the count of missing or extra clock edges.
     - The pytest file passes. ``python3 bench/logic_bench.py run``, case 6: 216 edges, all 8 boundary crossings, no edge that moved more than one control and no illegal control state. ``python3 bench/pi_bench.py --corner tt``, ``ss``, ``ff`` and ``ss_cold``: ``largest_step_ps`` (the largest deviation of a clock period through the sweep and the boundary steps) = 3.31, 2.80, 4.78 and 2.84 ps, with no missing or extra clock edge. ``python3 bench/pi_bench.py --corner <crossing> --seeds 0 --parallel 1`` at ff_hot_low, ss_fast_rc and ff_slow_rc: 3.77, 2.96 and 3.69 ps, with no missing or extra clock edge.
   * - 7
     - The tracking row could not fail, because the block tables came from one supply and temperature. A CMOS clock path of about 50 ps drifts about 10 ps from 0 to 105 °C.
     - high
     - The model bench reruns the blocks at 0.665 and 0.735 V by 0 and 105 °C in the corner's process, at the PI code the logic trained to (bench/blocks/case.py), and interpolates along the ramp (model/tracking.py). A frozen-CDR run must lose what the tables' delay change predicts, within 0.01 UI, or the bench fails.
     - tests/test_model_tracking.py, test_frozen_cdr_loses_the_delay_change, and tests/test_model_bench.py, test_frozen_cdr_loses_the_tables_delay_change. The model bench prints ``ramp_delay_change_ui``, ``frozen_drop_ui`` and ``pi_code_excursion``.
     - Both pytest files pass. ``python3 bench/model_bench.py --corner tt``, ``ss`` and ``ff``: ``ramp_delay_change_ui`` = 0.0559, 0.0671 and 0.0497, ``frozen_drop_ui`` = 0.0558, 0.0671 and 0.0498, and ``pi_code_excursion`` = 3 codes at each.
   * - 8
     - The odd slicers sample on the PI's other edge, which nothing bounded, and the CDR sees even samples only.
     - medium
     - The pi bench times both output edges at every code. Each model case carries the odd edge's worst from its own PI run without mismatch (``odd_edge_error_ps``) and shifts the odd samples by it. The timing budget takes the odd-edge line from the pi bench's worst over 20 seeds, typed into model/budget.py.
     - The pi bench prints ``edge_error_ps``, the worst of 64 codes, at every corner. The model bench prints the odd-edge line of its timing budget.
     - ``python3 bench/pi_bench.py --corner tt``, ``ss``, ``ff`` and ``ss_cold``: ``edge_error_ps`` = 0.001, 0.069, 0.015 and 0.036 ps. The model benches at tt, ss and ff took 0.021, 0.044 and 0.013 UI for the odd edge, the pi bench's worst over 20 seeds. The lanes' own PI runs (every fourth code, two periods a code) put the odd edge at −0.07 to +0.07 ps at tt, −0.94 to +0.93 ps at ss and −0.00 to +0.01 ps at ff.
   * - 9
     - The coupling capacitors (τ = 10 µs) keep the charge of the first bit for the whole run, so starting on a one puts −200 mV at the pads.
     - medium
     - The lane holds the driver at 0 V differential until the data starts, and the pads start at the common mode (bench/lane.py).
     - The lane prints ``pad_mean_mv``, the mean differential at the pads over the compared bits.
     - ``python3 bench/lane.py lane --corner tt``, ``ss`` and ``ff``: ``pad_mean_mv`` = −0.418, −0.932 and −0.435 mV.
   * - 10
     - The agreement row compared the lane's noise-free margin with a 1e-12 estimate that holds 11 mV of noise.
     - medium
     - The lane takes the model's noise-free margin over the same PRBS7 bits, codes and measured sampling phase of each side. The 1e-12 figure stays a separate estimate of the model bench (``vmargin_1e12_mv``).
     - The lane prints ``model_vmargin_mv`` and ``model_error_pct`` (row model_agreement, at most 20%). tests/test_lane.py, test_model_margin_at_given_phases_known_answers and test_model_margin_takes_each_sides_own_phase_in_both_orders.
     - ``python3 bench/lane.py lane --corner tt``, ``ss`` and ``ff``: ``model_error_pct`` = 4.31, 2.68 and 3.52%, with ``model_vmargin_mv`` = 155.7, 120.8 and 165.8 mV against the lane's 149.3, 117.6 and 160.2 mV. The pytest file passes. ``python3 bench/model_bench.py`` at the same corners gave the separate estimate ``vmargin_1e12_mv`` = 139.5, 105.4 and 143.6 mV.
   * - 11
     - Codes learned on the even path also drive the odd path. Tail mismatch gives a 14% gain difference and 8 mV of b1 error at 60 mV, and a binary DAC's carry step can miss the 2.5 mV step limit.
     - medium
     - The summer's tails and tap DAC steps are built from separate 1-fin and 2-fin units (spice/dfe_summer.sp). The slicer threshold comes from a threshold pair equal to the input pair, driven by two R-2R ladders of ideal resistors (spice/slicer.sp), so the step comes from the resistors and needs no thermometer bits. Each side of both pairs is six 1-fin units, which average the mismatch that scales the step. The model's voltage budget takes the even/odd line as ``step_mismatch_mv`` plus (``path_gain_ratio`` − 1)·q0 from the slicer bench at tt.
     - The slicer bench prints ``threshold_step_mv`` over every carry and both ends (row h1_step_ss, at most 2.5 mV), and ``step_mismatch_mv`` and ``path_gain_ratio`` from the even and odd summer-and-slicer pairs over 20 seeds, against the 5 mV budget line.
     - ``python3 bench/slicer_bench.py --corner tt``: ``threshold_step_mv`` = 1.269 mV, ``threshold_range_mv`` = 317.9 mV, ``step_mismatch_mv`` = 5.018 mV and ``path_gain_ratio`` = 1.019. The mismatch is not met, 5.02 mV against 5 mV (seed 20, h1 of 61.45 mV on the even path and 56.43 mV on the odd). The model benches at tt, ss and ff carried 9.28, 8.45 and 8.97 mV for the line, also beyond 5 mV. ``python3 bench/slicer_bench.py --corner ss``: ``threshold_step_mv`` = 1.206 mV (row h1_step_ss, met), ``threshold_range_mv`` = 302.2 mV (row h1_range_ss, met) and ``offset_trimmed_mv`` = 2.75 mV. The even and odd paths are compared at tt only. The slicer bench at ff is not in this revision's record.
   * - 12
     - With no input in TRACK, every pattern epoch pushes dLev and then b1 down, the taps and CDR wander on noise, and TRACK had no exit or status.
     - medium
     - Below the dLev floor (LOS register, by default half of dLev at lock) δ, b1, b2, b3 and the CDR freeze, dLev keeps adapting and the loss-of-signal bit is set. The loops resume on recovery, and the sequencer returns to ADAPT after the LOS time-out (1024 words).
     - Logic bench case 3 cuts the input in TRACK, restores it, raises the floor above dLev and makes a cut longer than the time-out.
     - ``python3 bench/logic_bench.py run``, case 3: δ, b1, b2, b3 and the CDR code did not move while frozen. With the floor raised to 113 codes, loss of signal was declared after 1 word and cleared 1 word after the floor returned. A long cut returned to ADAPT after 1070 words and reached TRACK again 1791 words after the input returned. Pass.
   * - 13
     - At lock (dLev 110 mV, b1 40, b2 15, b3 8 mV) the input is cut. The unrolled thresholds at ±b1 make the decisions alternate, one pattern fills every epoch, and dLev settles near 95 mV, above a floor of 55 mV, so loss of signal is never declared.
     - high
     - rx_adapt also declares loss of signal when one of the four (d, d₋₁) patterns is missing for a whole pattern window (LOS[15:8], 32 words by default), and the loops resume only at the end of a window that holds all four with dLev above the floor.
     - Logic bench case 3 on tests/cases/lock_cut.json, whose cursors give the lock values of this case.
     - ``python3 bench/logic_bench.py run``, case 3: at lock dLev was 110.1 mV, b1 40.3, b2 14.5 and b3 7.5 mV. Loss of signal was declared 40 words after the cut (window of 32 words) while dLev fell from 110 to 83 mV, above the default floor of half its value at lock. It cleared 11 words after the input returned, and the taps came back. Pass.
   * - 14
     - Mismatch in the PI's mixing stage and the clock buffer moves the odd edge against the even one by about 1 ps at one sigma, against a 1 ps budget, and no loop corrects it because the error slicer is on the even phase.
     - medium
     - The pi bench runs pi and clkbuf over 20 seeds of 10 mV threshold mismatch per device at codes 0, 21 and 42. Each restoring inverter is six units in parallel. No duty-cycle trim is in the project, and the model's timing budget carries the measured spread instead of the 1 ps line.
     - The pi bench prints ``edge_error_seeds_ps``, the worst odd-edge error over the seeds.
     - ``python3 bench/pi_bench.py --corner tt``, ``ss``, ``ff`` and ``ss_cold``: ``edge_error_seeds_ps`` = 1.31 ps (seed 20 at code 0), 2.73 ps (seed 8 at code 0), 0.842 ps (seed 20 at code 0) and 2.28 ps (seed 8 at code 0). The 1 ps budget is met at ff and not met at tt, ss and ss_cold.

A further item of the design review was kept as a budget line, not as a fault. With only its real load of about 8 fF per side, the summer's output noise alone would take the 11 mV noise line at 105 °C. The summer's output pole is now set by about 20 fF per side, the model integrates the front end's ``.noise`` past that pole, and the slicer's input-referred noise is a stated term of 0.8 mV rms (model/budget.py). ``python3 bench/run_deck.py bench/decks/dfe_summer.sp --corner ss_cold`` gave 23.7 fF on each summer output (``sum_out_cap_ff``) and 1.09 mV rms of output noise (``sum_noise_uv_rms``). ``python3 bench/model_bench.py --corner tt``, ``ss`` and ``ff`` put the noise at 1e-12 at 14.20, 14.33 and 14.24 mV (2.02, 2.04 and 2.02 mV rms, of which the front end gave 1.85, 1.87 and 1.86 mV rms), which is not met against the 11 mV line. The same voltage budgets show residual ISI of 59.39 and 49.95 mV at tt and ss against 40 mV (39.01 mV at ff), and 3.09 mV of DAC INL and h1 quantization at ss against 3 mV, all beyond target, while the vertical margin with every term at its worst was 134.66, 99.85 and 139.54 mV against 45 mV.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 24 24 22

   * - No.
     - Failing case
     - Severity
     - Fix in the project
     - Test or run
     - Figure
   * - 15
     - The threshold ladders settled with a time constant of about 18 ns at tt and started at 0 V under uic, so in the 21.45 ns lane the unrolled first tap and the error threshold were never in force, and ``vmargin_mv`` was taken against thresholds that the slicers did not have.
     - high
     - Each ladder node sees 10 kΩ and settles with a 0.15 ns time constant at tt (spice/slicer.sp). The lane starts every front-end node, the ladders included, from the operating point at the logic's codes. It reads each slicer's threshold from its ladder nodes at the side's first compared bit and fails when one is further than 1 LSB plus 5% from its code.
     - The lane prints ``threshold_<slicer>_mv`` beside ``threshold_<slicer>_code_mv`` for all five slicers, and ``vmargin_mv`` and ``model_error_pct`` again. The slicer deck prints ``ladder_settle_rise_ns``, ``ladder_settle_fall_ns`` and ``ladder_start_error_lsb``. tests/test_lane.py, test_thresholds_at_their_codes_pass, test_unsettled_or_reversed_thresholds_fail, test_threshold_sampled_at_first_compared_bit and test_lane_deck_starts_the_front_end_at_its_operating_point.
     - ``python3 bench/lane.py lane --corner tt``, ``ss`` and ``ff``: every threshold passed the check. The furthest from their codes were D+E at ff (13.77 mV against 14.42 mV) and the error slicer at ff (203.4 mV against 204.6 mV). ``vmargin_mv`` was 149.3, 117.6 and 160.2 mV and ``model_error_pct`` 4.31, 2.68 and 3.52%. ``python3 bench/run_deck.py bench/decks/slicer.sp --corner <corner>`` at tt, ss and ff: the ladders came within one code of a full-scale step in 1.02, 1.40 and 0.65 ns. At ss_cold, ff_hot_low, ss_fast_rc and ff_slow_rc: 1.40, 0.65, 0.65 and 1.40 ns. Every ladder started at most 0.0066 LSB from its code. The pytest file passes.
   * - 16
     - The bit alignment kept the lowest error rate over a 127-bit minimum, so a lag of one PRBS7 period hid the errors of the first period, and a stream with even and odd bits swapped passed.
     - high
     - The lane reads the demux words in their designed bit order and searches the lag only within a 96-bit start-up window, shorter than a PRBS7 period (bench/lane.py, model/measure.py). It fails when the lag puts the odd slicers' bits on even positions or when the slicer samples do not cover exactly the compared bits, and prints ``lag_bits``. The alignment itself still accepts 127 bits, and the 254 bits are held by the row prbs_bits.
     - tests/test_lane.py, test_error_at_bit_30_counts, test_swapped_even_and_odd_bits_fail, test_word_one_pair_early_fails, test_single_word_one_pair_early_fails and test_lag_one_period_late_is_not_taken. tests/test_measure.py, test_align_counts_an_early_error and test_align_never_takes_a_lag_beyond_the_window.
     - The pytest files pass. ``python3 bench/lane.py lane --corner tt``, ``ss`` and ``ff``: ``lag_bits`` = 38, 39 and 38, with 266, 265 and 266 bits compared and no error.
   * - 17
     - clk_o was the PI output inverted, so the odd edge followed the mixer's duty cycle, 2.7 to 4.7 ps off half a period at the corners and 5.0 ps over 20 seeds, against 1 ps.
     - high
     - Twin interpolators on the same controls, the odd half fed IB, QB, I and Q (spice/pi.sp). clkbuf has two identical inverter chains cross-coupled at the outputs, and clk_o carries a dummy of one slicer's clock devices to balance the three slicers on clk_e (spice/clkbuf.sp).
     - The pi bench prints ``edge_error_ps`` over all 64 codes and ``edge_error_seeds_ps`` over 20 seeds. The block row pi_odd_edge_cold holds ``edge_error_ps`` to 0.5 ps at ss_cold.
     - ``python3 bench/pi_bench.py --corner tt``, ``ss``, ``ff`` and ``ss_cold``: ``edge_error_ps`` = 0.001, 0.069, 0.015 and 0.036 ps, within 0.5 ps at every code. Over 20 seeds ``edge_error_seeds_ps`` = 1.31, 2.73, 0.842 and 2.28 ps, which is not met against 1 ps except at ff (finding 14). ``python3 bench/pi_bench.py --corner <crossing> --seeds 0 --parallel 1`` at ff_hot_low, ss_fast_rc and ff_slow_rc: ``edge_error_ps`` = 0.003, 0.006 and 0.008 ps.
   * - 18
     - The summer's current was fixed while its load is 170 Ω × rfac. Tap 3 gave 20.2 mV at ff against 25 mV, and with slow transistors and fast passives the gain fell to 2.5 dB (6.6 dB at tt).
     - high
     - rx_bias makes the summer, tap and CTLE currents from a replica of 0.5 vdd across 17.5 kΩ × rfac, so gain and tap full scale hold over rfac. Tap 3 is sized for 10% spare.
     - The dfe_summer deck prints ``sum_gain_db``, ``tap2_fs_mv`` and ``tap3_fs_mv`` (block rows tap2_range, at least 44 mV, and tap3_range, at least 27.5 mV, at ff_hot_low and ss_fast_rc). The rx_bias deck prints ``bias_sat_margin_min_mv`` (block row bias_saturation, at every crossing).
     - ``python3 bench/run_deck.py bench/decks/dfe_summer.sp --corner <corner>`` at tt, ss and ff: ``sum_gain_db`` = 6.23, 5.29 and 6.47 dB, ``tap2_fs_mv`` = 58.2, 54.2 and 61.3 mV and ``tap3_fs_mv`` = 36.8, 34.9 and 38.2 mV. At ss_cold: ``sum_gain_db`` = 6.40 dB, ``tap2_fs_mv`` = 55.2 mV and ``tap3_fs_mv`` = 35.2 mV. ``python3 bench/run_deck.py bench/decks/dfe_summer.sp --corner ff_slow_rc``: 7.22 dB, 63.3 mV and 38.1 mV. ``python3 bench/run_deck.py bench/decks/rx_bias.sp --corner ss_cold``: ``bias_sat_margin_min_mv`` = 15.2 mV. The lanes' own tap runs at tt, ss and ff gave tap 3 steps of 1.187, 1.127 and 1.232 mV a code, each the full scale over 31 codes, so tap 3 is above 27.5 mV at all three. ``signoff run signoff/blocks.toml``: 5.13 and 4.31 dB, 53.7 and 50.8 mV, and 34.1 and 34.1 mV at ff_hot_low and ss_fast_rc, and ``bias_sat_margin_min_mv`` of at least 15.2 mV at the crossings (55.6, 29.3 and 86.3 mV at tt, ss and ff from the rx_bias deck). The gain still falls with fast passives, and no row bounds it.
   * - 19
     - The CTLE's peaking moved with R × C (4.1 to 10.1 dB at tt, 2.3 to 7.2 dB with slow transistors and fast passives), the lane's best code at tt was 14 of 15, and the calibration dummies left saturation (−3.7 mV) with fast transistors and slow passives.
     - high
     - A 5-bit code. Each bit switches a DC branch and a high-frequency branch with one 34 ps time constant, so the steps stay even in dB. The dummies copy the input pair with their gates on the sensed input common mode (spice/ctle.sp).
     - The ctle deck prints ``ctle_peaking_min_db``, ``ctle_peaking_max_db``, ``ctle_peaking_step_max_db``, ``ctle_peaking_reversals`` and ``ctle_sat_margin_min_mv`` (block rows at every crossing: at most 4 dB at the lowest code, at least 10 dB at the highest, steps of at most 0.6 dB, no reversal, margins of at least 0 mV). The lane prints ``ctle_code``.
     - ``python3 bench/run_deck.py bench/decks/ctle.sp --corner ss_cold``: peaking from 2.97 dB at code 0 to 13.9 dB at code 31, largest step 0.553 dB, no reversal, smallest saturation margin 93.9 mV and ``ctle_failures`` = 0. At tt, ss and ff: 2.91 to 13.88 dB, 3.03 to 13.15 dB and 2.50 to 13.74 dB, largest steps 0.541, 0.505 and 0.521 dB, smallest saturation margins 101.1, 84.1 and 97.6 mV, no failed check. ``signoff run signoff/blocks.toml`` passed every CTLE row at the four crossings (table below). ``python3 bench/lane.py lane --corner tt``, ``ss`` and ``ff`` chose codes 22, 12 and 31. At ff the chosen code is the top of the range (175.4 mV of eye at code 31, 174.8 mV at code 30), so the best code is not inside the range there, and that part of the finding is not met.
   * - 20
     - The threshold pair shared the slicer's tail with the input pair, so the step followed the summer's output common mode (0.906 mV instead of 1.23 mV at ff), and full-scale taps moved that level by 32 to 39 mV.
     - high
     - A two-stage common-mode loop holds the summer's output at the ladders' level of 807/1121 vdd, taps included (spice/dfe_summer.sp). The threshold pair has its own tail (spice/slicer.sp).
     - The slicer bench measures the summer's level on rx_bias with taps off and at full scale of either sign, fails beyond 10 mV from the ladder level, and maps the thresholds at both levels. The dfe_summer deck prints ``sum_cm_error_worst_mv`` (block row summer_cm, at most 10 mV at ff_hot_low and ss_fast_rc).
     - ``python3 bench/slicer_bench.py --corner tt``: ladder level 0.5043 V, summer 0.5043 V with taps off and 0.5042 V at full scale of either sign. The threshold map was the same at both levels, −317.91 to +318.35 mV with a largest step of 1.269 mV. ``python3 bench/run_deck.py bench/decks/dfe_summer.sp --corner ss_cold``: ``sum_cm_error_worst_mv`` = 0.104 mV, and 0.063 mV at ff_slow_rc. ``signoff run signoff/blocks.toml``: at most 0.575 mV at ff_hot_low and ss_fast_rc. ``python3 bench/slicer_bench.py --corner ss``: ladder level 0.4791 V, summer 0.4795 V with taps off and 0.4792 V at full scale of either sign, the same map at both levels with a largest step of 1.206 mV. The slicer bench at ff, where the fault showed, is not in this revision's record. The dfe_summer deck at ff gave ``sum_cm_error_worst_mv`` = 0.171 mV.
   * - 21
     - Ladder waits of 160 to 190 ns per epoch change left clock recovery, which uses epoch M only, blind for about 0.7 µs of the 1 µs supply ramp, and the lag reached about 0.067 UI against 0.02 UI.
     - high
     - Fast ladders (finding 15). The epochs run A+, M, A−, M, B+, M, B−, M, and the wait after a threshold change is a base plus a slope times the bit length of the step (WAIT register, described in the receiver logic and register map, section Adaptation).
     - The model bench prints ``tracking_lag_ui`` and ``steady_wander_ui`` along the ramp, and its timing budget takes the measured lag. The logic bench prints no tracking lag.
     - ``python3 bench/model_bench.py --corner tt``, ``ss`` and ``ff``: ``tracking_lag_ui`` = 0.0291, 0.0260 and 0.0328 UI, which is not met against 0.02 UI, with ``steady_wander_ui`` = 0.0233, 0.0304 and 0.0207 UI. The timing margins of finding 4 already carry these lags.
   * - 22
     - The channel ladder's 32 sections of 49.9 ps left a 3.1 dB notch at 9.7 GHz, and the generator checked only 1, 4, 8 and 16 GHz.
     - medium
     - 80 sections. The generator compares the ladder with the analytic S21 on a dense grid to 16 GHz and refuses a netlist that differs by more than 0.75 dB or notches below 20 GHz (channel/build_channel.py).
     - tests/test_channel.py, test_old_ladder_shows_its_notch, test_generator_sections_meet_the_dense_grid and test_committed_netlist_has_the_generator_sections. The channel bench prints ``s21_error_db`` on the dense grid, ``loss_8ghz_db`` and ``pulse_fft_error_pct``.
     - The pytest file passes. The channel bench is not in this revision's record.
   * - 23
     - The first lane cost 6.5 CPU s a bit at tt, and CI would pass 120 minutes on a 2-core machine.
     - medium
     - The lane runs with a 2 ps step limit, gear of order 2 and KLU and sends 320 bits, and lane_wl2 sends 200 bits for one PRBS7 period after start-up. No [[fault]] entry is written yet. .ci/run prints its CPU and wall time however it ends.
     - The lane prints ``cpu_s_per_bit`` (target at most 3 CPU s a bit at tt).
     - ``python3 bench/lane.py lane --corner tt``, ``ss`` and ``ff``: ``cpu_s_per_bit`` = 5.35, 5.20 and 5.59, which is not met against 3. The whole benches took 2371, 2289 and 2449 CPU s. ``bash .ci/run`` on a clean clone with an empty HOME passed in 3506 s of wall time and 370 CPU minutes on 8 cores, with the lane at 5.83, 5.60 and 6.13 CPU s a bit. A 2-core machine would need about 185 minutes, so the cost is not met, and it stays in signoff/pending (lane-cost).
   * - 24
     - The pi bench's boundary-step deck found no operating point at ss_cold, latch l left 1.2 ps of a UI at ss, and the model's offset was taken at code 0 and its phase differed from the lane's.
     - medium
     - The pi bench starts its decks under uic and its clock loads share no node. The unroll_mux bench drives the muxes from four real slicers and prints ``l_slack_ps``. The model's path offset is taken at the chosen codes, and the lane compares the model's sampling phase with its own.
     - The pi bench at ss_cold (block rows pi_inl_cold, pi_monotonic_cold and pi_odd_edge_cold). The unroll_mux bench prints ``l_slack_ps`` (block row latch_slack, at least 0 ps at every crossing). The lane prints ``phase_error_ps``.
     - ``python3 bench/pi_bench.py --corner ss_cold`` ran its boundary steps and gave ``inl_ps`` = 1.53 ps, ``reversals`` = 0 and ``edge_error_ps`` = 0.036 ps. ``python3 bench/run_deck.py bench/decks/unroll_mux.sp --corner ss``: ``l_slack_ps`` = 11.7 ps, against the 5 ps the design review asks for. No sign-off row holds it, because signoff/blocks.toml runs at the crossings only. At tt 26.1 ps, at ss_cold 17.4 ps, and at ff 33.6 ps from the 1 GΩ variant. ``signoff run signoff/blocks.toml``: ``l_slack_ps`` of at least 16.4 ps at the four crossings. ``python3 bench/lane.py lane --corner tt``, ``ss`` and ``ff``: ``phase_error_ps`` = −0.557, −1.84 and +1.14 ps.

Corner crossings
----------------

The specification's ranges allow more than the three locked corners, so each block's shortest bench was also run at four crossings: ss_cold (SS, 0.665 V, 0 °C, passives +20%), ff_hot_low (FF, 0.665 V, 105 °C, −20%), ss_fast_rc (SS, 0.665 V, 105 °C, −20%) and ff_slow_rc (FF, 0.735 V, 0 °C, +20%). The cases that failed there are rows of ``signoff run signoff/blocks.toml``, which passed all 18 rows. The "before" column gives what the design review, section Review of the first lane, records for the first-lane blocks, and the other columns come from this revision's runs: the sign-off run for ctle, rx_bias, dfe_summer (ff_hot_low and ss_fast_rc), unroll_mux and pi at ss_cold, and ``python3 bench/run_deck.py bench/<deck>.sp --corner <crossing>`` or ``python3 bench/pi_bench.py --corner <crossing> --seeds 0`` for the rest.

.. list-table::
   :header-rows: 1
   :widths: 16 24 15 15 15 15

   * - Block and figure
     - Before the repairs
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
   * - ctle, peaking at codes 0 and 31 (dB)
     - 5.66–11.12, 2.48–7.90, 2.27–7.21 and 5.99–12.33 (15 codes), none covering 4 to 10 dB
     - 2.97–13.92
     - 2.71–13.05
     - 2.58–12.06
     - 2.73–14.43
   * - ctle, calibration dummies' saturation margin (mV)
     - −3.7 at ff_slow_rc
     - 139.8
     - 68.7
     - 109.5
     - 155.6
   * - dfe_summer, gain (dB) / tap 2 / tap 3 full scale (mV)
     - 2.5 / 35.9 / 19.9 at ss_fast_rc
     - 6.40 / 55.2 / 35.2
     - 5.13 / 53.7 / 34.1
     - 4.31 / 50.8 / 34.1
     - 7.22 / 63.3 / 38.1
   * - rx_bias, smallest saturation margin (mV)
     - no failure recorded
     - 15.2
     - 68.6
     - 20.9
     - 87.2
   * - slicer, threshold step (mV) / ladder settling (ns) / clock to q at 1 mV (ps)
     - ladders settling with a time constant of about 18 ns at tt and 25 ns at ss
     - 1.183 / 1.40 / 32.8
     - 1.180 / 0.65 / 24.1
     - 1.176 / 0.65 / 32.6
     - 1.308 / 1.40 / 21.5
   * - unroll_mux, latch slack (ps)
     - 1.19 at ss_cold with a flop in place of the slicers; no operating point at ss_cold with the fast-ladder slicers until the deck shunted every node with 1 TΩ
     - 17.4
     - 27.2
     - 16.4
     - 31.2
   * - demux, word errors / setup / hold (ps)
     - no failure recorded
     - 0 / 241.3 / 254.2
     - 0 / 242.2 / 255.2
     - 0 / 241.6 / 253.8
     - 0 / 242.6 / 252.9
   * - pi, INL (ps) / reversals / odd edge at every code (ps)
     - no operating point at ss_cold, odd edge 2.6 to 3.5 ps at the crossings
     - 1.53 / 0 / 0.036
     - 3.28 / 0 / 0.003
     - 2.19 / 0 / 0.006
     - 2.99 / 0 / 0.008

The summer's gain still falls with fast passives, to 4.31 dB at ss_fast_rc against 6.23 dB at tt (``python3 bench/run_deck.py bench/decks/dfe_summer.sp --corner tt``), while its taps keep more than 10% spare at every corner and crossing. No row of the specification or the project bounds the summer's gain.

Review of the signed-off slice
------------------------------

The design review's section Review of the signed-off slice (findings 25 to 37) and its section Review of the next work (findings 38 to 42) found measurements that cannot see the fault they guard, a latch that lost slack to the wire loads, and a sign-off run too long for a 2-core machine. Findings 38 to 40 (frequency-offset tracking and the eye scan) stay open until those are built. Findings 26, 41 and 42 and part of 29 stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 24 24 22

   * - No.
     - Failing case
     - Severity
     - Fix in the project
     - Test or run
     - Figure
   * - 25
     - The lane took its vertical margin against code × nominal step and picked D+ or D− from the bit that was sent, so a D+/D− swap at a mux or a b1 of the wrong sign left the printed margin unchanged. The model's comparison made the same assumption.
     - high
     - The lane saves each side's latch l, each mux's decoded select, every slicer's output, input and ladder nodes at every sampling edge, and reads each mux's D+ and D− slicers from rx_slice in the netlist it runs. The margin of a decision is its distance from the threshold of the slicer that the mux selected, read from that slicer's ladder nodes and scaled by the step and offset measured at the corner. Each slicer's decision must agree with its input wherever the input stays more than 5 mV from its threshold over 10 ps from the clock crossing (the StrongARM integrates after the crossing), each mux must pass the slicer its select names, and each select must equal the decision on the bit before, or the lane fails. The model's margins use the same thresholds and selects.
     - tests/test_lane.py on synthetic lane waveforms: a swapped select, slicers swapped at a mux and a first tap of the wrong sign each lower the margin by 2·h1 and fail the decision check; missing, short or garbled waveforms fail. The lane at tt, ss and ff.
     - ``python3 bench/lane.py lane --corner C`` with the sign-off options on commit 9762920 with the new margin: 154.0 / 153.8, 103.2 / 104.6 and 162.0 / 162.2 mV (even / odd) against the applied thresholds and selects at tt, ss and ff, against 154.3 / 154.1, 103.4 / 104.8 and 162.5 / 162.7 mV by code × step, with 647, 645 and 634 decisions judged and no disagreement. lane_wl2 gave 139.6, 103.5 and 155.5 mV with no disagreement. In the sign-off run of commit 459fe67, with the resized mux and the logic's new dither: 150.5 / 150.7, 106.0 / 107.2 and 160.6 / 161.0 mV against 150.5 / 151.0, 106.2 / 107.4 and 161.0 / 161.4 mV by code × step, 648, 653 and 636 decisions judged, no disagreement.
   * - 26
     - The model bench built its case from the small-signal pulse, while the lane's agreement row judges the pulse fitted to a PRBS run, so the three model rows came from a case that no row compares with transistors.
     - high
     - ``python3 bench/model_bench.py --large-signal`` builds the lane's case with the lane's own call, prints its peak and kappa (the lane prints the same line), and fits the ramp tables on it (finding 41). Sign-off keeps the small-signal case, because the large-signal one adds about 125 CPU minutes with the clock-buffer fault's rerun.
     - ``make model CORNER=C LARGE_SIGNAL=1``; tests/test_model_bench.py and tests/test_model_case.py.
     - Open in signoff/pending as model-case-large-signal. On commit 9762920 with the change: case peaks 208.00, 165.22 and 199.48 mV with kappa 0.0938, 0.1875 and 0.0312 at tt, ss and ff, the lane's figures, and timing margins of 0.2914, 0.2817 and 0.3013 UI against 0.2798, 0.2724 and 0.2939 UI on the small-signal case.
   * - 27
     - Latch l kept 3.4 ps of slack at ss, and the unroll_mux deck loaded the tap nets with 24- and 12-fin switches where the summers have 40 and 24.
     - high
     - The deck loads the tap nets with a copy of the summers' sign selects and 40- and 24-fin switches steering the full-scale current, and the table's wires × cfac × wlf, and tests/test_unroll_mux_deck.py holds the copy to spice/dfe_summer.sp and spice/rx_slice.sp. The mux's tri-state enables grew to 48/40 fins, its data devices split 13/11 fins, and the l driver grew to 18 fins. The latch_slack row of signoff/blocks.toml stands at 5 ps at the seven corners.
     - ``python3 bench/run_deck.py bench/decks/unroll_mux.sp --corner C`` at tt, ss, ff and the four crossings, in ``signoff run signoff/blocks.toml``.
     - On commit 9762920 with the change: latch l slack 24.43, 7.39 and 33.18 ps at tt, ss and ff, 13.60, 26.78, 14.65 and 29.79 ps at ss_cold, ff_hot_low, ss_fast_rc and ff_slow_rc, tap-2 hold 18.17 ps at ff against 17.78 with the old mux, and no wrong tap in 48 checks at any corner. With every wire doubled, latch l still does not switch at ss, because the odd slicers never decide (no-decision-wl2). The block configuration of the sign-off run of commit 459fe67 gave the same seven slacks and held the 5 ps row at every corner.
   * - 28
     - The timing budget took the odd edge over 20 seeds, the even/odd step mismatch and the path gain ratio from constants typed from tt runs.
     - medium
     - bench/blocks/seeds.py runs 20 seeds at the model bench's own corner: the odd edge at code 0 and the two worst seeds also at codes 21 and 42, and the even and odd summer-and-slicer paths at codes +48 and −48 on one DC sweep a seed. model/budget.py takes them as required inputs and fails without them. The slicer and pi benches no longer run these seeds.
     - tests/test_model_budget.py (missing or garbled seed figures fail); the model bench at tt, ss and ff prints seed_odd_edge_ps, seed_step_mismatch_mv and seed_path_gain_ratio.
     - ``python3 bench/model_bench.py --corner C`` on commit 9762920 with the seed runs: 1.377, 2.568 and 0.884 ps, 5.125, 3.502 and 3.857 mV, 1.0193, 1.0300 and 1.0165 at tt, ss and ff, for 602, 532 and 501 CPU s a corner. The long runs gave 1.377 ps and 5.25 mV with 1.019 at tt, and 2.565 and 0.884 ps at ss and ff. The sign-off run of commit 459fe67 gave 1.374, 2.584 and 0.8824 ps, 5.125, 3.502 and 3.857 mV and 1.019, 1.030 and 1.016, and the model bench took 1010, 948 and 935 CPU s a corner.
   * - 29
     - The frozen-CDR case held the pulse at the ramp's start, so the margin lost equalled the tables' own delay change by construction, and drift-free tables passed.
     - medium
     - The frozen run ramps the pulse, threshold step and clock path. The tables' delay change must agree within 0.05 ps with the clock path's change between the runs at the ramp's end points, and the frozen run's phase must move by at least 90% of it. The bench prints whether the tracked margin stays above the frozen one, which is not met at tt and ff (frozen-above-tracked).
     - tests/test_model_bench.py, test_frozen_case_fails_on_a_drift_free_table, and tests/test_model_tracking.py; the model bench at every corner.
     - ``python3 bench/model_bench.py --corner ss`` on commit 9762920 with the change: the clock path moved +1.572 ps between the end points, in the tables and in the frozen run (floor 1.415 ps), and the tracked margin was 0.2665 UI against 0.2571 UI frozen. In the sign-off run of commit 459fe67 the clock path moved +1.412, +1.568 and +1.143 ps at tt, ss and ff in the tables, the end points' runs and the frozen run alike, and the tracked margin was 0.2450, 0.2552 and 0.3020 UI against 0.2820, 0.2596 and 0.3133 UI frozen, which stands in signoff/pending as frozen-above-tracked.
   * - 30
     - The slicer's offset after trim read 1.75 mV at every corner because of the bench's grids.
     - medium
     - The slicer bench finds each offset by successive approximation, picks the trim code with the step measured at its corner, and reads the residual to a bracket of at most 0.1 mV.
     - tests/test_slicer_bench.py; the slicer bench at tt, ss and ff.
     - ``python3 bench/slicer_bench.py --corner C`` on commit 9762920 with the change: 0.939, 0.875 and 0.696 mV at tt, ss and ff, residual brackets 0.050, 0.063 and 0.050 mV, steps of 1.2517 mV at tt and 1.1885 mV at ss. The sign-off run of commit 459fe67 gave the same 0.9391, 0.8751 and 0.696 mV.
   * - 31
     - The lane set reltol 5e-3, vntol 0.1 mV and a 2.5 ps step limit inside its deck, over the configuration's reltol 1e-3, and its margin was compared with a 1 ps, reltol 1e-3 run at tt only.
     - medium
     - The lane and lane_wl2 commands in signoff/ennis.toml carry the solver options (``--method trap --max-step 2.5 --reltol 5e-3 --vntol 1e-4 --abstol 1e-9``) with their reason, and the Makefile's LANE_OPTIONS repeats them. ``make lane_accuracy`` runs the lane at tt, ss and ff as signed off, reruns the same case and codes with gear at a 1 ps step limit and reltol 1e-3, and fails unless both margins, each slicer's input and each threshold at every sampling edge agree within 2 mV and every demux bit and decision is the same. Gear at 2.5 ps failed this check on the slicer inputs (doc/failures.md, section Sign-off cost), so the lane now integrates with the trapezoidal rule.
     - ``make lane_accuracy`` (folders build/lane_accuracy/<corner>, with accuracy.json, and build/lane_accuracy_reference/<corner>). tests/test_lane.py, test_solver_options_reach_the_deck, test_reference_never_shares_the_lane_folder and the compare_runs tests.
     - ``make lane_accuracy ACCURACY_CORNERS=<corner>`` on commit ee28884, one corner a core, PASS at tt, ss and ff. Margins agreed within 0.15, 0.03 and 0.48 mV (154.3 against 154.1 mV at tt, 103.4 against 103.3 mV at ss, 162.5 against 162.0 mV at ff on the even side), slicer inputs at the sampling edges within 1.37, 0.77 and 1.75 mV, thresholds within 0.23 mV, and every demux bit and decision was the same (266, 264 and 266 bits compared, no error). The lane took 2.67, 2.47 and 2.80 CPU s a bit and the reference 6.24, 5.70 and 6.27. With gear at 2.5 ps the same target failed at all three corners on the slicer inputs (3.00, 2.14 and 3.46 mV) while the margins agreed within 1.2 mV.
   * - 32
     - The pending list was not true: lane-cost quoted the figures of an older run, budget-lines quoted a typed figure as a run's and recorded attempts on two of its seven lines, and the 30-minute aim, the seeds that run at tt only, the slicer's and latch's lack of a decision at ss with doubled loads and the plots made before the wire-load table were missing.
     - medium
     - signoff/pending gives each row's figure with the run that made it. Rows called out of reach name their three attempts in doc/failures.md. budget-lines says which of its lines have attempts and is not called out of reach for the others. New rows: ci-time (the 30-minute aim and the 2-core and CPU budgets), seeds-at-tt (the 20-seed runs of the slicer's paths and the PI's odd edge, and the model budget's typed figures), no-decision-wl2 (the slicer and unroll_mux benches at ss with doubled loads), plots-before-wire-loads (the plots made before the wire-load table). The lane-cost row is removed, because the lanes of the sign-off run took 2.23, 2.03 and 2.38 CPU s a bit at tt, ss and ff against 3, and the cost of the whole run is the ci-time row.
     - ``make test`` prints signoff/pending before the sign-off runs.
     - signoff/pending on this revision holds ctle-code-ff, ci-time, no-decision-wl2, plots-before-wire-loads, budget-lines, model-case-large-signal, frozen-above-tracked, delta-check-seed-10 and lane-codes-unsettled, each with its figure and run. latch-slack-ss and seeds-at-tt left the list with findings 27 and 28. ctle-code-ff and ci-time are called out of reach, each with its three attempts in doc/failures.md.
   * - 33
     - The CI run took 50 minutes and 268 CPU minutes on 8 cores. The layout fault reran the whole flow, slicer and pi started two ngspice runs each on top of the sign-off's jobs, and lane, lane_wl2 and model repeated the same characterisation.
     - high
     - flow/flow.py reads the SDC before synthesis and stops with the figure printed when a derate or a clock period cannot be right, so the layout fault costs about 1.4 CPU s. Every bench takes its parallel runs from os.sched_getaffinity, capped by OMP_NUM_THREADS, which the sign-off sets to 1 for a command. The characterisation lives in bench/blocks/ (front end, slicer staircases, clock path, the model's case), which every bench calls, and the block decks in bench/decks/. The summer's tap states run on one stepped DC sweep, the CTLE's points come from its AC runs, the mux deck runs at a 1.5 ps step, the slicer bench runs one staircase deck an instance and skips its second map when the summer's two levels agree within 0.3 mV, and each change was compared with its figure before (doc/failures.md, section Sign-off cost, and the commits' messages). ``make test`` runs both configurations at once, and .ci/run prints the CPU and wall time of every bench and fault and the total.
     - ``bash .ci/run`` on a clean clone, an empty HOME, 8 cores.
     - ``bash .ci/run`` on a clean clone of commit 8ac2693 with an empty HOME on 8 cores: exit 0, SIGNOFF PASS for both configurations (23 of 23 rows and 4 of 4 faults, 19 of 19 block rows), 3492 s of wall time and 278.5 CPU minutes, while three lane runs outside CI shared the cores for its first 30 minutes. Not met: 30 minutes on 8 cores. The run pinned to 2 cores was not made. The flow took 3298 CPU s and started 1581 s into the run, because the benches start in the order of the specification's rows. The layout fault cost 1 CPU s, the slicer bench 1470 CPU s over three corners (a single run at tt took 997 CPU s against 1597 s on commit 5a55a2b, both on a shared machine) and the lanes 2.23, 2.03 and 2.38 CPU s a bit. The same run on commit b8cd425, with nothing else running, took 3126 s and 256.5 CPU minutes with every judged figure unchanged. On commit 9762920, after the sweep to 32 GHz and up to eight router threads, it took 2850 s and 257.9 CPU minutes on 8 cores, and 10437 s and 321.1 CPU minutes pinned to 2 cores (``taskset -c 0,1 bash .ci/run``, other runs on the other six cores), both with SIGNOFF PASS on both configurations. Not met, and out of reach after three attempts (doc/failures.md, section Sign-off cost): the runs that no cut reaches without fewer bits, seeds, corners or faults take about 197 CPU minutes. The figure stands in signoff/pending as ci-time.
   * - 34
     - The crossing configuration held the CTLE, summer, bias and latch rows at the four crossings only.
     - medium
     - signoff/blocks.toml runs every block deck and the PI at tt, ss and ff as well as at the four crossings, and the summer's rows stand at every corner.
     - ``signoff run signoff/blocks.toml`` in ``bash .ci/run``.
     - In the same run: SIGNOFF PASS, 19 of 19 rows at the seven corners. In the sign-off run of commit 459fe67 the block configuration again passed 19 of 19 rows, with latch l held at 5 ps at every corner (finding 27).
   * - 35
     - rx_slice loaded clk2g and clk1g with 0.53 fF, while the logic's clock inputs are several fF.
     - low
     - flow/flow.py prints each clock's input capacitance in the routed layout (root buffer pins and routed wire), and rx_slice and the demux deck carry 2.832 fF of pin and 0.885 and 5.622 fF of wire × cfac. With them clk1g lags clk2g by up to 30.9 ps at ss, so flow/constraint.sdc now allows 35 ps of source latency on clk1g.
     - tests/test_flow.py (a known answer through OpenROAD on a small netlist); ``python3 bench/run_deck.py bench/decks/demux.sp`` at tt, ss and ff; the lane.
     - ``python3 flow/flow.py --reuse`` on the routed layout of commit 9762920: 3.22 to 3.72 fF on clk2g and 7.96 to 8.45 fF on clk1g. The demux deck with those loads: clk1g 16.7 to 17.1, 21.6 to 22.1 and 30.4 to 30.9 ps behind clk2g at ff, tt and ss, no word error.
   * - 36
     - The error-threshold dither had a mean of −0.5 code, and fail_step and fail_slicer stayed set after a retrain that reached TRACK.
     - low
     - The dither takes six LFSR bits rounded half up (−8 to +8 codes, mean zero). The failure status is kept through FAIL and IDLE and cleared on entry to TRIM. The logic bench prints δ against the model's offset.
     - Logic bench case 9 (trim fails, restarts with no wait in IDLE, locks, reads a clear status); case 1 checks δ within 1 code of the model's value.
     - ``python3 bench/logic_bench.py run`` on commit 9762920 with the change: δ minus the model's value +0.01 code on average over twelve seeds (σ 0.49) against +0.47 before; case 9 read STATUS 0xc3c4 in TRACK, against 0xc2cc naming the old failure before. Seed 10 misses the δ check (delta-check-seed-10). In the sign-off run of commit 459fe67 case 1 read δ at 3.78 codes against 3.60 and case 9 passed.
   * - 37
     - The datasheet's training and failure figures named no run, and the kit's cards set the outer fringe capacitances to zero without a word on its effect.
     - low
     - Every figure of the datasheet names its run and source, and its known limits give the fringe capacitance's estimate.
     - Reading doc/datasheet.md.
     - The lane at tt with cfs = cfd = 1.318e-10 F/m in a copy of the model card (9.3 aF a fin a side), on commit 9762920: 0.5092 pJ/bit against 0.5043 (+1.0%) and 133.5 mV of margin against 153.8 mV with its own case and training.
   * - 38
     - At 300 ppm the logic cannot reach TRACK, and a loss-of-signal cut freezes the rotation.
     - high
     - Open: frequency-offset tracking is not built.
     - Logic bench at ±300 ppm (to be built).
     - Open.
   * - 39
     - An eye scan with every loop frozen stops the rotation, so at 300 ppm every point reads about 0.5.
     - high
     - Open: the eye scan is not built.
     - Scan cases at 0 and ±300 ppm (to be built).
     - Open.
   * - 40
     - The error slicer sees the summer's output without tap 1, so a plain threshold scan measures an eye 2·q1 short.
     - medium
     - Open: the eye scan is not built.
     - A scan with b1 of the wrong sign (to be built).
     - Open.
   * - 41
     - model_timing_margin was computed along the ramp from small-signal tables, mixing a kappa chosen on one pulse with eyes from another.
     - high
     - With ``--large-signal`` the model bench fits the large-signal pulse at each ramp point with the corner's CTLE code, takes the corner's own run where the corner lies on a ramp point, checks the corner's point against the case (1 mV of peak and 0.005 of kappa off a ramp point, the same run on one), and prints each point's peak and kappa. Sign-off keeps the small-signal tables, which the same check holds to the small-signal case.
     - ``make model CORNER=C LARGE_SIGNAL=1``; tests/test_model_bench.py.
     - Open in sign-off (model-case-large-signal). On commit 9762920 with the change, at tt: 211.03, 164.25, 225.89 and 183.01 mV with kappa 0.0907, 0.1089, 0.0925 and 0.1155 at the four points, and the blend at 0.70 V and 25 °C within 0.24 mV and 0.0005 of the case.
   * - 42
     - The budget did not close: 2 cores for 100 minutes are 200 CPU minutes with perfect packing, and the review's run took 268.
     - high
     - The cuts of finding 33. Each later piece of work states the CPU minutes it adds.
     - ``bash .ci/run`` on a clean clone, its cost table.
     - Not met: 278.5 CPU minutes in the run of 8ac2693, 256.5 in the run of b8cd425 and 257.9 (321.1 pinned to 2 cores) in the runs of 9762920 against 170, which stands in signoff/pending as ci-time. The model bench's seed runs at every corner (finding 28) add about 26 CPU minutes with the clock-buffer fault's rerun, and the large-signal model case (findings 26 and 41) would add about 125, so it stays out of sign-off. The run of commit 459fe67 on six cores took 344.6 CPU minutes and 6250 s.
