`timescale 1ps/1ps
// Lock detector
module lock_det (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,       // start a new window now
    input  logic        arm,           // low: lock held low
    input  logic        mask,          // count errors do not drop lock
    input  logic [11:0] count,         // div edges, clk domain
    input  logic        bb,
    output logic        window,        // a window ended this cycle
    output logic        exact,         // its count was 256
    output logic        over,          // its count was above 256
    output logic        lock
);
    localparam logic [8:0] LOW  = 9'd32;         // bb balance: ones within LOW ... HIGH
    localparam logic [8:0] HIGH = 9'd224;

    logic [7:0]  timer;
    logic [11:0] first, edges;
    logic [8:0]  ones, ones_next;

    assign edges     = count - first;
    assign ones_next = ones + {8'd0, bb};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer  <= '0;
            first  <= '0;
            ones   <= '0;
            window <= 1'b0;
            exact  <= 1'b0;
            over   <= 1'b0;
            lock   <= 1'b0;
        end else begin
            window <= 1'b0;
            if (restart) begin
                timer <= '0;
                first <= count;
                ones  <= '0;
            end else begin
                timer <= timer + 8'd1;
                ones  <= ones_next;
                if (timer == 8'd255) begin
                    first  <= count;
                    ones   <= '0;
                    window <= 1'b1;
                    exact  <= (edges == 12'd256);
                    over   <= (edges > 12'd256) && (edges < 12'd2048);
                    if (!arm)
                        lock <= 1'b0;
                    else if (edges == 12'd256 && ones_next >= LOW && ones_next <= HIGH)
                        lock <= 1'b1;
                    else if (edges != 12'd256 && !mask)
                        lock <= 1'b0;
                end
            end
            if (!arm) lock <= 1'b0;
        end
    end
endmodule
