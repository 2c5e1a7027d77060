// Register port

module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [6:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic        restart,
    output logic [4:0]  ctle,
    output logic [15:0] idle_timeout,
    output logic [15:0] trim_timeout,
    output logic [15:0] adapt_timeout,
    output logic [15:0] lock_timeout,
    output logic [15:0] los_timeout,
    output logic [15:0] fail_timeout,
    output logic [7:0]  epoch_words,
    output logic [7:0]  scan_words,
    output logic [7:0]  settle_words,
    output logic [3:0]  settle_span_taps,
    output logic [3:0]  settle_span_pi,
    output logic [3:0]  wait_base,
    output logic [3:0]  wait_slope,
    output logic [3:0]  wait_free,
    output logic [2:0]  dither_bits,
    output logic [3:0]  shift_dlev,
    output logic [3:0]  shift_delta,
    output logic [3:0]  shift_b1,
    output logic [3:0]  shift_taps,
    output logic [3:0]  shift_lock,
    output logic [3:0]  shift_track,
    output logic [3:0]  shift_trim,
    output logic [3:0]  prop_votes,
    output logic [3:0]  int_shift,
    output logic [6:0]  kappa,
    output logic [5:0]  phase_offset,
    output logic [7:0]  dlev_init,
    output logic [7:0]  dlev_min,
    output logic [7:0]  dlev_floor,
    output logic [7:0]  los_window,
    output logic [6:0]  trim_limit,
    output logic [6:0]  frozen,
    output logic [6:0]  overridden,
    output logic [7:0]  override_pe,
    output logic [7:0]  override_ne,
    output logic [7:0]  override_po,
    output logic [7:0]  override_no,
    output logic [7:0]  override_er,
    output logic [7:0]  override_dlev,
    output logic [7:0]  override_delta,
    output logic [7:0]  override_b1,
    output logic [5:0]  override_b2,
    output logic [5:0]  override_b3,
    output logic [5:0]  override_pi,

    input  logic [2:0]  state,
    input  logic [2:0]  fail_step,
    input  logic [2:0]  fail_slicer,
    input  logic        lock,
    input  logic        los,
    input  logic        pattern_missing,
    input  logic        dlev_low,
    input  logic [2:0]  epoch,
    input  logic [7:0]  trim_pe,
    input  logic [7:0]  trim_ne,
    input  logic [7:0]  trim_po,
    input  logic [7:0]  trim_no,
    input  logic [7:0]  trim_er,
    input  logic [7:0]  dlev,
    input  logic [7:0]  delta,
    input  logic [7:0]  b1,
    input  logic [5:0]  b2,
    input  logic [5:0]  b3,
    input  logic [5:0]  pi_code,
    input  logic [5:0]  cdr_code,
    input  logic [8:0]  th_pe,
    input  logic [8:0]  th_ne,
    input  logic [8:0]  th_po,
    input  logic [8:0]  th_no,
    input  logic [8:0]  th_er,
    input  logic [5:0]  t2,
    input  logic [5:0]  t3,
    input  logic [7:0]  dlev_lock,
    input  logic [9:0]  integral,
    input  logic [3:0]  latency
);

    localparam logic [7:0] VERSION = 8'd1;

    // Write the control registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable           <= 1'b1;
            restart          <= 1'b0;
            ctle             <= 5'd16;
            idle_timeout     <= 16'd16;
            trim_timeout     <= 16'd2048;
            adapt_timeout    <= 16'd8192;
            lock_timeout     <= 16'd4096;
            los_timeout      <= 16'd1024;
            fail_timeout     <= 16'd0;
            epoch_words      <= 8'd32;
            scan_words       <= 8'd128;
            settle_words     <= 8'd128;
            settle_span_taps <= 4'd6;
            settle_span_pi   <= 4'd3;
            wait_base        <= 4'd4;
            wait_slope       <= 4'd2;
            wait_free        <= 4'd2;
            dither_bits      <= 3'd4;
            shift_dlev       <= 4'd1;
            shift_delta      <= 4'd2;
            shift_b1         <= 4'd1;
            shift_taps       <= 4'd2;
            shift_lock       <= 4'd1;
            shift_track      <= 4'd3;
            // A trim step takes 16 net votes, because with 8 the trim outran the words
            // from its code to the decisions it counts and stopped up to two codes short
            shift_trim       <= 4'd4;
            prop_votes       <= 4'd15;
            int_shift        <= 4'd14;
            kappa            <= 7'd0;
            phase_offset     <= 6'd0;
            dlev_init        <= 8'd64;
            dlev_min         <= 8'd24;
            dlev_floor       <= 8'd0;
            los_window       <= 8'd32;
            trim_limit       <= 7'd63;
            frozen           <= '0;
            overridden       <= '0;
            override_pe      <= '0;
            override_ne      <= '0;
            override_po      <= '0;
            override_no      <= '0;
            override_er      <= '0;
            override_dlev    <= '0;
            override_delta   <= '0;
            override_b1      <= '0;
            override_b2      <= '0;
            override_b3      <= '0;
            override_pi      <= '0;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    7'h00: {restart, enable} <= reg_wdata[1:0];
                    7'h01: ctle <= reg_wdata[4:0];
                    7'h02: idle_timeout <= reg_wdata;
                    7'h03: trim_timeout <= reg_wdata;
                    7'h04: adapt_timeout <= reg_wdata;
                    7'h05: lock_timeout <= reg_wdata;
                    7'h06: los_timeout <= reg_wdata;
                    7'h07: fail_timeout <= reg_wdata;
                    7'h08: epoch_words <= reg_wdata[7:0];
                    7'h09: scan_words <= reg_wdata[7:0];
                    7'h0a: {settle_span_pi, settle_span_taps, settle_words} <= reg_wdata;
                    7'h0b: {dither_bits, wait_free, wait_slope, wait_base} <= reg_wdata[14:0];
                    7'h0c: {shift_taps, shift_b1, shift_delta, shift_dlev} <= reg_wdata;
                    7'h0d: {shift_trim, shift_track, shift_lock} <= reg_wdata[11:0];
                    7'h0e: {int_shift, prop_votes} <= reg_wdata[7:0];
                    7'h0f: kappa <= reg_wdata[6:0];
                    7'h10: phase_offset <= reg_wdata[5:0];
                    7'h11: {dlev_min, dlev_init} <= reg_wdata;
                    7'h12: {los_window, dlev_floor} <= reg_wdata;
                    7'h13: trim_limit <= reg_wdata[6:0];
                    7'h14: frozen <= reg_wdata[6:0];
                    7'h15: overridden <= reg_wdata[6:0];
                    7'h16: override_pe <= reg_wdata[7:0];
                    7'h17: override_ne <= reg_wdata[7:0];
                    7'h18: override_po <= reg_wdata[7:0];
                    7'h19: override_no <= reg_wdata[7:0];
                    7'h1a: override_er <= reg_wdata[7:0];
                    7'h1b: override_dlev <= reg_wdata[7:0];
                    7'h1c: override_delta <= reg_wdata[7:0];
                    7'h1d: override_b1 <= reg_wdata[7:0];
                    7'h1e: override_b2 <= reg_wdata[5:0];
                    7'h1f: override_b3 <= reg_wdata[5:0];
                    7'h20: override_pi <= reg_wdata[5:0];
                    default: ;
                endcase
            end
        end
    end

    // Read any register one clock after its address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                7'h00: reg_rdata <= {15'd0, enable};
                7'h01: reg_rdata <= {11'd0, ctle};
                7'h02: reg_rdata <= idle_timeout;
                7'h03: reg_rdata <= trim_timeout;
                7'h04: reg_rdata <= adapt_timeout;
                7'h05: reg_rdata <= lock_timeout;
                7'h06: reg_rdata <= los_timeout;
                7'h07: reg_rdata <= fail_timeout;
                7'h08: reg_rdata <= {8'd0, epoch_words};
                7'h09: reg_rdata <= {8'd0, scan_words};
                7'h0a: reg_rdata <= {settle_span_pi, settle_span_taps, settle_words};
                7'h0b: reg_rdata <= {1'b0, dither_bits, wait_free, wait_slope, wait_base};
                7'h0c: reg_rdata <= {shift_taps, shift_b1, shift_delta, shift_dlev};
                7'h0d: reg_rdata <= {4'd0, shift_trim, shift_track, shift_lock};
                7'h0e: reg_rdata <= {8'd0, int_shift, prop_votes};
                7'h0f: reg_rdata <= {9'd0, kappa};
                7'h10: reg_rdata <= {10'd0, phase_offset};
                7'h11: reg_rdata <= {dlev_min, dlev_init};
                7'h12: reg_rdata <= {los_window, dlev_floor};
                7'h13: reg_rdata <= {9'd0, trim_limit};
                7'h14: reg_rdata <= {9'd0, frozen};
                7'h15: reg_rdata <= {9'd0, overridden};
                7'h16: reg_rdata <= {8'd0, override_pe};
                7'h17: reg_rdata <= {8'd0, override_ne};
                7'h18: reg_rdata <= {8'd0, override_po};
                7'h19: reg_rdata <= {8'd0, override_no};
                7'h1a: reg_rdata <= {8'd0, override_er};
                7'h1b: reg_rdata <= {8'd0, override_dlev};
                7'h1c: reg_rdata <= {8'd0, override_delta};
                7'h1d: reg_rdata <= {8'd0, override_b1};
                7'h1e: reg_rdata <= {10'd0, override_b2};
                7'h1f: reg_rdata <= {10'd0, override_b3};
                7'h20: reg_rdata <= {10'd0, override_pi};
                7'h30: reg_rdata <= {epoch, dlev_low, pattern_missing, los, lock, fail_slicer, fail_step, state};
                7'h31: reg_rdata <= {8'd0, trim_pe};
                7'h32: reg_rdata <= {8'd0, trim_ne};
                7'h33: reg_rdata <= {8'd0, trim_po};
                7'h34: reg_rdata <= {8'd0, trim_no};
                7'h35: reg_rdata <= {8'd0, trim_er};
                7'h36: reg_rdata <= {8'd0, dlev};
                7'h37: reg_rdata <= {8'd0, delta};
                7'h38: reg_rdata <= {8'd0, b1};
                7'h39: reg_rdata <= {10'd0, b2};
                7'h3a: reg_rdata <= {10'd0, b3};
                7'h3b: reg_rdata <= {2'd0, cdr_code, 2'd0, pi_code};
                7'h3c: reg_rdata <= {7'd0, th_pe};
                7'h3d: reg_rdata <= {7'd0, th_ne};
                7'h3e: reg_rdata <= {7'd0, th_po};
                7'h3f: reg_rdata <= {7'd0, th_no};
                7'h40: reg_rdata <= {7'd0, th_er};
                7'h41: reg_rdata <= {2'd0, t3, 2'd0, t2};
                7'h42: reg_rdata <= {8'd0, dlev_lock};
                7'h43: reg_rdata <= {6'd0, integral};
                7'h44: reg_rdata <= {VERSION, 4'd0, latency};
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule
