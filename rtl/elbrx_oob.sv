// ============================================================================
// elbrx_oob.sv   OOB burst qualifier in spacing and timing modes
// ============================================================================
module elbrx_oob (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sq,           // squelch decision, already registered on CKW
    input  logic       hold,         // held in restart, squelch calibration and its settling
    input  logic       mode,         // 0 spacing, 1 timing
    input  logic [3:0] pairs,
    input  logic [2:0] gap,          // longest run of other decisions that is bridged, CKW
    input  logic [9:0] burst_min,
    input  logic [9:0] burst_max,
    input  logic [9:0] idle_min_0,
    input  logic [9:0] idle_max_0,
    input  logic [9:0] idle_min_1,
    input  logic [9:0] idle_max_1,
    input  logic [9:0] space_min_0,
    input  logic [9:0] space_max_0,
    input  logic [9:0] space_min_1,
    input  logic [9:0] space_max_1,
    input  logic [9:0] negation_0,
    input  logic [9:0] negation_1,
    output logic       detect,
    output logic       detect_class
);

    localparam logic [10:0] FULL = '1;

    logic        last;
    logic [10:0] run;
    logic [10:0] since;
    logic        started;
    logic        burst_ok;
    logic [3:0]  good;
    logic        sequence_class;
    logic        reported;
    logic [4:0]  setting;

    function automatic logic in_window(input logic [10:0] value, input logic [9:0] low,
                                    input logic [9:0] high);
        return value >= {1'b0, low} && value <= {1'b0, high};
    endfunction

    // ---- bridging -------------------------------------------------------
    // The squelch may miss or add a decision near its threshold. A run of at
    // most `gap` decisions that differ from the bridged level (last) is
    // ignored; the level changes at the gap + 1-th decision of a longer run,
    // so every burst edge moves by gap CKW alike, and the windows are
    // measured on the bridged level.
    logic [2:0]  against;                // decisions in a row that differ from last
    logic        level;                  // bridged level at this sample

    assign level = (sq != last && against >= gap) ? sq : last;

    logic        restart, rise, fall;
    logic [10:0] length;                 // length of the run that includes this sample
    logic        space_0, space_1, idle_0, idle_1, burst_in;
    logic [3:0]  pairs_needed;
    logic [9:0]  negation;

    assign restart      = hold || setting != {mode, pairs};
    assign rise         = level && !last;
    assign fall         = !level && last;
    assign length       = (level != last) ? 11'd1 : (run == FULL ? FULL : run + 11'd1);
    assign space_0      = in_window(since, space_min_0, space_max_0);
    assign space_1      = in_window(since, space_min_1, space_max_1);
    assign idle_0       = in_window(run, idle_min_0, idle_max_0);
    assign idle_1       = in_window(run, idle_min_1, idle_max_1);
    assign burst_in     = in_window(run, burst_min, burst_max);
    assign pairs_needed = (pairs < 4'd2) ? 4'd2 : pairs;
    assign negation     = sequence_class ? negation_1 : negation_0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last           <= 1'b1;
            against        <= '0;
            run            <= FULL;
            since          <= FULL;
            started        <= 1'b0;
            burst_ok       <= 1'b0;
            good           <= '0;
            sequence_class <= 1'b0;
            reported       <= 1'b0;
            setting        <= 5'b00100;
            detect         <= 1'b0;
            detect_class   <= 1'b0;
        end else if (restart) begin
            // A burst already under way when the hold ends is not taken as a start,
            // and a quiet line is taken as quiet from the start, without a run
            // of gap + 1 quiet decisions that a sequence may not leave
            last           <= sq;
            against        <= '0;
            run            <= FULL;
            since          <= FULL;
            started        <= 1'b0;
            burst_ok       <= 1'b0;
            good           <= '0;
            reported       <= 1'b0;
            setting        <= {mode, pairs};
            detect         <= 1'b0;
        end else begin
            last    <= level;
            against <= (sq == level) ? '0 : against + 3'd1;
            run     <= length;
            since   <= rise ? 11'd1 : (since == FULL ? FULL : since + 11'd1);
            detect  <= 1'b0;

            if (!mode) begin
                // ---- spacing mode: burst start to burst start only --------
                if (rise) begin
                    started <= 1'b1;
                    if (started && (space_0 || space_1)) begin
                        if (good == '0 || sequence_class == space_1) begin
                            good <= good + 4'd1;
                            if (good + 4'd1 >= pairs_needed && !reported) begin
                                detect       <= 1'b1;
                                detect_class <= space_1;
                                reported     <= 1'b1;
                            end
                        end else begin
                            good     <= 4'd1;
                            reported <= 1'b0;
                        end
                        sequence_class <= space_1;
                    end else begin
                        good     <= '0;
                        reported <= 1'b0;
                    end
                end else if (since > {1'b0, space_max_0} && since > {1'b0, space_max_1}) begin
                    good     <= '0;
                    reported <= 1'b0;
                end
            end else begin
                // ---- timing mode: burst, idle and negation ----------------
                if (fall) begin
                    started  <= 1'b1;
                    burst_ok <= burst_in;
                    if (!burst_in)
                        good <= '0;
                end else if (rise && started) begin
                    if (burst_ok && (idle_0 || idle_1)) begin
                        good           <= (good == '0 || sequence_class == idle_1) ? good + 4'd1 : 4'd1;
                        sequence_class <= idle_1;
                    end else begin
                        good <= '0;
                    end
                end else if (!level && burst_ok && good != '0 && length == {1'b0, negation}) begin
                    // negation: the idle after the last burst has reached its minimum
                    if (good + 4'd1 >= pairs_needed) begin
                        detect       <= 1'b1;
                        detect_class <= sequence_class;
                    end
                    good     <= '0;
                    burst_ok <= 1'b0;
                end
            end
        end
    end

endmodule
