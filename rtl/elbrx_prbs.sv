// ============================================================================
// elbrx_prbs.sv   PRBS7 reference generator and symbol error checker
// ============================================================================
module elbrx_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [31:0] word_msb,
    input  logic [31:0] word_lsb,
    input  logic        clear,
    output logic        locked,
    output logic        order,
    output logic [31:0] errors,
    output logic [15:0] losses
);

    localparam int LOSS_LIMIT = 4;      // symbol errors in one word that drop the lock

    // ---- bit streams -------------------------------------------------------
    // Bit 0 of a stream is the earliest bit: the msb of symbol 0, then its lsb.
    // Order 1 takes the two phases the other way round, as when the deserialiser
    // lanes of phase 0 and phase 180 are swapped.
    logic [63:0] normal, swapped, received, expected;
    logic [70:0] chain;                  // the state, then the 64 bits that follow it
    logic [6:0]  state;                  // the last seven bits, bit 0 the earliest
    logic [63:0] mismatch;
    logic [31:0] symbol_bad;
    logic [5:0]  word_errors;
    logic [5:0]  counted;                // errors of the last tracked word, added on the next CKW
    logic        normal_clean, swapped_clean;

    for (genvar j = 0; j < 32; j++) begin : interleave
        assign normal[2*j]      = word_msb[j];
        assign normal[2*j + 1]  = word_lsb[j];
        assign swapped[2*j]     = word_msb[j ^ 1];
        assign swapped[2*j + 1] = word_lsb[j ^ 1];
        assign symbol_bad[j]    = mismatch[2*j] | mismatch[2*j + 1];
    end

    // bit n = bit (n-6) xor bit (n-7), the transmitter's x^7 + x^6 + 1
    assign normal_clean  = (normal[63:7] ^ normal[57:1] ^ normal[56:0]) == '0 && normal != '0;
    assign swapped_clean = (swapped[63:7] ^ swapped[57:1] ^ swapped[56:0]) == '0 && swapped != '0;

    assign chain = extended(state);

    assign received    = order ? swapped : normal;
    assign expected    = chain[70:7];
    assign mismatch    = received ^ expected;
    assign word_errors = ones(symbol_bad);

    // The recurrence is one function, not 64 bit assignments, because Icarus
    // evaluates the whole chain again for every bit select of those.
    function automatic logic [70:0] extended(input logic [6:0] seed);
        logic [70:0] bits;
        bits[6:0] = seed;
        for (int n = 7; n < 71; n++)
            bits[n] = bits[n - 6] ^ bits[n - 7];
        return bits;
    endfunction

    function automatic logic [5:0] ones(input logic [31:0] bits);
        logic [31:0] count;
        count = bits - ((bits >> 1) & 32'h5555_5555);
        count = (count & 32'h3333_3333) + ((count >> 2) & 32'h3333_3333);
        count = (count + (count >> 4)) & 32'h0F0F_0F0F;
        return 6'(count[7:0] + count[15:8] + count[23:16] + count[31:24]);
    endfunction

    // ---- hunt and track ----------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            order  <= 1'b0;
            state  <= '0;
            errors  <= '0;
            counted <= '0;
            losses  <= '0;
        end else begin
            // the count is added a CKW after its word, off the path of the popcount
            counted <= '0;
            if (clear)
                errors <= '0;
            else if (errors != '1)
                errors <= errors + 32'(counted);
            if (valid) begin
                if (!locked) begin
                    if (normal_clean) begin
                        locked <= 1'b1;
                        order  <= 1'b0;
                        state  <= normal[63:57];
                    end else if (swapped_clean) begin
                        locked <= 1'b1;
                        order  <= 1'b1;
                        state  <= swapped[63:57];
                    end
                end else if (word_errors > 6'(LOSS_LIMIT)) begin
                    locked <= 1'b0;
                    if (losses != '1)
                        losses <= losses + 16'd1;
                end else begin
                    state <= expected[63:57];
                    if (!clear)
                        counted <= word_errors;
                end
            end
        end
    end

endmodule
