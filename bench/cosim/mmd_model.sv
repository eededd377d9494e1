`timescale 1ps/1ps
// mmd_model: bench-only behavioural multi-modulus divider for the behavioural loop
// (bench/behav_loop.py). It divides ck by M = 16 + p and latches p on its own output edge,
// so the word present at div edge k governs the cycle k -> k+1 (DR-4), as spice/mmd.sp does.
// Built with Verilator (`ngspice vlnggen`) into its own d_cosim instance: Icarus runs the
// logic, and one ngspice cannot hold two Icarus images. vlnggen reorders ports, so the model
// has one input vector and one output vector:
//   in  = {ck, sync, run, p[3:0]}   (d_cosim inputs in this order, MSB first)
//   out = {en, hold}
//
// The output edge itself is analog in the deck: div = max(en*ck, hold). en rises on the ck
// falling edge before the chosen rising edge and falls on the falling edge after it, so
// div's rising edge is ck's own rising edge (exact, not moved by a time step); hold rises
// just after that edge and keeps div high for the first M - 9 periods of the cycle.
//
// Start: until `run` rises (the logic's preset, inverted), the first ck rising edge after
// each rising edge of `sync` (the reference) reloads the count so that the next div edge
// comes L0 ck periods later: the loop starts near phase lock however long the logic's reset
// and register writes took.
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
