`timescale 1ps/1fs
// Multi-modulus divider
module mmd import rnm_params::*; (
    input  real        t_hit_s,        // when the ring reaches hit_cycles (vco)
    input  real        hit_cycles,
    input  real        f_hz,           // ring frequency
    input  logic [3:0] p,
    output real        target_cycles,
    output logic       div
);
    int   modulus = 24;
    logic armed = 1'b1;

    initial begin
        target_cycles = 24.0;
        div = 1'b0;
    end

    // div rises mmd_delay_s after the ring has run M = 16 + p cycles since the last edge;
    // each new prediction of that time restarts the wait
    always begin : count
        wait (armed && hit_cycles == target_cycles);
        begin : ring_wait
            #((t_hit_s - `now_s > 0 ? t_hit_s - `now_s : 0.0) * 1e12);
            armed = 1'b0;
            div = 1'b0;
            div <= #(mmd_delay_s * 1e12) 1'b1;
        end
    end

    always @(t_hit_s) disable count.ring_wait;

    // latch p on div's edge for the next cycle (DR-4); div falls after mmd_high_cycles
    // ring periods, or early if the next edge comes first
    always @(posedge div) begin
        modulus       = 16 + ($isunknown(p) ? 8 : p);
        target_cycles = target_cycles + modulus;
        armed         = 1'b1;
        div <= #(mmd_high_cycles / f_hz * 1e12) 1'b0;
    end
endmodule
