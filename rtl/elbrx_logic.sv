// ============================================================================
// elbrx_logic.sv   receiver slice logic, top level
// ============================================================================
module elbrx_logic (
    input  logic        ck2g,
    input  logic        ckw,
    input  logic        rst_n,
    input  logic [7:0]  d_msb,
    input  logic [7:0]  d_lsb,
    input  logic [7:0]  d_err,
    input  logic        sq_active,
    output logic [71:0] thr_code,
    output logic [6:0]  fe_trim,
    output logic [5:0]  sq_trim,
    output logic [1:0]  sq_ref,
    output logic        cal_slc,
    output logic        cal_fe,
    output logic        cal_sq,
    output logic [1:0]  ctle_peak,
    output logic [1:0]  ctle2_peak,
    output logic [63:0] rx_word,
    output logic        rx_valid,
    output logic        trained,
    output logic        oob_detect,
    output logic        oob_class,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready
);

    logic         rst_logic_n;
    logic [31:0]  word_msb, word_lsb, word_err;
    logic         word_valid;
    logic         sq;
    logic [6:0]   oob_settle;
    logic         oob_hold;

    logic         restart, oob_mode, prbs_clear;
    logic [1:0]   clear_peak;
    logic         rung_write;
    logic [2:0]   rung_value, first_rung, rung;
    logic         peak_fixed, peak_fail, peak_timeout;
    logic [2:0]   oob_gap;
    logic [1:0]   sq_ref_level;
    logic [3:0]   oob_pairs, settle, stage;
    logic [8:0]   thr_default;
    logic [7:0]   sq_settle, fe_step;
    logic [8:0]   clear_flags;
    logic [9:0]   burst_min, burst_max, idle_min_0, idle_max_0, idle_min_1, idle_max_1;
    logic [9:0]   space_min_0, space_max_0, space_min_1, space_max_1, negation_0, negation_1;
    logic [7:0]   slicer_fail;
    logic [6:0]   restarts;
    logic         squelch_fail, frontend_fail, order_fail, line_mismatch;
    logic [6:0]   timeouts;
    logic [15:0]  train_cycles, prbs_losses;
    logic [71:0]  zero_codes;
    logic [127:0] level_sums;
    logic [461:0] curve;
    logic         prbs_locked, prbs_order;
    logic [31:0]  prbs_errors;

    elbrx_reset reset (.ckw(ckw), .rst_n(rst_n), .rst_logic_n(rst_logic_n));

    elbrx_deser deser (
        .ck2g(ck2g), .ckw(ckw), .rst_n(rst_logic_n),
        .d_msb(d_msb), .d_lsb(d_lsb), .d_err(d_err),
        .word_msb(word_msb), .word_lsb(word_lsb), .word_err(word_err), .word_valid(word_valid));

    // ---- received word -----------------------------------------------------
    for (genvar k = 0; k < 32; k++) begin : symbols
        assign rx_word[2*k +: 2] = {word_msb[k], word_lsb[k]};
    end
    assign rx_valid = word_valid;

    // ---- squelch decision and OOB hold -------------------------------------
    // The qualifier stays in reset through the squelch trim and 64 CKW after
    // it, because the trim steps toggle sq_active like bursts.
    always_ff @(posedge ckw or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            sq         <= 1'b0;
            oob_settle <= '0;
        end else begin
            sq <= sq_active;
            if (cal_sq)
                oob_settle <= '0;
            else if (!oob_settle[6])
                oob_settle <= oob_settle + 7'd1;
        end
    end

    assign oob_hold = cal_sq || !oob_settle[6];

    elbrx_train train (
        .clk(ckw), .rst_n(rst_logic_n), .restart(restart), .word_valid(word_valid),
        .word_msb(word_msb), .word_lsb(word_lsb), .word_err(word_err), .sq(sq),
        .thr_default(thr_default), .settle(settle), .sq_settle(sq_settle), .fe_step(fe_step), .curve(curve),
        .sq_ref_level(sq_ref_level), .clear_flags(clear_flags),
        .rung_write(rung_write), .rung_value(rung_value), .peak_fixed(peak_fixed), .clear_peak(clear_peak),
        .thr_code(thr_code), .fe_trim(fe_trim), .sq_trim(sq_trim), .sq_ref(sq_ref),
        .cal_slc(cal_slc), .cal_fe(cal_fe), .cal_sq(cal_sq), .ctle_peak(ctle_peak), .ctle2_peak(ctle2_peak),
        .rung(rung), .first_rung(first_rung), .trained(trained), .stage(stage),
        .slicer_fail(slicer_fail), .squelch_fail(squelch_fail), .frontend_fail(frontend_fail),
        .order_fail(order_fail), .line_mismatch(line_mismatch), .peak_fail(peak_fail),
        .peak_timeout(peak_timeout), .timeouts(timeouts),
        .restarts(restarts), .train_cycles(train_cycles), .zero_codes(zero_codes), .level_sums(level_sums));

    elbrx_oob oob (
        .clk(ckw), .rst_n(rst_logic_n), .sq(sq), .hold(oob_hold), .mode(oob_mode), .pairs(oob_pairs), .gap(oob_gap),
        .burst_min(burst_min), .burst_max(burst_max),
        .idle_min_0(idle_min_0), .idle_max_0(idle_max_0), .idle_min_1(idle_min_1), .idle_max_1(idle_max_1),
        .space_min_0(space_min_0), .space_max_0(space_max_0),
        .space_min_1(space_min_1), .space_max_1(space_max_1),
        .negation_0(negation_0), .negation_1(negation_1),
        .detect(oob_detect), .detect_class(oob_class));

    elbrx_prbs prbs (
        .clk(ckw), .rst_n(rst_logic_n), .valid(word_valid), .word_msb(word_msb), .word_lsb(word_lsb),
        .clear(prbs_clear), .locked(prbs_locked), .order(prbs_order), .errors(prbs_errors),
        .losses(prbs_losses));

    elbrx_regs regs (
        .clk(ckw), .rst_n(rst_logic_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready),
        .restart(restart), .rung_write(rung_write), .rung_value(rung_value), .peak_fixed(peak_fixed),
        .clear_peak(clear_peak),
        .oob_gap(oob_gap), .sq_ref_level(sq_ref_level), .oob_mode(oob_mode),
        .oob_pairs(oob_pairs), .thr_default(thr_default), .settle(settle), .sq_settle(sq_settle),
        .fe_step(fe_step), .curve(curve), .clear_flags(clear_flags),
        .burst_min(burst_min), .burst_max(burst_max),
        .idle_min_0(idle_min_0), .idle_max_0(idle_max_0), .idle_min_1(idle_min_1), .idle_max_1(idle_max_1),
        .space_min_0(space_min_0), .space_max_0(space_max_0),
        .space_min_1(space_min_1), .space_max_1(space_max_1),
        .negation_0(negation_0), .negation_1(negation_1), .prbs_clear(prbs_clear),
        .trained(trained), .done(stage == 4'd10), .stage(stage), .slicer_fail(slicer_fail),
        .squelch_fail(squelch_fail), .frontend_fail(frontend_fail), .order_fail(order_fail),
        .line_mismatch(line_mismatch), .timeouts(timeouts), .restarts(restarts), .train_cycles(train_cycles),
        .oob_detect(oob_detect), .oob_class(oob_class),
        .prbs_locked(prbs_locked), .prbs_order(prbs_order), .prbs_losses(prbs_losses),
        .prbs_errors(prbs_errors), .thr_code(thr_code), .zero_codes(zero_codes),
        .fe_trim(fe_trim), .sq_trim(sq_trim), .sq_ref(sq_ref),
        .first_rung(first_rung), .rung(rung), .ctle_peak(ctle_peak), .ctle2_peak(ctle2_peak),
        .peak_fail(peak_fail), .peak_timeout(peak_timeout),
        .cal_slc(cal_slc), .cal_fe(cal_fe), .cal_sq(cal_sq), .level_sums(level_sums));

endmodule
