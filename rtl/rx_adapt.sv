// Pattern epochs and sign-sign LMS

module rx_adapt (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              restart,
    input  logic [1:0]        gear,
    input  logic              m_enable,
    input  logic              los_freeze,
    input  logic [15:0]       data,
    input  logic [7:0]        err,
    input  logic [2:0]        data_last,
    input  logic [7:0]        trim_pe,
    input  logic [7:0]        trim_ne,
    input  logic [7:0]        trim_po,
    input  logic [7:0]        trim_no,
    input  logic [7:0]        trim_er,
    input  logic [7:0]        epoch_words,
    input  logic [3:0]        wait_base,
    input  logic [3:0]        wait_slope,
    input  logic [3:0]        wait_free,
    input  logic [2:0]        dither_bits,
    input  logic [3:0]        shift_dlev,
    input  logic [3:0]        shift_delta,
    input  logic [3:0]        shift_b1,
    input  logic [3:0]        shift_taps,
    input  logic [3:0]        shift_lock,
    input  logic [3:0]        shift_track,
    input  logic [6:0]        kappa,
    input  logic [7:0]        dlev_init,
    input  logic [7:0]        los_window,
    input  logic [4:0]        frozen,
    input  logic [4:0]        overridden,
    input  logic [7:0]        override_dlev,
    input  logic [7:0]        override_delta,
    input  logic [7:0]        override_b1,
    input  logic [5:0]        override_b2,
    input  logic [5:0]        override_b3,
    output logic [8:0]        th_pe,
    output logic [8:0]        th_ne,
    output logic [8:0]        th_po,
    output logic [8:0]        th_no,
    output logic [8:0]        th_er,
    output logic [5:0]        t2,
    output logic [5:0]        t3,
    output logic [7:0]        dlev,
    output logic [7:0]        delta,
    output logic [7:0]        b1,
    output logic [5:0]        b2,
    output logic [5:0]        b3,
    output logic [2:0]        epoch,
    output logic signed [4:0] cdr_vote,
    output logic              cdr_vote_valid,
    output logic              pattern_missing
);

    // Loop indices in frozen and overridden
    localparam int DLEV = 0;
    localparam int DELTA = 1;
    localparam int B1 = 2;
    localparam int B2 = 3;
    localparam int B3 = 4;

    logic              running, restarting;
    logic [7:0]        epoch_count;
    logic              epoch_step;
    logic [1:0]        m_pattern;
    logic              epoch_end;
    logic [2:0]        next_epoch;
    logic [1:0]        next_m_pattern;
    logic [4:0]        wait_count;
    logic [18:0]       bits;
    logic              in_m;
    logic              pattern_d, pattern_d1;
    logic              usable;

    logic [7:0]        matched, above, above_d2, above_d3;
    logic [3:0]        count_matched, count_above, count_above_d2, count_above_d3;
    logic signed [4:0] sum_main, sum_d2, sum_d3, sum_main_negated;
    logic signed [4:0] vote_dlev, vote_delta, vote_b1, vote_b2, vote_b3;
    logic              votes_valid;

    logic signed [11:0] acc_dlev, acc_delta, acc_b1, acc_b2, acc_b3;
    logic signed [8:0]  dlev_code;
    logic signed [7:0]  delta_code, b1_code;
    logic signed [5:0]  b2_code, b3_code;

    logic [3:0]        extra;
    logic signed [11:0] sum_dlev, sum_delta, sum_b1, sum_b2, sum_b3;
    logic [10:0]        limit_dlev, limit_delta, limit_b1, limit_taps;
    logic               hold_dlev, hold_delta, hold_b1, hold_b2, hold_b3;

    logic [3:0]        seen, now_seen;
    logic [7:0]        window_count;

    logic signed [9:0]  sum_p, sum_n;
    logic signed [10:0] sum_er;
    logic [10:0]        er_level;
    logic signed [12:0] kappa_low;
    logic signed [10:0] kappa_high;
    logic signed [7:0]  kappa_low_part;
    logic signed [10:0] kappa_high_part;
    logic signed [9:0]  kappa_term;
    logic signed [8:0]  next_pe, next_ne, next_po, next_no, next_er;
    logic signed [8:0]  er_target;
    logic               er_dither;
    logic               er_pending;
    logic [9:0]         er_change;
    logic [3:0]         er_length;
    logic               er_hold;
    logic [4:0]         er_wait;
    logic [8:0]         er_base;
    logic [15:0]        lfsr, lfsr_next;
    logic signed [5:0]  dither, dither_code;
    logic [2:0]         dither_shift;

    // Take run and restart from flops, so both act one word late. The sequencer
    // decodes restart from its next state, which is too late to steer the loops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            restarting <= 1'b0;
        end else begin
            running    <= run;
            restarting <= restart;
        end
    end

    // Bits -3 .. 15 of this word, previous word first
    assign bits = {data, data_last};

    // Pattern of the current epoch: A+, M, A-, M, B+, M, B-, M
    assign in_m = epoch[0];

    // The word after an epoch change was sampled at the old threshold, and so was
    // the word in which a new error threshold waits in its pipeline register.
    assign usable = running && !restarting && wait_count == 5'd0 && !epoch_step && !er_pending && !er_hold;

    // Mark the samples that match the epoch's pattern
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            logic d, d1, d_next;
            d           = bits[2*i+3];
            d1          = bits[2*i+2];
            d_next      = bits[2*i+4];
            matched[i]  = d == pattern_d && d1 == pattern_d1 && (!in_m || d_next != d1);
            above[i]    = matched[i] && err[i];
            above_d2[i] = matched[i] && err[i] == bits[2*i+1];
            above_d3[i] = matched[i] && err[i] == bits[2*i];
        end
    end

    function automatic logic [3:0] count_of(input logic [7:0] flags);
        count_of = '0;
        for (int i = 0; i < 8; i++)
            count_of = count_of + 4'(flags[i]);
    endfunction

    // Sum the signed error samples as the matches above less those below
    assign count_matched = count_of(matched);
    assign count_above = count_of(above);
    assign count_above_d2 = count_of(above_d2);
    assign count_above_d3 = count_of(above_d3);

    assign sum_main = usable ? 5'(2 * count_above) - 5'(count_matched) : 5'sd0;
    assign sum_main_negated = usable ? 5'(count_matched) - 5'(2 * count_above) : 5'sd0;
    assign sum_d2 = usable ? 5'(2 * count_above_d2) - 5'(count_matched) : 5'sd0;
    assign sum_d3 = usable ? 5'(2 * count_above_d3) - 5'(count_matched) : 5'sd0;

    // Register the votes of each loop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vote_dlev      <= '0;
            vote_delta     <= '0;
            vote_b1        <= '0;
            vote_b2        <= '0;
            vote_b3        <= '0;
            votes_valid    <= 1'b0;
            cdr_vote       <= '0;
            cdr_vote_valid <= 1'b0;
        end else begin
            vote_dlev      <= pattern_d ? sum_main : sum_main_negated;
            vote_delta     <= sum_main;
            vote_b1        <= pattern_d1 ? sum_main : sum_main_negated;
            vote_b2        <= sum_d2;
            vote_b3        <= sum_d3;
            votes_valid    <= usable && !in_m;
            cdr_vote       <= pattern_d1 ? sum_main : sum_main_negated;
            cdr_vote_valid <= usable && in_m;
        end
    end

    // Add the extra shift of LOCK or TRACK to every loop
    assign extra = gear[1] ? shift_track : gear[0] ? shift_lock : 4'd0;

    // Keep each limit, a power of two, as the mask of the count bits at and above it
    function automatic logic [10:0] limit_of(input logic [3:0] shift, input logic [3:0] added);
        logic [4:0] total;
        total = {1'b0, shift} + {1'b0, added};
        return 11'h7ff << (total > 5'd10 ? 5'd10 : total);
    endfunction

    function automatic logic reaches_up(input logic signed [11:0] count, input logic [10:0] limit);
        return !count[11] && |(count[10:0] & limit);
    endfunction

    function automatic logic reaches_down(input logic signed [11:0] count, input logic [10:0] limit);
        return count[11] && (|(~count[10:0] & limit) || !(|(count[10:0] & ~limit)));
    endfunction

    // Register the limits, which follow a gear change one word late
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            limit_dlev  <= '1;
            limit_delta <= '1;
            limit_b1    <= '1;
            limit_taps  <= '1;
        end else begin
            limit_dlev  <= limit_of(shift_dlev, extra);
            limit_delta <= limit_of(shift_delta, extra);
            limit_b1    <= limit_of(shift_b1, extra);
            limit_taps  <= limit_of(shift_taps, extra);
        end
    end

    // Add a vote to a count, selecting the upper bits by the carry of the lower ones
    function automatic logic signed [11:0] add_vote(input logic signed [11:0] count, input logic signed [4:0] vote);
        logic [5:0] low;
        logic [6:0] high;
        low = {1'b0, count[4:0]} + {1'b0, vote};
        if (low[5] && !vote[4])
            high = count[11:5] + 7'd1;
        else if (!low[5] && vote[4])
            high = count[11:5] - 7'd1;
        else
            high = count[11:5];
        return {high, low[4:0]};
    endfunction

    // Count net votes since each loop's last step
    assign sum_dlev = add_vote(acc_dlev, vote_dlev);
    assign sum_delta = add_vote(acc_delta, vote_delta);
    assign sum_b1 = add_vote(acc_b1, vote_b1);
    assign sum_b2 = add_vote(acc_b2, vote_b2);
    assign sum_b3 = add_vote(acc_b3, vote_b3);

    assign hold_dlev = frozen[DLEV] || !running || !votes_valid;
    assign hold_delta = frozen[DELTA] || los_freeze || !running || !votes_valid;
    assign hold_b1 = frozen[B1] || los_freeze || !running || !votes_valid;
    assign hold_b2 = frozen[B2] || los_freeze || !running || !votes_valid;
    assign hold_b3 = frozen[B3] || los_freeze || !running || !votes_valid;

    // Step codes by one from gates, because synthesis would otherwise share one adder
    // between both directions and steer its operand from the compare.
    function automatic logic [8:0] incremented(input logic [8:0] code);
        logic [8:0] carries;
        carries[0] = 1'b1;
        for (int i = 1; i < 9; i++)
            carries[i] = carries[i-1] & code[i-1];
        return code ^ carries;
    endfunction

    function automatic logic [8:0] decremented(input logic [8:0] code);
        logic [8:0] borrows;
        borrows[0] = 1'b1;
        for (int i = 1; i < 9; i++)
            borrows[i] = borrows[i-1] & !code[i-1];
        return code ^ borrows;
    endfunction

    // Step every loop by sign-sign LMS, one code per limit of net votes.
    // A frozen loop drops its votes, an idle one keeps them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_dlev   <= '0;
            acc_delta  <= '0;
            acc_b1     <= '0;
            acc_b2     <= '0;
            acc_b3     <= '0;
            dlev_code  <= '0;
            delta_code <= '0;
            b1_code    <= '0;
            b2_code    <= '0;
            b3_code    <= '0;
        end else begin

            // dLev, which loss of signal does not freeze
            if (overridden[DLEV]) begin
                dlev_code <= {1'b0, override_dlev};
                acc_dlev  <= '0;
            end else if (restarting) begin
                dlev_code <= {1'b0, dlev_init};
                acc_dlev  <= '0;
            end else if (hold_dlev) begin
                if (frozen[DLEV])
                    acc_dlev <= '0;
            end else if (reaches_up(sum_dlev, limit_dlev)) begin
                dlev_code <= (dlev_code == 9'sd255) ? dlev_code : incremented(dlev_code);
                acc_dlev  <= '0;
            end else if (reaches_down(sum_dlev, limit_dlev)) begin
                dlev_code <= (dlev_code == 9'sd0) ? dlev_code : decremented(dlev_code);
                acc_dlev  <= '0;
            end else begin
                acc_dlev <= sum_dlev;
            end

            // Path offset
            if (overridden[DELTA]) begin
                delta_code <= override_delta;
                acc_delta  <= '0;
            end else if (restarting) begin
                delta_code <= '0;
                acc_delta  <= '0;
            end else if (hold_delta) begin
                if (frozen[DELTA] || los_freeze)
                    acc_delta <= '0;
            end else if (reaches_up(sum_delta, limit_delta)) begin
                delta_code <= (delta_code == 8'sd127) ? delta_code : 8'(incremented(9'(delta_code)));
                acc_delta  <= '0;
            end else if (reaches_down(sum_delta, limit_delta)) begin
                delta_code <= (delta_code == -8'sd127) ? delta_code : 8'(decremented(9'(delta_code)));
                acc_delta  <= '0;
            end else begin
                acc_delta <= sum_delta;
            end

            // First tap, at the data thresholds only
            if (overridden[B1]) begin
                b1_code <= override_b1;
                acc_b1  <= '0;
            end else if (restarting) begin
                b1_code <= '0;
                acc_b1  <= '0;
            end else if (hold_b1) begin
                if (frozen[B1] || los_freeze)
                    acc_b1 <= '0;
            end else if (reaches_up(sum_b1, limit_b1)) begin
                b1_code <= (b1_code == 8'sd127) ? b1_code : 8'(incremented(9'(b1_code)));
                acc_b1  <= '0;
            end else if (reaches_down(sum_b1, limit_b1)) begin
                b1_code <= (b1_code == -8'sd127) ? b1_code : 8'(decremented(9'(b1_code)));
                acc_b1  <= '0;
            end else begin
                acc_b1 <= sum_b1;
            end

            // Summer taps 2 and 3
            if (overridden[B2]) begin
                b2_code <= override_b2;
                acc_b2  <= '0;
            end else if (restarting) begin
                b2_code <= '0;
                acc_b2  <= '0;
            end else if (hold_b2) begin
                if (frozen[B2] || los_freeze)
                    acc_b2 <= '0;
            end else if (reaches_up(sum_b2, limit_taps)) begin
                b2_code <= (b2_code == 6'sd31) ? b2_code : 6'(incremented(9'(b2_code)));
                acc_b2  <= '0;
            end else if (reaches_down(sum_b2, limit_taps)) begin
                b2_code <= (b2_code == -6'sd31) ? b2_code : 6'(decremented(9'(b2_code)));
                acc_b2  <= '0;
            end else begin
                acc_b2 <= sum_b2;
            end

            if (overridden[B3]) begin
                b3_code <= override_b3;
                acc_b3  <= '0;
            end else if (restarting) begin
                b3_code <= '0;
                acc_b3  <= '0;
            end else if (hold_b3) begin
                if (frozen[B3] || los_freeze)
                    acc_b3 <= '0;
            end else if (reaches_up(sum_b3, limit_taps)) begin
                b3_code <= (b3_code == 6'sd31) ? b3_code : 6'(incremented(9'(b3_code)));
                acc_b3  <= '0;
            end else if (reaches_down(sum_b3, limit_taps)) begin
                b3_code <= (b3_code == -6'sd31) ? b3_code : 6'(decremented(9'(b3_code)));
                acc_b3  <= '0;
            end else begin
                acc_b3 <= sum_b3;
            end
        end
    end

    // Step through the epochs, leaving out M while the CDR is off
    assign epoch_end = epoch_count + 8'd1 >= epoch_words;

    always_comb begin
        next_epoch = epoch;
        next_m_pattern = m_pattern;
        if (restarting || !running) begin
            next_epoch = '0;
        end else if (epoch_end) begin
            if (in_m || m_enable) begin
                next_epoch = epoch + 3'd1;
                if (!in_m)
                    next_m_pattern = m_pattern + 2'd1;
            end else begin
                next_epoch = epoch + 3'd2;
            end
        end
    end

    // Register the epoch's pattern with the epoch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            epoch       <= '0;
            m_pattern   <= '0;
            pattern_d   <= 1'b1;
            pattern_d1  <= 1'b1;
            epoch_count <= '0;
            epoch_step  <= 1'b0;
        end else begin
            epoch      <= next_epoch;
            m_pattern  <= next_m_pattern;
            pattern_d  <= next_epoch[0] ? ~next_m_pattern[0] : ~next_epoch[1];
            pattern_d1 <= next_epoch[0] ? ~(next_m_pattern[0] ^ next_m_pattern[1]) : ~(next_epoch[1] ^ next_epoch[2]);
            if (restarting || !running) begin
                epoch_count <= '0;
                epoch_step  <= 1'b0;
            end else if (epoch_end) begin
                epoch_count <= '0;
                epoch_step  <= 1'b1;
            end else begin
                epoch_count <= epoch_count + 8'd1;
                epoch_step  <= 1'b0;
            end
        end
    end

    // Saturate sums to nine-bit threshold codes
    function automatic logic signed [8:0] saturate(input logic signed [10:0] value);
        if (value > 11'sd255)
            return 9'sd255;
        if (value < -11'sd256)
            return -9'sd256;
        return 9'(value);
    endfunction

    // Register kappa dLev, which moves with dLev alone, over two words. The products
    // of dLev's low five and high four bits are registered first, then added.
    assign kappa_low = 13'($signed(kappa)) * 13'($signed({1'b0, dlev_code[4:0]}));
    assign kappa_high = 11'($signed(kappa)) * 11'($signed(dlev_code[8:5]));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kappa_low_part  <= '0;
            kappa_high_part <= '0;
            kappa_term      <= '0;
        end else begin
            kappa_low_part  <= 8'(kappa_low >>> 5);
            kappa_high_part <= kappa_high;
            kappa_term      <= 10'(kappa_high_part + 11'(kappa_low_part));
        end
    end

    // Add four terms and two carries, negated terms being inverted with a carry.
    // The first two additions are carry-save, because a chain of three adders is too slow.
    function automatic logic [10:0] add_four(input logic [10:0] first, input logic [10:0] second,
                                             input logic [10:0] third, input logic [10:0] fourth,
                                             input logic carry_third, input logic carry_fourth);
        logic [10:0] partial, carries, total, total_carries;
        partial = first ^ second ^ third;
        carries = ((first & second) | (first & third) | (second & third)) << 1 | 11'(carry_third);
        total = partial ^ carries ^ fourth;
        total_carries = ((partial & carries) | (partial & fourth) | (carries & fourth)) << 1 | 11'(carry_fourth);
        return total + total_carries;
    endfunction

    // Sum trim, path offset, first tap and the epoch's level into the next codes
    always_comb begin
        sum_p = running ? 10'(delta_code) + 10'(b1_code) : 10'sd0;
        sum_n = running ? 10'(delta_code) - 10'(b1_code) : 10'sd0;
        next_pe = saturate(11'($signed(trim_pe)) + 11'(sum_p));
        next_ne = saturate(11'($signed(trim_ne)) + 11'(sum_n));
        next_po = saturate(11'($signed(trim_po)) + 11'(sum_p));
        next_no = saturate(11'($signed(trim_no)) + 11'(sum_n));
        er_level = in_m ? 11'(kappa_term) : 11'(b1_code);
        sum_er = add_four(11'($signed(trim_er)),
                          running ? 11'(delta_code) : 11'd0,
                          running ? 11'(dlev_code) ^ {11{!pattern_d}} : 11'd0,
                          running ? er_level ^ {11{!pattern_d1}} : 11'd0,
                          running && !pattern_d, running && !pattern_d1);
        next_er = saturate(sum_er);
    end

    // Register the error threshold before it is dithered and timed
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            er_target <= '0;
            er_dither <= 1'b0;
        end else begin
            er_target <= next_er;
            er_dither <= running && !in_m && dither_bits != 3'd0;
        end
    end

    // Measure the step from the threshold in use
    assign er_pending = er_target != $signed(er_base);
    assign er_change = (er_target > $signed(er_base)) ? 10'(er_target - $signed(er_base))
                                                      : 10'($signed(er_base) - er_target);

    // Wait longer for larger steps, by the bit length of the step
    function automatic logic [3:0] length_of(input logic [9:0] change);
        length_of = '0;
        for (int i = 0; i < 10; i++)
            if (change[i])
                length_of = 4'(i + 1);
    endfunction

    // Leave the first word of the wait out of the count, because the hold flag serves it
    function automatic logic [4:0] settle_words(input logic [3:0] length, input logic [3:0] base,
                                                input logic [3:0] slope);
        logic [7:0] total;
        total = 8'(base) + ((8'(length) * 8'(slope)) >> 2);
        return (total > 8'd31) ? 5'd30 : (total == 8'd0) ? 5'd0 : 5'(total - 8'd1);
    endfunction

    assign er_wait = settle_words(er_length, wait_base, wait_slope);

    // Dither the error threshold of the A and B epochs by a new random number of codes
    // every word, so that sign-sign LMS keeps a restoring force where the residual ISI
    // leaves a gap around zero. The dither is left out of the wait, since its settling
    // error is just more dither.
    function automatic logic [15:0] advance(input logic [15:0] register);
        for (int i = 0; i < 6; i++)
            register = {register[14:0], register[15] ^ register[13] ^ register[12] ^ register[10]};
        return register;
    endfunction

    assign lfsr_next = advance(lfsr);

    // Round the shifted number half up to keep the dither symmetric about zero.
    // Truncation rounds down, and the path offset loop then settled half a code high.
    // The dither is registered to keep the shifter off the path to th_er.
    function automatic logic signed [5:0] rounded(input logic [5:0] random, input logic [2:0] shift);
        logic signed [5:0] truncated;
        truncated = $signed(random) >>> shift;
        return truncated + 6'(random[shift - 3'd1]);
    endfunction

    assign dither_shift = 3'd6 - (dither_bits > 3'd5 ? 3'd5 : dither_bits);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr        <= 16'hace1;
            dither_code <= '0;
        end else begin
            lfsr        <= lfsr_next;
            dither_code <= rounded(lfsr[5:0], dither_shift);
        end
    end

    assign dither = er_dither ? dither_code : 6'sd0;

    // Drive thresholds and taps from flops. After a large step of the error threshold,
    // hold off error samples long enough to cover the ladder and the slice's own latency.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            th_pe      <= '0;
            th_ne      <= '0;
            th_po      <= '0;
            th_no      <= '0;
            th_er      <= '0;
            er_base    <= '0;
            er_length  <= '0;
            er_hold    <= 1'b0;
            t2         <= '0;
            t3         <= '0;
            wait_count <= '0;
        end else begin
            th_pe <= next_pe;
            th_ne <= next_ne;
            th_po <= next_po;
            th_no <= next_no;
            th_er <= saturate(11'(er_target) + 11'(dither));
            er_base <= er_target;
            er_length <= length_of(er_change);
            er_hold <= er_change > {6'd0, wait_free};
            t2 <= running ? {b2_code[5], b2_code[5] ? 5'(-b2_code) : b2_code[4:0]} : 6'd0;
            t3 <= running ? {b3_code[5], b3_code[5] ? 5'(-b3_code) : b3_code[4:0]} : 6'd0;
            if (!running || restarting) begin
                wait_count <= {1'b0, wait_base};
            end else if (er_hold) begin
                wait_count <= (er_wait > wait_count) ? er_wait : wait_count;
            end else if (wait_count != 5'd0) begin
                wait_count <= wait_count - 5'd1;
            end
        end
    end

    // Watch for each (d, d-1) pattern over a window of words
    always_comb begin
        now_seen = seen;
        for (int j = 0; j < 16; j++)
            now_seen[{bits[j+3], bits[j+2]}] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen            <= '0;
            window_count    <= '0;
            pattern_missing <= 1'b0;
        end else begin
            if (window_count + 8'd1 >= los_window) begin
                pattern_missing <= ~&now_seen;
                seen            <= '0;
                window_count    <= '0;
            end else begin
                seen         <= now_seen;
                window_count <= window_count + 8'd1;
            end
        end
    end

    assign dlev = dlev_code[7:0];
    assign delta = delta_code;
    assign b1 = b1_code;
    assign b2 = b2_code;
    assign b3 = b3_code;

endmodule
