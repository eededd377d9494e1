`timescale 1ps/1fs
// Bang-bang phase detector
module bbpd import rnm_params::*; (
    input  logic dref,
    input  logic div,
    output logic bb
);
    real t_div = -1.0;

    initial bb = 1'b0;

    always @(posedge div) t_div = `now_s;

    // div sampled at dref: bb = 1 when div rose first, the threshold moved by the offset;
    // bb settles bbpd_delay_s after dref (after the offset, when that is negative)
    always @(posedge dref) begin
        real t, wait_s;
        t = `now_s;
        wait_s = (bbpd_offset_s < 0 ? -bbpd_offset_s : 0.0) + bbpd_delay_s;
        #(wait_s * 1e12);
        bb = (t - t_div >= bbpd_offset_s) && (t - t_div < bbpd_offset_s + 0.5 / f_ref_hz);
    end
endmodule
