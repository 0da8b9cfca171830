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

    logic [23:0] earliest, early, middle, late;
    logic [95:0] hold;
    logic [2:0]  fill;

    // ---- CK2G side ---------------------------------------------------------
    // Four stages shift on rising CK2G, and hold copies them on every falling
    // edge. CKW reaches the logic a divider's delay and a tree's insertion
    // after CK2G, so a copy on the falling edge changes a quarter period either
    // side of the CKW edge that samples it, where a copy on the rising edge
    // would change a flip-flop's delay before it. No enable or handshake
    // crosses from CKW.
    //
    // The CK2G side has no reset. CK2G runs through the logic's reset, so its
    // flops are known long before the release, and a reset released on CKW
    // would have to reach them within a CK2G period less the divider's delay.
    always_ff @(posedge ck2g) begin
        earliest <= early;
        early    <= middle;
        middle   <= late;
        late     <= {d_err, d_lsb, d_msb};
    end

    always_ff @(negedge ck2g)
        hold <= {late[23:16], middle[23:16], early[23:16], earliest[23:16],
                 late[15:8],  middle[15:8],  early[15:8],  earliest[15:8],
                 late[7:0],   middle[7:0],   early[7:0],   earliest[7:0]};

    // ---- CKW side ----------------------------------------------------------
    always_ff @(posedge ckw or negedge rst_n) begin
        if (!rst_n) begin
            fill       <= '0;
            word_msb   <= '0;
            word_lsb   <= '0;
            word_err   <= '0;
            word_valid <= 1'b0;
        end else begin
            fill   <= {fill[1:0], 1'b1};
            if (fill[2])
                {word_err, word_lsb, word_msb} <= hold;
            word_valid <= fill[2];
        end
    end

endmodule
