// 8:16 deserialiser

module rx_deser16 (
    input  logic        clk2g,
    input  logic        clk1g,
    input  logic        rst2g_n,
    input  logic        rst1g_n,
    input  logic [7:0]  q,
    input  logic [3:0]  e,
    output logic [15:0] data,
    output logic [7:0]  err,
    output logic [2:0]  data_last
);

    logic [11:0] half_late;
    logic [11:0] half_early;

    // Sample both half words on clk2g
    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n) begin
            half_late  <= '0;
            half_early <= '0;
        end else begin
            half_late  <= {e, q};
            half_early <= half_late;
        end
    end

    // Join them on clk1g, earliest bit in data[0]
    always_ff @(posedge clk1g or negedge rst1g_n) begin
        if (!rst1g_n) begin
            data      <= '0;
            err       <= '0;
            data_last <= '0;
        end else begin
            data      <= {half_late[7:0], half_early[7:0]};
            err       <= {half_late[11:8], half_early[11:8]};
            data_last <= data[15:13];
        end
    end

endmodule
