`timescale 1ps/1ps
// Spread-spectrum ramp, triangular down-spread
module ssc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  code,        // 0 off, 1 0.25 %, 2 0.5 %, 3 refused
    input  logic        written,     // SSC written
    input  logic        new_word,    // N or F written
    input  logic [20:0] word,        // W = N 2^16 + F
    input  logic        locked,      // locked operation
    input  logic        go,          // lock and cal_done
    input  logic [15:0] g,           // DTC codes per VCO period, 9.7
    output logic [22:0] ramp,        // R, 2^-24 of a period, taken from the word
    output logic        on,          // running or returning
    output logic        down,        // R rising: the frequency falls
    output logic        refused
);
    localparam logic [22:0] K        = 23'd5497559;   // ceil(2^34 / 3125)
    localparam logic [11:0] HALF_END = 12'd3999;      // 4000 cycles a half
    localparam logic [4:0]  N_MIN    = 5'd16;         // the divider's least modulus
    localparam logic [15:0] G_LIM_1  = 16'd65244;     // G_MAX (1 - 0.25 %)
    localparam logic [15:0] G_LIM_2  = 16'd65080;     // G_MAX (1 - 0.5 %)

    // step = round(W 2^8 depth / 4000) = round(W / 3125) or round(W / 6250)
    //      = round(W K / 2^34) or round(W K / 2^35)
    // W K by shift-and-add over W's bits, each shifted-out bit dropped: prod = floor(W K / 2^21)
    logic        busy, rounding, checking, ready, short_q;
    logic [1:0]  code_q;
    logic [4:0]  bit_index;
    logic [22:0] prod;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [23:0] prod_sum;         // its LSB is the bit dropped
    /* verilator lint_on UNUSEDSIGNAL */
    logic [11:0] half_steps;
    logic [10:0] step, step_run;
    assign prod_sum   = {1'b0, prod} + (word[bit_index] ? {1'b0, K} : 24'd0);
    assign half_steps = 12'(prod >> (code_q[1] ? 5'd12 : 5'd13));

    // lowest swept word: W 2^8 - 4000 step, whose N must stay at 16 or above
    logic [22:0] span;
    logic        depth_ok, low_short, g_ok, enabled, start;
    assign span      = ({12'd0, step} << 12) - ({12'd0, step} << 6) - ({12'd0, step} << 5);
    assign low_short = ({word, 8'h00} < {N_MIN, 24'd0} + {6'd0, span});
    // the step in hand is this code's (the strobe comes a cycle after the register)
    assign depth_ok  = (code == 2'd1 || code == 2'd2) && ready && (code == code_q);
    // g at the lowest frequency, g W / W_low, within the DTC's last code
    assign g_ok      = (g <= (code_q[1] ? G_LIM_2 : G_LIM_1));

    logic        refused_g, turn_end, at_zero;
    logic [11:0] count;
    assign turn_end = on && !down && (count == HALF_END);
    assign at_zero  = !on || turn_end;
    assign enabled  = depth_ok && !short_q && !refused_g && !written;
    assign start    = enabled && locked && go && g_ok;
    assign refused  = (code == 2'd3) || (depth_ok && short_q) || refused_g;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            rounding  <= 1'b0;
            checking  <= 1'b0;
            ready     <= 1'b0;
            short_q   <= 1'b0;
            code_q    <= '0;
            bit_index <= '0;
            prod      <= '0;
            step      <= '0;
        end else if (written || new_word) begin
            busy      <= 1'b1;
            rounding  <= 1'b0;
            checking  <= 1'b0;
            ready     <= 1'b0;
            code_q    <= code;
            bit_index <= '0;
            prod      <= '0;
        end else if (busy) begin
            prod <= prod_sum[23:1];
            if (bit_index == 5'd20) begin
                busy     <= 1'b0;
                rounding <= 1'b1;
            end else begin
                bit_index <= bit_index + 5'd1;
            end
        end else if (rounding) begin
            rounding <= 1'b0;
            checking <= 1'b1;
            step     <= 11'((half_steps + 12'd1) >> 1);
        end else if (checking) begin
            checking <= 1'b0;
            ready    <= 1'b1;
            short_q  <= low_short;
        end
    end

    // ramp: 4000 cycles R rising, 4000 falling, from 0 in locked operation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            on        <= 1'b0;
            down      <= 1'b0;
            count     <= '0;
            ramp      <= '0;
            step_run  <= '0;
            refused_g <= 1'b0;
        end else begin
            if (written || new_word) refused_g <= 1'b0;
            else if (at_zero && enabled && locked && go && !g_ok) refused_g <= 1'b1;

            // a new word or a loss of lock: back to 0 at once
            if (new_word || !locked) begin
                on    <= 1'b0;
                down  <= 1'b0;
                count <= '0;
                ramp  <= '0;
            end else if (!on) begin
                if (start) begin
                    on       <= 1'b1;
                    down     <= 1'b1;
                    count    <= '0;
                    step_run <= step;
                end
            end else begin
                count <= (count == HALF_END) ? 12'd0 : count + 12'd1;
                if (down) begin
                    ramp <= ramp + {12'd0, step_run};
                    if (count == HALF_END) down <= 1'b0;
                end else begin
                    ramp <= ramp - {12'd0, step_run};
                    // R is back at 0: the next period, or off
                    if (turn_end) begin
                        if (start) begin
                            down     <= 1'b1;
                            step_run <= step;
                        end else begin
                            on <= 1'b0;
                        end
                    end
                end
            end
        end
    end
endmodule
