// ============================================================================
// elbrx_feed.sv   deserialiser and squelch inputs played out per CKW
// ============================================================================
// A second top level beside elbrx_logic. The closed loop writes one CKW's
// four deserialiser words and its squelch decision here at once, and this
// module puts them on the logic's pins at the times that one write a cycle
// would, so the Python model wakes once a CKW instead of five times.
module elbrx_feed;

    localparam int WORD_PS    = 500;    // CK2G period
    localparam int SQUELCH_PS = 30;     // sq_active 100 ps after CKW, which rises 70 ps before the first word

    // {toggle, sq_active, word 3, word 2, word 1, word 0}, each word {d_err, d_lsb, d_msb}
    logic [97:0] load;
    logic [97:0] words;
    logic        taken = 1'b0;
    logic [7:0]  d_msb, d_lsb, d_err;
    logic        sq_active;

    // the logic's controls and flags, read by the loop in one access
    wire [93:0] seen = {elbrx_logic.thr_code, elbrx_logic.fe_trim, elbrx_logic.sq_trim, elbrx_logic.sq_ref,
                        elbrx_logic.cal_slc, elbrx_logic.cal_fe, elbrx_logic.cal_sq, elbrx_logic.ctle_peak,
                        elbrx_logic.oob_detect, elbrx_logic.oob_class, elbrx_logic.trained};

    // ---- one CKW of inputs -------------------------------------------------
    // load is left unknown until the loop's first write, so that write is the
    // first event here. The pins are forced from then on, and sq_active keeps
    // the value that cocotb last wrote until the first decision.
    always @(load) begin
        words = load;
        if (!taken) begin
            taken     = 1'b1;
            sq_active = elbrx_logic.sq_active;
            force elbrx_logic.d_msb     = d_msb;
            force elbrx_logic.d_lsb     = d_lsb;
            force elbrx_logic.d_err     = d_err;
            force elbrx_logic.sq_active = sq_active;
        end
        {d_err, d_lsb, d_msb} = words[23:0];
        #(SQUELCH_PS) sq_active = words[96];
        #(WORD_PS - SQUELCH_PS) {d_err, d_lsb, d_msb} = words[47:24];
        #(WORD_PS) {d_err, d_lsb, d_msb} = words[71:48];
        #(WORD_PS) {d_err, d_lsb, d_msb} = words[95:72];
    end

endmodule
