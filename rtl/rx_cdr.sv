// Clock recovery and PI control

module rx_cdr (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              frozen,
    input  logic              overridden,
    input  logic [5:0]        override_code,
    input  logic [5:0]        phase_offset,
    input  logic              load,
    input  logic [5:0]        load_code,
    input  logic signed [4:0] vote,
    input  logic              vote_valid,
    input  logic [3:0]        prop_votes,
    input  logic [3:0]        int_shift,
    output logic              si,
    output logic              sq,
    output logic [15:0]       w,
    output logic [5:0]        pi_code,
    output logic [5:0]        cdr_code,
    output logic              arrived,
    output logic signed [9:0] integral,
    output logic [3:0]        latency
);

    // D, the words from the clk2g edge that samples an error bit to the PI pins,
    // through the deserialiser, the vote register, the code register and the control flops
    localparam int LATENCY_WORDS = 4;

    logic signed [7:0]  acc;
    logic [2:0]         holdoff;
    logic signed [15:0] phase_acc;
    logic [5:0]         target;
    logic [5:0]         walk_code;
    logic [5:0]         distance;
    logic [5:0]         next_code;
    logic [5:0]         walk_up, walk_down;
    logic               walk_rise;

    logic               active;
    logic signed [7:0]  acc_sum;
    logic signed [7:0]  prop_limit;
    logic signed [15:0] int_limit, int_floor;
    logic               int_on;
    logic               prop_up, prop_down, int_up, int_down;
    logic               step_up, step_down;
    logic [5:0]         code_up, code_down;
    logic signed [9:0]  integral_up, integral_down;

    assign active = run && !frozen && !overridden;
    assign acc_sum = acc + (vote_valid ? 8'(vote) : 8'sd0);
    assign prop_limit = (prop_votes == 4'd0) ? 8'sd1 : $signed({4'b0000, prop_votes});

    // Decode the integral limits into flops, because int_shift is a static setting
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            int_on    <= 1'b0;
            int_limit <= 16'sd1;
            int_floor <= -16'sd1;
        end else begin
            int_on    <= int_shift != 4'd0;
            int_limit <= 16'sd1 <<< (int_shift > 4'd14 ? 4'd14 : int_shift);
            int_floor <= -(16'sd1 <<< (int_shift > 4'd14 ? 4'd14 : int_shift));
        end

    // Ask for a step from the votes or from the integral path
    assign prop_up = acc_sum >= prop_limit;
    assign prop_down = acc_sum <= -prop_limit;
    assign int_up = int_on && phase_acc >= int_limit;
    assign int_down = int_on && phase_acc <= int_floor;
    assign step_up = active && holdoff == 3'd0 && (prop_up || (!prop_down && int_up));
    assign step_down = active && holdoff == 3'd0 && (prop_down || (!prop_up && int_down));

    // Choose with gates rather than a mux, so that synthesis keeps both
    // candidates ahead of the step decision instead of sharing one adder.
    function automatic logic [17:0] pick(input logic choose, input logic [17:0] chosen,
                                         input logic [17:0] other);
        return ({18{choose}} & chosen) | ({18{!choose}} & other);
    endfunction

    // Add in two halves and pick the upper half by the lower carry. The carried
    // upper half is written as a - ~b, which equals a + b + 1, so that synthesis
    // gives it a carry chain of its own rather than incrementing the other half.
    function automatic logic [17:0] add_split(input logic [17:0] a, input logic [17:0] b);
        logic [9:0] low;
        logic [8:0] high, high_carry;
        low = {1'b0, a[8:0]} + {1'b0, b[8:0]};
        high = a[17:9] + b[17:9];
        high_carry = a[17:9] - ~b[17:9];
        return {9'(pick(low[9], 18'(high_carry), 18'(high))), low[8:0]};
    endfunction

    // Reduce three terms to two with a carry-save row, then add
    function automatic logic [17:0] add_three(input logic [17:0] a, input logic [17:0] b,
                                              input logic [17:0] c);
        return add_split(a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1);
    endfunction

    function automatic logic [17:0] add_four(input logic [17:0] a, input logic [17:0] b,
                                             input logic [17:0] c, input logic [17:0] d);
        return add_three(a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1, d);
    endfunction

    // Sum the phase with the integral, alone and with one limit either way, and
    // test the sum against twice the limit by the signs of two more such sums.
    // The integral goes in as offset binary with the offset taken off as a
    // constant, so that its sign drives one column rather than every upper bit,
    // and the limit is taken off as its complement plus one.
    localparam logic [17:0] OFFSET = -18'sd512;

    logic [17:0]        phase_wide, integral_offset, limit_wide, bound_wide;
    logic signed [15:0] phase_sum, phase_less, phase_more;
    logic               phase_over, phase_under;

    assign phase_wide = 18'(phase_acc);
    assign integral_offset = {8'd0, !integral[9], integral[8:0]};
    assign limit_wide = 18'(int_limit);
    assign bound_wide = limit_wide << 1;
    assign phase_sum = 16'(add_three(phase_wide, integral_offset, OFFSET));
    assign phase_less = 16'(add_four(phase_wide, integral_offset, ~limit_wide, OFFSET + 18'd1));
    assign phase_more = 16'(add_four(phase_wide, integral_offset, limit_wide, OFFSET));
    assign phase_over = $signed(add_four(phase_wide, integral_offset, ~bound_wide, OFFSET)) >= 0;
    assign phase_under = $signed(add_four(phase_wide, integral_offset, bound_wide, OFFSET)) < 0;

    assign code_up = cdr_code + 6'd1;
    assign code_down = cdr_code - 6'd1;
    assign integral_up = integral + 10'sd1;
    assign integral_down = integral - 10'sd1;

    // Step the code, then hold the loop for D words and drop the votes of samples
    // taken before the step reached the pins, so that it steps at most once every D + 1 words.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cdr_code  <= '0;
            acc       <= '0;
            holdoff   <= '0;
            integral  <= '0;
            phase_acc <= '0;
        end else if (load) begin
            cdr_code  <= load_code;
            acc       <= '0;
            holdoff   <= '0;
            integral  <= '0;
            phase_acc <= '0;
        end else if (overridden) begin
            cdr_code <= override_code - phase_offset;
            acc      <= '0;
            holdoff  <= '0;
        end else if (!active) begin
            acc <= '0;
        end else begin
            if (step_up || step_down) begin
                cdr_code <= 6'(pick(step_up, 18'(code_up), 18'(code_down)));
                acc      <= '0;
                holdoff  <= 3'(LATENCY_WORDS);
            end else if (holdoff != 3'd0) begin
                acc     <= '0;
                holdoff <= holdoff - 3'd1;
            end else begin
                acc <= acc_sum;
            end

            // Integral path from the proportional steps
            if (!int_on) begin
                integral  <= '0;
                phase_acc <= '0;
            end else begin
                if ((step_up && prop_up && integral != 10'sd511) ||
                    (step_down && prop_down && integral != -10'sd511))
                    integral <= 10'(pick(step_up, 18'(integral_up), 18'(integral_down)));

                if (step_up && !prop_up)
                    phase_acc <= phase_less;
                else if (step_down && !prop_down)
                    phase_acc <= phase_more;
                else if (phase_over)
                    phase_acc <= 2 * int_limit;
                else if (phase_under)
                    phase_acc <= 2 * int_floor;
                else
                    phase_acc <= phase_sum;
            end
        end
    end

    assign target = overridden ? override_code : cdr_code + phase_offset;

    // Code to controls as model/picode.py maps them: fifteen moving weights
    // that rise and fall by quadrant, so every code step moves one control.
    function automatic logic [1:0] selects(input logic [1:0] quadrant);
        return {quadrant[1] ^ quadrant[0], quadrant[1]};
    endfunction

    function automatic logic [15:0] weights(input logic [4:0] code);
        logic [3:0] ones;
        ones = code[4] ? 4'd15 - code[3:0] : code[3:0];
        for (int i = 0; i < 16; i++)
            weights[i] = 5'(i) < {1'b0, ones};
    endfunction

    function automatic logic [17:0] controls(input logic [5:0] code);
        return {selects(code[5:4]), weights(code[4:0])};
    endfunction

    // Decode the controls of both neighbours ahead of the direction
    assign distance = target - walk_code;
    assign walk_rise = !distance[5] || distance == 6'd32;
    assign walk_up = walk_code + 6'd1;
    assign walk_down = walk_code - 6'd1;
    assign next_code = 6'(pick(walk_rise, 18'(walk_up), 18'(walk_down)));

    // Walk the PI one code per clock toward its target
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walk_code   <= '0;
            {si, sq, w} <= controls(6'd0);
        end else if (target != walk_code) begin
            walk_code   <= next_code;
            {si, sq, w} <= pick(walk_rise, controls(walk_up), controls(walk_down));
        end
    end

    assign pi_code = walk_code;
    assign arrived = walk_code == target;
    assign latency = 4'(LATENCY_WORDS);

endmodule
