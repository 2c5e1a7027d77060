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

    logic               active;
    logic signed [7:0]  acc_sum;
    logic signed [7:0]  prop_limit;
    logic signed [15:0] int_limit;
    logic               int_on;
    logic               prop_up, prop_down, int_up, int_down;
    logic               step_up, step_down;

    assign active = run && !frozen && !overridden;
    assign acc_sum = acc + (vote_valid ? 8'(vote) : 8'sd0);
    assign prop_limit = (prop_votes == 4'd0) ? 8'sd1 : $signed({4'b0000, prop_votes});
    assign int_on = int_shift != 4'd0;
    assign int_limit = 16'sd1 <<< (int_shift > 4'd14 ? 4'd14 : int_shift);

    // Ask for a step from the votes or from the integral path
    assign prop_up = acc_sum >= prop_limit;
    assign prop_down = acc_sum <= -prop_limit;
    assign int_up = int_on && phase_acc >= int_limit;
    assign int_down = int_on && phase_acc <= -int_limit;
    assign step_up = active && holdoff == 3'd0 && (prop_up || (!prop_down && int_up));
    assign step_down = active && holdoff == 3'd0 && (prop_down || (!prop_up && int_down));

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
                cdr_code <= step_up ? cdr_code + 6'd1 : cdr_code - 6'd1;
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
                if (step_up && prop_up && integral != 10'sd511)
                    integral <= integral + 10'sd1;
                else if (step_down && prop_down && integral != -10'sd511)
                    integral <= integral - 10'sd1;

                if (step_up && !prop_up)
                    phase_acc <= phase_acc - int_limit + 16'(integral);
                else if (step_down && !prop_down)
                    phase_acc <= phase_acc + int_limit + 16'(integral);
                else if (phase_acc + 16'(integral) > 2 * int_limit)
                    phase_acc <= 2 * int_limit;
                else if (phase_acc + 16'(integral) < -2 * int_limit)
                    phase_acc <= -2 * int_limit;
                else
                    phase_acc <= phase_acc + 16'(integral);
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

    assign distance = target - walk_code;
    assign next_code = (!distance[5] || distance == 6'd32) ? walk_code + 6'd1 : walk_code - 6'd1;

    // Walk the PI one code per clock toward its target
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walk_code   <= '0;
            {si, sq, w} <= controls(6'd0);
        end else if (target != walk_code) begin
            walk_code   <= next_code;
            {si, sq, w} <= controls(next_code);
        end
    end

    assign pi_code = walk_code;
    assign arrived = walk_code == target;
    assign latency = 4'(LATENCY_WORDS);

endmodule
