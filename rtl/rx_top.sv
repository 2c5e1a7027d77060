// Receiver slice logic

module rx_top (
    input  logic        clk2g,
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic [7:0]  q,
    input  logic [3:0]  e,
    output logic [15:0] data,
    output logic [4:0]  ctle,
    output logic        cal,
    output logic [5:0]  t2,
    output logic [5:0]  t3,
    output logic [8:0]  th_pe,
    output logic [8:0]  th_ne,
    output logic [8:0]  th_po,
    output logic [8:0]  th_no,
    output logic [8:0]  th_er,
    output logic [1:0]  force_e,
    output logic [1:0]  force_o,
    output logic        si,
    output logic        sq,
    output logic [15:0] w,
    output logic [2:0]  state,
    output logic [2:0]  fail_step,
    output logic [2:0]  fail_slicer,
    output logic        lock,
    output logic        los,
    input  logic        reg_we,
    input  logic [6:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);

    // Loop bits of the freeze and override registers
    localparam int TRIM = 0;
    localparam int CDR = 6;

    logic [1:0] rst2g_sync, rst1g_sync;
    logic       rst2g_n, rst1g_n;

    logic [7:0]  err;
    logic [2:0]  data_last;

    logic        enable, restart;
    logic [15:0] idle_timeout, trim_timeout, adapt_timeout, lock_timeout, los_timeout, fail_timeout;
    logic [7:0]  epoch_words, scan_words, settle_words;
    logic [3:0]  settle_span_taps, settle_span_pi;
    logic [3:0]  wait_base, wait_slope, wait_free;
    logic [2:0]  dither_bits;
    logic [3:0]  shift_dlev, shift_delta, shift_b1, shift_taps, shift_lock, shift_track, shift_trim;
    logic [3:0]  prop_votes, int_shift;
    logic [6:0]  kappa;
    logic [5:0]  phase_offset;
    logic [7:0]  dlev_init, dlev_min, dlev_floor, los_window;
    logic [6:0]  trim_limit;
    logic [6:0]  frozen, overridden;
    logic [7:0]  override_pe, override_ne, override_po, override_no, override_er;
    logic [7:0]  override_dlev, override_delta, override_b1;
    logic [5:0]  override_b2, override_b3, override_pi;

    logic [7:0]  trim_pe, trim_ne, trim_po, trim_no, trim_er;
    logic        trim_done, trim_fail;
    logic [2:0]  trim_fail_slicer, trim_pending_slicer;
    logic        trim_run, trim_start;
    logic        adapt_run, adapt_restart;
    logic [1:0]  adapt_gear;
    logic        cdr_run, cdr_load;
    logic [5:0]  cdr_load_code;
    logic        dlev_low;
    logic [7:0]  dlev_lock;

    logic [7:0]        dlev, delta, b1;
    logic [5:0]        b2, b3;
    logic [2:0]        epoch;
    logic signed [4:0] cdr_vote;
    logic              cdr_vote_valid;
    logic              pattern_missing;

    logic [5:0]        pi_code, cdr_code;
    logic              pi_arrived;
    logic signed [9:0] integral;
    logic [3:0]        latency;

    // Assert reset at once and release it on each clock
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n)
            rst2g_sync <= 2'b00;
        else
            rst2g_sync <= {rst2g_sync[0], 1'b1};
    end

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n)
            rst1g_sync <= 2'b00;
        else
            rst1g_sync <= {rst1g_sync[0], 1'b1};
    end

    assign rst2g_n = rst2g_sync[1];
    assign rst1g_n = rst1g_sync[1];

    rx_deser16 u_deser (
        .clk2g     (clk2g),
        .clk1g     (clk1g),
        .rst2g_n   (rst2g_n),
        .rst1g_n   (rst1g_n),
        .q         (q),
        .e         (e),
        .data      (data),
        .err       (err),
        .data_last (data_last)
    );

    rx_regs u_regs (
        .clk              (clk1g),
        .rst_n            (rst1g_n),
        .reg_we           (reg_we),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_rdata        (reg_rdata),
        .enable           (enable),
        .restart          (restart),
        .ctle             (ctle),
        .idle_timeout     (idle_timeout),
        .trim_timeout     (trim_timeout),
        .adapt_timeout    (adapt_timeout),
        .lock_timeout     (lock_timeout),
        .los_timeout      (los_timeout),
        .fail_timeout     (fail_timeout),
        .epoch_words      (epoch_words),
        .scan_words       (scan_words),
        .settle_words     (settle_words),
        .settle_span_taps (settle_span_taps),
        .settle_span_pi   (settle_span_pi),
        .wait_base        (wait_base),
        .wait_slope       (wait_slope),
        .wait_free        (wait_free),
        .dither_bits      (dither_bits),
        .shift_dlev       (shift_dlev),
        .shift_delta      (shift_delta),
        .shift_b1         (shift_b1),
        .shift_taps       (shift_taps),
        .shift_lock       (shift_lock),
        .shift_track      (shift_track),
        .shift_trim       (shift_trim),
        .prop_votes       (prop_votes),
        .int_shift        (int_shift),
        .kappa            (kappa),
        .phase_offset     (phase_offset),
        .dlev_init        (dlev_init),
        .dlev_min         (dlev_min),
        .dlev_floor       (dlev_floor),
        .los_window       (los_window),
        .trim_limit       (trim_limit),
        .frozen           (frozen),
        .overridden       (overridden),
        .override_pe      (override_pe),
        .override_ne      (override_ne),
        .override_po      (override_po),
        .override_no      (override_no),
        .override_er      (override_er),
        .override_dlev    (override_dlev),
        .override_delta   (override_delta),
        .override_b1      (override_b1),
        .override_b2      (override_b2),
        .override_b3      (override_b3),
        .override_pi      (override_pi),
        .state            (state),
        .fail_step        (fail_step),
        .fail_slicer      (fail_slicer),
        .lock             (lock),
        .los              (los),
        .pattern_missing  (pattern_missing),
        .dlev_low         (dlev_low),
        .epoch            (epoch),
        .trim_pe          (trim_pe),
        .trim_ne          (trim_ne),
        .trim_po          (trim_po),
        .trim_no          (trim_no),
        .trim_er          (trim_er),
        .dlev             (dlev),
        .delta            (delta),
        .b1               (b1),
        .b2               (b2),
        .b3               (b3),
        .pi_code          (pi_code),
        .cdr_code         (cdr_code),
        .th_pe            (th_pe),
        .th_ne            (th_ne),
        .th_po            (th_po),
        .th_no            (th_no),
        .th_er            (th_er),
        .t2               (t2),
        .t3               (t3),
        .dlev_lock        (dlev_lock),
        .integral         (integral),
        .latency          (latency)
    );

    rx_seq u_seq (
        .clk                 (clk1g),
        .rst_n               (rst1g_n),
        .enable              (enable),
        .restart             (restart),
        .idle_timeout        (idle_timeout),
        .trim_timeout        (trim_timeout),
        .adapt_timeout       (adapt_timeout),
        .lock_timeout        (lock_timeout),
        .los_timeout         (los_timeout),
        .fail_timeout        (fail_timeout),
        .scan_words          (scan_words),
        .settle_words        (settle_words),
        .settle_span_taps    (settle_span_taps),
        .settle_span_pi      (settle_span_pi),
        .dlev_min            (dlev_min),
        .dlev_floor          (dlev_floor),
        .trim_done           (trim_done),
        .trim_fail           (trim_fail),
        .trim_fail_slicer    (trim_fail_slicer),
        .trim_pending_slicer (trim_pending_slicer),
        .pattern_missing     (pattern_missing),
        .dlev                (dlev),
        .b1                  (b1),
        .cdr_code            (cdr_code),
        .pi_arrived          (pi_arrived),
        .state               (state),
        .trim_run            (trim_run),
        .trim_start          (trim_start),
        .adapt_run           (adapt_run),
        .adapt_restart       (adapt_restart),
        .adapt_gear          (adapt_gear),
        .cdr_run             (cdr_run),
        .cdr_load            (cdr_load),
        .cdr_load_code       (cdr_load_code),
        .lock                (lock),
        .los                 (los),
        .dlev_low            (dlev_low),
        .dlev_lock           (dlev_lock),
        .fail_step           (fail_step),
        .fail_slicer         (fail_slicer)
    );

    rx_trim u_trim (
        .clk            (clk1g),
        .rst_n          (rst1g_n),
        .run            (trim_run),
        .start          (trim_start),
        .data           (data),
        .err            (err),
        .limit          (trim_limit),
        .shift          (shift_trim),
        .wait_base      (wait_base),
        .frozen         (frozen[TRIM]),
        .overridden     (overridden[TRIM]),
        .override_pe    (override_pe),
        .override_ne    (override_ne),
        .override_po    (override_po),
        .override_no    (override_no),
        .override_er    (override_er),
        .trim_pe        (trim_pe),
        .trim_ne        (trim_ne),
        .trim_po        (trim_po),
        .trim_no        (trim_no),
        .trim_er        (trim_er),
        .force_e        (force_e),
        .force_o        (force_o),
        .done           (trim_done),
        .fail           (trim_fail),
        .fail_slicer    (trim_fail_slicer),
        .pending_slicer (trim_pending_slicer)
    );

    rx_adapt u_adapt (
        .clk             (clk1g),
        .rst_n           (rst1g_n),
        .run             (adapt_run),
        .restart         (adapt_restart),
        .gear            (adapt_gear),
        .m_enable        (cdr_run),
        .los_freeze      (los),
        .data            (data),
        .err             (err),
        .data_last       (data_last),
        .trim_pe         (trim_pe),
        .trim_ne         (trim_ne),
        .trim_po         (trim_po),
        .trim_no         (trim_no),
        .trim_er         (trim_er),
        .epoch_words     (epoch_words),
        .wait_base       (wait_base),
        .wait_slope      (wait_slope),
        .wait_free       (wait_free),
        .dither_bits     (dither_bits),
        .shift_dlev      (shift_dlev),
        .shift_delta     (shift_delta),
        .shift_b1        (shift_b1),
        .shift_taps      (shift_taps),
        .shift_lock      (shift_lock),
        .shift_track     (shift_track),
        .kappa           (kappa),
        .dlev_init       (dlev_init),
        .los_window      (los_window),
        .frozen          (frozen[5:1]),
        .overridden      (overridden[5:1]),
        .override_dlev   (override_dlev),
        .override_delta  (override_delta),
        .override_b1     (override_b1),
        .override_b2     (override_b2),
        .override_b3     (override_b3),
        .th_pe           (th_pe),
        .th_ne           (th_ne),
        .th_po           (th_po),
        .th_no           (th_no),
        .th_er           (th_er),
        .t2              (t2),
        .t3              (t3),
        .dlev            (dlev),
        .delta           (delta),
        .b1              (b1),
        .b2              (b2),
        .b3              (b3),
        .epoch           (epoch),
        .cdr_vote        (cdr_vote),
        .cdr_vote_valid  (cdr_vote_valid),
        .pattern_missing (pattern_missing)
    );

    rx_cdr u_cdr (
        .clk           (clk1g),
        .rst_n         (rst1g_n),
        .run           (cdr_run),
        .frozen        (frozen[CDR] || los),
        .overridden    (overridden[CDR]),
        .override_code (override_pi),
        .phase_offset  (phase_offset),
        .load          (cdr_load),
        .load_code     (cdr_load_code),
        .vote          (cdr_vote),
        .vote_valid    (cdr_vote_valid),
        .prop_votes    (prop_votes),
        .int_shift     (int_shift),
        .si            (si),
        .sq            (sq),
        .w             (w),
        .pi_code       (pi_code),
        .cdr_code      (cdr_code),
        .arrived       (pi_arrived),
        .integral      (integral),
        .latency       (latency)
    );

    // Calibrate the CTLE from a flop during TRIM
    always_ff @(posedge clk1g or negedge rst1g_n) begin
        if (!rst1g_n)
            cal <= 1'b0;
        else
            cal <= trim_run && !trim_done;
    end

endmodule
