`timescale 1ps/1ps
// Pump offset integrator, with the SSC slope term
module offset (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,       // shortest integrator again
    input  logic       run,
    input  logic       fast,        // low: longest integrator
    input  logic       bb,          // 1: div rose before dref
    input  logic       load,
    input  logic [5:0] load_trim,
    input  logic       slope_on,    // SSC ramp running; low: slope term cleared
    input  logic       down,        // the ramp's down half (frequency falling)
    output logic [5:0] trim         // I(vctrl) = (trim - 32) * unit
);
    localparam logic signed [9:0] SLOPE_LEN = 10'sd128;   // bb a slope step
    localparam logic signed [6:0] SLOPE_MAX = 7'sd63;

    // integrator length 8, 16, 32, 64 bb a trim step, longer at each change of direction
    // The loop answers a trim step only after some 50 cycles, so a short integrator
    // overshoots; lengthening it at each reversal ends that cycle. Locked: 64.
    logic [5:0]        base;
    logic [1:0]        level;
    logic signed [9:0] total, total_next, limit;
    logic              last_up;
    assign limit      = fast ? (10'sd8 <<< level) : 10'sd64;
    // div early: vctrl must fall, so the count runs down
    assign total_next = bb ? total - 10'sd1 : total + 10'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base    <= 6'd32;
            total   <= '0;
            level   <= '0;
            last_up <= 1'b0;
        end else if (load || start) begin
            if (load) base <= load_trim;
            total <= '0;
            level <= '0;
        end else if (run) begin
            if (total_next >= limit || total_next <= -limit) begin
                total   <= '0;
                last_up <= (total_next > 0);
                if (last_up != (total_next > 0) && level != 2'd3) level <= level + 2'd1;
                if (total_next > 0 && base != 6'd63) base <= base + 6'd1;
                if (total_next < 0 && base != 6'd0)  base <= base - 6'd1;
            end else begin
                total <= total_next;
            end
        end
    end

    // slope term s: bb against the ramp's direction, applied as +s in the down half and -s
    // in the up half
    logic signed [9:0] slope_total, slope_next;
    logic signed [6:0] s;
    assign slope_next = (bb == down) ? slope_total - 10'sd1 : slope_total + 10'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slope_total <= '0;
            s           <= '0;
        end else if (!slope_on || load || start) begin
            slope_total <= '0;
            s           <= '0;
        end else if (run) begin
            if (slope_next >= SLOPE_LEN || slope_next <= -SLOPE_LEN) begin
                slope_total <= '0;
                if (slope_next > 0 && s != SLOPE_MAX)  s <= s + 7'sd1;
                if (slope_next < 0 && s != -SLOPE_MAX) s <= s - 7'sd1;
            end else begin
                slope_total <= slope_next;
            end
        end
    end

    // trim = base +- s, within 0 ... 63
    logic signed [7:0] sum;
    assign sum  = $signed({2'b00, base}) + (down ? 8'(s) : -8'(s));
    assign trim = sum[7] ? 6'd0 : (sum > 8'sd63 ? 6'd63 : sum[5:0]);
endmodule
