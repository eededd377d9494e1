`timescale 1ps/1ps
// KREST logic top
module krest_logic (
    input  logic        clk,        // 250 MHz reference
    input  logic        rst_n,      // asynchronous, active low
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    input  logic        bb,         // 1: div rose before dref
    input  logic        div,        // asynchronous to clk
    input  logic        sense,      // 1: vdd above its average, latched on the falling edge
    output logic [3:0]  p,          // MMD modulus word
    output logic [8:0]  d,          // DTC code
    output logic [3:0]  b,          // ring band, 0 fastest
    output logic [5:0]  trim,       // pump trim, offset binary
    output logic [4:0]  sc,         // supply split code
    output logic        preset,
    output logic        bfast,
    output logic        hold,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        out
);
    // reset synchroniser
    logic rst_meta, rst_s;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {rst_s, rst_meta} <= 2'b00;
        else        {rst_s, rst_meta} <= {rst_meta, 1'b1};
    end

    // registers
    logic [4:0]  word_n;
    logic [15:0] word_f, set_g;
    logic [3:0]  set_band, mu, state;
    logic [5:0]  set_trim;
    logic [1:0]  set_gear;
    logic        band_override, freeze, park;
    logic [1:0]  ssc_code;
    logic        band_written, g_written, trim_written, gear_written, ssc_written;
    logic        scal_enable, scal_written;
    logic [1:0]  scal_blk;
    logic [4:0]  scal_thr, set_sc;
    logic        new_word, cold_start, resume_start, stop;

    logic [3:0]  band_code;
    logic [15:0] g;
    logic [5:0]  trim_code;
    logic [1:0]  gear;
    logic        lms_fail;
    logic        ssc_on, ssc_refused;
    logic [4:0]  sc_code;

    regs u_regs (
        .clk, .rst_n(rst_s), .addr, .wdata, .we, .rdata,
        .band_live(band_code), .g_live(g), .trim_live(trim_code), .gear_live(gear),
        .lock, .cal_done, .cal_fail(lms_fail), .hold, .bfast, .preset, .state,
        .ssc_on, .ssc_refused, .sc_live(sc_code),
        .n(word_n), .f(word_f), .band_override, .mu, .freeze, .park,
        .band(set_band), .g(set_g), .trim(set_trim), .gear(set_gear), .ssc(ssc_code),
        .scal_enable, .scal_blk, .scal_thr, .sc(set_sc),
        .band_written, .g_written, .trim_written, .gear_written, .ssc_written, .scal_written,
        .new_word, .cold_start, .resume_start, .stop
    );

    // bb settles within 1 ns of the dref edge: take it mid-cycle
    logic bb_q;
    always_ff @(negedge clk or negedge rst_s) begin
        if (!rst_s) bb_q <= 1'b0;
        else        bb_q <= bb;
    end

    // sense moves on the falling edge: take it once on the rising edge
    logic sense_q;
    always_ff @(posedge clk or negedge rst_s) begin
        if (!rst_s) sense_q <= 1'b0;
        else        sense_q <= sense;
    end

    // divider edges in the clk domain
    logic [11:0] div_edges;
    div_count u_div_count (.clk, .rst_n(rst_s), .div, .count(div_edges));

    // word in use
    // Integer words and words within 1/64 of one calibrate at the quarter of the same N.
    logic        integer_word, near_integer, quarter_word;
    logic [15:0] quarter_f, f_in_use;
    assign integer_word = (word_f == 16'd0);
    assign near_integer = !integer_word && (word_f <= 16'd1024 || word_f >= 16'd64512);
    assign quarter_f    = (word_f <= 16'd1024) ? 16'd16384 : 16'd49152;
    assign f_in_use     = quarter_word ? quarter_f : word_f;

    // sequencer
    logic band_done, searching, search_start, band_up, band_down;
    logic window, exact, over, window_restart, lock_arm, lock_mask;
    logic lms_clear, lms_start, lms_run, lms_tracking, converged, scale, scaled;
    logic offset_start, offset_run, offset_fast, resume_load, acc_en, locked_op;
    logic preset_q, hold_q, out_q;

    seq u_seq (
        .clk, .rst_n(rst_s), .cold_start, .resume_start, .stop, .new_word, .park,
        .near_integer, .integer_word, .ssc_on, .freeze, .band_done, .window, .exact, .over,
        .lock, .converged, .fail(lms_fail), .scaled,
        .state, .preset(preset_q), .hold(hold_q), .bfast, .out(out_q), .cal_done,
        .searching, .search_start, .band_up, .band_down, .window_restart, .lock_arm,
        .lock_mask, .lms_clear, .lms_start, .lms_run, .lms_tracking, .locked_op, .offset_start,
        .offset_run, .offset_fast, .quarter_word, .scale, .resume_load, .acc_en
    );

    // spread-spectrum ramp
    logic [22:0] ssc_ramp;
    logic        ssc_down;
    ssc u_ssc (
        .clk, .rst_n(rst_s), .code(ssc_code), .written(ssc_written), .new_word,
        .word({word_n, word_f}), .locked(locked_op), .go(lock && cal_done), .g,
        .ramp(ssc_ramp), .on(ssc_on), .down(ssc_down), .refused(ssc_refused)
    );

    band_search u_band_search (
        .clk, .rst_n(rst_s), .start(search_start), .active(searching),
        .override(band_override), .step_up(band_up), .step_down(band_down),
        .load(band_written || resume_load), .load_band(set_band), .count(div_edges),
        .band(band_code), .done(band_done)
    );

    lock_det u_lock_det (
        .clk, .rst_n(rst_s), .restart(window_restart), .arm(lock_arm), .mask(lock_mask),
        .count(div_edges), .bb(bb_q), .window, .exact, .over, .lock
    );

    offset u_offset (
        .clk, .rst_n(rst_s), .start(offset_start), .run(offset_run), .fast(offset_fast),
        .bb(bb_q),
        .load(trim_written || resume_load), .load_trim(set_trim),
        .slope_on(ssc_on), .down(ssc_down), .trim(trim_code)
    );

    // supply calibration: in locked operation after cal_done, the track released
    logic sc_run;
    assign sc_run = locked_op && lock && cal_done && !hold_q && !preset_q;

    supply_cal u_supply_cal (
        .clk, .rst_n(rst_s), .sense(sense_q), .bb(bb_q), .run(sc_run),
        .enable(scal_enable), .blk(scal_blk), .thr(scal_thr),
        .load(scal_written), .load_code(set_sc), .code(sc_code)
    );

    // accumulator
    logic [15:0] acc_r;
    logic [3:0]  p_next;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        acc_c;
    /* verilator lint_on UNUSEDSIGNAL */
    acc u_acc (
        .clk, .rst_n(rst_s), .en(acc_en), .n(word_n), .f(f_in_use), .ramp(ssc_ramp),
        .r(acc_r), .c(acc_c), .p(p_next)
    );

    lms u_lms (
        .clk, .rst_n(rst_s), .clear(lms_clear), .start(lms_start), .run(lms_run),
        .tracking(lms_tracking), .freeze,
        .load(g_written || gear_written || resume_load),
        .load_g(g_written || resume_load ? set_g : g),
        .load_gear(gear_written || resume_load ? set_gear : gear),
        .r(acc_r), .f(f_in_use), .ssc(ssc_on), .bb(bb_q), .mu, .scale,
        .word_from({word_n, quarter_f}), .word_to({word_n, word_f}),
        .g, .gear, .converged, .fail(lms_fail), .scaled
    );

    // DTC code, one cycle behind its p
    logic [8:0] d_next, d_pipe;
    dtc_code u_dtc_code (.r(acc_r), .g, .d(d_next));

    always_ff @(posedge clk or negedge rst_s) begin
        if (!rst_s) d_pipe <= 9'd0;
        else        d_pipe <= d_next;
    end

    // p and d launch on the falling edge
    always_ff @(negedge clk or negedge rst_s) begin
        if (!rst_s) begin
            p <= 4'd8;
            d <= 9'd0;
        end else begin
            p <= p_next;
            d <= d_pipe;
        end
    end

    // band, trim, supply code and control outputs
    always_ff @(posedge clk or negedge rst_s) begin
        if (!rst_s) begin
            b    <= 4'd0;
            trim <= 6'd32;
            sc   <= 5'd14;
        end else begin
            b    <= band_code;
            trim <= trim_code;
            sc   <= sc_code;
        end
    end
    assign preset   = preset_q;
    assign hold     = hold_q;
    assign out      = out_q;
    assign cal_fail = lms_fail;
endmodule
