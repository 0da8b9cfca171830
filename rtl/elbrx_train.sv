// ============================================================================
// elbrx_train.sv   training sequencer, calibration and threshold adaptation
// ============================================================================
module elbrx_train (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         restart,
    input  logic         word_valid,
    input  logic [31:0]  word_msb,
    input  logic [31:0]  word_lsb,
    input  logic [31:0]  word_err,
    input  logic         sq,
    input  logic [8:0]   thr_default,
    input  logic [3:0]   settle,
    input  logic [7:0]   sq_settle,
    input  logic [7:0]   fe_step,        // front-end trim step in the curve's units (1/8 mV)
    input  logic [461:0] curve,          // threshold at codes -256 + 16*i, 14 bits each, 1/8 mV
    input  logic [1:0]   sq_ref_level,
    input  logic [8:0]   clear_flags,    // write-one-to-clear of the sticky flags
    input  logic         rung_write,     // CONTROL written: its first rung becomes rung_value
    input  logic [2:0]   rung_value,
    input  logic         peak_fixed,     // selection off
    input  logic [1:0]   clear_peak,     // write-one-to-clear of peak_fail and peak_timeout
    output logic [71:0]  thr_code,
    output logic [6:0]   fe_trim,
    output logic [5:0]   sq_trim,
    output logic [1:0]   sq_ref,
    output logic         cal_slc,
    output logic         cal_fe,
    output logic         cal_sq,
    output logic [1:0]   ctle_peak,
    output logic [1:0]   ctle2_peak,
    output logic [2:0]   rung,           // rung of the ladder in use
    output logic [2:0]   first_rung,     // CONTROL's first rung: tried first, and used with selection off
    output logic         trained,
    output logic [3:0]   stage,
    output logic [7:0]   slicer_fail,
    output logic         squelch_fail,
    output logic         frontend_fail,
    output logic         order_fail,
    output logic         line_mismatch,  // squelch quiet while the slicers see a signal
    output logic         peak_fail,      // a peaking selection ended on a quiet line or a failed trial
    output logic         peak_timeout,   // a peaking selection ran out of time
    output logic [6:0]   timeouts,
    output logic [6:0]   restarts,
    output logic [15:0]  train_cycles,
    output logic [71:0]  zero_codes,
    output logic [127:0] level_sums
);

    // ---- stages ------------------------------------------------------------
    typedef enum logic [3:0] {
        START   = 4'd0,
        SLC_A   = 4'd1,     // low, mid and error slicers, high parked at the top code
        SLC_B   = 4'd2,     // high slicers, low parked at the bottom code
        SQ      = 4'd3,
        LINE    = 4'd4,
        FE      = 4'd5,     // shunt search on an idle line
        WAIT    = 4'd6,
        FE_DATA = 4'd7,     // front-end offset from the error slicers on data
        ADAPT_1 = 4'd8,
        ADAPT_2 = 4'd9,
        DONE    = 4'd10,
        PEAK    = 4'd11     // peaking selection, between the two level passes
    } stage_t;

    typedef enum logic [1:0] {P_SETTLE, P_CONVERGE, P_COUNT} trial_t;

    typedef enum logic [2:0] {Q_LOW, Q_HIGH, CENTRE, DIVIDE, APPLY} quantile_t;

    localparam logic [7:0] HALF_64       = 8'd32;
    localparam logic [7:0] HALF_128      = 8'd64;
    localparam logic [7:0] FIVE_EIGHTHS  = 8'd80;    // high votes of 128 on level 1
    localparam logic [7:0] THREE_EIGHTHS = 8'd48;    // high votes of 128 on level 2
    localparam logic [9:0] HOLD_DATA     = 10'd500;  // 1 us of squelch activity
    localparam logic [7:0] LIVE_VOTES    = 8'd32;    // of 1024 decisions, beyond each preset
    localparam logic [6:0] CONVERGE_1    = 7'd32;
    localparam logic [6:0] CONVERGE_2    = 7'd16;
    localparam logic [6:0] AVERAGED      = 7'd64;
    localparam logic [1:0] LAST_FE_PASS  = 2'd3;
    localparam logic signed [11:0] RAIL_HIGH = 12'sd254;   // error slicer codes taken as pinned
    localparam logic signed [11:0] RAIL_LOW  = -12'sd255;
    // peaking selection, per trial: the front end settles, the top-level
    // estimates converge in blocks of update slots, then the count
    localparam logic [6:0]  PEAK_SETTLE  = 7'd13;      // update slots after a change of rung, 65 CKW at settle 4
    localparam logic [6:0]  PEAK_SLOTS   = 7'd64;      // update slots a block, one each settle CKW
    localparam logic [6:0]  PEAK_MOVES   = 7'd32;      // fewest moves a phase makes in a block that converged
    localparam logic [10:0] PEAK_SYMBOLS = 11'd1024;   // top-level symbols counted, both phases

    // ---- peaking ladder ----------------------------------------------------
    // Rung r drives {ctle2_peak, ctle_peak} from bits 4r + 3 .. 4r. Rungs
    // above LADDER_TOP are never walked to, and a first rung written above it
    // is taken as LADDER_TOP.
    localparam int          LADDER_TOP  = 6;
    localparam logic [2:0]  FIRST_RESET = 3'd2;
    localparam logic [31:0] LADDER = {
        //  ctle2  ctle        rung
            2'd3,  2'd3,    //  7
            2'd3,  2'd3,    //  6
            2'd2,  2'd3,    //  5
            2'd1,  2'd3,    //  4
            2'd3,  2'd0,    //  3
            2'd2,  2'd0,    //  2
            2'd0,  2'd1,    //  1
            2'd0,  2'd0     //  0
    };
    localparam logic [2:0]  TOP_RUNG    = 3'(LADDER_TOP);

    stage_t      state;
    quantile_t   quantile;
    logic        launch;
    logic [8:0]  elapsed;            // CKW since the last change of trial
    logic        step;
    logic [7:0]  window;
    logic [7:0]  wait_len;
    logic [12:0] stage_time;
    logic [12:0] stage_limit;

    // ---- peaking selection state -------------------------------------------
    trial_t             trial_step;
    logic [2:0]         first;           // first rung, within the ladder
    logic [2:0]         trial_rung;      // rung under trial
    logic [1:0]         trials;          // trials ended in this walk
    logic               going_up;
    logic               backing;         // the trial on the far side of the first rung
    logic [2:0]         best_rung;       // smallest sum of the trials so far
    logic [12:0]        best_total;
    logic [2:0]         kept_rung;
    logic               kept;            // the selection kept kept_rung since training last waited for data
    logic               peak_moved;      // the selection tried a rung other than the first
    logic [6:0]         slots;           // update slots of the present block
    logic [13:0]        block_moves;     // per phase: moves of the top-level estimate in the block
    logic [13:0]        block_rises;     // per phase: moves up among them
    logic               second_block;
    logic               counting;        // the count's first loop length has passed
    logic               totalled;        // the count ended a CKW ago, and its figures are registered
    logic [10:0]        peak_symbols;    // top-level symbols counted in the trial
    logic [10:0]        peak_highs;      // error bits high among them
    logic [10:0]        first_agree;     // error bits among them equal to the sign of the symbol before
    logic [10:0]        second_agree;    // the same, symbol two before
    logic signed [11:0] first_sum;       // agreeing less disagreeing, symbol before
    logic signed [11:0] second_sum;      // the same, symbol two before
    logic [2:0]         rung_next;
    logic [1:0]         converged;
    logic               informative;

    // ---- decisions ---------------------------------------------------------
    // Bit 16*p + j holds symbol j of phase p.
    logic [31:0] msb, lsb, err;

    for (genvar n = 0; n < 32; n++) begin : decisions
        assign msb[n] = word_msb[2*(n % 16) + n / 16];
        assign lsb[n] = word_lsb[2*(n % 16) + n / 16];
        assign err[n] = word_err[2*(n % 16) + n / 16];
    end

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [15:0] count;
        count = bits - ((bits >> 1) & 16'h5555);
        count = (count & 16'h3333) + ((count >> 2) & 16'h3333);
        count = (count + (count >> 4)) & 16'h0F0F;
        return 5'(count[7:0] + count[15:8]);
    endfunction

    function automatic logic [8:0] saturate(input logic signed [11:0] value);
        if (value > 12'sd255)
            return 9'h0ff;
        else if (value < -12'sd256)
            return 9'h100;
        else
            return value[8:0];
    endfunction

    function automatic logic [9:0] clamp_relative(input logic signed [11:0] value);
        if (value > 12'sd255)
            return 10'd255;
        else if (value < -12'sd256)
            return 10'h300;
        else
            return value[9:0];
    endfunction

    function automatic logic signed [11:0] wide(input logic [9:0] value);
        return 12'($signed(value));
    endfunction

    function automatic logic [6:0] sign_magnitude(input logic signed [6:0] value);
        if (value < 0)
            return {1'b1, (value == -7'sd64) ? 6'd63 : 6'(-value)};
        else
            return {1'b0, value[5:0]};
    endfunction

    // ---- searches ----------------------------------------------------------
    // One lockstep group of six lanes, as many as the most searches that run
    // together (the six of SLC_A). Each slicer keeps one lane: the high
    // slicers share lanes 0 and 1 with the low and mid slicers of phase 0,
    // whose searches never run with theirs, and the squelch and front-end
    // trims run narrow on lanes 0 and 1 in stages of their own. search_trial,
    // search_result and search_fail are the lanes seen slicer by slicer.
    localparam int LANES = 6;
    // lane of slicer k in bits 3k + 2 .. 3k: slicers 0 to 7 on lanes 0, 1, 0, 2, 3, 4, 1, 5
    localparam logic [23:0] LANE_OF = {3'd5, 3'd1, 3'd4, 3'd3, 3'd2, 3'd0, 3'd1, 3'd0};

    logic [9*LANES-1:0] lane_trial, lane_result;
    logic [LANES-1:0]   lane_fail, lane_active;
    logic [71:0] search_trial, search_result;
    logic [7:0]  search_fail;
    logic        search_done;
    logic [8*LANES-1:0] votes, votes_next, target;   // per lane
    logic [7:0]  active;                             // per slicer
    logic        search_check, search_narrow, search_seven;
    logic [5:0]  squelch_trial, squelch_result;
    logic [6:0]  front_trial, front_result;
    logic        squelch_failed, front_failed;

    always_comb begin
        active = '0;
        case (state)
            SLC_A:   active = 8'b1011_1011;
            SLC_B:   active = 8'b0100_0100;
            SQ:      active = 8'b0000_0001;
            FE:      active = 8'b0000_0010;
            FE_DATA: active = (quantile == Q_LOW || quantile == Q_HIGH) ? 8'b1000_1000 : 8'b0;
            default: ;
        endcase
        lane_active = '0;
        for (int k = 0; k < 8; k++)
            if (active[k])
                lane_active[LANE_OF[3*k +: 3]] = 1'b1;
    end

    for (genvar k = 0; k < 8; k++) begin : slicer_lanes
        localparam int L = int'(LANE_OF[3*k +: 3]);
        assign search_trial[9*k +: 9]  = lane_trial[9*L +: 9];
        assign search_result[9*k +: 9] = lane_result[9*L +: 9];
        assign search_fail[k]          = lane_fail[L];
    end

    assign search_check  = state != FE_DATA;
    assign search_narrow = state == SQ || state == FE;
    assign search_seven  = state == FE;

    always_comb begin
        target = {LANES{HALF_64}};
        if (state == FE)
            target[8*1 +: 8] = HALF_128;
        if (state == FE_DATA) begin
            // the error slicers, 3 and 7, on lanes 2 and 5
            target[8*2 +: 8] = (quantile == Q_LOW) ? FIVE_EIGHTHS : THREE_EIGHTHS;
            target[8*5 +: 8] = (quantile == Q_LOW) ? THREE_EIGHTHS : FIVE_EIGHTHS;
        end
    end

    elbrx_search #(.LANES(LANES), .SPAN(4)) searches (
        .clk(clk), .rst_n(rst_n), .start(launch && active != '0), .narrow(search_narrow), .seven(search_seven),
        .check(search_check), .step(step), .active(lane_active), .count(votes), .target(target),
        .trial(lane_trial), .done(search_done), .fail(lane_fail), .result(lane_result));

    assign squelch_trial  = lane_trial[5:0];
    assign squelch_result = lane_result[5:0];
    assign squelch_failed = lane_fail[0];
    assign front_trial    = lane_trial[15:9];
    assign front_result   = lane_result[15:9];
    assign front_failed   = lane_fail[1];

    logic search_finished;
    assign search_finished = (active == '0 || search_done) && !launch;

    // ---- symbol counts per CKW ---------------------------------------------
    // Four counters a phase, each over the phase's 16 symbols of the word, fed
    // by the stage (stages that never run together share them):
    //   tally_a  lsb in the slicer stages; the symbols at the visited level
    //            in the line stage, the level passes and the selection
    //   tally_b  msb; the visited level's symbols with their error bit high
    //   tally_c  err; the top level's symbols whose error bit agrees with the
    //            sign of the symbol before them, in the selection
    //   tally_d  the top level's symbols whose error bit agrees with the sign
    //            of the symbol two before them, in the selection
    // A count of a complemented bit is 16 less the count of the bit.
    logic        by_level;                // line stage, level passes and the selection, set with the stage
    logic [31:0] at_level;                // symbols decided at the visited level
    logic [31:0] agree;                   // error bit equal to the sign of the symbol before
    logic [31:0] agree_second;            // error bit equal to the sign of the symbol two before
    logic        last_msb;                // msb of the last symbol of the word before
    logic        last_msb_phase0;         // msb of that word's last symbol of phase 0
    logic [1:0]  visit;                   // level that the error slicers visit
    logic [9:0]  tally_a, tally_b, tally_c, tally_d;

    for (genvar p = 0; p < 2; p++) begin : tallies
        // Symbol j of phase 0 follows symbol j - 1 of phase 180, and symbol j
        // of phase 180 follows symbol j of phase 0, one UI apart, so the symbol
        // two before is the phase's own symbol j - 1. The error bit agrees with
        // the sign of the symbol before it (levels 2 and 3 high) when a first
        // post-cursor is left over, and likewise two before for the second.
        logic [15:0] earlier, earlier_second;
        assign earlier        = (p == 0) ? {msb[30:16], last_msb} : msb[15:0];
        assign earlier_second = (p == 0) ? {msb[14:0], last_msb_phase0} : {msb[30:16], last_msb};
        // msb and msb ^ lsb are the level's two bits
        assign at_level[16*p +: 16] = ~(msb[16*p +: 16] ^ {16{visit[1]}}) &
                                      ~(msb[16*p +: 16] ^ lsb[16*p +: 16] ^ {16{visit[0]}});
        assign agree[16*p +: 16]    = ~(err[16*p +: 16] ^ earlier);
        assign agree_second[16*p +: 16] = ~(err[16*p +: 16] ^ earlier_second);
        assign tally_a[5*p +: 5] = ones(by_level ? at_level[16*p +: 16] : lsb[16*p +: 16]);
        assign tally_b[5*p +: 5] = ones(by_level ? at_level[16*p +: 16] & err[16*p +: 16] : msb[16*p +: 16]);
        assign tally_c[5*p +: 5] = ones(by_level ? at_level[16*p +: 16] & agree[16*p +: 16] : err[16*p +: 16]);
        assign tally_d[5*p +: 5] = ones(at_level[16*p +: 16] & agree_second[16*p +: 16]);
    end

    // ---- votes per CKW -----------------------------------------------------
    // With the thresholds at their presets, level 3 lies beyond the high one and
    // level 0 beyond the low one. The line stage visits each on alternate CKW.
    logic [8:0] beyond;
    assign beyond = 9'(visit[0] ? votes[23:16] : votes[31:24]) + 9'(tally_a[4:0]) + 9'(tally_a[9:5]);

    // votes by lane: in SLC_A lanes 3p, 3p + 1 and 3p + 2 hold the low, mid
    // and error slicers of phase p; in SLC_B lanes 0 and 1 the high slicers;
    // lane 1 counts the front-end trim's votes and the line's activity, lanes
    // 2 and 3 the decisions beyond the high and the low preset
    always_comb begin
        votes_next = votes;
        case (state)
            SLC_A:
                for (int p = 0; p < 2; p++) begin
                    votes_next[8*(3*p)     +: 8] = votes[8*(3*p)     +: 8] + 8'(tally_a[5*p +: 5]);
                    votes_next[8*(3*p + 1) +: 8] = votes[8*(3*p + 1) +: 8] + 8'(tally_b[5*p +: 5]);
                    votes_next[8*(3*p + 2) +: 8] = votes[8*(3*p + 2) +: 8] + 8'(tally_c[5*p +: 5]);
                end
            SLC_B:
                // low parked at its bottom code reads 1, so lsb is the inverse of high
                for (int p = 0; p < 2; p++)
                    votes_next[8*p +: 8] = votes[8*p +: 8] + 8'd16 - 8'(tally_a[5*p +: 5]);
            SQ:
                votes_next[7:0] = votes[7:0] + 8'(!sq);
            LINE: begin
                if (visit[0])
                    votes_next[23:16] = beyond[8] ? 8'hff : beyond[7:0];
                else
                    votes_next[31:24] = beyond[8] ? 8'hff : beyond[7:0];
                if (sq)
                    votes_next[15:8] = 8'd1;
            end
            FE:
                votes_next[15:8] = votes[15:8] + 8'd32 - 8'(tally_b[4:0]) - 8'(tally_b[9:5]);
            FE_DATA: begin
                votes_next[8*2 +: 8] = votes[8*2 +: 8] + 8'(tally_c[4:0]);
                votes_next[8*5 +: 8] = votes[8*5 +: 8] + 8'(tally_c[9:5]);
            end
            default: ;
        endcase
    end

    always_comb begin
        case (state)
            SQ, LINE: begin window = 8'd64; wait_len = sq_settle; end
            FE_DATA:  begin window = 8'd8;  wait_len = {4'd0, settle}; end
            default:  begin window = 8'd4;  wait_len = {4'd0, settle}; end
        endcase
    end

    // ---- codes and trims ---------------------------------------------------
    logic [71:0]       zero;             // calibrated zero code of each slicer
    logic [79:0]       relative;         // data-slicer codes above zero
    logic [79:0]       estimate;         // level estimates, 4*phase + level
    logic [127:0]      total;            // sums of the averaged updates
    logic [55:0]       updates;
    logic signed [6:0] front;            // front-end trim as a signed step count
    logic [5:0]        squelch_code;
    logic [17:0]       inner_low;        // level 1 of each phase from the quantiles, absolute codes
    logic [17:0]       inner_high;       // level 2
    logic [1:0]        fe_pass;
    logic              fe_up, fe_down;   // the last pass moved the trim by one step up, or down
    logic [7:0]        quotient;
    logic [17:0]       remainder;
    logic              centre_negative;
    logic              data_fail;
    logic [9:0]        preset;

    assign preset = {1'b0, thr_default};

    logic [71:0] code_next;
    logic [6:0]  fe_next;
    logic [5:0]  sq_next;

    always_comb begin
        for (int k = 0; k < 8; k++) begin
            logic signed [11:0] base;
            logic signed [11:0] offset;
            base   = 12'($signed(zero[9*k +: 9]));
            offset = wide(relative[10*k +: 10]);
            if (k % 4 == 3) begin
                case (state)
                    ADAPT_1, ADAPT_2: offset = wide(estimate[10*(4*(k / 4) + visit) +: 10]);
                    PEAK, DONE:       offset = wide(estimate[10*(4*(k / 4) + 3) +: 10]);
                    default:          offset = '0;
                endcase
            end
            code_next[9*k +: 9] = saturate(base + offset);
            case (state)
                START:
                    code_next[9*k +: 9] = '0;
                SLC_A:
                    code_next[9*k +: 9] = (k % 4 == 2) ? 9'h0ff : search_trial[9*k +: 9] ^ 9'h100;
                SLC_B:
                    if (k % 4 == 2)
                        code_next[9*k +: 9] = search_trial[9*k +: 9] ^ 9'h100;
                    else if (k % 4 == 0)
                        code_next[9*k +: 9] = 9'h100;
                FE_DATA:
                    if (k % 4 == 3)
                        code_next[9*k +: 9] = search_trial[9*k +: 9] ^ 9'h100;
                default: ;
            endcase
        end
        fe_next = sign_magnitude((state == FE) ? 7'($signed({1'b0, front_trial}) - 8'sd64) : front);
        sq_next = (state == SQ) ? squelch_trial : squelch_code;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            thr_code <= '0;
            fe_trim  <= '0;
            sq_trim  <= 6'd32;
            sq_ref   <= 2'd2;
            cal_slc  <= 1'b0;
            cal_fe   <= 1'b0;
            cal_sq   <= 1'b0;
            trained  <= 1'b0;
        end else begin
            thr_code <= code_next;
            // registered with the codes, because the last midpoint reaches thr_code
            // a CKW after the sequencer enters DONE
            trained  <= state == DONE && slicer_fail == '0 && !squelch_fail && !frontend_fail;
            fe_trim  <= fe_next;
            sq_trim  <= sq_next;
            sq_ref   <= (state == SQ) ? 2'd0 : sq_ref_level;
            cal_slc  <= state == SLC_A || state == SLC_B;
            cal_fe   <= state == FE;
            cal_sq   <= state == SQ;
        end
    end

    // ---- peaking codes -----------------------------------------------------
    // CONTROL's first rung is held here rather than in the register block, so
    // that its reset value and the pins' are set by FIRST_RESET beside the
    // ladder alone.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_rung              <= FIRST_RESET;
            rung                    <= FIRST_RESET;
            {ctle2_peak, ctle_peak} <= LADDER[4*FIRST_RESET +: 4];
        end else begin
            if (rung_write)
                first_rung <= rung_value;
            rung                    <= rung_next;
            {ctle2_peak, ctle_peak} <= LADDER[4*rung_next +: 4];
        end
    end

    // ---- squelch activity --------------------------------------------------
    // A gap of four decisions ends a run of activity. OOB idles last far
    // longer, and no burst reaches HOLD_DATA.
    logic [9:0] active_run;
    logic [2:0] gap;
    logic       line_lost;

    assign line_lost = !sq && gap == 3'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active_run <= '0;
            gap        <= 3'd4;
        end else if (state == START || state == SLC_A || state == SLC_B || state == SQ) begin
            active_run <= '0;
            gap        <= 3'd4;
        end else if (sq) begin
            gap <= '0;
            if (active_run != '1)
                active_run <= active_run + 10'd1;
        end else if (gap < 3'd4) begin
            gap <= gap + 3'd1;
            if (gap == 3'd3)
                active_run <= '0;
        end
    end

    // ---- adaptation arithmetic ---------------------------------------------
    logic [1:0]  visit_seen, visit_rises, visit_falls;   // per phase, at the visited level
    logic [9:0]  top_count, top_high, top_agree;         // per phase: top-level symbols, error bits high, agreeing
    logic [6:0]  converge;
    logic        pass_done;
    logic        ordering;               // the level sums' spacing checked, one pair a CKW
    logic        spaced;                 // the pair of calc_index at least half the nominal spacing apart
    logic        pinned;

    assign first      = (first_rung > TOP_RUNG) ? TOP_RUNG : first_rung;
    assign first_sum  = 12'({first_agree, 1'b0}) - 12'(peak_symbols);
    assign second_sum = 12'({second_agree, 1'b0}) - 12'(peak_symbols);

    always_comb begin
        if (peak_fixed)
            rung_next = first;
        else if (state == PEAK)
            rung_next = trial_rung;
        else if (kept)
            rung_next = kept_rung;
        else
            rung_next = first;
        for (int p = 0; p < 2; p++)
            converged[p] = block_moves[7*p +: 7] >= PEAK_MOVES &&
                           5 * {3'd0, block_rises[7*p +: 7]} >= 2 * {3'd0, block_moves[7*p +: 7]} &&
                           5 * {3'd0, block_rises[7*p +: 7]} <= 3 * {3'd0, block_moves[7*p +: 7]};
        // error bits between 40% and 60% high over the count, and no estimate at a DAC end code
        informative = !pinned && 5 * {3'd0, peak_highs} >= 2 * {3'd0, peak_symbols} &&
                      5 * {3'd0, peak_highs} <= 3 * {3'd0, peak_symbols};
    end

    // a second pass after the selection moved the rung starts further from its levels
    assign converge = (state == ADAPT_1 || peak_moved) ? CONVERGE_1 : CONVERGE_2;

    logic [13:0]       visit_updates;
    logic [7:0]        summing;          // level whose update is added to total on this CKW
    logic [19:0]       sum_moved;
    logic [19:0]       visit_moved;
    logic signed [7:0] front_moved;

    // one level a phase sums at a time, so one adder a phase
    logic [31:0] total_next;

    always_comb begin
        for (int p = 0; p < 2; p++) begin
            logic [15:0] summed;
            summed = '0;
            for (int l = 0; l < 4; l++)
                if (summing[4*p + l])
                    summed = summed | total[16*(4*p + l) +: 16];
            total_next[16*p +: 16] = summed + 16'($signed(sum_moved[10*p +: 10]));
        end
    end


    // the visited level's symbols and the error votes among them; in the
    // selection the visited level is the top one
    for (genvar p = 0; p < 2; p++) begin : level_votes
        logic [4:0] count, up;
        assign count          = tally_a[5*p +: 5];
        assign up             = tally_b[5*p +: 5];
        assign visit_seen[p]  = count != '0;
        assign visit_rises[p] = up > count - up;
        assign visit_falls[p] = up < count - up;
    end
    assign top_count = tally_a;
    assign top_high  = tally_b;
    assign top_agree = tally_c;

    // sign-sign step of the visited level from the symbols decided there
    always_comb begin
        for (int p = 0; p < 2; p++) begin
            logic signed [11:0] current;
            visit_updates[7*p +: 7] = updates[7*(4*p + visit) +: 7];
            current                 = wide(estimate[10*(4*p + visit) +: 10]);
            if (visit_rises[p])
                visit_moved[10*p +: 10] = clamp_relative(current + 12'sd1);
            else if (visit_falls[p])
                visit_moved[10*p +: 10] = clamp_relative(current - 12'sd1);
            else
                visit_moved[10*p +: 10] = clamp_relative(current);
        end
        front_moved = centre_negative ? 8'(front) + 8'(quotient) : 8'(front) - 8'(quotient);
    end

    // no estimate held at the error slicer's end codes, where a level beyond
    // the DAC's reach would leave it
    always_comb begin
        pinned = 1'b0;
        for (int n = 0; n < 8; n++) begin
            logic signed [11:0] code;
            code = 12'($signed(zero[9*(4*(n / 4) + 3) +: 9])) + wide(estimate[10*n +: 10]);
            if (code >= RAIL_HIGH || code <= RAIL_LOW)
                pinned = 1'b1;
        end
        pass_done = 1'b1;
        for (int n = 0; n < 8; n++)
            if (updates[7*n +: 7] != converge + AVERAGED)
                pass_done = 1'b0;
    end

    // ---- threshold curve ---------------------------------------------------
    // Codes are taken to the curve's units (1/8 mV) by straight lines between
    // the table's points, 16 codes apart, so that midpoints and the front-end
    // centre are formed in voltage. The DAC is not linear enough for codes.
    // The input, the lookup and the interpolation are registered in turn, so
    // curve_out follows curve_in by three CKW and each calculation step waits
    // for it.
    logic signed [15:0] curve_in;        // code in 1/64 codes
    logic signed [15:0] curve_held;
    logic signed [15:0] curve_out;       // 1/8 mV
    logic signed [13:0] curve_low;
    logic signed [14:0] curve_span;
    logic [9:0]         curve_fraction;
    logic [1:0]         curve_age;       // CKW since curve_in last changed
    logic               curve_ready;

    logic signed [13:0] curve_even [16];   // points 0, 2, .. 30
    logic signed [13:0] curve_odd  [16];   // points 1, 3, .. 31
    logic signed [13:0] curve_next [16];   // points 2, 4, .. 32

    for (genvar j = 0; j < 16; j++) begin : curve_points
        assign curve_even[j] = curve[28*j +: 14];
        assign curve_odd[j]  = curve[28*j + 14 +: 14];
        assign curve_next[j] = curve[28*j + 28 +: 14];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        logic signed [15:0] bounded;
        logic [14:0]        place;
        logic [4:0]         segment;
        logic signed [13:0] low, high;
        logic signed [25:0] rise;
        if (!rst_n) begin
            curve_held     <= '0;
            curve_low      <= '0;
            curve_span     <= '0;
            curve_fraction <= '0;
            curve_out      <= '0;
        end else begin
            curve_held     <= curve_in;
            bounded        = (curve_held < -16'sd16384) ? -16'sd16384 :
                             (curve_held > 16'sd16383) ? 16'sd16383 : curve_held;
            place          = 15'(bounded + 16'sd16384);
            segment        = place[14:10];
            // an even segment 2j runs from point 2j to 2j + 1, an odd one from
            // 2j + 1 to 2j + 2, so three trees of 16 points serve both ends
            low            = segment[0] ? curve_odd[segment[4:1]] : curve_even[segment[4:1]];
            high           = segment[0] ? curve_next[segment[4:1]] : curve_odd[segment[4:1]];
            curve_low      <= low;
            curve_span     <= 15'(high) - 15'(low);
            curve_fraction <= place[9:0];
            rise           = 26'(curve_span) * $signed({16'd0, curve_fraction});
            curve_out      <= 16'(curve_low) + 16'(rise >>> 10);
        end
    end

    function automatic logic signed [15:0] fine(input logic [8:0] code);
        return {{1{code[8]}}, code, 6'd0};
    endfunction

    // ---- calculations after the quantile and level passes -------------------
    // step 0..5 of CENTRE, or per threshold of MIDPOINTS: 0..3 form the target
    // voltage, 4..12 search its code, 13 and 14 round to the nearer code
    logic [3:0]         calc_step;
    logic [2:0]         calc_index;      // 3*phase + threshold
    logic               calc_phase;
    logic [1:0]         calc_slicer;
    logic signed [17:0] acc;
    logic signed [17:0] gap_low;
    logic [8:0]         found_code;
    logic [8:0]         probe_code;
    logic               midpoints;       // MIDPOINTS running at the end of an adaptation pass
    logic [8:0]         zero_error, zero_data;
    logic signed [15:0] level_here, level_next;
    logic signed [15:0] total_here, total_above;

    assign calc_phase  = calc_index >= 3'd3;
    assign calc_slicer = 2'(calc_index - (calc_phase ? 3'd3 : 3'd0));
    assign zero_error  = zero[9*(calc_phase ? 7 : 3) +: 9];
    assign zero_data   = zero[9*(4*calc_phase + calc_slicer) +: 9];
    assign total_here  = $signed(total[16*(4*calc_phase + calc_slicer) +: 16]);
    assign total_above = $signed(total[16*(4*calc_phase + calc_slicer + 1) +: 16]);
    assign level_here  = fine(zero_error) + total_here;
    assign level_next  = fine(zero_error) + total_above;
    assign spaced      = 18'(total_above) - 18'(total_here) >= 18'($signed({1'b0, thr_default})) <<< 5;

    always_comb begin
        curve_in = '0;
        if (midpoints) begin
            case (calc_step)
                4'd0:    curve_in = level_here;
                4'd1:    curve_in = level_next;
                4'd2:    curve_in = fine(zero_error);
                4'd3:    curve_in = fine(zero_data);
                4'd13:   curve_in = fine(found_code ^ 9'h100);
                4'd14:   curve_in = fine((found_code + 9'd1) ^ 9'h100);
                default: curve_in = fine((found_code | probe_code) ^ 9'h100);
            endcase
        end else begin
            case (calc_step)
                4'd0:    curve_in = fine(inner_low[8:0]);
                4'd1:    curve_in = fine(inner_high[8:0]);
                4'd2:    curve_in = fine(inner_low[17:9]);
                4'd3:    curve_in = fine(inner_high[17:9]);
                4'd4:    curve_in = fine(zero[9*3 +: 9]);
                default: curve_in = fine(zero[9*7 +: 9]);
            endcase
        end
    end

    logic signed [17:0] twice;
    assign twice = 18'(curve_out) <<< 1;

    logic calculating;
    assign calculating = (state == FE_DATA && quantile == CENTRE) ||
                         ((state == ADAPT_1 || state == ADAPT_2) && midpoints);
    assign curve_ready = curve_age == 2'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            curve_age <= '0;
        else if (!calculating || curve_ready)
            curve_age <= '0;
        else
            curve_age <= curve_age + 2'd1;
    end

    // ---- sequencer ---------------------------------------------------------
    always_comb begin
        case (state)
            SLC_A, SLC_B: stage_limit = 13'd1023;
            SQ:           stage_limit = 13'd2047;
            LINE:         stage_limit = 13'd511;
            FE:           stage_limit = 13'd1023;
            FE_DATA:      stage_limit = 13'd4095;
            ADAPT_1:      stage_limit = 13'd4095;
            ADAPT_2:      stage_limit = 13'd4095;
            PEAK:         stage_limit = 13'd4095;
            default:      stage_limit = '1;
        endcase
    end

    logic timed_out;
    assign timed_out = stage_time == stage_limit && state != START && state != WAIT && state != DONE;

    assign stage      = state;
    assign zero_codes = zero;
    assign level_sums = total;

    task automatic enter(input stage_t next, input logic searches);
        // training that waits for data again runs the first pass and the selection again
        if (next == WAIT)
            kept <= 1'b0;
        state      <= next;
        by_level   <= next == LINE || next == ADAPT_1 || next == ADAPT_2 || next == PEAK;
        stage_time <= '0;
        launch     <= searches;
        elapsed    <= '0;
        votes      <= '0;
        midpoints  <= 1'b0;
        ordering   <= 1'b0;
        calc_step  <= '0;
    endtask

    task automatic restore_presets();
        for (int p = 0; p < 2; p++) begin
            relative[10*(4*p)     +: 10] <= -preset;
            relative[10*(4*p + 1) +: 10] <= '0;
            relative[10*(4*p + 2) +: 10] <= preset;
        end
    endtask

    // a trial at trial_rung (set beside it): the front end settles, then the
    // top-level estimates converge from where they are
    task automatic begin_trial();
        trial_step   <= P_SETTLE;
        visit        <= 2'd3;
        elapsed      <= '0;
        slots        <= '0;
        block_moves  <= '0;
        block_rises  <= '0;
        second_block <= 1'b0;
        counting     <= 1'b0;
        peak_symbols <= '0;
        peak_highs   <= '0;
        first_agree  <= '0;
        second_agree <= '0;
        totalled     <= 1'b0;
    endtask

    task automatic next_trial(input logic [2:0] next);
        trial_rung <= next;
        trials     <= trials + 2'd1;
        peak_moved <= 1'b1;
        begin_trial();
    endtask

    // the selection ends at the rung kept, and the second level pass runs there
    task automatic keep(input logic [2:0] chosen);
        kept_rung <= chosen;
        kept      <= 1'b1;
        total     <= '0;
        updates   <= '0;
        visit     <= '0;
        enter(ADAPT_2, 1'b0);
    endtask

    // a quiet line or an uninformative trial: CONTROL's rung again, and training
    // waits for data to run the first pass and the selection again
    task automatic fail_selection();
        peak_fail <= 1'b1;
        restore_presets();
        if (restarts != '1)
            restarts <= restarts + 7'd1;
        enter(WAIT, 1'b0);
    endtask

    function automatic logic [11:0] magnitude(input logic signed [11:0] value);
        return (value < 0) ? 12'(-value) : 12'(value);
    endfunction

    // an update slot of the top-level estimates, a loop's length after the last
    logic peak_slot;

    assign peak_slot = elapsed >= {5'd0, settle} &&
                       !(trial_step == P_SETTLE && slots == PEAK_SETTLE) &&
                       !(trial_step == P_CONVERGE && slots == PEAK_SLOTS) &&
                       !(trial_step == P_COUNT && peak_symbols >= PEAK_SYMBOLS);

    // ---- a trial's figures for the walk ------------------------------------
    // They are registered, and the walk reads them a CKW after the count ends,
    // because the arithmetic from the counts to the rung in one CKW failed setup.
    logic [12:0] trial_total;            // sum of the two counts' magnitudes
    logic        first_up, first_down;   // sign of the first count
    logic        trial_informative;
    logic [13:0] trial_change;
    logic        trial_lower, trial_higher;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial_total       <= '0;
            first_up          <= 1'b0;
            first_down        <= 1'b0;
            trial_informative <= 1'b0;
        end else begin
            trial_total       <= 13'(magnitude(first_sum)) + 13'(magnitude(second_sum));
            first_up          <= first_sum > 0;
            first_down        <= first_sum < 0;
            trial_informative <= informative;
        end
    end

    assign trial_change = {1'b0, trial_total} - {1'b0, best_total};
    assign trial_lower  = trial_change[13];
    assign trial_higher = !trial_change[13] && trial_change != '0;

    task automatic next_search(input quantile_t next);
        quantile <= next;
        launch   <= 1'b1;
        elapsed  <= '0;
        votes    <= '0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            by_level        <= 1'b0;
            quantile        <= Q_LOW;
            launch          <= 1'b0;
            elapsed         <= '0;
            step            <= 1'b0;
            votes           <= '0;
            stage_time      <= '0;
            zero            <= '0;
            relative        <= '0;
            estimate        <= '0;
            total           <= '0;
            summing         <= '0;
            sum_moved       <= '0;
            updates         <= '0;
            visit           <= '0;
            front           <= '0;
            squelch_code    <= 6'd32;
            inner_low       <= '0;
            inner_high      <= '0;
            fe_pass         <= '0;
            fe_up           <= 1'b0;
            fe_down         <= 1'b0;
            quotient        <= '0;
            remainder       <= '0;
            centre_negative <= 1'b0;
            data_fail       <= 1'b0;
            calc_step       <= '0;
            calc_index      <= '0;
            acc             <= '0;
            gap_low         <= '0;
            found_code      <= '0;
            probe_code      <= '0;
            midpoints       <= 1'b0;
            ordering        <= 1'b0;
            slicer_fail     <= '0;
            squelch_fail    <= 1'b0;
            frontend_fail   <= 1'b0;
            order_fail      <= 1'b0;
            line_mismatch   <= 1'b0;
            timeouts        <= '0;
            restarts        <= '0;
            train_cycles    <= '0;
            trial_step      <= P_SETTLE;
            trial_rung      <= '0;
            trials          <= '0;
            going_up        <= 1'b0;
            backing         <= 1'b0;
            best_rung       <= '0;
            best_total      <= '0;
            kept_rung       <= '0;
            kept            <= 1'b0;
            peak_moved      <= 1'b0;
            slots           <= '0;
            block_moves     <= '0;
            block_rises     <= '0;
            second_block    <= 1'b0;
            counting        <= 1'b0;
            peak_symbols    <= '0;
            peak_highs      <= '0;
            first_agree     <= '0;
            second_agree    <= '0;
            totalled        <= 1'b0;
            last_msb        <= 1'b0;
            last_msb_phase0 <= 1'b0;
            peak_fail       <= 1'b0;
            peak_timeout    <= 1'b0;
        end else begin
            launch <= 1'b0;
            step   <= 1'b0;
            if (stage_time != '1)
                stage_time <= stage_time + 13'd1;
            if (state != DONE && train_cycles != '1)
                train_cycles <= train_cycles + 16'd1;
            summing <= '0;
            for (int n = 0; n < 8; n++)
                if (summing[n])
                    total[16*n +: 16] <= total_next[16*(n / 4) +: 16];

            if (word_valid) begin
                last_msb        <= msb[31];
                last_msb_phase0 <= msb[15];
            end
            peak_fail     <= peak_fail && !clear_peak[0];
            peak_timeout  <= peak_timeout && !clear_peak[1];
            order_fail    <= order_fail && !clear_flags[0];
            line_mismatch <= line_mismatch && !clear_flags[1];
            timeouts      <= timeouts & ~clear_flags[8:2];

            // search steps: wait_len CKW after each change of trial, then a
            // window of words whose votes are summed
            if (launch || step) begin
                elapsed <= '0;
                votes   <= '0;
            end else begin
                if (elapsed != '1)
                    elapsed <= elapsed + 9'd1;
                if (elapsed >= {1'b0, wait_len})
                    votes <= votes_next;
                // not ==, so that a change of settle in mid-step cannot skip it; the
                // selection times its trials with elapsed, so it takes no steps
                if (state != PEAK && elapsed >= {1'b0, wait_len} + {1'b0, window} - 9'd1)
                    step <= 1'b1;
            end

            if (restart) begin
                enter(START, 1'b0);
                slicer_fail   <= '0;
                squelch_fail  <= 1'b0;
                frontend_fail <= 1'b0;
                zero          <= '0;
                relative      <= '0;
                front         <= '0;
                squelch_code  <= 6'd32;
                train_cycles  <= '0;
                kept          <= 1'b0;
                peak_moved    <= 1'b0;
                peak_fail     <= 1'b0;
                peak_timeout  <= 1'b0;
            end else if (timed_out) begin
                case (state)
                    SLC_A, SLC_B: timeouts[0] <= 1'b1;
                    SQ:           timeouts[1] <= 1'b1;
                    LINE:         timeouts[2] <= 1'b1;
                    FE:           timeouts[3] <= 1'b1;
                    FE_DATA:      timeouts[4] <= 1'b1;
                    ADAPT_1:      timeouts[5] <= 1'b1;
                    PEAK:         peak_timeout <= 1'b1;
                    default:      timeouts[6] <= 1'b1;
                endcase
                restore_presets();
                if (restarts != '1)
                    restarts <= restarts + 7'd1;
                enter(WAIT, 1'b0);
            end else begin
                case (state)
                    START:
                        if (word_valid)
                            enter(SLC_A, 1'b1);

                    SLC_A, SLC_B:
                        if (search_finished) begin
                            for (int k = 0; k < 8; k++)
                                if (active[k]) begin
                                    zero[9*k +: 9] <= search_fail[k] ? 9'd0 : search_result[9*k +: 9] ^ 9'h100;
                                    slicer_fail[k] <= search_fail[k];
                                end
                            if (state == SLC_A) begin
                                enter(SLC_B, 1'b1);
                            end else begin
                                restore_presets();
                                enter(SQ, 1'b1);
                            end
                        end

                    SQ:
                        if (search_done && !launch) begin
                            squelch_code <= squelch_failed ? 6'd32 : squelch_result;
                            squelch_fail <= squelch_failed;
                            visit        <= 2'd3;
                            enter(LINE, 1'b0);
                        end

                    LINE: begin
                        // A live line skips the shunt search. Signal at the slicers
                        // while the squelch stays quiet is flagged: the pins have not
                        // reached their common mode, or the squelch is wrong. Signal
                        // needs decisions beyond both presets, because a front-end
                        // offset beyond one of them puts every decision past it.
                        visit <= ~visit;
                        if (step) begin
                            if (votes[15:8] != '0) begin
                                enter(WAIT, 1'b0);
                            end else if (votes[23:16] >= LIVE_VOTES && votes[31:24] >= LIVE_VOTES) begin
                                line_mismatch <= 1'b1;
                                enter(WAIT, 1'b0);
                            end else begin
                                enter(FE, 1'b1);
                            end
                        end
                    end

                    FE:
                        if (sq) begin
                            // the line came alive, so the data pass sets the trim
                            enter(WAIT, 1'b0);
                        end else if (search_done && !launch) begin
                            front         <= front_failed ? 7'sd0 : 7'($signed({1'b0, front_result}) - 8'sd64);
                            frontend_fail <= front_failed;
                            enter(WAIT, 1'b0);
                        end

                    WAIT:
                        if (active_run >= HOLD_DATA) begin
                            quantile  <= Q_LOW;
                            fe_pass   <= '0;
                            fe_up     <= 1'b0;
                            fe_down   <= 1'b0;
                            data_fail <= 1'b0;
                            enter(FE_DATA, 1'b1);
                        end

                    FE_DATA:
                        if (line_lost) begin
                            if (restarts != '1)
                                restarts <= restarts + 7'd1;
                            enter(WAIT, 1'b0);
                        end else begin
                            case (quantile)
                                Q_LOW:
                                    if (search_finished) begin
                                        inner_low[8:0]   <= search_result[9*3 +: 9] ^ 9'h100;
                                        inner_high[17:9] <= search_result[9*7 +: 9] ^ 9'h100;
                                        if (search_fail[3] || search_fail[7])
                                            data_fail <= 1'b1;
                                        next_search(Q_HIGH);
                                    end
                                Q_HIGH:
                                    if (search_finished) begin
                                        inner_high[8:0] <= search_result[9*3 +: 9] ^ 9'h100;
                                        inner_low[17:9] <= search_result[9*7 +: 9] ^ 9'h100;
                                        if (search_fail[3] || search_fail[7])
                                            data_fail <= 1'b1;
                                        quantile  <= CENTRE;
                                        calc_step <= '0;
                                    end
                                CENTRE: if (curve_ready) begin
                                    // four inner levels less twice each error slicer's zero:
                                    // four times the centre of the levels, in 1/8 mV
                                    calc_step <= calc_step + 4'd1;
                                    case (calc_step)
                                        4'd0:    acc <= 18'(curve_out);
                                        4'd1,
                                        4'd2,
                                        4'd3:    acc <= acc + 18'(curve_out);
                                        4'd4,
                                        4'd5:    acc <= acc - twice;
                                        default: begin
                                            centre_negative <= acc < 0;
                                            remainder <= 18'(acc < 0 ? -acc : acc) + 18'({fe_step, 1'b0});
                                            quotient  <= '0;
                                            quantile  <= DIVIDE;
                                        end
                                    endcase
                                end
                                DIVIDE:
                                    if (fe_step != '0 && remainder >= 18'({fe_step, 2'b0}) && quotient != 8'd63) begin
                                        remainder <= remainder - 18'({fe_step, 2'b0});
                                        quotient  <= quotient + 8'd1;
                                    end else begin
                                        quantile <= APPLY;
                                    end
                                APPLY: begin
                                    // A one-step move straight back undoes the last one: the centre lies
                                    // between the two codes, within a step of either, so the trim stays.
                                    if (quotient == '0 || data_fail ||
                                        (quotient == 8'd1 && (centre_negative ? fe_down : fe_up))) begin
                                        // centred within half a trim step, or between two codes: preset and adapt
                                        if (data_fail) begin
                                            front         <= '0;
                                            frontend_fail <= 1'b1;
                                        end
                                        restore_presets();
                                        for (int p = 0; p < 2; p++) begin
                                            logic signed [11:0] one, two;
                                            one = 12'($signed(inner_low[9*p +: 9])) - 12'($signed(zero[9*(4*p + 3) +: 9]));
                                            two = 12'($signed(inner_high[9*p +: 9])) - 12'($signed(zero[9*(4*p + 3) +: 9]));
                                            estimate[10*(4*p)     +: 10] <= clamp_relative(2 * one - two);
                                            estimate[10*(4*p + 1) +: 10] <= clamp_relative(one);
                                            estimate[10*(4*p + 2) +: 10] <= clamp_relative(two);
                                            estimate[10*(4*p + 3) +: 10] <= clamp_relative(2 * two - one);
                                        end
                                        total   <= '0;
                                        updates <= '0;
                                        visit   <= '0;
                                        enter(ADAPT_1, 1'b0);
                                    end else if (fe_pass == LAST_FE_PASS ||
                                                 (front_moved > 8'sd63 && front == 7'sd63) ||
                                                 (front_moved < -8'sd63 && front == -7'sd63)) begin
                                        data_fail <= 1'b1;
                                    end else begin
                                        front   <= (front_moved > 8'sd63) ? 7'sd63 :
                                                   (front_moved < -8'sd63) ? -7'sd63 : 7'(front_moved);
                                        fe_pass <= fe_pass + 2'd1;
                                        fe_up   <= quotient == 8'd1 && centre_negative;
                                        fe_down <= quotient == 8'd1 && !centre_negative;
                                        next_search(Q_LOW);
                                    end
                                end
                                default: ;
                            endcase
                        end

                    PEAK:
                        if (line_lost) begin
                            fail_selection();
                        end else begin
                            // The estimates step sign-sign in every slot of the trial. Through
                            // the settling wait they move toward the new top level, so that
                            // the first block finds them near it, and through the count they
                            // dither about it, so that its error bits stay near half high.
                            if (peak_slot) begin
                                elapsed <= '0;
                                for (int p = 0; p < 2; p++)
                                    if (visit_rises[p] || visit_falls[p])
                                        estimate[10*(4*p + 3) +: 10] <= visit_moved[10*p +: 10];
                            end

                            case (trial_step)
                                P_SETTLE:
                                    if (slots == PEAK_SETTLE) begin
                                        trial_step <= P_CONVERGE;
                                        slots      <= '0;
                                    end else if (peak_slot) begin
                                        slots <= slots + 7'd1;
                                    end
                                P_CONVERGE:
                                    if (slots == PEAK_SLOTS) begin
                                        // a block's end: both estimates converged, or one more block
                                        if (pinned || (converged != 2'b11 && second_block)) begin
                                            fail_selection();
                                        end else if (converged == 2'b11) begin
                                            trial_step <= P_COUNT;
                                            elapsed    <= '0;
                                        end else begin
                                            second_block <= 1'b1;
                                            slots        <= '0;
                                            block_moves  <= '0;
                                            block_rises  <= '0;
                                        end
                                    end else if (peak_slot) begin
                                        for (int p = 0; p < 2; p++)
                                            if (visit_rises[p] || visit_falls[p]) begin
                                                block_moves[7*p +: 7] <= block_moves[7*p +: 7] + 7'd1;
                                                if (visit_rises[p])
                                                    block_rises[7*p +: 7] <= block_rises[7*p +: 7] + 7'd1;
                                            end
                                        slots <= slots + 7'd1;
                                    end
                                default:
                                    if (peak_symbols >= PEAK_SYMBOLS && !totalled) begin
                                        totalled <= 1'b1;
                                    end else if (peak_symbols >= PEAK_SYMBOLS) begin
                                        if (!trial_informative) begin
                                            fail_selection();
                                        end else if (trials == 2'd0) begin
                                            // first rung: a positive first count asks for more peaking
                                            best_rung  <= trial_rung;
                                            best_total <= trial_total;
                                            going_up   <= first_up;
                                            if (!first_up && !first_down || (first_up ? trial_rung == TOP_RUNG : trial_rung == '0))
                                                keep(trial_rung);
                                            else
                                                next_trial(first_up ? trial_rung + 3'd1 : trial_rung - 3'd1);
                                        end else if (backing) begin
                                            keep(trial_lower ? trial_rung : best_rung);
                                        end else if (trial_higher && trials == 2'd1) begin
                                            // The first step raised the sum, so the minimum may lie
                                            // beyond the first rung: that side is tried once.
                                            if (going_up ? trial_rung == 3'd1 : trial_rung == TOP_RUNG - 3'd1) begin
                                                keep(best_rung);
                                            end else begin
                                                backing <= 1'b1;
                                                next_trial(going_up ? trial_rung - 3'd2 : trial_rung + 3'd2);
                                            end
                                        end else if (!trial_lower) begin
                                            keep(best_rung);
                                        end else begin
                                            // A first count that turned against the walk stops it,
                                            // because a rung further on only adds to that post-cursor,
                                            // and its count, diluted by the decision errors of a closing
                                            // eye, can read lower although the eye is worse.
                                            best_rung  <= trial_rung;
                                            best_total <= trial_total;
                                            if (trials == 2'd3 || (going_up ? trial_rung == TOP_RUNG : trial_rung == '0) ||
                                                (going_up ? first_down : first_up))
                                                keep(trial_rung);
                                            else
                                                next_trial(going_up ? trial_rung + 3'd1 : trial_rung - 3'd1);
                                        end
                                    end else begin
                                        // every word counts once the last update of the
                                        // convergence has reached the error slicers
                                        if (counting) begin
                                            peak_symbols <= peak_symbols + 11'(top_count[4:0]) + 11'(top_count[9:5]);
                                            peak_highs   <= peak_highs + 11'(top_high[4:0]) + 11'(top_high[9:5]);
                                            first_agree  <= first_agree + 11'(top_agree[4:0]) + 11'(top_agree[9:5]);
                                            second_agree <= second_agree + 11'(tally_d[4:0]) + 11'(tally_d[9:5]);
                                        end
                                        if (peak_slot)
                                            counting <= 1'b1;
                                    end
                            endcase
                        end

                    ADAPT_1, ADAPT_2:
                        if (midpoints) begin
                            if (curve_ready) begin
                                calc_step <= calc_step + 4'd1;
                                case (calc_step)
                                    4'd0: acc <= 18'(curve_out);
                                    4'd1: acc <= acc + 18'(curve_out);
                                    4'd2: acc <= acc - twice;
                                    4'd3: begin
                                        // target: twice the midpoint voltage, moved to the data slicer's zero
                                        acc        <= acc + twice;
                                        found_code <= '0;
                                        probe_code <= 9'h100;
                                    end
                                    4'd13: gap_low <= acc - twice;
                                    4'd14: begin
                                        logic [8:0] code;
                                        // one rounding, to the code whose threshold lies nearer
                                        code = (found_code != 9'h1ff && twice - acc < gap_low) ?
                                               (found_code + 9'd1) ^ 9'h100 : found_code ^ 9'h100;
                                        for (int n = 0; n < 8; n++)
                                            if (n == 4*calc_phase + calc_slicer)
                                                relative[10*n +: 10] <= 10'($signed(code)) - 10'($signed(zero_data));
                                        calc_step <= '0;
                                        if (calc_index == 3'd5) begin
                                            // the level sums stay readable once training is done
                                            if (state == ADAPT_1 && !peak_fixed) begin
                                                // the first trial runs at CONTROL's rung from the
                                                // estimates where the first pass left them
                                                trial_rung <= first;
                                                trials     <= '0;
                                                backing    <= 1'b0;
                                                peak_moved <= 1'b0;
                                                begin_trial();
                                                enter(PEAK, 1'b0);
                                            end else if (state == ADAPT_1) begin
                                                peak_moved <= 1'b0;
                                                total   <= '0;
                                                updates <= '0;
                                                visit   <= '0;
                                                enter(ADAPT_2, 1'b0);
                                            end else begin
                                                enter(DONE, 1'b0);
                                            end
                                        end else begin
                                            calc_index <= calc_index + 3'd1;
                                        end
                                    end
                                    default: begin
                                        if (twice <= acc)
                                            found_code <= found_code | probe_code;
                                        probe_code <= probe_code >> 1;
                                    end
                                endcase
                            end
                        end else if (line_lost) begin
                            restore_presets();
                            if (restarts != '1)
                                restarts <= restarts + 7'd1;
                            enter(WAIT, 1'b0);
                        end else if (pass_done) begin
                            // the last update's sum lands one CKW after it; then each
                            // pair of neighbouring levels is checked, one a CKW
                            if (summing == '0) begin
                                if (!ordering) begin
                                    ordering   <= 1'b1;
                                    calc_index <= '0;
                                end else if (!spaced || (calc_index == 3'd5 && pinned)) begin
                                    // estimates out of order, too close or at the DAC's end:
                                    // the loop has not converged, so flag it and wait for fresh data
                                    order_fail <= 1'b1;
                                    restore_presets();
                                    if (restarts != '1)
                                        restarts <= restarts + 7'd1;
                                    enter(WAIT, 1'b0);
                                end else if (calc_index == 3'd5) begin
                                    ordering   <= 1'b0;
                                    midpoints  <= 1'b1;
                                    calc_step  <= '0;
                                    calc_index <= '0;
                                end else begin
                                    calc_index <= calc_index + 3'd1;
                                end
                            end
                        end else if (elapsed >= {5'd0, settle}) begin
                            // one word a visit, once the error code of this level has settled
                            for (int p = 0; p < 2; p++)
                                if (visit_seen[p] && visit_updates[7*p +: 7] != converge + AVERAGED)
                                    for (int l = 0; l < 4; l++)
                                        if (visit == 2'(l)) begin
                                            estimate[10*(4*p + l) +: 10] <= visit_moved[10*p +: 10];
                                            updates[7*(4*p + l) +: 7]    <= visit_updates[7*p +: 7] + 7'd1;
                                            if (visit_updates[7*p +: 7] >= converge)
                                                summing[4*p + l] <= 1'b1;
                                        end
                            visit   <= visit + 2'd1;
                            elapsed <= '0;
                            sum_moved <= visit_moved;
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
