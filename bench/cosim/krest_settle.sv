`timescale 1ps/1ps
// d_cosim wrapper of the loop bench's settling run: the KREST logic and a behavioural divider
module krest_settle #(
    parameter int N_WORD = 24,
    parameter int F_WORD = 0,
    parameter int BAND   = 0,
    parameter int G_WORD = 26400,
    parameter int TRIM   = 32,
    parameter int MU     = 1,
    parameter int GEAR   = 3,
    parameter int CTRL   = 6,
    parameter int WAIT   = 4,
    parameter int M0     = 24       // the divider's first modulus
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic        div,
    input  logic        sense,
    input  logic        div_late,   // div delayed by its high time
    output logic [3:0]  p,
    output logic [8:0]  d,
    output logic [3:0]  b,
    output logic [5:0]  trim,
    output logic [4:0]  sc,
    output logic        preset,
    output logic        bfast,
    output logic        hold,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        out,
    output logic [13:0] target      // ring phase, in cycles, of div's next rising edge
);
    krest_cosim #(
        .N_WORD(N_WORD), .F_WORD(F_WORD), .BAND(BAND), .G_WORD(G_WORD), .TRIM(TRIM), .MU(MU),
        .GEAR(GEAR), .CTRL(CTRL), .WAIT(WAIT)
    ) u_cosim (
        .clk, .rst_n, .bb, .div, .sense, .p, .d, .b, .trim, .sc, .preset, .bfast, .hold, .lock,
        .cal_done, .cal_fail, .out
    );

    // modulus 16 + p, p latched on div's edge (DR-4); the target moves on a high time
    // later, which ends div's pulse
    logic [3:0] p_edge = 4'd0;
    always @(posedge div) p_edge <= p;

    initial target = 14'(M0);
    always @(posedge div_late) target <= target + 14'd16 + {10'd0, p_edge};
endmodule
