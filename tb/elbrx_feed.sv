// ============================================================================
// elbrx_feed.sv   deserialiser and squelch inputs played out per CKW
// ============================================================================
// A second top level beside elbrx_logic. The closed loop decides up to DEPTH
// CKW of deserialiser words and squelch decisions at once, the later ones on the
// guess that the logic's controls hold, and this module puts them on the
// logic's pins at the times that one write a CK2G cycle would. It wakes the
// loop at the first CKW edge where the guess fails, an OOB report or a change
// of trained is seen, the loop asks for it, or the entries run out.
module elbrx_feed;

    localparam int DEPTH      = 16;     // CKW that one load can decide
    localparam int ENTRY      = 97;     // {sq_active, words 4 to 1}
    localparam int WORD_PS    = 500;    // CK2G period
    localparam int SQUELCH_PS = 30;     // sq_active 100 ps after CKW, which rises 70 ps before the entry
    localparam int CHECK_PS   = 70;     // after CKW, where the loop would read the controls

    // {word 0, entries DEPTH-1 to 0}: entry i is for the i-th CKW after the load,
    // and its word k, {d_err, d_lsb, d_msb}, is due k CK2G cycles after it;
    // word 0 is driven on the first load only
    logic [DEPTH * ENTRY + 23:0] load;
    logic [96:0]                 guess;     // seen while the entries hold; oob_detect is clear
    logic [4:0]                  count;     // entries in the load
    logic                        restart = 1'b0;
    logic                        flush = 1'b0;
    logic                        wake  = 1'b0;
    logic                        taken = 1'b0;
    logic                        flushed;
    logic [7:0]                  d_msb, d_lsb, d_err;
    logic                        sq_active;
    integer                      next;
    time                         loaded_at;

    // the logic's controls and flags, read by the loop in one access
    wire [96:0] seen = {elbrx_logic.thr_code, elbrx_logic.fe_trim, elbrx_logic.sq_trim, elbrx_logic.sq_ref,
                        elbrx_logic.cal_slc, elbrx_logic.cal_fe, elbrx_logic.cal_sq, elbrx_logic.ctle_peak,
                        elbrx_logic.ctle2_peak, elbrx_logic.oob_detect, elbrx_logic.oob_class, elbrx_logic.trained};

    // ---- one CKW of inputs -------------------------------------------------
    // The last word of an entry lands as the next entry starts, so the words
    // are scheduled as delayed nonblocking updates rather than waited for.
    task play(input integer index);
        sq_active             <= #(SQUELCH_PS)  load[ENTRY * index + 96];
        {d_err, d_lsb, d_msb} <= #(WORD_PS)     load[ENTRY * index +: 24];
        {d_err, d_lsb, d_msb} <= #(2 * WORD_PS) load[ENTRY * index + 24 +: 24];
        {d_err, d_lsb, d_msb} <= #(3 * WORD_PS) load[ENTRY * index + 48 +: 24];
        {d_err, d_lsb, d_msb} <= #(4 * WORD_PS) load[ENTRY * index + 72 +: 24];
    endtask

    // ---- a load from the loop ----------------------------------------------
    // load is left unknown until the loop's first write, so that write is the
    // first event here. The pins are forced from then on, and sq_active keeps
    // the value that cocotb last wrote until the first decision.
    always @(load) begin
        if (!taken) begin
            taken                 = 1'b1;
            {d_err, d_lsb, d_msb} = load[DEPTH * ENTRY +: 24];
            sq_active             = elbrx_logic.sq_active;
            force elbrx_logic.d_msb     = d_msb;
            force elbrx_logic.d_lsb     = d_lsb;
            force elbrx_logic.d_err     = d_err;
            force elbrx_logic.sq_active = sq_active;
        end
        loaded_at = $time;
        flushed   = flush;
        next      = 1;
        play(0);
    end

    // ---- a later case in the same simulation -------------------------------
    // The pins go back to cocotb, and the next load is a first one again.
    always @(restart) begin
        release elbrx_logic.d_msb;
        release elbrx_logic.d_lsb;
        release elbrx_logic.d_err;
        release elbrx_logic.sq_active;
        taken = 1'b0;
    end

    // ---- later entries -----------------------------------------------------
    // A load made at this edge, as the loop's first is, has played its entry.
    always @(posedge elbrx_logic.ckw) begin
        #(CHECK_PS);
        if (taken && $time != loaded_at) begin
            if (next < count && seen[96:3] == guess[96:3] && !seen[2] && seen[0] == guess[0]
                    && flush == flushed) begin
                play(next);
                next = next + 1;
            end else
                wake = ~wake;
        end
    end

endmodule
