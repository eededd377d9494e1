`timescale 1ps/1ps
// Divider edge counter
module div_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    output logic [11:0] count      // div edges, in the clk domain
);
    // count in the div domain, Gray-coded
    logic [11:0] binary_div, gray_div, binary_next;
    assign binary_next = binary_div + 12'd1;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            binary_div <= '0;
            gray_div   <= '0;
        end else begin
            binary_div <= binary_next;
            gray_div   <= binary_next ^ (binary_next >> 1);
        end
    end

    // synchronise into clk
    // Only one bit of gray_div moves at a div edge, so a sample taken during a change reads
    // either the old or the new count, at any div rate.
    logic [11:0] gray_meta, gray_clk, binary_clk;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {gray_clk, gray_meta} <= '0;
        else        {gray_clk, gray_meta} <= {gray_meta, gray_div};
    end

    // Gray to binary
    always_comb begin
        binary_clk = gray_clk;
        for (int i = 1; i < 12; i++) binary_clk = binary_clk ^ (gray_clk >> i);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= binary_clk;
    end
endmodule
