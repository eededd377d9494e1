`timescale 1ps/1ps
// Reset testbench of the KREST logic
module reset_tb #(
    parameter int CYCLES = 2000,
    parameter bit X_SC   = 0         // 1: sc forced unknown after the first release
);
    logic clk = 1'b0, rst_n = 1'b1, we = 1'b0, bb = 1'b0, div = 1'b0, sense = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] wdata = '0, rdata;
    logic [3:0] p, b;
    logic [8:0] d;
    logic [5:0] trim;
    logic [4:0] sc;
    logic preset, bfast, hold, lock, cal_done, cal_fail, out;

    krest_logic dut (.*);

    always #2000 clk = ~clk;                     // 250 MHz
    always #1650 div = ~div;                     // a ring off target, asynchronous to clk

    // inputs move on every falling edge: bb and sense at random, addr through the map
    int seed = 7;
    always @(negedge clk) begin
        bb    <= 1'($urandom(seed));
        sense <= 1'($urandom(seed));
        addr  <= addr + 4'd1;
    end

    // any unknown output while checking counts
    logic checking = 1'b0;
    int unknown = 0, samples = 0;
    wire [55:0] outputs = {rdata, p, d, b, trim, sc, preset, bfast, hold, lock, cal_done,
                           cal_fail, out};
    always #250 if (checking) begin
        samples++;
        if ((^outputs) === 1'bx) begin
            unknown++;
            if (unknown <= 10) $display("UNKNOWN %0t %b", $time, outputs);
        end
    end

    initial if (X_SC) #30000 force dut.sc = 5'bx;

    initial begin
        // assert reset out of the unknown power-up state, then release it
        #1000 rst_n = 1'b0;
        #100 checking = 1'b1;
        $display("reset asserted");
        #20000 rst_n = 1'b1;
        $display("reset released");
        repeat (CYCLES) @(posedge clk);

        // reset again in mid-run, away from any clock edge, then run on
        #1300 rst_n = 1'b0;
        $display("reset asserted in mid-run");
        #100;
        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        $display("reset released");
        repeat (CYCLES) @(posedge clk);
        $display("SAMPLES %0d", samples);
        $display("UNKNOWNS %0d", unknown);
        $display("DONE");
        $finish;
    end
endmodule
