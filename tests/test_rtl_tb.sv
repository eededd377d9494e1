`timescale 1ps/1ps
// Register and word-pairing testbench of the KREST logic
module test_rtl_tb #(
    parameter int N_WORD = 24,
    parameter int F_WORD = 16384,
    parameter int G_WORD = 26392,
    parameter int CYCLES = 300
);
    logic clk = 1'b0, rst_n = 1'b0, we = 1'b0, bb = 1'b0, div = 1'b0, sense = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] wdata = '0, rdata;
    logic [3:0] p, b;
    logic [8:0] d;
    logic [5:0] trim;
    logic [4:0] sc;
    logic preset, bfast, hold, lock, cal_done, cal_fail, out;

    krest_logic dut (.*);

    always #2000 clk = ~clk;            // 250 MHz

    task automatic wr(input logic [3:0] a, input logic [15:0] v);
        @(negedge clk); addr = a; wdata = v; we = 1'b1;
        @(negedge clk); we = 1'b0;
    endtask

    task automatic rd(input logic [3:0] a, input logic [15:0] expect_v);
        @(negedge clk); addr = a; #1;
        if (rdata !== expect_v) $display("BADREAD %h %h %h", a, rdata, expect_v);
    endtask

    // p, d and bfast may only move on the falling edge
    always @(p or d or bfast) if (rst_n && clk !== 1'b0) $display("BADEDGE %0t", $time);

    // one line a rising edge: p, d, and whether this edge takes the CTRL write
    always @(posedge clk) if (rst_n) $display("E %0d %0d %0d", p, d, we && addr == 4'h7);

    initial begin
        // reset values: N, F, G, TRIM, MU, GEAR, CTRL, STATUS (bias wait)
        #10000 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        rd(4'h0, 16'd24); rd(4'h1, 16'd16384); rd(4'h3, 16'd26400); rd(4'h4, 16'd32);
        rd(4'h5, 16'd1); rd(4'h6, 16'd3); rd(4'h7, 16'd1); rd(4'h8, 16'h0138);
        rd(4'hA, 16'h0e83);
        if (!preset || !bfast || !hold || lock || cal_done || cal_fail || out || sc !== 5'd14)
            $display("BADOUT reset");

        // writes and read-back
        wr(4'h2, 16'h001a); rd(4'h2, 16'h001a);     // band 10, override
        wr(4'h5, 16'd5);    rd(4'h5, 16'd5);
        wr(4'h6, 16'd4);    rd(4'h6, 16'd4);        // LMS frozen, gear 0
        wr(4'h8, 16'hffff); rd(4'h8, 16'h0138);     // status is read-only
        rd(4'h9, 16'd0);
        wr(4'h9, 16'hffff); rd(4'h9, 16'd3);        // SSC code 3: refused
        rd(4'h8, 16'h01b8);
        wr(4'h9, 16'd0);    rd(4'h9, 16'd0);
        rd(4'h8, 16'h0138);
        wr(4'h0, 16'(N_WORD)); rd(4'h0, 16'(N_WORD));
        wr(4'h1, 16'(F_WORD)); rd(4'h1, 16'(F_WORD));
        wr(4'h3, 16'(G_WORD)); rd(4'h3, 16'(G_WORD));
        wr(4'h4, 16'd40);   rd(4'h4, 16'd40);
        @(posedge clk); #1;
        if (b !== 4'd10 || trim !== 6'd40) $display("BADOUT b=%0d trim=%0d", b, trim);

        // SCAL: a code is loaded only by a write with enable 0, and sc follows it an edge later
        wr(4'hA, 16'h1483); rd(4'hA, 16'h0e83);     // enable 1: code 20 not loaded
        wr(4'hA, 16'h1482); rd(4'hA, 16'h1482);     // enable 0: code 20 loaded
        if (sc !== 5'd14) $display("BADOUT sc=%0d before its register", sc);
        @(posedge clk); #1;
        if (sc !== 5'd20) $display("BADOUT sc=%0d", sc);
        wr(4'hA, 16'h0083); rd(4'hA, 16'h1483);     // enabled again: the code holds
        if (sc !== 5'd20) $display("BADOUT sc=%0d enabled again", sc);
        $display("SCAL %0d", sc);

        // resume with the track parked
        wr(4'h7, 16'b110);  rd(4'h7, 16'b110);
        repeat (2) @(posedge clk);
        #1;
        if (preset !== 1'b0 || hold !== 1'b1 || bfast !== 1'b0 || out || lock || cal_done ||
            cal_fail)
            $display("BADOUT preset=%b hold=%b bfast=%b", preset, hold, bfast);
        rd(4'h8, 16'h0808);
        repeat (CYCLES) @(posedge clk);
        $display("DONE");
        $finish;
    end
endmodule
