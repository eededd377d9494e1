`timescale 1ps/1fs
// Centring track
module track import rnm_params::*; (
    input  logic tick,
    input  logic hold,
    input  real  vctrl_v,
    output real  share
);
    real t_last = 0.0;

    initial share = 0.0;

    // Set the share (a die that warmed while the track followed).
    task automatic set_share(input real x);
        share = x;
    endtask

    // Integrate once a reference cycle, far above the track's 1 kHz loop:
    // d(share)/dt = track_gain_per_vs · (vctrl − vdd/2) within the span; hold parks vtr.
    always @(negedge tick) begin
        real t, s;
        t = `now_s;
        if (hold !== 1'b0)
            s = share * $exp(-(t - t_last) / track_park_tau_s);
        else
            s = share + track_gain_per_vs * (vctrl_v - vdd_v / 2) * (t - t_last);
        share  = s < track_min ? track_min : (s > track_max ? track_max : s);
        t_last = t;
    end
endmodule
