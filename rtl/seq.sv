`timescale 1ps/1ps
// Start-up sequencer
module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cold_start,
    input  logic       resume_start,
    input  logic       stop,
    input  logic       new_word,      // N or F written
    input  logic       park,          // hold stays high in locked operation
    input  logic       near_integer,  // calibrate at the nearby quarter word
    input  logic       integer_word,  // F = 0: calibrate at the quarter word too
    input  logic       ssc_on,        // SSC ramp running: the LMS tracks
    input  logic       freeze,        // g held: nothing to calibrate
    input  logic       band_done,
    input  logic       window,
    input  logic       exact,
    input  logic       over,
    input  logic       lock,
    input  logic       converged,
    input  logic       fail,
    input  logic       scaled,
    output logic [3:0] state,
    output logic       preset,
    output logic       hold,
    output logic       bfast,
    output logic       out,
    output logic       cal_done,
    output logic       searching,
    output logic       search_start,
    output logic       band_up,
    output logic       band_down,
    output logic       window_restart,
    output logic       lock_arm,
    output logic       lock_mask,
    output logic       lms_clear,
    output logic       lms_start,
    output logic       lms_run,
    output logic       lms_tracking,
    output logic       locked_op,     // locked operation
    output logic       offset_start,
    output logic       offset_run,
    output logic       offset_fast,
    output logic       quarter_word,  // the calibration word is in use
    output logic       scale,
    output logic       resume_load,
    output logic       acc_en
);
    localparam logic [3:0] IDLE = 4'd0, WAIT = 4'd1, SEARCH = 4'd2, ACQUIRE = 4'd3,
                           OFFSET = 4'd4, CALIBRATE = 4'd5, SCALE = 4'd6, SETTLE = 4'd7,
                           LOCKED = 4'd8;

    localparam logic [7:0] WAIT_END   = 8'd249;    // 1 us bias wait
    localparam logic [7:0] FAST_END   = 8'd237;    // bfast falls 50 ns before the wait ends
    localparam logic [7:0] OFFSET_END = 8'd255;    // offset loop alone for 1 us
    localparam logic [7:0] PRESET_END = 8'd63;     // preset again after a band step
    localparam logic [1:0] TIMEOUT    = 2'd2;      // failed windows, less one, before a band step

    logic [7:0] timer;
    logic [1:0] misses;
    logic       represet, resumed, lost;

    // a count error once acquired, or no lock in three windows after resume
    always_comb begin
        lost = 1'b0;
        if (window && !exact && (state == OFFSET || state == CALIBRATE || state == SCALE))
            lost = 1'b1;
        if (window && state == LOCKED) begin
            if (!exact && (lock || !resumed)) lost = 1'b1;
            if (resumed && !lock && misses == TIMEOUT) lost = 1'b1;
        end
    end

    // next state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= WAIT;
            timer          <= '0;
            misses         <= '0;
            represet       <= 1'b0;
            resumed        <= 1'b0;
            quarter_word   <= 1'b0;
            search_start   <= 1'b0;
            band_up        <= 1'b0;
            band_down      <= 1'b0;
            window_restart <= 1'b0;
            lms_clear      <= 1'b0;
            lms_start      <= 1'b0;
            offset_start   <= 1'b0;
            scale          <= 1'b0;
            resume_load    <= 1'b0;
        end else begin
            search_start   <= 1'b0;
            band_up        <= 1'b0;
            band_down      <= 1'b0;
            window_restart <= 1'b0;
            lms_clear      <= 1'b0;
            lms_start      <= 1'b0;
            offset_start   <= 1'b0;
            scale          <= 1'b0;
            resume_load    <= 1'b0;
            timer          <= timer + 8'd1;

            if (stop) begin
                state        <= IDLE;
                resumed      <= 1'b0;
                quarter_word <= 1'b0;
                lms_clear    <= 1'b1;
            end else if (resume_start) begin
                state          <= LOCKED;
                resumed        <= 1'b1;
                misses         <= '0;
                quarter_word   <= 1'b0;
                resume_load    <= 1'b1;
                window_restart <= 1'b1;
            end else if (cold_start || lost || (new_word && state != IDLE)) begin
                state        <= WAIT;
                timer        <= '0;
                resumed      <= 1'b0;
                quarter_word <= (near_integer || integer_word) && !freeze;
                lms_clear    <= 1'b1;
            end else begin
                case (state)
                    WAIT: if (timer == WAIT_END) begin
                        state        <= SEARCH;
                        search_start <= 1'b1;
                    end

                    SEARCH: if (band_done) begin
                        state          <= ACQUIRE;
                        represet       <= 1'b0;
                        misses         <= '0;
                        window_restart <= 1'b1;
                    end

                    // step the band by the count's sign when no window comes out exact
                    ACQUIRE: if (represet) begin
                        if (timer == PRESET_END) begin
                            represet       <= 1'b0;
                            window_restart <= 1'b1;
                        end
                    end else if (window) begin
                        if (exact) begin
                            state        <= OFFSET;
                            timer        <= '0;
                            offset_start <= 1'b1;
                        end else if (misses == TIMEOUT) begin
                            band_up   <= over;
                            band_down <= !over;
                            represet  <= 1'b1;
                            misses    <= '0;
                            timer     <= '0;
                        end else begin
                            misses <= misses + 2'd1;
                        end
                    end

                    OFFSET: if (timer == OFFSET_END) begin
                        if (freeze) begin
                            state <= LOCKED;
                        end else begin
                            state     <= CALIBRATE;
                            lms_start <= 1'b1;
                        end
                    end

                    // a failed calibration still returns to the word asked for
                    CALIBRATE: if (fail) begin
                        if (quarter_word) begin
                            state          <= SETTLE;
                            quarter_word   <= 1'b0;
                            window_restart <= 1'b1;
                        end else begin
                            state <= LOCKED;
                        end
                    end else if (converged) begin
                        if (quarter_word) begin
                            state <= SCALE;
                            scale <= 1'b1;
                        end else begin
                            state <= LOCKED;
                        end
                    end

                    // back to the word asked for, g scaled by the period ratio
                    SCALE: if (scaled) begin
                        state          <= SETTLE;
                        quarter_word   <= 1'b0;
                        window_restart <= 1'b1;
                    end

                    SETTLE: if (window) state <= LOCKED;

                    LOCKED: if (window && resumed && !lock) misses <= misses + 2'd1;

                    default: ;
                endcase
            end
        end
    end

    // outputs of the state
    assign searching   = (state == SEARCH);
    assign lock_arm    = (state == CALIBRATE || state == SCALE || state == SETTLE ||
                          state == LOCKED);
    assign lock_mask   = (state == SCALE || state == SETTLE);
    assign lms_run     = (state == CALIBRATE) ||
                         (state == LOCKED && (ssc_on || (!near_integer && !integer_word)));
    assign lms_tracking = (state == LOCKED);
    assign locked_op   = (state == LOCKED);
    assign offset_run  = (state == OFFSET || lock_arm);
    assign offset_fast = (state == OFFSET || state == CALIBRATE);
    assign acc_en      = (state != IDLE && state != WAIT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset   <= 1'b1;
            hold     <= 1'b1;
            out      <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            preset   <= (state == IDLE || state == WAIT || state == SEARCH ||
                         (state == ACQUIRE && represet));
            hold     <= !(state == LOCKED && !park);
            out      <= (state == LOCKED && lock);
            cal_done <= (state == LOCKED && !fail && (cal_done || lock));
        end
    end

    // bfast moves on the falling edge, as the bias check assumes
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) bfast <= 1'b1;
        else        bfast <= (state == IDLE || (state == WAIT && timer < FAST_END));
    end
endmodule
