// ============================================================================
// elbrx_deser.sv   CK2G 1:4 and hand-off of the word to CKW
// ============================================================================
module elbrx_deser (
    input  logic        ck2g,
    input  logic        ckw,
    input  logic        rst_n,
    input  logic [7:0]  d_msb,
    input  logic [7:0]  d_lsb,
    input  logic [7:0]  d_err,
    output logic [31:0] word_msb,
    output logic [31:0] word_lsb,
    output logic [31:0] word_err,
    output logic        word_valid
);

    logic        toggle;
    logic        seen;
    logic [23:0] early, middle, late;
    logic [95:0] hold;
    logic [2:0]  fill;

    // ---- CK2G side ---------------------------------------------------------
    // hold is loaded on the first CK2G edge after each CKW edge, which the
    // change of toggle marks, so the next CKW edge samples it 1.5 ns after the
    // load and 0.5 ns before the next one. It is never loaded on the CK2G edge
    // that CKW follows by only the divider's delay. Both crossings are timed
    // as synchronous paths of a clock generated from CK2G.
    always_ff @(posedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            seen   <= 1'b0;
            early  <= '0;
            middle <= '0;
            late   <= '0;
            hold   <= '0;
        end else begin
            seen   <= toggle;
            early  <= middle;
            middle <= late;
            late   <= {d_err, d_lsb, d_msb};
            if (toggle != seen)
                hold <= {d_err, late[23:16], middle[23:16], early[23:16],
                         d_lsb, late[15:8],  middle[15:8],  early[15:8],
                         d_msb, late[7:0],   middle[7:0],   early[7:0]};
        end
    end

    // ---- CKW side ----------------------------------------------------------
    always_ff @(posedge ckw or negedge rst_n) begin
        if (!rst_n) begin
            toggle     <= 1'b0;
            fill       <= '0;
            word_msb   <= '0;
            word_lsb   <= '0;
            word_err   <= '0;
            word_valid <= 1'b0;
        end else begin
            toggle <= ~toggle;
            fill   <= {fill[1:0], 1'b1};
            if (fill[2])
                {word_err, word_lsb, word_msb} <= hold;
            word_valid <= fill[2];
        end
    end

endmodule
