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
    output logic [15:0] r,       // residue, r/2^16 of a period
    output logic        c,       // carry of the addition that gave r
    output logic [3:0]  p        // modulus word N - 16 + c
);
    logic [16:0] sum;
    assign sum = {1'b0, r} + {1'b0, f};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r <= 16'd0;
            c <= 1'b0;
        end else if (en) begin
            r <= sum[15:0];
            c <= sum[16];
        end else begin
            r <= 16'd0;
            c <= 1'b0;
        end
    end

    // N - 16 is N's low four bits for N = 16...31
    assign p = n[3:0] + {3'd0, c};
endmodule
