// ============================================================================
// elbrx_feed.sv   deserialiser and squelch inputs played out per CKW
// ============================================================================
// A second top level beside elbrx_logic. The closed loop writes one CKW's
// four deserialiser words and its squelch decision here at once, and this
// module puts them on the logic's pins at the times that one write a cycle
// would, so the Python model wakes once a CKW instead of five times.
module elbrx_feed;

    localparam int WORD_PS    = 500;    // CK2G period
    localparam int SQUELCH_PS = 30;     // sq_active 100 ps after CKW, which rises 70 ps before the load

    // {toggle, sq_active, words 4 to 0}, each word {d_err, d_lsb, d_msb} and word k
    // due k CK2G cycles after the load; word 0 is driven on the first load only
    logic [121:0] load;
    logic         taken = 1'b0;
    logic [7:0]   d_msb, d_lsb, d_err;
    logic         sq_active;

    // the logic's controls and flags, read by the loop in one access
    wire [93:0] seen = {elbrx_logic.thr_code, elbrx_logic.fe_trim, elbrx_logic.sq_trim, elbrx_logic.sq_ref,
                        elbrx_logic.cal_slc, elbrx_logic.cal_fe, elbrx_logic.cal_sq, elbrx_logic.ctle_peak,
                        elbrx_logic.oob_detect, elbrx_logic.oob_class, elbrx_logic.trained};

    // ---- one CKW of inputs -------------------------------------------------
    // load is left unknown until the loop's first write, so that write is the
    // first event here. The pins are forced from then on, and sq_active keeps
    // the value that cocotb last wrote until the first decision. The last word
    // of a load lands as the next load arrives, so the words are scheduled as
    // delayed nonblocking updates rather than waited for.
    always @(load) begin
        if (!taken) begin
            taken                 = 1'b1;
            {d_err, d_lsb, d_msb} = load[23:0];
            sq_active             = elbrx_logic.sq_active;
            force elbrx_logic.d_msb     = d_msb;
            force elbrx_logic.d_lsb     = d_lsb;
            force elbrx_logic.d_err     = d_err;
            force elbrx_logic.sq_active = sq_active;
        end
        sq_active             <= #(SQUELCH_PS) load[120];
        {d_err, d_lsb, d_msb} <= #(WORD_PS)     load[47:24];
        {d_err, d_lsb, d_msb} <= #(2 * WORD_PS) load[71:48];
        {d_err, d_lsb, d_msb} <= #(3 * WORD_PS) load[95:72];
        {d_err, d_lsb, d_msb} <= #(4 * WORD_PS) load[119:96];
    end

endmodule
