`timescale 1ps/1ps
// DTC code, round((1 - r) * g)
module dtc_code (
    input  logic [15:0] r,       // accumulator residue
    input  logic [15:0] g,       // DTC codes per VCO period, 9.7 unsigned
    output logic [8:0]  d        // DTC code
);
    logic [16:0] one_minus_r;    // (1 - r) * 2^16, 0x10000 at r = 0
    logic [32:0] prod;           // (1 - r) * g * 2^23
    logic [9:0]  rounded;        // up to 512

    assign one_minus_r = 17'h10000 - {1'b0, r};
    assign prod        = one_minus_r * g;
    // round half up, then saturate
    assign rounded     = 10'((prod + 33'd4194304) >> 23);
    assign d           = (rounded > 10'd511) ? 9'd511 : rounded[8:0];
endmodule
