`timescale 1ps/1ps
// Fractional accumulator
module acc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [4:0]  n,       // integer word N, 16...28 (N - 16 is n[3:0])
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [15:0] f,       // fractional word
    input  logic [22:0] ramp,    // SSC ramp R, 2^-24 of a period, below 1
    output logic [15:0] r,       // residue, r/2^16 of a period
    output logic        c,       // carry of the addition that gave r
    output logic [3:0]  p        // modulus word N_eff - 16 + c
);
    // word summed: {N, F, 8'h00} - R, 24-bit fraction, borrow into N
    logic [24:0] frac;
    logic [24:0] sum;
    logic [23:0] r_full;
    logic        borrow;
    assign frac = {1'b0, f, 8'h00} - {2'd0, ramp};
    assign sum  = {1'b0, r_full} + {1'b0, frac[23:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r_full <= 24'd0;
            c      <= 1'b0;
            borrow <= 1'b0;
        end else if (en) begin
            r_full <= sum[23:0];
            c      <= sum[24];
            borrow <= frac[24];
        end else begin
            r_full <= 24'd0;
            c      <= 1'b0;
            borrow <= 1'b0;
        end
    end
    assign r = r_full[23:8];

    // N - 16 is N's low four bits for N = 16...31; N_eff = N - borrow
    assign p = n[3:0] + {3'd0, c} - {3'd0, borrow};
endmodule
