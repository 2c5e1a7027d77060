// Slicer offset trim

module rx_trim (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    // The run's first word is taken from run, so start is not read
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic              start,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [15:0]       data,
    input  logic [7:0]        err,
    input  logic [6:0]        limit,
    input  logic [3:0]        shift,
    input  logic [3:0]        wait_base,
    input  logic              frozen,
    input  logic              overridden,
    input  logic [7:0]        override_pe,
    input  logic [7:0]        override_ne,
    input  logic [7:0]        override_po,
    input  logic [7:0]        override_no,
    input  logic [7:0]        override_er,
    output logic [7:0]        trim_pe,
    output logic [7:0]        trim_ne,
    output logic [7:0]        trim_po,
    output logic [7:0]        trim_no,
    output logic [7:0]        trim_er,
    output logic [1:0]        force_e,
    output logic [1:0]        force_o,
    output logic              done,
    output logic              fail,
    output logic [2:0]        fail_slicer,
    output logic [2:0]        pending_slicer
);

    localparam int SLICERS = 5;
    localparam int REVERSALS = 4;
    localparam logic [2:0] NO_SLICER = 3'd7;

    logic signed [7:0] code [SLICERS];
    logic signed [7:0] acc [SLICERS];
    logic [1:0]        last_move [SLICERS];
    logic [2:0]        reversals [SLICERS];
    logic [SLICERS-1:0] settled;
    logic              minus_phase;
    logic [3:0]        wait_count;
    logic              running;
    logic              starting;
    logic              failed;

    logic [3:0]        ones [SLICERS];
    logic [SLICERS-1:0] active;
    logic signed [7:0] ceiling;
    logic [7:0]        override_code [SLICERS];

    assign override_code[0] = override_pe;
    assign override_code[1] = override_ne;
    assign override_code[2] = override_po;
    assign override_code[3] = override_no;
    assign override_code[4] = override_er;

    // Count ones of each slicer's samples in this word
    always_comb begin
        ones[0] = '0;
        ones[2] = '0;
        ones[4] = '0;
        for (int i = 0; i < 8; i++) begin
            ones[0] = ones[0] + {3'b000, data[2*i]};
            ones[2] = ones[2] + {3'b000, data[2*i+1]};
            ones[4] = ones[4] + {3'b000, err[i]};
        end
        ones[1] = ones[0];
        ones[3] = ones[2];
    end

    // Pick the slicers that the forced muxes show
    always_comb begin
        active[0] = !minus_phase;
        active[2] = !minus_phase;
        active[1] = minus_phase;
        active[3] = minus_phase;
        active[4] = 1'b1;
        active = active & ~settled;
    end

    // Net ones of each slicer since its last step
    logic signed [7:0] sum [SLICERS];

    always_comb
        for (int s = 0; s < SLICERS; s++)
            sum[s] = acc[s] + $signed({3'b000, ones[s], 1'b0}) - 8'sd8;

    // Decode the threshold into the sums that twice the ones must reach, in
    // flops, because shift is a static setting
    logic signed [9:0] reach_up;
    logic signed [9:0] reach_down;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reach_up   <= 10'sd9;
            reach_down <= 10'sd8;
        end else begin
            reach_up   <= 10'sd8 + (10'sd1 <<< (shift > 4'd6 ? 4'd6 : shift));
            reach_down <= 10'sd9 - (10'sd1 <<< (shift > 4'd6 ? 4'd6 : shift));
        end

    assign ceiling = $signed({1'b0, limit});

    // Turn each accumulator's margins into the counts of ones that would step
    // it, so that the compares run alongside the count rather than after the sum
    function automatic logic [3:0] count_to_reach(input logic signed [9:0] twice);
        if (twice <= 10'sd0)
            return 4'd0;
        else if (twice > 10'sd16)
            return 4'd9;
        else
            return 4'((twice + 10'sd1) >>> 1);
    endfunction

    logic [3:0]        count_up [SLICERS];
    logic [3:0]        count_down [SLICERS];
    logic [SLICERS-1:0] rise;
    logic [SLICERS-1:0] fall;
    logic signed [7:0] code_up [SLICERS];
    logic signed [7:0] code_down [SLICERS];

    always_comb
        for (int s = 0; s < SLICERS; s++) begin
            count_up[s] = count_to_reach(reach_up - 10'(acc[s]));
            count_down[s] = count_to_reach(reach_down - 10'(acc[s]));
            rise[s] = ones[s] >= count_up[s];
            fall[s] = ones[s] < count_down[s];
            code_up[s] = code[s] + 8'sd1;
            code_down[s] = code[s] - 8'sd1;
        end

    // Choose with gates rather than a mux, so that synthesis keeps both
    // codes ahead of the step decision instead of sharing one adder.
    function automatic logic [7:0] pick(input logic choose, input logic [7:0] chosen,
                                        input logic [7:0] other);
        return ({8{choose}} & chosen) | ({8{!choose}} & other);
    endfunction

    // Restart in the first word of a run rather than on the sequencer's start,
    // which settles too late in the word. Done and fail are held low in that
    // word, so the sequencer never reads the last run's result.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            running <= 1'b0;
        else
            running <= run;

    assign starting = run && !running;

    // Step each trim code toward equal ones and zeros
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int s = 0; s < SLICERS; s++) begin
                code[s]      <= '0;
                acc[s]       <= '0;
                last_move[s] <= '0;
                reversals[s] <= '0;
            end
            settled     <= '0;
            minus_phase <= 1'b0;
            wait_count  <= '0;
            failed      <= 1'b0;
            fail_slicer <= NO_SLICER;
        end else if (starting) begin
            for (int s = 0; s < SLICERS; s++) begin
                if (overridden)
                    code[s] <= $signed(override_code[s]);
                else if (!frozen)
                    code[s] <= '0;
                acc[s]       <= '0;
                last_move[s] <= '0;
                reversals[s] <= '0;
            end
            settled     <= (frozen || overridden) ? '1 : '0;
            minus_phase <= 1'b0;
            wait_count  <= wait_base;
            failed      <= 1'b0;
            fail_slicer <= NO_SLICER;
        end else if (overridden) begin
            for (int s = 0; s < SLICERS; s++)
                code[s] <= $signed(override_code[s]);
            settled <= '1;
        end else if (frozen) begin
            settled <= '1;
        end else if (run && !failed) begin
            if (wait_count != 0) begin
                wait_count <= wait_count - 4'd1;
            end else begin
                for (int s = 0; s < SLICERS; s++) begin
                    if (active[s]) begin
                        if (rise[s] || fall[s]) begin
                            code[s]      <= $signed(pick(rise[s], code_up[s], code_down[s]));
                            acc[s]       <= '0;
                            last_move[s] <= rise[s] ? 2'b01 : 2'b10;
                            if (last_move[s] == (rise[s] ? 2'b10 : 2'b01))
                                reversals[s] <= reversals[s] + 3'd1;
                        end else begin
                            acc[s] <= sum[s];
                        end
                        if (reversals[s] >= 3'(REVERSALS))
                            settled[s] <= 1'b1;
                    end
                end

                // Fail the first slicer whose code reaches its end of range
                for (int s = SLICERS - 1; s >= 0; s--) begin
                    if (active[s] && (code[s] >= ceiling || code[s] <= -ceiling)) begin
                        failed      <= 1'b1;
                        fail_slicer <= 3'(s);
                    end
                end

                // Switch both muxes to D- once both D+ slicers are trimmed
                if (!minus_phase && settled[0] && settled[2]) begin
                    minus_phase <= 1'b1;
                    wait_count  <= wait_base;
                end
            end
        end
    end

    // Name the first slicer still untrimmed
    always_comb begin
        pending_slicer = NO_SLICER;
        for (int s = SLICERS - 1; s >= 0; s--)
            if (!settled[s])
                pending_slicer = 3'(s);
    end

    // Drive the mux forces from flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_e <= 2'b00;
            force_o <= 2'b00;
        end else if (run && !starting) begin
            force_e <= minus_phase ? 2'b01 : 2'b10;
            force_o <= minus_phase ? 2'b01 : 2'b10;
        end else begin
            force_e <= 2'b00;
            force_o <= 2'b00;
        end
    end

    assign done = &settled && !failed && !starting;
    assign fail = failed && !starting;
    assign trim_pe = code[0];
    assign trim_ne = code[1];
    assign trim_po = code[2];
    assign trim_no = code[3];
    assign trim_er = code[4];

endmodule
