`timescale 1ps/1ps
// KREST supply calibration
module supply_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sense,      // 1: vdd above its own average
    input  logic       bb,         // 1: div rose before dref
    input  logic       run,        // locked operation after cal_done
    input  logic       enable,
    input  logic [1:0] blk,        // block of 2^(10 + 2 blk) cycles
    input  logic [4:0] thr,        // step threshold
    input  logic       load,       // code written while disabled
    input  logic [4:0] load_code,
    output logic [4:0] code
);
    localparam logic [4:0] RESET_CODE = 5'd14;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                code <= RESET_CODE;
        else if (load && !enable)  code <= load_code;
    end
endmodule
