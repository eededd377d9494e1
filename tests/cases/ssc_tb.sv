`timescale 1ps/1ps
// SSC ramp testbench: step, refusal, turn-around and return to 0
module ssc_tb;
    logic        clk = 1'b0, rst_n = 1'b0;
    logic [1:0]  code = 2'd0;
    logic        written = 1'b0, new_word = 1'b0, locked = 1'b0, go = 1'b0;
    logic [20:0] word = 21'(24 * 65536 + 16384);
    logic [15:0] g = 16'd26400;
    logic [22:0] ramp;
    logic        on, down, refused;

    ssc dut (.*);

    always #2000 clk = ~clk;

    // strobes last one cycle, set between rising edges
    task automatic strobe(input bit w, input bit nw);
        @(negedge clk); written = w; new_word = nw;
        @(negedge clk); written = 1'b0; new_word = 1'b0;
    endtask

    // one line a rising edge in the ramp phase
    bit tracing = 1'b0;
    int cycle = 0;
    always @(posedge clk) if (tracing) begin
        $display("R %0d %0d %0d %0d %0d", cycle, ramp, on, down, refused);
        cycle++;
    end

    string path = "words.txt";
    int    fd, n, f, c, gw;

    initial begin
        #10000 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // step and refusal: one word a line (N F code g), locked with lock and cal_done
        void'($value$plusargs("words=%s", path));
        fd = $fopen(path, "r");
        if (fd == 0) $display("ERROR no %s", path);
        locked = 1'b1; go = 1'b1;
        while ($fscanf(fd, "%d %d %d %d", n, f, c, gw) == 4) begin
            @(negedge clk);
            word = 21'(n * 65536 + f); code = 2'(c); g = 16'(gw);
            strobe(1'b1, 1'b1);
            repeat (30) @(posedge clk);
            #1 $display("STEP %0d %0d %0d %0d %0d %0d %0d %0d", n, f, c, gw, dut.step,
                        dut.ready, refused, on);
        end
        $fclose(fd);

        // ramp: on at 24.25, 0.5 %
        locked = 1'b0;
        @(negedge clk);
        word = 21'(24 * 65536 + 16384); code = 2'd2; g = 16'd26400;
        locked = 1'b1;
        tracing = 1'b1;
        $display("EV %0d enable", cycle);
        strobe(1'b1, 1'b0);
        repeat (12000) @(posedge clk);
        // off: the period finishes
        @(negedge clk); code = 2'd0;
        $display("EV %0d disable", cycle);
        strobe(1'b1, 1'b0);
        repeat (6000) @(posedge clk);
        // on again, then a new word: R back to 0 at once
        @(negedge clk); code = 2'd2;
        $display("EV %0d enable", cycle);
        strobe(1'b1, 1'b0);
        repeat (1000) @(posedge clk);
        @(negedge clk); word = 21'(28 * 65536 + 4096);
        $display("EV %0d word", cycle);
        strobe(1'b0, 1'b1);
        repeat (1000) @(posedge clk);
        // locked operation left: R back to 0 at once
        @(negedge clk); locked = 1'b0;
        $display("EV %0d unlocked", cycle);
        repeat (200) @(posedge clk);
        // locked again, lock and cal_done later: the ramp waits for them
        @(negedge clk); locked = 1'b1; go = 1'b0;
        $display("EV %0d locked", cycle);
        repeat (200) @(posedge clk);
        @(negedge clk); go = 1'b1;
        $display("EV %0d go", cycle);
        repeat (200) @(posedge clk);
        tracing = 1'b0;
        $display("DONE");
        $finish;
    end
endmodule
