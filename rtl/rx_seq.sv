// Link-up sequencer

module rx_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [15:0] idle_timeout,
    input  logic [15:0] trim_timeout,
    input  logic [15:0] adapt_timeout,
    input  logic [15:0] lock_timeout,
    input  logic [15:0] los_timeout,
    input  logic [15:0] fail_timeout,
    input  logic [7:0]  scan_words,
    input  logic [7:0]  settle_words,
    input  logic [3:0]  settle_span_taps,
    input  logic [3:0]  settle_span_pi,
    input  logic [7:0]  dlev_min,
    input  logic [7:0]  dlev_floor,
    input  logic        trim_done,
    input  logic        trim_fail,
    input  logic [2:0]  trim_fail_slicer,
    input  logic [2:0]  trim_pending_slicer,
    input  logic        pattern_missing,
    input  logic [7:0]  dlev,
    input  logic [7:0]  b1,
    input  logic [5:0]  cdr_code,
    input  logic        pi_arrived,
    output logic [2:0]  state,
    output logic        trim_run,
    output logic        trim_start,
    output logic        adapt_run,
    output logic        adapt_restart,
    output logic [1:0]  adapt_gear,
    output logic        cdr_run,
    output logic        cdr_load,
    output logic [5:0]  cdr_load_code,
    output logic        lock,
    output logic        los,
    output logic        dlev_low,
    output logic [7:0]  dlev_lock,
    output logic [2:0]  fail_step,
    output logic [2:0]  fail_slicer
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] TRIM = 3'd1;
    localparam logic [2:0] ADAPT = 3'd2;
    localparam logic [2:0] LOCK = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;
    localparam logic [2:0] FAIL = 3'd5;
    localparam logic [2:0] NO_SLICER = 3'd7;

    // Steps within ADAPT
    localparam logic [1:0] SCAN_MOVE = 2'd0;
    localparam logic [1:0] SCAN_RUN = 2'd1;
    localparam logic [1:0] BEST_MOVE = 2'd2;
    localparam logic [1:0] CONVERGE = 2'd3;

    logic [2:0]  next_state;
    logic [15:0] timer;
    logic [15:0] los_timer;
    logic [1:0]  step;
    logic        step_restart;
    logic [2:0]  scan_index;
    logic [7:0]  run_count;
    logic [7:0]  best_dlev;
    logic [5:0]  best_code;
    logic [2:0]  next_fail_step;
    logic [2:0]  next_fail_slicer;

    logic [7:0]        window_count;
    logic [7:0]        low_dlev, high_dlev;
    logic signed [7:0] b1_signed, low_b1, high_b1;
    logic [5:0]        ref_pi;
    logic signed [5:0] low_pi, high_pi;
    logic              window_end;
    logic              taps_within, pi_within;
    logic              adapt_settled, lock_settled;
    logic signed [5:0] dev_pi;
    logic [7:0]        floor;

    // Loss of signal in TRACK
    assign floor = (dlev_floor != 8'd0) ? dlev_floor : {1'b0, dlev_lock[7:1]};
    assign dlev_low = dlev < floor;
    assign los = state == TRACK && (pattern_missing || dlev_low);

    // Settling of dLev, b1 and the PI code over a window
    assign b1_signed = $signed(b1);
    assign dev_pi = $signed(cdr_code - ref_pi);
    assign window_end = window_count + 8'd1 >= settle_words;

    // Keep the extremes of dLev and b1 themselves, which span the same range as their
    // deviations from the first sample. The new sample is then checked by its distance
    // to each extreme, so no subtraction waits on a comparison. The PI code wraps and
    // keeps its deviation.
    function automatic logic span_fits(input logic signed [8:0] low, input logic signed [8:0] high,
                                       input logic signed [8:0] sample, input logic [3:0] span);
        logic signed [8:0] limit;
        limit = $signed({5'd0, span});
        return high - low <= limit && sample - low <= limit && high - sample <= limit;
    endfunction

    always_comb begin
        logic signed [5:0] span_pi;
        span_pi = ((dev_pi > high_pi) ? dev_pi : high_pi) - ((dev_pi < low_pi) ? dev_pi : low_pi);
        taps_within = span_fits($signed({1'b0, low_dlev}), $signed({1'b0, high_dlev}), $signed({1'b0, dlev}), settle_span_taps)
                   && span_fits(9'(low_b1), 9'(high_b1), 9'(b1_signed), settle_span_taps);
        pi_within = span_pi <= $signed({2'd0, settle_span_pi});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            low_dlev     <= '0;
            high_dlev    <= '0;
            low_b1       <= '0;
            high_b1      <= '0;
            ref_pi       <= '0;
            low_pi       <= '0;
            high_pi      <= '0;
        end else if (window_end || next_state != state) begin
            window_count <= '0;
            low_dlev     <= dlev;
            high_dlev    <= dlev;
            low_b1       <= b1_signed;
            high_b1      <= b1_signed;
            ref_pi       <= cdr_code;
            low_pi       <= '0;
            high_pi      <= '0;
        end else begin
            window_count <= window_count + 8'd1;
            if (dlev < low_dlev) low_dlev <= dlev;
            if (dlev > high_dlev) high_dlev <= dlev;
            if (b1_signed < low_b1) low_b1 <= b1_signed;
            if (b1_signed > high_b1) high_b1 <= b1_signed;
            if (dev_pi < low_pi) low_pi <= dev_pi;
            if (dev_pi > high_pi) high_pi <= dev_pi;
        end
    end

    // Judge each window one word after it closes. A verdict is dropped when the
    // state changes in that word, so that a window from one state never passes
    // the test of the next.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            adapt_settled <= 1'b0;
            lock_settled  <= 1'b0;
        end else begin
            adapt_settled <= window_end && next_state == state && step == CONVERGE && taps_within && dlev >= dlev_min;
            lock_settled  <= window_end && next_state == state && pi_within && taps_within;
        end
    end

    // Next state
    always_comb begin
        next_state = state;
        next_fail_step = fail_step;
        next_fail_slicer = fail_slicer;
        case (state)
            IDLE:
                if (enable && timer >= idle_timeout)
                    next_state = TRIM;
            TRIM:
                if (trim_fail) begin
                    next_state = FAIL;
                    next_fail_step = TRIM;
                    next_fail_slicer = trim_fail_slicer;
                end else if (trim_done) begin
                    next_state = ADAPT;
                end else if (timer >= trim_timeout) begin
                    next_state = FAIL;
                    next_fail_step = TRIM;
                    next_fail_slicer = trim_pending_slicer;
                end
            ADAPT:
                if (adapt_settled) begin
                    next_state = LOCK;
                end else if (timer >= adapt_timeout) begin
                    next_state = FAIL;
                    next_fail_step = ADAPT;
                    next_fail_slicer = NO_SLICER;
                end
            LOCK:
                if (lock_settled) begin
                    next_state = TRACK;
                end else if (timer >= lock_timeout) begin
                    next_state = FAIL;
                    next_fail_step = LOCK;
                    next_fail_slicer = NO_SLICER;
                end
            TRACK:
                if (los && los_timer >= los_timeout)
                    next_state = ADAPT;
            FAIL:
                if (fail_timeout != 16'd0 && timer >= fail_timeout)
                    next_state = IDLE;
            default:
                next_state = IDLE;
        endcase
        if (!enable || restart)
            next_state = IDLE;

        // Keep the failure status through FAIL and IDLE, where it can be read after a
        // restart, and clear it on entry to TRIM.
        if (next_state == TRIM && state != TRIM) begin
            next_fail_step = '0;
            next_fail_slicer = NO_SLICER;
        end
    end

    // State, timers and the scan of eight PI codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            los_timer   <= '0;
            step        <= SCAN_MOVE;
            step_restart <= 1'b0;
            scan_index  <= '0;
            run_count   <= '0;
            best_dlev   <= '0;
            best_code   <= '0;
            dlev_lock   <= '0;
            fail_step   <= '0;
            fail_slicer <= NO_SLICER;
        end else begin
            state       <= next_state;
            fail_step   <= next_fail_step;
            fail_slicer <= next_fail_slicer;
            timer <= (next_state != state) ? 16'd0 : (timer == 16'hffff) ? timer : timer + 16'd1;
            los_timer <= (los && los_timer != 16'hffff) ? los_timer + 16'd1 : (los ? los_timer : 16'd0);

            // Start the loops afresh at each scanned code and at the best one,
            // so that each dLev is judged on its own phase.
            step_restart <= 1'b0;
            if (next_state == ADAPT && state != ADAPT) begin
                step       <= SCAN_MOVE;
                scan_index <= '0;
                run_count  <= '0;
                best_dlev  <= '0;
                best_code  <= '0;
            end else if (state == ADAPT) begin
                case (step)
                    SCAN_MOVE:
                        if (pi_arrived && cdr_code == cdr_load_code) begin
                            step         <= SCAN_RUN;
                            step_restart <= 1'b1;
                            run_count    <= '0;
                        end
                    SCAN_RUN:
                        if (run_count + 8'd1 >= scan_words) begin
                            if (dlev > best_dlev) begin
                                best_dlev <= dlev;
                                best_code <= {scan_index, 3'b000};
                            end
                            scan_index <= scan_index + 3'd1;
                            step <= (scan_index == 3'd7) ? BEST_MOVE : SCAN_MOVE;
                        end else begin
                            run_count <= run_count + 8'd1;
                        end
                    BEST_MOVE:
                        if (pi_arrived && cdr_code == best_code) begin
                            step         <= CONVERGE;
                            step_restart <= 1'b1;
                        end
                    default: ;
                endcase
            end

            if (next_state == TRACK && state == LOCK)
                dlev_lock <= dlev;
        end
    end

    // Controls of the other blocks
    assign trim_start = next_state == TRIM && state != TRIM;
    assign adapt_restart = (next_state == ADAPT && state != ADAPT) || step_restart;
    assign cdr_load_code = (step == BEST_MOVE || step == CONVERGE) ? best_code : {scan_index, 3'b000};

    // Register the state decodes from next_state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_run   <= 1'b0;
            adapt_run  <= 1'b0;
            adapt_gear <= 2'b00;
            cdr_run    <= 1'b0;
            cdr_load   <= 1'b0;
            lock       <= 1'b0;
        end else begin
            trim_run   <= next_state == TRIM;
            adapt_run  <= next_state == ADAPT || next_state == LOCK || next_state == TRACK;
            adapt_gear <= {next_state == TRACK, next_state == LOCK};
            cdr_run    <= next_state == LOCK || next_state == TRACK;
            cdr_load   <= next_state == ADAPT;
            lock       <= next_state == TRACK;
        end
    end

endmodule
