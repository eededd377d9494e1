`timescale 1ps/1fs
// Loop filter
module lpf import rnm_params::*; (
    input  real  i_up_a,      // pump up, into vctrl
    input  real  i_dn_a,      // pump down, out of vctrl
    input  real  i_dc_a,      // trim and leakage, into vctrl
    input  logic preset,      // vctrl and vz to vdd/2, pump off
    input  logic tick,        // reference
    output real  t0_s,        // vctrl(t) = a + b·(t − t0) + c·exp(−(t − t0)/τ)
    output real  a_v,
    output real  b_vps,
    output real  c_v,
    output real  tau_s,
    output int   seg,         // counts trajectory changes
    output real  vctrl_v,     // state at t0_s
    output real  vz_v         // top of C1
);
    localparam real C_SUM = lpf_c1_f + lpf_c2_f;
    localparam real TAU   = lpf_r_ohm * lpf_c1_f * lpf_c2_f / C_SUM;

    real i_a = 0.0;

    // exact state at t under a constant current since t0:
    // Q = C1·vz + C2·vctrl rises at i, e = vctrl − vz relaxes to i·R·C1/(C1 + C2) with τ
    task automatic advance(input real t);
        real dt, q, e_inf, e;
        dt    = t - t0_s;
        q     = lpf_c1_f * vz_v + lpf_c2_f * vctrl_v + i_a * dt;
        e_inf = i_a * lpf_r_ohm * lpf_c1_f / C_SUM;
        e     = e_inf + (vctrl_v - vz_v - e_inf) * $exp(-dt / TAU);
        vctrl_v = (q + lpf_c1_f * e) / C_SUM;
        vz_v    = (q - lpf_c2_f * e) / C_SUM;
        t0_s    = t;
    endtask

    // trajectory from t0_s: vctrl = (Q + C1·e)/(C1 + C2)
    task automatic publish();
        real e_inf;
        e_inf = i_a * lpf_r_ohm * lpf_c1_f / C_SUM;
        a_v   = (lpf_c1_f * vz_v + lpf_c2_f * vctrl_v + lpf_c1_f * e_inf) / C_SUM;
        b_vps = i_a / C_SUM;
        c_v   = lpf_c1_f * (vctrl_v - vz_v - e_inf) / C_SUM;
        seg   = seg + 1;
    endtask

    // pump current, each source stopping near its rail
    function automatic real pump_current();
        real up, dn;
        up = (vctrl_v < vdd_v - cp_headroom_v) ? i_up_a : 0.0;
        dn = (vctrl_v > cp_headroom_v) ? i_dn_a : 0.0;
        return preset ? 0.0 : up - dn + i_dc_a;
    endfunction

    // Set the state (warm starts and disturbances).
    task automatic set_state(input real vctrl, input real vz);
        advance(`now_s);
        vctrl_v = vctrl;
        vz_v    = vz;
        i_a     = pump_current();
        publish();
    endtask

    initial begin
        t0_s    = 0.0;
        tau_s   = TAU;
        seg     = 0;
        vctrl_v = 0.0;
        vz_v    = 0.0;
        publish();
    end

    // new current or preset
    always @(i_up_a or i_dn_a or i_dc_a or preset) begin
        advance(`now_s);
        if (preset) begin
            vctrl_v = vdd_v / 2;
            vz_v    = vdd_v / 2;
        end
        i_a = pump_current();
        publish();
    end

    // Refresh on each reference edge: vctrl_v stays recent for the track, the rails are
    // checked, and the vco takes the new segment with its time origin.
    always @(posedge tick) begin
        advance(`now_s);
        i_a = pump_current();
        publish();
    end
endmodule
