// ============================================================================
// elbrx_search.sv   searches in lockstep: successive approximation with
//                   majority votes and flip check, one controller for all lanes
// ============================================================================
// The searches of a training stage start together and step together, so one
// controller holds their state, probe and step timing. Each lane keeps its own
// votes (count), its count at the lower flip code, its trial, result and fail
// bit, so the lanes still decide at once and a stage takes as long as one
// search. A lane that ends early (a flip at an end of the range) holds its
// result and fail bit while the others go on; the controller finishes as soon
// as every active lane has ended.
//
// Wide searches are 9-bit slicer codes, checked SPAN codes either side of the
// final one. A narrow search (narrow high at start) is a trim of 6 bits, or of
// 7 with seven high, checked one code either side; it runs on lanes 0 and 1,
// which the slicer searches leave free in the stages of the squelch and
// front-end trims.
module elbrx_search #(
    parameter int LANES = 6,
    parameter int SPAN  = 4              // distance of a wide search's flip check from its final index
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               narrow,   // at start: trim searches
    input  logic               seven,    // at start, with narrow: the trims have 7 bits
    input  logic               check,    // end with the flip check around the final index
    input  logic               step,     // votes for the present trial are in count
    input  logic [LANES-1:0]   active,   // lanes whose searches run; the others are left as they are
    input  logic [8*LANES-1:0] count,    // per lane, votes to move the index up
    input  logic [8*LANES-1:0] target,   // per lane, move up while count exceeds it
    output logic [9*LANES-1:0] trial,
    output logic               done,
    output logic [LANES-1:0]   fail,
    output logic [9*LANES-1:0] result
);

    typedef enum logic [2:0] {IDLE, SEARCH, LOWER, UPPER, BELOW, ABOVE, FINISH} state_t;

    // ---- controller, shared by the lanes -----------------------------------
    state_t     state;
    logic [8:0] probe;
    logic       short_range;             // the running searches are narrow
    logic       long_trim;               // and have 7 bits
    logic [8:0] top;
    logic [9:0] gap;
    logic [8:0] last_inner;              // highest final index with its check inside the range
    logic [LANES-1:0] ended;             // lane ended early, result and fail held
    logic [LANES-1:0] ends;              // lane ends on this step

    assign top        = !short_range ? 9'd511 : long_trim ? 9'd127 : 9'd63;
    assign gap        = short_range ? 10'd1 : 10'(SPAN);
    assign last_inner = top - 9'(gap);
    assign done = state == FINISH;

    // ---- lanes ---------------------------------------------------------------
    for (genvar k = 0; k < LANES; k++) begin : lane
        logic [8:0] found;
        logic [7:0] lower;               // votes at the code below the flip
        logic [8:0] held;                // result
        logic       failed, out, keep;
        logic [7:0] votes, goal;
        logic [8:0] pair_votes, chosen, settled;
        logic [9:0] moved;

        assign votes      = count[8*k +: 8];
        assign goal       = target[8*k +: 8];
        assign keep       = votes > goal;
        assign pair_votes = {1'b0, lower} + {1'b0, votes};
        // of the pair around the flip, the index whose vote lies nearer the target
        assign chosen     = (pair_votes > {goal, 1'b0}) ? found + 9'd1 : found;
        assign settled    = keep ? (found | probe) : found;
        // one adder for the trials either side of the final index
        assign moved      = (state == BELOW) ? {1'b0, held} - gap : {1'b0, held} + gap;
        assign result[9*k +: 9] = held;
        assign fail[k]    = failed;
        assign ended[k]   = out;

        always_comb begin
            ends[k] = 1'b0;
            if (active[k] && !out)
                case (state)
                    SEARCH:  ends[k] = probe[0] && !check;
                    LOWER:   ends[k] = found == top;
                    UPPER:   ends[k] = {1'b0, chosen} < gap || chosen > last_inner;
                    default: ;
                endcase
            if (out || state == FINISH)
                trial[9*k +: 9] = held;
            else
                case (state)
                    SEARCH:       trial[9*k +: 9] = found | probe;
                    UPPER:        trial[9*k +: 9] = found + 9'd1;
                    BELOW, ABOVE: trial[9*k +: 9] = moved[8:0];
                    default:      trial[9*k +: 9] = found;
                endcase
        end

        // The flip is confirmed SPAN indices either side of the final one. Next
        // to the flip a majority of noisy decisions is a coin toss, so the
        // slicers, whose noise spans several codes, check four codes out.
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                found  <= '0;
                lower  <= '0;
                held   <= '0;
                failed <= 1'b0;
                out    <= 1'b0;
            end else if (start) begin
                found  <= '0;
                failed <= 1'b0;
                out    <= 1'b0;
            end else if (step && active[k] && !out) begin
                out <= ends[k];
                case (state)
                    SEARCH: begin
                        if (keep)
                            found <= found | probe;
                        if (probe[0] && !check) begin
                            held   <= settled;
                            failed <= settled == '0 || settled == top;
                        end
                    end
                    LOWER: begin
                        lower <= votes;
                        if (found == top) begin
                            held   <= found;
                            failed <= 1'b1;
                        end
                    end
                    UPPER: begin
                        held <= chosen;
                        // the final index lies at an end of the range
                        if (ends[k])
                            failed <= 1'b1;
                    end
                    BELOW:   failed <= !keep;
                    ABOVE:   failed <= failed || keep;
                    default: ;
                endcase
            end
        end
    end

    // ---- controller ----------------------------------------------------------
    logic all_ended;
    assign all_ended = ((ended | ends) & active) == active;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            probe       <= '0;
            short_range <= 1'b0;
            long_trim   <= 1'b0;
        end else if (start) begin
            state       <= SEARCH;
            probe       <= !narrow ? 9'h100 : seven ? 9'h040 : 9'h020;
            short_range <= narrow;
            long_trim   <= seven;
        end else if (step) begin
            case (state)
                SEARCH: begin
                    probe <= probe >> 1;
                    if (probe[0] && check)
                        state <= LOWER;
                    else if (probe[0])
                        state <= FINISH;
                end
                LOWER:
                    if (all_ended)
                        state <= FINISH;
                    else
                        state <= UPPER;
                UPPER:
                    if (all_ended)
                        state <= FINISH;
                    else
                        state <= BELOW;
                BELOW:   state <= ABOVE;
                ABOVE:   state <= FINISH;
                default: ;
            endcase
        end
    end

endmodule
