// ============================================================================
// elbrx_reset.sv   logic reset, synchronised and stretched on CKW
// ============================================================================
module elbrx_reset (
    input  logic ckw,
    input  logic rst_n,
    output logic rst_logic_n
);

    logic [1:0] sync;
    logic [3:0] count;

    // The 16th CKW edge after rst_n rises releases the logic: two synchroniser
    // edges, thirteen counted edges, then the release flop itself.
    always_ff @(posedge ckw or negedge rst_n) begin
        if (!rst_n) begin
            sync        <= '0;
            count       <= '0;
            rst_logic_n <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};
            if (sync[1] && count != 4'd13)
                count <= count + 4'd1;
            rst_logic_n <= sync[1] && count == 4'd13;
        end
    end

endmodule
