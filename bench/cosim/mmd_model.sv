`timescale 1ps/1ps
// Behavioural divider of the behavioural loop (Verilator)
module mmd_model #(
    parameter int L0 = 24
) (
    input  logic [6:0] in,
    output logic [1:0] out
);
    logic       ck, sync, run;
    logic [3:0] p;
    assign {ck, sync, run, p} = in;

    logic [4:0] cnt = 5'(L0);
    logic       sync_q = 1'b0;
    logic       en = 1'b0, hold = 1'b0;
    assign out = {en, hold};

    always @(posedge ck) begin
        sync_q <= sync;
        if (sync && !sync_q && !run) begin
            cnt <= 5'(L0);
            hold <= (cnt == 5'd1) ? 1'b1 : hold;
        end else if (cnt == 5'd1) begin
            cnt  <= 5'd16 + {1'b0, p};        // p latched on the div edge
            hold <= 1'b1;
        end else begin
            cnt <= cnt - 5'd1;
            if (cnt == 5'd9) hold <= 1'b0;
        end
    end

    always @(negedge ck) en <= (cnt == 5'd1);
endmodule
