`timescale 1ps/1ps
// Pump offset integrator
module offset (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,       // shortest integrator again
    input  logic       run,
    input  logic       fast,        // low: longest integrator
    input  logic       bb,          // 1: div rose before dref
    input  logic       load,
    input  logic [5:0] load_trim,
    output logic [5:0] trim         // I(vctrl) = (trim - 32) * unit
);
    // integrator length 8, 16, 32, 64 bb a trim step, longer at each change of direction
    // The loop answers a trim step only after some 50 cycles, so a short integrator
    // overshoots; lengthening it at each reversal ends that cycle. Locked: 64.
    logic [1:0]        level;
    logic signed [9:0] total, total_next, limit;
    logic              last_up;
    assign limit      = fast ? (10'sd8 <<< level) : 10'sd64;
    // div early: vctrl must fall, so the count runs down
    assign total_next = bb ? total - 10'sd1 : total + 10'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim    <= 6'd32;
            total   <= '0;
            level   <= '0;
            last_up <= 1'b0;
        end else if (load || start) begin
            if (load) trim <= load_trim;
            total <= '0;
            level <= '0;
        end else if (run) begin
            if (total_next >= limit || total_next <= -limit) begin
                total   <= '0;
                last_up <= (total_next > 0);
                if (last_up != (total_next > 0) && level != 2'd3) level <= level + 2'd1;
                if (total_next > 0 && trim != 6'd63) trim <= trim + 6'd1;
                if (total_next < 0 && trim != 6'd0)  trim <= trim - 6'd1;
            end else begin
                total <= total_next;
            end
        end
    end
endmodule
