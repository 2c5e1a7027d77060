// Logic bench top level

`timescale 1ps / 1ps

module tb_top;

    logic        clk2g;
    logic        clk1g;
    logic        rst_n;
    logic [23:0] word_in;
    logic [7:0]  q;
    logic [3:0]  e;
    logic        reg_we;
    logic [6:0]  reg_addr;
    logic [15:0] reg_wdata;

    wire [15:0] reg_rdata;
    wire [15:0] data;
    wire [4:0]  ctle;
    wire        cal;
    wire [5:0]  t2, t3;
    wire [8:0]  th_pe, th_ne, th_po, th_no, th_er;
    wire [1:0]  force_e, force_o;
    wire        si, sq;
    wire [15:0] w;
    wire [2:0]  state, fail_step, fail_slicer;
    wire        lock, los;

    rx_top u_top (
        .clk2g       (clk2g),
        .clk1g       (clk1g),
        .rst_n       (rst_n),
        .q           (q),
        .e           (e),
        .data        (data),
        .ctle        (ctle),
        .cal         (cal),
        .t2          (t2),
        .t3          (t3),
        .th_pe       (th_pe),
        .th_ne       (th_ne),
        .th_po       (th_po),
        .th_no       (th_no),
        .th_er       (th_er),
        .force_e     (force_e),
        .force_o     (force_o),
        .si          (si),
        .sq          (sq),
        .w           (w),
        .state       (state),
        .fail_step   (fail_step),
        .fail_slicer (fail_slicer),
        .lock        (lock),
        .los         (los),
        .reg_we      (reg_we),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata)
    );

    // Pins of the slice and inner codes as two flat vectors, read once a word
    wire [84:0] codes = {cal, ctle, t2, t3, th_pe, th_ne, th_po, th_no, th_er, force_e, force_o, si, sq, w};
    wire [103:0] probes = {state, fail_step, fail_slicer, lock, los, u_top.pattern_missing, u_top.dlev_low,
                           u_top.epoch, u_top.dlev, u_top.delta, u_top.b1, u_top.b2, u_top.b3, u_top.pi_code,
                           u_top.cdr_code, u_top.trim_pe, u_top.trim_ne, u_top.trim_po, u_top.trim_no,
                           u_top.trim_er};

    // Start with reset asserted and quiet inputs
    initial begin
        rst_n     = 1'b0;
        word_in   = '0;
        q         = '0;
        e         = '0;
        reg_we    = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
    end

    // Raise clk1g with every second rising edge of clk2g, in the same time step
    initial begin
        clk2g = 1'b0;
        clk1g = 1'b0;
        forever begin
            #250 clk2g = 1'b1;
            clk1g = 1'b1;
            #250 clk2g = 1'b0;
            #250 clk2g = 1'b1;
            clk1g = 1'b0;
            #250 clk2g = 1'b0;
        end
    end

    // Change the half words on the falling edge of clk2g, as the demux does
    always @(negedge clk2g) begin
        if (clk1g) begin
            q <= word_in[7:0];
            e <= word_in[19:16];
        end else begin
            q <= word_in[15:8];
            e <= word_in[23:20];
        end
    end

endmodule
