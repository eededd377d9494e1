`timescale 1ps/1ps
// SSC check's logic alone: the loop bench's wrapper clocked edge by edge
module ssc_check_tb #(
    parameter int SSC    = 2,
    parameter int LOCK   = 1,
    parameter int EDGES  = 80,
    parameter int BB     = 1,
    parameter int G_WORD = 20928
);
    logic       clk = 1'b0, rst_n = 1'b1, div = 1'b0;
    logic       bb = 1'(BB), sense = 1'b0;
    logic [3:0] p, b;
    logic [8:0] d;
    logic [5:0] trim;
    logic [4:0] sc;
    logic       preset, bfast, hold, lock, cal_done, cal_fail, out;

    // the loop bench's resume state, as its build_logic writes it
    krest_cosim #(
        .N_WORD(24), .F_WORD(16384), .BAND(20), .G_WORD(G_WORD), .TRIM(32), .GEAR(7),
        .CTRL(6), .WAIT(0), .SSC(SSC), .LOCK(LOCK)
    ) dut (.*);

    // one line an edge: the words launched after the edge before
    int edge_index = -1;
    always @(posedge clk) begin
        if (edge_index >= 0)
            $display("E %0d %0d %0d %0d %0d %0d", edge_index, p, d, trim, lock, cal_done);
        edge_index++;
    end

    // reset as in the deck, then EDGES + 1 edges 40 ps apart from 20 ps
    initial begin
        #5 rst_n = 1'b0;
        #6 rst_n = 1'b1;
        #9;
        repeat (EDGES + 1) begin
            clk = 1'b1;
            #20 clk = 1'b0;
            #20;
        end
        $display("DONE");
        $finish;
    end
endmodule
