`timescale 1ps/1fs
// Pulse and digital-to-time converter
module dtc import rnm_params::*; (
    input  logic       ref_clk,
    input  logic [8:0] d,
    output logic       dref
);
    initial dref = 1'b0;

    // dref: the code present at the reference edge picks the delay
    always @(posedge ref_clk) begin
        real delay;
        delay = dtc_delay_s[$isunknown(d) ? 0 : d];
        dref <= #(delay * 1e12) 1'b1;
        dref <= #((delay + pulse_width_s) * 1e12) 1'b0;
    end
endmodule
