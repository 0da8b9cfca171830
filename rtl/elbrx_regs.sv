// ============================================================================
// elbrx_regs.sv   APB register block on CKW
// ============================================================================
module elbrx_regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,

    // control
    output logic         restart,
    output logic         rung_write,     // CONTROL written, with its first rung in rung_value
    output logic [2:0]   rung_value,
    output logic         peak_fixed,     // selection off
    output logic [1:0]   clear_peak,     // write-one-to-clear of the selection's fail and time-out flags
    output logic [2:0]   oob_gap,
    output logic [1:0]   sq_ref_level,
    output logic         oob_mode,
    output logic [3:0]   oob_pairs,
    output logic [8:0]   thr_default,
    output logic [3:0]   settle,
    output logic [7:0]   sq_settle,
    output logic [7:0]   fe_step,
    output logic [461:0] curve,
    output logic [8:0]   clear_flags,
    output logic [9:0]   burst_min,
    output logic [9:0]   burst_max,
    output logic [9:0]   idle_min_0,
    output logic [9:0]   idle_max_0,
    output logic [9:0]   idle_min_1,
    output logic [9:0]   idle_max_1,
    output logic [9:0]   space_min_0,
    output logic [9:0]   space_max_0,
    output logic [9:0]   space_min_1,
    output logic [9:0]   space_max_1,
    output logic [9:0]   negation_0,
    output logic [9:0]   negation_1,
    output logic         prbs_clear,

    // status
    input  logic         trained,
    input  logic         done,
    input  logic [3:0]   stage,
    input  logic [7:0]   slicer_fail,
    input  logic         squelch_fail,
    input  logic         frontend_fail,
    input  logic         order_fail,
    input  logic         line_mismatch,
    input  logic [6:0]   timeouts,
    input  logic [6:0]   restarts,
    input  logic [15:0]  train_cycles,
    input  logic         oob_detect,
    input  logic         oob_class,
    input  logic         prbs_locked,
    input  logic         prbs_order,
    input  logic [15:0]  prbs_losses,
    input  logic [31:0]  prbs_errors,
    input  logic [71:0]  thr_code,
    input  logic [71:0]  zero_codes,
    input  logic [6:0]   fe_trim,
    input  logic [5:0]   sq_trim,
    input  logic [2:0]   first_rung,     // CONTROL's first rung, held by the training sequencer
    input  logic [2:0]   rung,           // rung in use
    input  logic [1:0]   ctle_peak,      // codes in use
    input  logic [1:0]   ctle2_peak,
    input  logic         peak_fail,
    input  logic         peak_timeout,
    input  logic [1:0]   sq_ref,
    input  logic         cal_slc,
    input  logic         cal_fe,
    input  logic         cal_sq,
    input  logic [127:0] level_sums
);

    // ---- addresses ---------------------------------------------------------
    localparam logic [7:0] CONTROL      = 8'h00;
    localparam logic [7:0] STATUS       = 8'h04;
    localparam logic [7:0] THRESHOLD    = 8'h08;
    localparam logic [7:0] TIMING       = 8'h0c;
    localparam logic [7:0] OOB_BURST    = 8'h10;
    localparam logic [7:0] OOB_IDLE_0   = 8'h14;
    localparam logic [7:0] OOB_IDLE_1   = 8'h18;
    localparam logic [7:0] OOB_SPACE_0  = 8'h1c;
    localparam logic [7:0] OOB_SPACE_1  = 8'h20;
    localparam logic [7:0] OOB_NEGATION = 8'h24;
    localparam logic [7:0] OOB_COUNT    = 8'h28;
    localparam logic [7:0] PRBS_STATUS  = 8'h2c;
    localparam logic [7:0] PRBS_ERRORS  = 8'h30;
    localparam logic [7:0] TRAIN_TIME   = 8'h34;
    localparam logic [7:0] OOB_GAP      = 8'h38;
    localparam logic [7:0] SLICER       = 8'h40;    // eight words
    localparam logic [7:0] TRIMS        = 8'h60;
    localparam logic [7:0] LEVEL        = 8'h64;    // eight words
    localparam logic [7:0] CURVE        = 8'h84;    // seventeen words, two points each

    // ---- reset values --------------------------------------------------------
    localparam logic [7:0] FE_STEP_RESET = 8'd34;   // front-end trim step, 1/8 mV

    logic        write;
    logic [15:0] oob_count_0, oob_count_1;
    logic [31:0] read_value;

    assign write      = psel && penable && pwrite;
    assign pready     = 1'b1;
    assign rung_write = write && paddr == CONTROL;
    assign rung_value = pwdata[13:11];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart      <= 1'b0;
            peak_fixed   <= 1'b0;
            clear_peak   <= '0;
            oob_gap      <= 3'd2;      // bridges a quiet run of up to 2 CKW inside a burst
            sq_ref_level <= 2'd2;
            oob_mode     <= 1'b0;
            oob_pairs    <= 4'd4;
            thr_default  <= 9'd74;
            settle       <= 4'd4;
            sq_settle    <= 8'd8;
            fe_step      <= FE_STEP_RESET;
            // a straight line of 1.8 mV a code, in 1/8 mV
            for (int i = 0; i < 33; i++)
                curve[14*i +: 14] <= 14'(((16 * i - 256) * 144) / 10);
            burst_min    <= 10'd41;
            burst_max    <= 10'd65;
            idle_min_0   <= 10'd147;
            idle_max_0   <= 10'd172;
            idle_min_1   <= 10'd467;
            idle_max_1   <= 10'd492;
            space_min_0  <= 10'd200;
            space_max_0  <= 10'd225;
            space_min_1  <= 10'd520;
            space_max_1  <= 10'd545;
            negation_0   <= 10'd175;
            negation_1   <= 10'd495;
            clear_flags  <= '0;
            prbs_clear   <= 1'b0;
            oob_count_0  <= '0;
            oob_count_1  <= '0;
        end else begin
            restart     <= 1'b0;
            clear_flags <= '0;
            clear_peak  <= '0;
            prbs_clear  <= 1'b0;

            if (oob_detect && !oob_class && oob_count_0 != '1)
                oob_count_0 <= oob_count_0 + 16'd1;
            if (oob_detect && oob_class && oob_count_1 != '1)
                oob_count_1 <= oob_count_1 + 16'd1;

            if (write) begin
                case (paddr)
                    CONTROL: begin
                        restart      <= pwdata[0];
                        sq_ref_level <= pwdata[4:3];
                        oob_mode     <= pwdata[5];
                        oob_pairs    <= pwdata[9:6];
                        peak_fixed   <= pwdata[10];
                    end
                    STATUS:       clear_flags <= pwdata[24:16];
                    THRESHOLD:    thr_default <= pwdata[8:0];
                    TIMING: begin
                        settle    <= pwdata[3:0];
                        sq_settle <= pwdata[15:8];
                        fe_step   <= pwdata[23:16];
                    end
                    OOB_BURST:    {burst_max, burst_min}     <= {pwdata[25:16], pwdata[9:0]};
                    OOB_IDLE_0:   {idle_max_0, idle_min_0}   <= {pwdata[25:16], pwdata[9:0]};
                    OOB_IDLE_1:   {idle_max_1, idle_min_1}   <= {pwdata[25:16], pwdata[9:0]};
                    OOB_SPACE_0:  {space_max_0, space_min_0} <= {pwdata[25:16], pwdata[9:0]};
                    OOB_SPACE_1:  {space_max_1, space_min_1} <= {pwdata[25:16], pwdata[9:0]};
                    OOB_NEGATION: {negation_1, negation_0}   <= {pwdata[25:16], pwdata[9:0]};
                    OOB_COUNT: begin
                        oob_count_0 <= '0;
                        oob_count_1 <= '0;
                    end
                    PRBS_ERRORS:  prbs_clear <= 1'b1;
                    TRIMS:        clear_peak <= pwdata[27:26];
                    OOB_GAP:      oob_gap    <= pwdata[2:0];
                    default:
                        // one comparison a word, not an indexed part-select, which
                        // synthesises to a shifter across the whole curve
                        for (int i = 0; i < 17; i++)
                            if (paddr == CURVE + 8'(4 * i)) begin
                                curve[28*i +: 14] <= pwdata[13:0];
                                if (i < 16)
                                    curve[28*i + 14 +: 14] <= pwdata[29:16];
                            end
                endcase
            end
        end
    end

    // ---- read-back ---------------------------------------------------------
    always_comb begin
        read_value = '0;
        case (paddr)
            CONTROL:      read_value = {18'd0, first_rung, peak_fixed, oob_pairs, oob_mode, sq_ref_level, 3'd0};
            STATUS:       read_value = {restarts, timeouts, line_mismatch, order_fail, frontend_fail,
                                        squelch_fail, slicer_fail, stage, done, trained};
            THRESHOLD:    read_value = {23'd0, thr_default};
            TIMING:       read_value = {8'd0, fe_step, sq_settle, 4'd0, settle};
            OOB_BURST:    read_value = {6'd0, burst_max, 6'd0, burst_min};
            OOB_IDLE_0:   read_value = {6'd0, idle_max_0, 6'd0, idle_min_0};
            OOB_IDLE_1:   read_value = {6'd0, idle_max_1, 6'd0, idle_min_1};
            OOB_SPACE_0:  read_value = {6'd0, space_max_0, 6'd0, space_min_0};
            OOB_SPACE_1:  read_value = {6'd0, space_max_1, 6'd0, space_min_1};
            OOB_NEGATION: read_value = {6'd0, negation_1, 6'd0, negation_0};
            OOB_COUNT:    read_value = {oob_count_1, oob_count_0};
            PRBS_STATUS:  read_value = {prbs_losses, 14'd0, prbs_order, prbs_locked};
            PRBS_ERRORS:  read_value = prbs_errors;
            TRAIN_TIME:   read_value = {16'd0, train_cycles};
            OOB_GAP:      read_value = {29'd0, oob_gap};
            TRIMS:        read_value = {1'b0, rung, peak_timeout, peak_fail, ctle_peak, 1'b0, cal_sq, cal_fe, cal_slc,
                                        ctle2_peak, sq_ref, 2'd0, sq_trim, 1'b0, fe_trim};
            default: begin
                for (int i = 0; i < 8; i++) begin
                    if (paddr == SLICER + 8'(4 * i))
                        read_value = {7'd0, zero_codes[9*i +: 9], 7'd0, thr_code[9*i +: 9]};
                    if (paddr == LEVEL + 8'(4 * i))
                        read_value = {{16{level_sums[16*i + 15]}}, level_sums[16*i +: 16]};
                end
                for (int i = 0; i < 16; i++)
                    if (paddr == CURVE + 8'(4 * i))
                        read_value = {2'd0, curve[28*i + 14 +: 14], 2'd0, curve[28*i +: 14]};
                if (paddr == CURVE + 8'h40)
                    read_value = {18'd0, curve[448 +: 14]};
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            prdata <= '0;
        else if (psel && !penable)
            prdata <= read_value;
    end

endmodule
