// ============================================================================
// elbrx_search.sv   successive approximation with majority votes and flip check
// ============================================================================
module elbrx_search #(
    parameter int WIDTH = 9,
    parameter int SPAN  = 1              // distance of the flip check from the final index
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             check,      // end with the flip check around the final index
    input  logic             step,       // votes for the present trial are in count
    input  logic [7:0]       count,      // votes to move the index up
    input  logic [7:0]       target,     // move up while count exceeds it
    output logic [WIDTH-1:0] trial,
    output logic             done,
    output logic             fail,
    output logic [WIDTH-1:0] result
);

    localparam logic [WIDTH-1:0] TOP = '1;
    localparam logic [WIDTH-1:0] MSB = {1'b1, {(WIDTH-1){1'b0}}};
    localparam logic [WIDTH:0]   GAP = (WIDTH+1)'(SPAN);

    typedef enum logic [2:0] {IDLE, SEARCH, LOWER, UPPER, BELOW, ABOVE, FINISH} state_t;

    state_t           state;
    logic [WIDTH-1:0] found;
    logic [WIDTH-1:0] probe;
    logic [7:0]       count_lower;
    logic             keep;
    logic [8:0]       pair_votes;
    logic [WIDTH-1:0] chosen;
    logic [WIDTH-1:0] settled;
    logic [WIDTH:0]   below, above;

    assign keep       = count > target;
    assign pair_votes = {1'b0, count_lower} + {1'b0, count};
    // of the pair around the flip, the index whose vote lies nearer the target
    assign chosen     = (pair_votes > {target, 1'b0}) ? found + 1'b1 : found;
    assign settled    = keep ? (found | probe) : found;
    assign done       = state == FINISH;
    assign below      = {1'b0, result} - GAP;
    assign above      = {1'b0, result} + GAP;

    always_comb begin
        case (state)
            SEARCH:  trial = found | probe;
            UPPER:   trial = found + 1'b1;
            BELOW:   trial = below[WIDTH-1:0];
            ABOVE:   trial = above[WIDTH-1:0];
            FINISH:  trial = result;
            default: trial = found;
        endcase
    end

    // The flip is confirmed SPAN indices either side of the final one. Next to
    // the flip a majority of noisy decisions is a coin toss, so the slicers,
    // whose noise spans several codes, check four codes out.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            found       <= '0;
            probe       <= '0;
            count_lower <= '0;
            fail        <= 1'b0;
            result      <= '0;
        end else if (start) begin
            state <= SEARCH;
            found <= '0;
            probe <= MSB;
            fail  <= 1'b0;
        end else if (step) begin
            case (state)
                SEARCH: begin
                    probe <= probe >> 1;
                    if (keep)
                        found <= found | probe;
                    if (probe[0]) begin
                        if (check) begin
                            state <= LOWER;
                        end else begin
                            state  <= FINISH;
                            result <= settled;
                            fail   <= settled == '0 || settled == TOP;
                        end
                    end
                end
                LOWER: begin
                    count_lower <= count;
                    if (found == TOP) begin
                        state  <= FINISH;
                        result <= found;
                        fail   <= 1'b1;
                    end else begin
                        state <= UPPER;
                    end
                end
                UPPER: begin
                    result <= chosen;
                    if ({1'b0, chosen} < GAP || {1'b0, chosen} + GAP > {1'b0, TOP}) begin
                        // the final index lies at an end of the range
                        state <= FINISH;
                        fail  <= 1'b1;
                    end else begin
                        state <= BELOW;
                    end
                end
                BELOW: begin
                    state <= ABOVE;
                    fail  <= !keep;
                end
                ABOVE: begin
                    state <= FINISH;
                    fail  <= fail || keep;
                end
                default: ;
            endcase
        end
    end

endmodule
